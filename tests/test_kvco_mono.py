import re
import subprocess
import sys

import numpy
import pytest

from cobandlock import band_table, split
from cobandlock.measure import steepest_slope
from cobandlock.post import point_name
from conftest import ROOT, point_vectors, run_post, swept_waves, tank_waves, write_raw

BASE = 6.1e9
CORE_RUN = 40e-9
COUNT = 7.8125e6
KVCO_CONTROLS = [round(0.3 + 0.05 * k, 2) for k in range(13)]
LOW, HIGH = band_table.LOW_VCTRL, band_table.HIGH_VCTRL
# the check's margins in search counts, between the counts at the levels and the kept ranges
MARGINS = (band_table.M_LOW + band_table.M_HIGH) / 4


def write_core(path, frequency, code, vctrl, stop=CORE_RUN, rise=3e-9):
    time, tp, tn = tank_waves(frequency, stop, step=2e-12, swing=0.7, start=0.2e-9, rise=rise)
    return write_raw(path, {"time": time, "v(tp)": tp, "v(tn)": tn, **point_vectors(time, code, vctrl)})


def write_points(folder, bench, frequencies):
    folder.mkdir(parents=True, exist_ok=True)
    for (code, vctrl), frequency in frequencies.items():
        write_core(folder / f"{bench}_c{code:02d}_v{vctrl:.2f}.raw", frequency, code, vctrl)


def kvco_sweep(steps_mhz, overlap_counts=2.25, first_half=0.5):
    """Code 0 from 0.3 to 0.9 V with the given 0.1 V steps, each split at its 0.05 V point with
    first_half of it below, and code 1 at the high level, its kept range overlap_counts over code
    0's at the low level."""
    halves = numpy.ravel([[first_half * step, (1 - first_half) * step] for step in steps_mhz])
    code0 = BASE + 1e6 * numpy.concatenate(([0.0], numpy.cumsum(halves)))
    frequencies = {(0, vctrl): frequency for vctrl, frequency in zip(KVCO_CONTROLS, code0)}
    frequencies[1, HIGH] = frequencies[0, LOW] + (overlap_counts + MARGINS) * COUNT
    return frequencies


def expected_split(frequencies, lower):
    return (frequencies[lower + 1, HIGH] - frequencies[lower, LOW]) / COUNT - MARGINS - 0.5


def point_figures(frequencies):
    return {point_name(code, vctrl): frequency / 1e9 for (code, vctrl), frequency in frequencies.items()}


def split_figures(*lowers):
    return {split.name(lower, part) for lower in lowers for part in ("split", "low", "high", "overlap")}


KVCO_FIGURES = {"kvco_mhz_per_v", "kvco_min_mhz_per_v", "f_min_ghz", "f_max_ghz"}
# printed beside them from the bench's 0.1 V points, and code 0's range between the check levels
KVCO_EXTRA = {"kvco_0p1_mhz_per_v", "band_0_range_counts"}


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
    assert set(figures) == KVCO_FIGURES | KVCO_EXTRA | split_figures(0) | set(points)
    assert figures["kvco_mhz_per_v"] == pytest.approx(steepest, rel=1e-3)
    assert figures["kvco_0p1_mhz_per_v"] == pytest.approx(steepest, rel=1e-3)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(least, abs=0.5)
    code0 = [frequencies[0, vctrl] for vctrl in KVCO_CONTROLS]
    assert figures["f_min_ghz"] == pytest.approx(min(code0) / 1e9, rel=1e-6)
    assert figures["f_max_ghz"] == pytest.approx(max(code0) / 1e9, rel=1e-6)
    for name, value in points.items():
        assert figures[name] == pytest.approx(value, rel=1e-6)
    assert figures["split_0_1_counts"] == pytest.approx(expected_split(frequencies, 0), abs=0.01)
    assert figures["split_0_1_counts"] == pytest.approx(1.75, abs=0.01)
    assert figures["split_0_1_overlap_counts"] == pytest.approx(2.25, abs=0.01)
    assert figures["split_0_1_low_counts"] == pytest.approx(frequencies[0, LOW] / COUNT, abs=0.01)
    assert figures["split_0_1_high_counts"] == pytest.approx(frequencies[1, HIGH] / COUNT, abs=0.01)
    band = (frequencies[0, HIGH] - frequencies[0, LOW]) / COUNT
    assert figures["band_0_range_counts"] == pytest.approx(band, abs=0.01)
    assert "overlap 2.25, less 0.50 of rounding, split 1.75" in stderr


