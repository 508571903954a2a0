import numpy
import pytest

from cobandlock import split
from cobandlock.measure import steepest_slope
from cobandlock.post import point_name
from conftest import point_vectors, run_post, swept_waves, tank_waves, write_raw

BASE = 6.1e9
CORE_RUN = 40e-9
COUNT = 7.8125e6
KVCO_CONTROLS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def write_core(path, frequency, code, vctrl, stop=CORE_RUN, rise=3e-9):
    time, tp, tn = tank_waves(frequency, stop, step=2e-12, swing=0.7, start=0.2e-9, rise=rise)
    return write_raw(path, {"time": time, "v(tp)": tp, "v(tn)": tn, **point_vectors(time, code, vctrl)})


def write_points(folder, bench, frequencies):
    for (code, vctrl), frequency in frequencies.items():
        write_core(folder / f"{bench}_c{code:02d}_v{vctrl:.2f}.raw", frequency, code, vctrl)


def kvco_sweep(steps_mhz, above_counts=6.5, step_counts=12.0):
    """Code 0 from 0.3 to 0.9 V with the given 0.1 V steps, and code 1 at 0.6 and 0.9 V."""
    code0 = BASE + 1e6 * numpy.concatenate(([0.0], numpy.cumsum(steps_mhz)))
    frequencies = {(0, vctrl): frequency for vctrl, frequency in zip(KVCO_CONTROLS, code0)}
    frequencies[1, 0.6] = frequencies[0, 0.6] - step_counts * COUNT
    frequencies[1, 0.9] = frequencies[1, 0.6] + above_counts * COUNT
    return frequencies


def expected_slack(frequencies, lower, half_step):
    above = (frequencies[lower + 1, 0.9] - frequencies[lower + 1, 0.6]) / COUNT
    below = (frequencies[lower, 0.6] - frequencies[lower, 0.3]) / COUNT
    step = (frequencies[lower, 0.6] - frequencies[lower + 1, 0.6]) / COUNT
    return min(above - half_step - 1, below - step + half_step - 1)


def point_figures(frequencies):
    return {point_name(code, vctrl): frequency / 1e9 for (code, vctrl), frequency in frequencies.items()}


def split_figures(*lowers):
    return {split.name(lower, part) for lower in lowers for part in ("slack", "above", "below", "step")}


KVCO_FIGURES = {"kvco_mhz_per_v", "kvco_min_mhz_per_v", "f_min_ghz", "f_max_ghz"}


# KVCO

@pytest.mark.parametrize("steps_mhz, steepest, least", [
    ([38, 20, 22, 24, 26, 28], 380, 200),
    ([20, 22, 24, 26, 28, 38], 380, 200),
    ([21, 23, 37.5, 25, 27, 29], 375, 210),
    ([-38, -20, -22, -24, -26, -28], -380, -380),
    ([30, 25, -5, 20, 35, 30], 350, -50),
])
def test_kvco_figures(tmp_path, steps_mhz, steepest, least):
    frequencies = kvco_sweep(steps_mhz)
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    points = point_figures(frequencies)
    assert set(figures) == KVCO_FIGURES | split_figures(0) | set(points)
    assert figures["kvco_mhz_per_v"] == pytest.approx(steepest, rel=1e-3)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(least, abs=0.5)
    code0 = [frequencies[0, vctrl] for vctrl in KVCO_CONTROLS]
    assert figures["f_min_ghz"] == pytest.approx(min(code0) / 1e9, rel=1e-6)
    assert figures["f_max_ghz"] == pytest.approx(max(code0) / 1e9, rel=1e-6)
    for name, value in points.items():
        assert figures[name] == pytest.approx(value, rel=1e-6)
    half_step = split.HALF_STEPS[6.0e9]
    assert figures["split_0_1_counts"] == pytest.approx(expected_slack(frequencies, 0, half_step), abs=0.01)
    assert figures["split_0_1_above_counts"] == pytest.approx(6.5, abs=0.01)
    assert figures["split_0_1_step_counts"] == pytest.approx(12.0, abs=0.01)
    below = (frequencies[0, 0.6] - frequencies[0, 0.3]) / COUNT
    assert figures["split_0_1_below_counts"] == pytest.approx(below, abs=0.01)
    assert f"h = {half_step}" in stderr


