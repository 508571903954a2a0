import numpy
import pytest

from cobandlock.kvco_post import CONTROLS
from cobandlock.measure import steepest_slope
from conftest import run_post, tank_waves, write_raw

BASE = 5.5e9
CORE_RUN = 40e-9


def write_core(path, frequency, stop=CORE_RUN, rise=3e-9):
    time, tp, tn = tank_waves(frequency, stop, step=2e-12, swing=0.7, start=0.2e-9, rise=rise)
    return write_raw(path, {"time": time, "v(tp)": tp, "v(tn)": tn})


def write_sweep(folder, steps_mhz, skip=None):
    frequencies = BASE + 1e6 * numpy.concatenate(([0.0], numpy.cumsum(steps_mhz)))
    for control, frequency in zip(CONTROLS, frequencies):
        if control != skip:
            write_core(folder / f"kvco_{control:.2f}.raw", frequency)
    return frequencies


# KVCO

@pytest.mark.parametrize("steps_mhz, steepest", [
    ([38, 20, 22, 24, 26, 28], 380),
    ([20, 22, 24, 26, 28, 38], 380),
    ([21, 23, 37.5, 25, 27, 29], 375),
    ([-38, -20, -22, -24, -26, -28], -380),
])
def test_kvco_steepest(tmp_path, steps_mhz, steepest):
    frequencies = write_sweep(tmp_path, steps_mhz)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    assert set(figures) == {"kvco_mhz_per_v", "f_min_ghz", "f_max_ghz"}
    assert figures["kvco_mhz_per_v"] == pytest.approx(steepest, rel=1e-3)
    assert figures["f_min_ghz"] == pytest.approx(min(frequencies) / 1e9, rel=1e-6)
    assert figures["f_max_ghz"] == pytest.approx(max(frequencies) / 1e9, rel=1e-6)


def test_steepest_slope_any_order():
    controls = [0.3, 0.4, 0.5, 0.6]
    frequencies = [5.00e9, 5.03e9, 5.05e9, 5.06e9]
    assert steepest_slope(controls, frequencies)[0] == pytest.approx(3e8)
    assert steepest_slope(controls[::-1], frequencies[::-1])[0] == pytest.approx(3e8)
    assert steepest_slope([0.5, 0.3, 0.6, 0.4], [5.05e9, 5.00e9, 5.06e9, 5.03e9])[0] == pytest.approx(3e8)
    assert steepest_slope(controls, frequencies[::-1])[0] == pytest.approx(-3e8)


def test_kvco_missing_file(tmp_path):
    write_sweep(tmp_path, [25] * 6, skip=0.6)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert "kvco_0.60.raw" in stderr


def test_kvco_truncated_file(tmp_path):
    write_sweep(tmp_path, [25] * 6)
    path = tmp_path / "kvco_0.90.raw"
    path.write_bytes(path.read_bytes()[:-16])
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("stop, rise", [(8e-9, 1e-9), (CORE_RUN, 12e-9)])
def test_kvco_too_few_clean_periods(tmp_path, stop, rise):
    # A short run, and a tank whose swing is still growing
    write_sweep(tmp_path, [25] * 6)
    write_core(tmp_path / "kvco_0.50.raw", BASE, stop=stop, rise=rise)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    assert figures == {}
    assert "kvco_0.50.raw" in stderr


# MONO

@pytest.mark.parametrize("f15, f16", [(5.52e9, 5.47e9), (5.47e9, 5.52e9)])
def test_mono_step(tmp_path, f15, f16):
    write_core(tmp_path / "mono_15.raw", f15)
    write_core(tmp_path / "mono_16.raw", f16)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status == 0, stderr
    assert figures["step_15_16_mhz"] == pytest.approx((f15 - f16) / 1e6, rel=1e-4)
    assert figures["f15_ghz"] == pytest.approx(f15 / 1e9, rel=1e-6)
    assert figures["f16_ghz"] == pytest.approx(f16 / 1e9, rel=1e-6)


def test_mono_missing_file(tmp_path):
    write_core(tmp_path / "mono_15.raw", BASE)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status != 0
    assert figures == {}


def test_mono_not_running(tmp_path):
    write_core(tmp_path / "mono_15.raw", BASE)
    write_core(tmp_path / "mono_16.raw", BASE, stop=8e-9, rise=1e-9)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status == 0, stderr
    assert "step_15_16_mhz" not in figures
    assert "mono_16.raw" in stderr