@pytest.mark.parametrize("first_half, fine, coarse", [(0.7, 560, 400), (0.3, 560, 400), (0.5, 400, 400)])
def test_kvco_fine_and_coarse_steps(tmp_path, first_half, fine, coarse):
    # The 0.05 V points give the steepest 0.05 V step; the 0.1 V points alone give the coarse figure
    frequencies = kvco_sweep([25, 30, 40, 35, 30, 25], first_half=first_half)
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    assert figures["kvco_mhz_per_v"] == pytest.approx(fine, rel=1e-3)
    assert figures["kvco_0p1_mhz_per_v"] == pytest.approx(coarse, rel=1e-3)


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
    # A code 0 file at 0.62 V joins the KVCO steps; a point of another code is printed and left out of them
    frequencies = kvco_sweep([25] * 6)
    frequencies[0, 0.62] = frequencies[0, 0.6] + 8e6
    frequencies[7, 0.45] = 5.9e9
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    assert figures["f_c00_v0p62_ghz"] == pytest.approx(frequencies[0, 0.62] / 1e9, rel=1e-6)
    assert figures["f_c07_v0p45_ghz"] == pytest.approx(5.9, rel=1e-6)
    assert figures["kvco_mhz_per_v"] == pytest.approx(400, rel=1e-3)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(150, rel=1e-3)
    assert figures["kvco_0p1_mhz_per_v"] == pytest.approx(250, rel=1e-3)
    assert figures["f_max_ghz"] == pytest.approx(frequencies[0, 0.9] / 1e9, rel=1e-6)
    assert "steepest step code 0 at 0.60 V to 0.62 V" in stderr


@pytest.mark.parametrize("absent, covered, split_kept", [
    ([(0, 0.9)], "0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85", True),
    ([(0, 0.3)], "0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90", False),
    ([(0, 0.3), (0, 0.35)], "0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90", False),
    ([(0, 0.5), (0, 0.55)], "0.30, 0.35, 0.40, 0.45, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90", True),
])
def test_kvco_sweep_short_of_its_range(tmp_path, absent, covered, split_kept):
    # The sweep comes from the files: one missing at an end, or two in the middle, leave a gap that fails
    frequencies = kvco_sweep([25] * 6)
    for point in absent:
        del frequencies[point]
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 1
    assert not (KVCO_FIGURES | {"kvco_0p1_mhz_per_v"}) & set(figures)
    assert (split_figures(0) <= set(figures)) == split_kept
    assert f"cover {covered} V" in stderr


def test_kvco_one_point_out_of_the_middle(tmp_path):
    # One 0.05 V point out leaves a 0.1 V step, which the sweep allows
    frequencies = kvco_sweep([25] * 6)
    del frequencies[0, 0.55]
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 0, stderr
    assert figures["kvco_mhz_per_v"] == pytest.approx(250, rel=1e-3)


@pytest.mark.parametrize("absent, left_out", [
    ((0, LOW), split_figures(0) | KVCO_FIGURES | KVCO_EXTRA),
    ((1, HIGH), split_figures(0) | {"band_0_range_counts"}),
])
def test_kvco_missing_point(tmp_path, absent, left_out):
    frequencies = kvco_sweep([25] * 6)
    frequencies[0, 0.6] += 1e6
    del frequencies[absent]
    write_points(tmp_path, "kvco", frequencies)
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status == 1
    kept = (KVCO_FIGURES | KVCO_EXTRA | split_figures(0)) - left_out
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
    drifting_point(tmp_path, frequencies, (1, HIGH), -50e6)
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
    path = tmp_path / "kvco_c01_v0.90.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    status, figures, stderr = run_post("cobandlock.kvco_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert "kvco_c01_v0.90.raw" in stderr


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
    """The mono bench's six points: codes 15 and 16 at 0.6 V, the lower band of each pair at the low
    level and the upper at the high level, with unequal splits (2.5 and 0.75 counts)."""
    return {(15, 0.6): f15, (16, 0.6): f16, (15, LOW): 5.48e9, (16, HIGH): 5.48e9 + (3.0 + MARGINS) * COUNT,
            (30, LOW): 4.95e9, (31, HIGH): 4.95e9 + (1.25 + MARGINS) * COUNT}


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
    for lower, known in ((15, 2.5), (30, 0.75)):
        assert figures[f"split_{lower}_{lower + 1}_counts"] == pytest.approx(expected_split(frequencies, lower),
                                                                            abs=0.01)
        assert figures[f"split_{lower}_{lower + 1}_counts"] == pytest.approx(known, abs=0.01)