def test_point_names():
    assert point_name(0, 0.3) == "f_c00_v0p30_ghz"
    assert point_name(31, 0.9) == "f_c31_v0p90_ghz"


def test_steepest_slope_any_order():
    controls = [0.3, 0.4, 0.5, 0.6]
    frequencies = [5.00e9, 5.03e9, 5.05e9, 5.06e9]
    assert steepest_slope(controls, frequencies)[0] == pytest.approx(3e8)
    assert steepest_slope(controls[::-1], frequencies[::-1])[0] == pytest.approx(3e8)
    assert steepest_slope([0.5, 0.3, 0.6, 0.4], [5.05e9, 5.00e9, 5.06e9, 5.03e9])[0] == pytest.approx(3e8)
    assert steepest_slope(controls, frequencies[::-1])[0] == pytest.approx(-3e8)


def test_sweep_is_read_from_the_files(tmp_path):
    # A code 0 file at 0.65 V joins the KVCO steps; a point of another code is printed and left out of them
    frequencies = kvco_sweep([25] * 6)
    frequencies[0, 0.65] = frequencies[0, 0.6] + 20e6
    frequencies[7, 0.45] = 5.9e9
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    assert figures["f_c00_v0p65_ghz"] == pytest.approx(frequencies[0, 0.65] / 1e9, rel=1e-6)
    assert figures["f_c07_v0p45_ghz"] == pytest.approx(5.9, rel=1e-6)
    assert figures["kvco_mhz_per_v"] == pytest.approx(400, rel=1e-3)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(100, rel=1e-3)
    assert figures["f_max_ghz"] == pytest.approx(frequencies[0, 0.9] / 1e9, rel=1e-6)
    assert "steepest step code 0 at 0.60 V to 0.65 V" in stderr


@pytest.mark.parametrize("absent, covered, split_kept", [
    ((0, 0.9), "0.30, 0.40, 0.50, 0.60, 0.70, 0.80", True),
    ((0, 0.3), "0.40, 0.50, 0.60, 0.70, 0.80, 0.90", False),
    ((0, 0.5), "0.30, 0.40, 0.60, 0.70, 0.80, 0.90", True),
])
def test_kvco_sweep_short_of_its_range(tmp_path, absent, covered, split_kept):
    # The sweep comes from the files: one missing at an end or in the middle leaves a gap that fails
    frequencies = kvco_sweep([25] * 6)
    del frequencies[absent]
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 1
    assert not KVCO_FIGURES & set(figures)
    assert (split_figures(0) <= set(figures)) == split_kept
    assert f"cover {covered} V" in stderr


@pytest.mark.parametrize("absent, left_out", [
    ((0, 0.6), KVCO_FIGURES | split_figures(0)),
    ((1, 0.9), split_figures(0)),
    ((1, 0.6), split_figures(0)),
])
def test_kvco_missing_point(tmp_path, absent, left_out):
    frequencies = kvco_sweep([25] * 6)
    frequencies[0, 0.6] += 1e6
    del frequencies[absent]
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 1
    kept = (KVCO_FIGURES | split_figures(0)) - left_out
    assert set(figures) == kept | set(point_figures(frequencies))
    assert f"code {absent[0]} at {absent[1]:.2f} V" in stderr
    assert "split_0_1_counts" in stderr


def drifting_point(folder, frequencies, point, drift):
    """Write the point's file with its frequency rising by drift over the last 30 ns of 60 ns."""
    stop = 60e-9

    def frequency(time):
        return frequencies[point] + drift * numpy.clip((time - (stop - 30e-9)) / 30e-9, 0, 1)

    code, vctrl = point
    time, tp, tn = swept_waves(frequency, stop)
    write_raw(folder / f"kvco_c{code:02d}_v{vctrl:.2f}.raw",
              {"time": time, "v(tp)": tp, "v(tn)": tn, **point_vectors(time, code, vctrl)})


