import math

import numpy
import pytest

from cobandlock.measure import cycles_between, rising_crossings, worst_device_voltage
from cobandlock.wc_post import DEVICES, TERMINALS, VECTORS
from conftest import run_post, tank_waves, write_raw

# SYNTHETIC WHOLE CIRCUIT
TANK = 5.5e9
SUPPLY = 1.2
ENABLE = 1.025e-9            # en crosses VDD/2 midway through its 50 ps ramp
RISE = 3e-9                  # tank envelope time constant
SWING = 0.7                  # final differential peak
BIAS = 0.62
BIAS_RISE = 2e-9
# the post judges vbn_core's trailing 1 ns mean, which lags an exponential by this factor
BIAS_LAG = BIAS_RISE / 1e-9 * (math.exp(1e-9 / BIAS_RISE) - 1)
CURRENT = 10e-3
STOP = 135e-9


TANK_DELAY = 0.123e-9


def locked_edges(drift, count=24):
    """divout rising edges on tank crossings 10 + 32 k, each moved by drift(k) seconds."""
    return numpy.array([TANK_DELAY + (10 + 32 * k) / TANK + drift(k) for k in range(count)])


def wc_waves(tank_periods=512, swing=SWING, spike=None, stop=STOP, edges=None, start=ENABLE):
    """The wc bench's vectors; divout holds tank_periods tank periods in 16 of its own, or rises at edges."""
    time, tp, tn = tank_waves(TANK, stop, step=2e-12, swing=swing, start=start, delay=TANK_DELAY,
                              rise=RISE, supply=SUPPLY)
    after = numpy.clip(time - ENABLE, 0, None)
    divout_period = tank_periods / 16 / TANK
    if edges is None:
        phase = numpy.sin(2 * numpy.pi * (time - 2.0e-9) / divout_period)
    else:
        # one divout period between each pair of edges, rising through VDD/2 at each edge
        cycles = numpy.interp(time, edges, numpy.arange(len(edges)))
        phase = numpy.sin(2 * numpy.pi * cycles)
    waves = {
        "time": time, "tp": tp, "tn": tn,
        "divout": numpy.where(time > 2.0e-9, SUPPLY / 2 * (1 + numpy.tanh(phase / 0.05)), 0.0),
        "en": SUPPLY * numpy.clip((time - 1e-9) / 50e-12, 0, 1),
        "vbn_core": numpy.where(time > ENABLE, BIAS * (1 - numpy.exp(-after / BIAS_RISE)), 0.0),
        "ivdd": CURRENT + 2e-3 * numpy.sin(4 * numpy.pi * TANK * time),
        "vdd": numpy.full_like(time, SUPPLY),
        "vctrl_int": numpy.full_like(time, 0.6),
        "tail": numpy.full_like(time, 0.25),
        "bufs": numpy.full_like(time, 0.3),
        "bufop": numpy.full_like(time, 0.9),
        "bufon": numpy.full_like(time, 0.9),
    }
    for bit in range(5):
        waves[f"sw{bit}"] = numpy.full_like(time, SUPPLY)
        waves[f"bp{bit}"] = numpy.full_like(time, 0.6)
        waves[f"bn{bit}"] = numpy.full_like(time, 0.6)
    if spike:
        node, volts = spike
        waves[node] = waves[node].copy()
        waves[node][len(time) // 2] = volts
    assert set(VECTORS) <= set(waves)
    return waves


def swing_instant():
    # Envelope reaches 0.4 V, then at most half a tank period to a peak of the sine
    reach = ENABLE + RISE * math.log(SWING / (SWING - 0.4))
    return reach, reach + 0.5 / TANK


@pytest.fixture
def wc(tmp_path):
    def make(waves=None, **options):
        write_raw(tmp_path / "wc.raw", waves if waves is not None else wc_waves(**options))
        return run_post("cobandlock.wc_post", tmp_path)
    return make


# FIGURES

def test_wc_figures(wc):
    status, figures, stderr = wc()
    assert status == 0, stderr
    assert set(figures) == {"t_swing_ns", "fvco_ghz", "n_tank", "div_ratio", "power_mw", "t_bias_ns",
                            "vstress_v", "swing_v"}
    assert figures["n_tank"] == 512
    assert figures["fvco_ghz"] == pytest.approx(TANK / 1e9, rel=1e-5)
    assert figures["div_ratio"] == pytest.approx(32, abs=1e-3)
    low, high = swing_instant()
    assert (low - ENABLE) * 1e9 - 0.01 <= figures["t_swing_ns"] <= (high - ENABLE) * 1e9
    assert figures["power_mw"] == pytest.approx(SUPPLY * CURRENT * 1e3, rel=1e-4)
    assert figures["t_bias_ns"] == pytest.approx(BIAS_RISE * math.log(50 * BIAS_LAG) * 1e9, abs=0.01)
    assert figures["swing_v"] == pytest.approx(SWING / 2, rel=1e-3)
    # Pair: gate tn at VDD + 0.35 V against the tail at 0.25 V
    assert figures["vstress_v"] == pytest.approx(SUPPLY + SWING / 2 - 0.25, abs=2e-3)


@pytest.mark.parametrize("tank_periods", [511, 513])
def test_wc_wrong_division(wc, tank_periods):
    status, figures, stderr = wc(tank_periods=tank_periods)
    assert status == 0, stderr
    assert "fvco_ghz" not in figures
    assert figures["n_tank"] == tank_periods
    assert figures["div_ratio"] == pytest.approx(tank_periods / 16, abs=1e-3)
    assert f"{tank_periods} tank periods" in stderr


def test_wc_edges_on_tank_crossings(wc):
    # divout's edges sit on tank crossings and drift from 0.3 ps before them at the window's first
    # edge (the third edge, at 13.6 ns) to 0.3 ps after at its last: a plain count of crossings
    # inside the window takes one at each end, the tank's phase advance is still 512 cycles
    edges = locked_edges(lambda k: (-0.3 + 0.6 * (k - 2) / 16) * 1e-12)
    time, tp, tn = tank_waves(TANK, STOP, swing=SWING, start=ENABLE, delay=TANK_DELAY, rise=RISE, supply=SUPPLY)
    tank = rising_crossings(time, tp - tn, 0.05)
    assert numpy.count_nonzero((tank >= edges[2]) & (tank < edges[18])) == 513
    status, figures, stderr = wc(edges=edges)
    assert status == 0, stderr
    assert figures["n_tank"] == 512
    assert figures["fvco_ghz"] == pytest.approx(TANK / 1e9, rel=1e-5)


@pytest.mark.parametrize("skipped", [1, -1])
def test_wc_edges_skip_a_tank_period(wc, skipped):
    # the same locked edges with one tank period dropped or added inside the window
    edges = locked_edges(lambda k: (skipped / TANK if k >= 10 else 0.0) + 0.2e-12)
    status, figures, stderr = wc(edges=edges)
    assert status == 0, stderr
    assert "fvco_ghz" not in figures
    assert figures["n_tank"] == 512 + skipped


@pytest.mark.parametrize("start, stop, cycles", [
    (0.5, 3.5, 3.0), (1.0, 3.0, 2.0), (0.25, 3.75, 3.5), (0.999999, 3.000001, 2.000002)])
def test_cycles_between(start, stop, cycles):
    assert cycles_between(numpy.arange(0.0, 5.0), start, stop) == pytest.approx(cycles, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(-0.1, 3.0), (1.0, 4.0), (1.0, 4.5)])
