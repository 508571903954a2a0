import numpy
import pytest

from cobandlock.stress_post import DEVICES, VECTORS
from conftest import run_post, tank_waves, write_raw

TANK = 5.0e9
SUPPLY = 1.2
SWING = 0.7                  # differential peak
TAIL = 0.25
STOP = 30e-9


def stress_waves(stop=STOP, plate=0.5, plate_drift=0.0, spike=None):
    """The stress bench's vectors: a running tank, the bank switches off with their plates at plate."""
    time, tp, tn = tank_waves(TANK, stop, step=2e-12, swing=SWING, start=-1.0, supply=SUPPLY)
    plates = plate + plate_drift * time / stop
    # An off plate follows its side of the tank through the MIM, about 0.8 of the swing
    waves = {
        "time": time, "tp": tp, "tn": tn,
        "vctrl_int": numpy.full_like(time, 0.6),
        "tail": numpy.full_like(time, TAIL),
        "bufs": numpy.full_like(time, 0.3),
        "bufop": numpy.full_like(time, 0.9),
        "bufon": numpy.full_like(time, 0.9),
    }
    for bit in range(5):
        waves[f"sw{bit}"] = numpy.zeros_like(time)
        waves[f"bp{bit}"] = plates + 0.8 * (tp - SUPPLY)
        waves[f"bn{bit}"] = plates + 0.8 * (tn - SUPPLY)
    if spike:
        node, volts, instant = spike
        waves[node] = waves[node].copy()
        waves[node][numpy.searchsorted(time, instant)] = volts
    assert set(VECTORS) <= set(waves)
    return waves


@pytest.fixture
def stress(tmp_path):
    def make(**options):
        write_raw(tmp_path / "stress.raw", stress_waves(**options))
        return run_post("cobandlock.stress_post", tmp_path)
    return make


def test_stress_figure(stress):
    # Pair: gate at VDD + 0.35 V against the tail at 0.25 V
    status, figures, stderr = stress()
    assert status == 0, stderr
    assert set(figures) == {"vstress_v"}
    assert figures["vstress_v"] == pytest.approx(SUPPLY + SWING / 2 - TAIL, abs=1e-3)
    assert "pair, drain t" in stderr and "|Vgs|" in stderr


def test_stress_plate_on_top(stress):
    # Plates at 1.1 V: the off switch's gate to either plate, 1.1 + 0.8 x 0.35 V, is the worst
    status, figures, stderr = stress(plate=1.1)
    assert status == 0, stderr
    assert figures["vstress_v"] == pytest.approx(1.1 + 0.8 * SWING / 2, abs=1e-3)
    assert "bank switch 0, |Vgs|" in stderr


@pytest.mark.parametrize("node, device, pair", [
    ("bp4", "bank switch 4", "|Vgd|"),
    ("bufon", "buffer, gate tp", "|Vds|"),
    ("vctrl_int", "varactor, gate tp", "|Vgd|"),
])
def test_stress_spike_in_the_last_window(stress, node, device, pair):
    # A spike early in the run is left out, one in both windows is read
    status, figures, stderr = stress(spike=(node, 3.0, 2e-9))
    assert status == 0, stderr
    assert figures["vstress_v"] == pytest.approx(SUPPLY + SWING / 2 - TAIL, abs=1e-3)
    for instant in (STOP - 7e-9, STOP - 2e-9):
        status, figures, stderr = stress(spike=(node, 3.0, instant))
        assert status == 1
        assert "vstress_v" not in figures and "not settled" in stderr


def test_stress_still_moving(stress):
    # Plates rising 36 mV over the 30 ns run move the windows' peaks 6 mV apart; 24 mV moves them 4 mV
    status, figures, stderr = stress(plate=1.1, plate_drift=0.036)
    assert status == 1
    assert figures == {}
    assert "not settled" in stderr
    status, figures, stderr = stress(plate=1.1, plate_drift=0.024)
    assert status == 0, stderr
    assert figures["vstress_v"] == pytest.approx(1.1 + 0.024 + 0.8 * SWING / 2, abs=1e-3)


def test_stress_short_run(stress):
    status, figures, stderr = stress(stop=9e-9)
    assert status == 1
    assert figures == {}
    assert "two 5 ns windows" in stderr


def test_stress_table_covers_the_devices():
    assert {"pair, drain tp", "pair, drain tn", "varactor, gate tp", "varactor, gate tn",
            "buffer, gate tp", "buffer, gate tn"} <= set(DEVICES)
    assert {f"bank switch {bit}" for bit in range(5)} <= set(DEVICES)


# UNREADABLE RUNS

def test_stress_missing_raw(tmp_path):
    status, figures, stderr = run_post("cobandlock.stress_post", tmp_path)
    assert status == 2
    assert figures == {}
    assert "no such file" in stderr


def test_stress_truncated_raw(tmp_path):
    path = write_raw(tmp_path / "stress.raw", stress_waves())
    content = path.read_bytes()
    path.write_bytes(content[:len(content) - 100])
    status, figures, stderr = run_post("cobandlock.stress_post", tmp_path)
    assert status == 2
    assert figures == {}


def test_stress_missing_vector(tmp_path):
    waves = stress_waves()
    del waves["bn3"]
    write_raw(tmp_path / "stress.raw", waves)
    status, figures, stderr = run_post("cobandlock.stress_post", tmp_path)
    assert status == 2
    assert "bn3" in stderr