def test_mono_missing_carry_point(tmp_path):
    # The carry lacks code 16 at 0.6 V; the splits need it not
    frequencies = mono_points(5.52e9, 5.47e9)
    del frequencies[16, 0.6]
    write_points(tmp_path, "mono", frequencies)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status == 1
    assert "step_15_16_mhz" not in figures and "f16_ghz" not in figures
    assert {"f15_ghz"} | split_figures(15, 30) <= set(figures)
    assert "code 16 at 0.60 V" in stderr and "step_15_16_mhz" in stderr


@pytest.mark.parametrize("absent, lacking", [((16, HIGH), 15), ((15, LOW), 15), ((31, HIGH), 30), ((30, LOW), 30)])
def test_mono_missing_split_point(tmp_path, absent, lacking):
    frequencies = mono_points(5.52e9, 5.47e9)
    del frequencies[absent]
    write_points(tmp_path, "mono", frequencies)
    status, figures, stderr = run_post("cobandlock.mono_post", tmp_path)
    assert status == 1
    kept = 45 - lacking
    assert not split_figures(lacking) & set(figures)
    assert {"step_15_16_mhz"} | split_figures(kept) <= set(figures)
    assert f"code {absent[0]} at {absent[1]:.2f} V" in stderr and f"split_{lacking}_{lacking + 1}_counts" in stderr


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

def split_points(lower, low, high):
    """Frequencies of the pair's two points from band lower's count at the low level and band lower + 1's
    at the high level."""
    return {(lower, LOW): low * COUNT, (lower + 1, HIGH): high * COUNT}


def test_count_is_a_reference_window():
    assert split.COUNT_HZ == pytest.approx(7.8125e6, rel=1e-12)


def test_check_levels_and_rounding():
    # Windows 4 x the search's: a quarter count each way a reading, half a count over two readings
    assert (split.LOW, split.HIGH) == (band_table.LOW_VCTRL, band_table.HIGH_VCTRL)
    assert split.ROUNDING == pytest.approx(0.5, abs=1e-12)
    # margins of 8 and 10 check counts: 2 and 2.5 search counts
    assert (split.MARGIN_LOW, split.MARGIN_HIGH) == (band_table.M_LOW / 4, band_table.M_HIGH / 4)
    assert MARGINS == pytest.approx(4.5, abs=1e-12)
    assert split.PAIRS == [(0, 1), (15, 16), (30, 31)]


@pytest.mark.parametrize("low, high, value", [
    # band 30 at 601.60 counts at the low level, kept from 603.60; band 31 at 610.35 at the high
    # level, kept up to 607.85: 4.25 of overlap, 3.75 of split
    (601.60, 610.35, 3.75),
    # just the row's 0.5: one count of kept overlap
    (601.60, 607.10, 0.50),
    # the kept ranges apart by one count: -1.5
    (601.60, 605.10, -1.50),
    # the counts at the levels overlap by 2.25 and the kept ranges not: -2.75
    (601.60, 603.85, -2.75),
])
def test_split_known_answer(low, high, value):
    result = split.split(split_points(30, low, high), 30)
    assert result == pytest.approx((value, low, high), abs=1e-9)


def test_report_prints_the_parts(capsys):
    frequencies = split_points(15, 700.0, 707.25)
    frequencies[15, HIGH] = 712.0 * COUNT
    assert split.report("test", frequencies, 15) is None
    printed = capsys.readouterr()
    figures = {key: float(value) for key, value in (line.split(" = ") for line in printed.out.splitlines())}
    assert figures == pytest.approx({"split_15_16_counts": 2.25, "split_15_16_low_counts": 700.0,
                                     "split_15_16_high_counts": 707.25, "split_15_16_overlap_counts": 2.75,
                                     "band_15_range_counts": 12.0})
    assert "band 15 700.00 to 712.00, band 16 ? to 707.25 counts" in printed.err
    assert "kept ranges (margins 2.00 and 2.50) overlap 2.75, less 0.50 of rounding, split 2.25" in printed.err


def test_report_lacking_a_point():
    frequencies = split_points(30, 601.6, 608.35)
    frequencies[31, HIGH] = None
    failure = split.report("test", frequencies, 30)
    assert "code 31 at 0.90 V" in failure and "split_30_31_counts" in failure