def test_kvco_drifting_point(tmp_path):
    # 50 MHz over the last 30 ns, 0.27 % between the last two groups of 50 periods, fails the 0.05 % rule:
    # that point and what needs it are left out, and the post fails naming it
    frequencies = kvco_sweep([25] * 6)
    write_points(tmp_path, "kvco", frequencies)
    drifting_point(tmp_path, frequencies, (0, 0.5), 50e6)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 1
    assert "f_c00_v0p50_ghz" not in figures
    assert not KVCO_FIGURES & set(figures)
    assert split_figures(0) <= set(figures)
    assert "code 0 at 0.50 V (kvco_c00_v0.50.raw)" in stderr and "not settled" in stderr


def test_kvco_steady_points(tmp_path):
    # The same run with a steady tone at that point passes
    frequencies = kvco_sweep([25] * 6)
    write_points(tmp_path, "kvco", frequencies)
    drifting_point(tmp_path, frequencies, (0, 0.5), 0.0)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    assert figures["f_c00_v0p50_ghz"] == pytest.approx(frequencies[0, 0.5] / 1e9, rel=1e-5)


def test_kvco_drifting_split_point(tmp_path):
    frequencies = kvco_sweep([25] * 6)
    write_points(tmp_path, "kvco", frequencies)
    drifting_point(tmp_path, frequencies, (1, 0.9), -50e6)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 1
    assert KVCO_FIGURES <= set(figures)
    assert not split_figures(0) & set(figures)
    assert "code 1 at 0.90 V (kvco_c01_v0.90.raw)" in stderr and "not settled" in stderr


@pytest.mark.parametrize("stop, rise", [(8e-9, 1e-9), (15e-9, 1e-9)])
def test_kvco_too_few_periods(tmp_path, stop, rise):
    # About 49 and 92 periods at 6.15 GHz: the rule needs two groups of 50
    frequencies = kvco_sweep([25] * 6)
    write_points(tmp_path, "kvco", frequencies)
    write_core(tmp_path / "kvco_c00_v0.50.raw", frequencies[0, 0.5], 0, 0.5, stop=stop, rise=rise)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 1
    assert "kvco_mhz_per_v" not in figures and "f_c00_v0p50_ghz" not in figures
    assert "kvco_c00_v0.50.raw" in stderr and "periods in the run" in stderr


# UNREADABLE RUNS

def test_kvco_truncated_file(tmp_path):
    write_points(tmp_path, "kvco", kvco_sweep([25] * 6))
    path = tmp_path / "kvco_c00_v0.90.raw"
    path.write_bytes(path.read_bytes()[:-16])
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert "kvco_c00_v0.90.raw" in stderr


def test_kvco_garbled_file(tmp_path):
    write_points(tmp_path, "kvco", kvco_sweep([25] * 6))
    path = tmp_path / "kvco_c01_v0.60.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert "kvco_c01_v0.60.raw" in stderr


@pytest.mark.parametrize("name", ["kvco_c0_v0.60.raw", "kvco_c00_v0.6.raw", "kvco_0.60.raw", "kvco_c00_v0.60.raw.raw"])
def test_kvco_unparsed_name(tmp_path, name):
    write_points(tmp_path, "kvco", kvco_sweep([25] * 6))
    write_core(tmp_path / name, BASE, 0, 0.6)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert name in stderr


@pytest.mark.parametrize("code, vctrl", [(0, 0.5), (1, 0.4), (16, 0.4), (4, 0.4), (0, 0.394), (0, 0.406)])
def test_kvco_point_not_as_named(tmp_path, code, vctrl):
    # A run whose code pins or control voltage differ from its file's name: the deck did not set its point
    write_points(tmp_path, "kvco", kvco_sweep([25] * 6))
    write_core(tmp_path / "kvco_c00_v0.40.raw", BASE, code, vctrl)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 2
    assert figures == {}
    assert f"simulated code {code} at {vctrl:.3f} V" in stderr