def test_cycles_between_outside(start, stop):
    assert cycles_between(numpy.arange(0.0, 5.0), start, stop) is None


@pytest.mark.parametrize("stop, measured", [(110e-9, True), (104e-9, False)])
def test_wc_run_length(wc, stop, measured):
    # divout rises at 2 ns + k x 5.82 ns; the window skips the first edge after the swing and
    # takes 16 periods, so its last edge is the 18th after 3.7 ns, at 106.7 ns
    status, figures, stderr = wc(stop=stop)
    assert status == 0, stderr
    assert ("fvco_ghz" in figures) == measured
    if not measured:
        assert "17 divout rising edges after the swing instant, 18 needed" in stderr


def test_wc_never_starts(wc):
    status, figures, stderr = wc(swing=0.3)
    assert status == 0, stderr
    assert set(figures) == {"vstress_v"}
    assert "did not start" in stderr


def test_wc_late_start(wc):
    # the same growth 20 ns later reads 20 ns longer
    status, early, stderr = wc()
    assert status == 0, stderr
    status, late, stderr = wc(start=ENABLE + 20e-9)
    assert status == 0, stderr
    assert late["t_swing_ns"] - early["t_swing_ns"] == pytest.approx(20, abs=0.1)


def test_wc_no_enable(wc):
    waves = wc_waves()
    waves["en"] = numpy.zeros_like(waves["time"])
    status, figures, stderr = wc(waves)
    assert status == 0, stderr
    assert set(figures) == {"vstress_v"}
    assert "en never rises" in stderr