@pytest.mark.parametrize("values, key, value", [
    ({"tt": 1.2, "ss_cold": 0.7, "ff_hot": 2.1}, "ss_cold", 0.7),
    ({"ff_hot": 2.1, "ss_cold": 0.7, "tt": 1.2}, "ss_cold", 0.7),
    ({"ss_cold": 0.7, "ff_hot": -0.2}, "ff_hot", -0.2),
    ({"ff_hot": -0.2, "ss_cold": 0.7}, "ff_hot", -0.2),
])
def test_worst_takes_the_least(values, key, value):
    assert split.worst(values) == (key, value)


def test_worst_lacking_fails():
    with pytest.raises(ValueError, match="ss_hot"):
        split.worst({"tt": 1.0, "ss_hot": None})
    with pytest.raises(ValueError):
        split.worst({})


def test_table_over_corners():
    runs = {"tt": split_points(30, 601.6, 608.35), "ff_hot": split_points(30, 620.0, 625.6)}
    for frequencies in runs.values():
        frequencies.update(split_points(0, 780.0, 788.5))
        frequencies.update(split_points(15, 700.0, 707.5))
    runs["tt"].update(split_points(0, 780.0, 787.5))
    lines = split.table(runs)
    assert "| (30, 31) | ff_hot | 620.00 |  |  | 625.60 | 1.10 | 0.60 |" in lines
    assert "worst split of (30, 31): 0.60 counts at ff_hot" in lines
    assert "worst split of (0, 1): 2.50 counts at tt" in lines
    assert "worst split of (15, 16): 2.50 counts at tt" in lines


def test_table_lacking_a_point():
    runs = {"tt": {**split_points(0, 780.0, 788.5), **split_points(15, 700.0, 707.5), (30, LOW): 4.7e9}}
    lines = split.table(runs)
    assert "(30, 31): no split at tt" in lines


def test_split_command(tmp_path):
    # Two corners' run folders, kvco and mono; a folder with neither bench's files fails
    for corner, shift in (("tt", 0.0), ("ff_hot", 30e6)):
        write_points(tmp_path / f"kvco_{corner}", "kvco", {point: f + shift for point, f in kvco_sweep([25] * 6).items()})
        write_points(tmp_path / f"mono_{corner}", "mono", mono_points(5.52e9 + shift, 5.47e9 + shift))
    arguments = [f"{corner}={tmp_path}/{bench}_{corner}" for corner in ("tt", "ff_hot") for bench in ("kvco", "mono")]
    done = subprocess.run([sys.executable, "-m", "cobandlock.split", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "worst split of (30, 31): 0.75 counts at" in done.stdout
    assert "worst split of (0, 1): 1.75 counts at" in done.stdout
    (tmp_path / "empty").mkdir()
    done = subprocess.run([sys.executable, "-m", "cobandlock.split", f"tt={tmp_path}/empty"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "not CORNER=FOLDER" in done.stderr


# THE DECKS' CHECK LEVELS

def control_block(deck):
    return (ROOT / "benches" / deck).read_text().split(".control", 1)[1]


def loop_after(block, opening):
    """The lines of the foreach loop that opens with the line given, up to its 'end'."""
    lines = block.split("\n")
    start = [index for index, line in enumerate(lines) if line.strip() == opening]
    assert len(start) == 1, f"one line '{opening}' expected"
    body = []
    for line in lines[start[0] + 1:]:
        if line.strip() == "end":
            return body
        body.append(line.strip())
    raise AssertionError(f"no end after '{opening}'")


def levels_of(lines):
    """Control voltages that a loop's lines set or write into their file names."""
    held = {float(line.split("=")[1]) for line in lines if line.startswith("alterparam vctrl")}
    named = {float(value) for line in lines for value in re.findall(r"_v(\d\.\d{2})\.raw", line)}
    return held, named


def test_kvco_deck_holds_the_check_levels():
    block = control_block("kvco.sp")
    code0 = re.search(r"^foreach vc ([\d. ]+)$", block, re.M)
    assert code0 and f"{band_table.LOW_VCTRL:.2f}" in code0[1].split()
    code1 = block.split("alterparam code = 1", 1)[1]
    assert re.search(r"^foreach vc ([\d. ]+)$", code1, re.M)[1].split() == [f"{band_table.HIGH_VCTRL:.2f}"]


@pytest.mark.parametrize("opening, level", [("foreach code 15 30", "LOW_VCTRL"), ("foreach code 16 31", "HIGH_VCTRL")])
def test_mono_deck_holds_the_check_levels(opening, level):
    held, named = levels_of(loop_after(control_block("mono.sp"), opening))
    assert held == named == {getattr(band_table, level)}