@pytest.mark.parametrize("code, vctrl", [(0, 0.396), (0, 0.404)])
def test_kvco_point_within_agreement(tmp_path, code, vctrl):
    write_points(tmp_path, "kvco", kvco_sweep([25] * 6))
    write_core(tmp_path / "kvco_c00_v0.40.raw", BASE + 25e6, code, vctrl)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr


def test_kvco_without_point_vectors(tmp_path):
    write_points(tmp_path, "kvco", kvco_sweep([25] * 6))
    time, tp, tn = tank_waves(BASE, CORE_RUN, start=0.2e-9)
    vectors = {"time": time, "v(tp)": tp, "v(tn)": tn, **point_vectors(time, 0, 0.6)}
    del vectors["v(code3)"]
    write_raw(tmp_path / "kvco_c00_v0.60.raw", vectors)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 2
    assert figures == {}
    assert "code3" in stderr


def test_kvco_no_files(tmp_path):
    write_points(tmp_path, "mono", {(15, 0.6): BASE})
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status != 0
    assert figures == {}


# MONO

def mono_points(f15, f16):
    """The mono bench's eight points around codes 15 and 16 at 0.6 V, with unequal splits."""
    return {(15, 0.3): f15 - 9.0 * COUNT, (15, 0.6): f15, (16, 0.6): f16, (16, 0.9): f16 + 4.5 * COUNT,
            (30, 0.3): 4.95e9, (30, 0.6): 4.95e9 + 7.0 * COUNT, (31, 0.6): 4.95e9 + 3.5 * COUNT,
            (31, 0.9): 4.95e9 + 6.0 * COUNT}


@pytest.mark.parametrize("f15, f16", [(5.52e9, 5.47e9), (5.47e9, 5.52e9)])
def test_mono_figures(tmp_path, f15, f16):
    frequencies = mono_points(f15, f16)
    write_points(tmp_path, "mono", frequencies)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status == 0, stderr
    assert set(figures) == {"step_15_16_mhz", "f15_ghz", "f16_ghz"} | split_figures(15, 30) | set(
        point_figures(frequencies))
    assert figures["step_15_16_mhz"] == pytest.approx((f15 - f16) / 1e6, rel=1e-4)
    assert figures["f15_ghz"] == pytest.approx(f15 / 1e9, rel=1e-6)
    assert figures["f16_ghz"] == pytest.approx(f16 / 1e9, rel=1e-6)
    for lower, target in ((15, 5.5e9), (30, 5.0e9)):
        expected = expected_slack(frequencies, lower, split.HALF_STEPS[target])
        assert figures[f"split_{lower}_{lower + 1}_counts"] == pytest.approx(expected, abs=0.01)


def test_mono_missing_point(tmp_path):
    frequencies = mono_points(5.52e9, 5.47e9)
    del frequencies[16, 0.6]
    write_points(tmp_path, "mono", frequencies)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status == 1
    assert "step_15_16_mhz" not in figures and "f16_ghz" not in figures
    assert not split_figures(15) & set(figures)
    assert {"f15_ghz"} | split_figures(30) <= set(figures)
    assert "code 16 at 0.60 V" in stderr and "step_15_16_mhz" in stderr


def test_mono_not_running(tmp_path):
    write_points(tmp_path, "mono", mono_points(5.52e9, 5.47e9))
    write_core(tmp_path / "mono_c16_v0.60.raw", BASE, 16, 0.6, stop=8e-9, rise=1e-9)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status == 1
    assert "step_15_16_mhz" not in figures
    assert "code 16 at 0.60 V (mono_c16_v0.60.raw)" in stderr


def test_mono_truncated_file(tmp_path):
    write_points(tmp_path, "mono", mono_points(5.52e9, 5.47e9))
    path = tmp_path / "mono_c30_v0.30.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status != 0
    assert figures == {}


# CARRY (the drawn core's locked row: codes 15 and 16 at 0.6 V alone)