def test_wc_from_ngspice(ngspice_raw):
    # The bench's own naming: let vectors of hierarchical nodes, -i(source) for the supply current
    folder = ngspice_raw("wc_sources.sp")
    status, figures, stderr = run_post("cobandlock.wc_post", folder)
    assert status == 0, stderr
    assert figures["n_tank"] == 512
    assert figures["fvco_ghz"] == pytest.approx(TANK / 1e9, rel=1e-5)
    # Tank from 3 ns, reaching 0.4 V of its 0.7 V peak; en crossing at 1.025 ns
    reach = 3e-9 + math.asin(0.4 / 0.7) / (2 * math.pi * TANK)
    assert figures["t_swing_ns"] == pytest.approx((reach - ENABLE) * 1e9, abs=2e-3)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert figures["t_bias_ns"] == pytest.approx(BIAS_RISE * math.log(50 * BIAS_LAG) * 1e9, abs=0.01)
    assert figures["swing_v"] == pytest.approx(0.35, rel=1e-4)


# WORST DEVICE

@pytest.mark.parametrize("node, volts, device, pair", [
    ("bp0", -0.8, "bank switch 0", "|Vgd|"),
    ("sw4", -0.8, "bank switch 4", "|Vgs|"),
    ("bn2", 3.0, "bank switch 2", "|Vds|"),
    ("bufop", 3.0, "buffer, gate tn", "|Vds|"),
])
def test_wc_worst_device(wc, node, volts, device, pair):
    # One sample's spike, first and last in the table and between
    status, figures, stderr = wc(spike=(node, volts))
    assert status == 0, stderr
    assert f": {device}, {pair}" in stderr


def test_worst_pick_both_orders():
    waves = {name: numpy.zeros(4) for name in ("a", "b", "c", "d", "e", "f")}
    waves["a"][1], waves["e"][2] = 1.1, 1.7
    table = {"first": ("a", "b", "c"), "second": ("d", "e", "f")}
    assert worst_device_voltage(waves, table) == (pytest.approx(1.7), "second", "gs")
    reversed_table = dict(reversed(table.items()))
    assert worst_device_voltage(waves, reversed_table) == (pytest.approx(1.7), "second", "gs")
    waves["a"][1], waves["b"][1], waves["e"][2] = 1.7, 0.5, 1.1
    assert worst_device_voltage(waves, table) == (pytest.approx(1.7), "first", "ds")
    assert worst_device_voltage(waves, reversed_table) == (pytest.approx(1.7), "first", "ds")


# UNREADABLE RUNS

def test_wc_missing_raw(tmp_path):
    status, figures, stderr = run_post("cobandlock.wc_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert "no such file" in stderr


def test_wc_truncated_raw(tmp_path):
    path = write_raw(tmp_path / "wc.raw", wc_waves())
    content = path.read_bytes()
    path.write_bytes(content[:len(content) * 2 // 3])
    status, figures, stderr = run_post("cobandlock.wc_post", tmp_path)
    assert status != 0
    assert figures == {}


def test_wc_missing_vector(tmp_path):
    waves = wc_waves()
    del waves["bufs"]
    write_raw(tmp_path / "wc.raw", waves)
    status, figures, stderr = run_post("cobandlock.wc_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert "bufs" in stderr


def test_wc_no_folder(tmp_path):
    status, figures, stderr = run_post("cobandlock.wc_post", tmp_path, SIGNOFF_DIR="")
    assert status != 0
