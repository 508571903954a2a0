import pytest

from cobandlock import search_bench
from cobandlock.model import COUNT_HZ


def falling(top=6.2e9, step=50e6):
    return [top - code * step for code in range(32)]


def test_between_targets_lie_midway_between_the_bands_either_side():
    # code 19 runs at 5.25 GHz and code 20 at 5.20; code 9 at 5.75 and code 10 at 5.70
    frequencies = falling()
    counts = search_bench.between_targets(frequencies)
    assert counts == [round(5.225e9 / COUNT_HZ), round(5.725e9 / COUNT_HZ)]


def test_between_targets_outside_the_bands_fail():
    with pytest.raises(ValueError, match="5.25 GHz"):
        search_bench.between_targets(falling(top=5.2e9, step=10e6))


def test_between_targets_of_a_table_in_the_other_code_order_fail():
    with pytest.raises(ValueError, match="0 pairs"):
        search_bench.between_targets(falling()[::-1])


# DRIFT

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import parameters  # noqa: E402

from cobandlock import band_table  # noqa: E402
from cobandlock.model import Model  # noqa: E402


def tuned(shift=0.0, temp=27.0):
    """A tank that loses 75 fF a volt of control, its whole C lower by as much as shift V of control
    take: the same target needs shift V less."""
    values = parameters(bank=lambda code: 400e-15 + code * 12e-15 - 75e-15 * shift,
                        held=lambda control, swing: -75e-15 * (control - 0.2))
    values["corner"]["temp"] = temp
    return Model(values)


@pytest.mark.parametrize("home, others", [(-20, [100]), (27, []), (100, [])])
def test_drift_judges_the_other_ends(home, others):
    assert search_bench.drift_temperatures(home) == others


def test_edge_targets_lie_inside_the_levels_by_the_margins_less_rounding():
    tank = tuned()
    targets = search_bench.edge_targets(tank)
    assert search_bench.CHECK_COUNT_HZ == pytest.approx(1.953125e6, rel=1e-12)
    assert (band_table.M_LOW, band_table.M_HIGH) == (8, 10)
    assert targets[7, "low"] == pytest.approx(tank.frequency(7, band_table.LOW_VCTRL) + 7 * 1.953125e6)
    assert targets[7, "high"] == pytest.approx(tank.frequency(7, band_table.HIGH_VCTRL) - 9 * 1.953125e6)
    assert len(targets) == 64


def test_no_drift_leaves_the_check_edges_inside_the_range():
    tank = tuned()
    margins = search_bench.drift_margins(tank, tank)
    control = tank.control_for(31, tank.frequency(31, band_table.LOW_VCTRL) + 7 * 1.953125e6)
    assert margins[31, "low"][1] == pytest.approx(control, abs=1e-6)
    assert margins[31, "low"][0] == pytest.approx((control - 0.3) * 1e3, abs=1e-3)
    assert band_table.LOW_VCTRL < control < 0.6
    control = tank.control_for(31, tank.frequency(31, band_table.HIGH_VCTRL) - 9 * 1.953125e6)
    assert margins[31, "high"][0] == pytest.approx((0.9 - control) * 1e3, abs=1e-3)
    assert 0.6 < control < band_table.HIGH_VCTRL


def test_a_tank_that_rises_when_judged_needs_less_control_at_the_low_edge():
    cold, hot = tuned(temp=-20.0), tuned(shift=0.02, temp=100.0)
    forward = search_bench.drift_margins(cold, hot)
    still = search_bench.drift_margins(cold, cold)
    # 1.5 fF less: 20 mV less control for the same frequency everywhere
    assert forward[0, "low"][1] == pytest.approx(still[0, "low"][1] - 0.02, abs=1e-4)
    assert forward[0, "high"][1] == pytest.approx(still[0, "high"][1] - 0.02, abs=1e-4)


def test_drift_prints_each_direction_and_the_least(capsys):
    cold, hot = tuned(temp=-20.0), tuned(shift=0.02, temp=100.0)
    least = search_bench.drift({-20.0: cold, 100.0: hot})
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert set(figures) == {"vctrl_margin_drift_m20c_to_100c_mv", "vctrl_margin_drift_100c_to_m20c_mv",
                            "vctrl_margin_drift_mv"}
    assert float(figures["vctrl_margin_drift_mv"]) == pytest.approx(least, abs=0.01)
    assert least == pytest.approx(min(float(figures["vctrl_margin_drift_m20c_to_100c_mv"]),
                                      float(figures["vctrl_margin_drift_100c_to_m20c_mv"])), abs=0.01)
    assert "worst drift: code" in err and "calibrated at -20 C and judged at 100 C" in err


def test_tone_drift_notes_the_transistors_beside_the_model(capsys):
    cold, hot = tuned(temp=-20.0), tuned(shift=0.02, temp=100.0)
    search_bench.tone_drift({-20.0: cold, 100.0: hot}, {-20.0: {0: 6.0e9, 16: 5.3e9, 31: 4.7e9},
                                                      100.0: {0: 5.997e9, 16: 5.29e9, 31: 4.688e9}})
    out, err = capsys.readouterr()
    assert out == ""
    assert "-20 to 100 C at 0.6 V, codes 0, 16, 31: tone runs -3.00, -10.00, -12.00 MHz, model +" in err