@pytest.mark.parametrize("f15, f16", [(5.52e9, 5.47e9), (5.47e9, 5.52e9)])
def test_carry_figures(tmp_path, f15, f16):
    frequencies = {(15, 0.6): f15, (16, 0.6): f16}
    write_points(tmp_path, "mono", frequencies)
    status, figures, stderr = run_post("cobandlock.carry_post", tmp_path)
    assert status == 0, stderr
    assert {"step_15_16_mhz", "f15_ghz", "f16_ghz"} <= set(figures)
    assert not split_figures(15, 30) & set(figures)
    assert figures["step_15_16_mhz"] == pytest.approx((f15 - f16) / 1e6, rel=1e-4)


def test_carry_missing_point(tmp_path):
    write_points(tmp_path, "mono", {(15, 0.6): 5.52e9})
    status, figures, stderr = run_post("cobandlock.carry_post", tmp_path)
    assert status == 1
    assert "step_15_16_mhz" not in figures
    assert "code 16 at 0.60 V" in stderr


# TUNING SPLIT

def split_points(lower, above, below, step, middle=5.5e9):
    """Frequencies of the pair's four points from its counts above, below and step."""
    return {(lower, 0.3): middle - below * COUNT, (lower, 0.6): middle,
            (lower + 1, 0.6): middle - step * COUNT, (lower + 1, 0.9): middle - (step - above) * COUNT}


def test_count_is_a_reference_window():
    assert split.COUNT_HZ == pytest.approx(7.8125e6, rel=1e-12)


@pytest.mark.parametrize("above, below, step, half_step, slack", [
    # above side short: 3.0 - (3 + 1) = -1.0 against 14.0 - (12.0 - 3 + 1) = 4.0
    (3.0, 14.0, 12.0, 3, -1.0),
    # below side short: 6.5 - 4 = 2.5 against 9.0 - 10.0 = -1.0
    (6.5, 9.0, 12.0, 3, -1.0),
    # both met, the above side tighter: 7.0 - 5 = 2.0 against 10.5 - (11.0 - 4 + 1) = 2.5
    (7.0, 10.5, 11.0, 4, 2.0),
    # both met, the below side tighter: 5.75 - 3 = 2.75 against 4.25 - (3.5 - 2 + 1) = 1.75
    (5.75, 4.25, 3.5, 2, 1.75),
])
def test_split_slack(above, below, step, half_step, slack):
    least, *parts = split.slack(split_points(15, above, below, step), 15, half_step)
    assert least == pytest.approx(slack, abs=1e-9)
    assert parts == pytest.approx([above, below, step], abs=1e-9)


def test_half_steps_are_the_search_inputs():
    # One integer per target, within the search's 4-bit half_step input, and one target for every pair
    assert set(split.HALF_STEPS) == {5.0e9, 5.5e9, 6.0e9}
    for value in split.HALF_STEPS.values():
        assert isinstance(value, int) and 0 <= value <= 15
    assert set(split.TARGETS) == {(0, 1), (15, 16), (30, 31)}
    assert set(split.TARGETS.values()) <= set(split.HALF_STEPS)


@pytest.mark.parametrize("half_step", [1, 2, 5])
def test_report_takes_the_table(monkeypatch, capsys, half_step):
    # A changed table entry changes the printed slack and the note
    monkeypatch.setitem(split.HALF_STEPS, 5.5e9, half_step)
    frequencies = split_points(15, 6.0, 9.0, 8.0)
    assert split.report("test", frequencies, 15) is None
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    expected = min(6.0 - half_step - 1, 9.0 - (8.0 - half_step + 1))
    assert float(figures["split_15_16_counts"]) == pytest.approx(expected, abs=1e-6)
    assert f"h = {half_step}" in printed.err


def test_report_lacking_a_point():
    frequencies = split_points(30, 6.0, 9.0, 8.0)
    frequencies[31, 0.9] = None
    failure = split.report("test", frequencies, 30)
    assert "code 31 at 0.90 V" in failure and "split_30_31_counts" in failure
