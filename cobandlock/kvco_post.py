import sys

import numpy

from cobandlock import split
from cobandlock.measure import steepest_slope
from cobandlock.post import describe, figure, lacking, main, note, sweep_frequencies

PROGRAM = "kvco_post"
BENCH = "kvco"

# KVCO SWEEP
# code 0 over 0.3 to 0.9 V, at the control voltages of the files found, no step over 0.1 V; every
# file joins the steps, so a point off the 0.1 V grid splits a step in two
CODE = 0
FIRST, LAST, STEP = 0.3, 0.9, 0.1
FIGURES = ["kvco_mhz_per_v", "kvco_min_mhz_per_v", "f_min_ghz", "f_max_ghz"]
# and the steepest step over the 0.1 V points alone, when the files hold points off that grid
COARSE = "kvco_0p1_mhz_per_v"

# TUNING SPLIT
PAIRS = [0]


def kvco(frequencies):
    """Print the KVCO figures of code 0; return a failure or None."""
    controls = sorted(vctrl for code, vctrl in frequencies if code == CODE and FIRST <= vctrl <= LAST)
    gaps = numpy.diff(controls)
    if not controls or controls[0] != FIRST or controls[-1] != LAST or (gaps > STEP + 1e-6).any():
        found = ", ".join(f"{vctrl:.2f}" for vctrl in controls) or "none"
        return (f"the code {CODE} files cover {found} V, not {FIRST} to {LAST} V in steps of at most {STEP} V, "
                f"so no {', '.join(FIGURES)}")
    points = [(CODE, vctrl) for vctrl in controls]
    failure = lacking(frequencies, points, FIGURES)
    if failure:
        return failure
    values = [frequencies[point] for point in points]
    slope, index, slopes = steepest_slope(controls, values)
    least = int(numpy.argmin(slopes))
    figure("kvco_mhz_per_v", slope / 1e6)
    figure("kvco_min_mhz_per_v", float(slopes[least]) / 1e6)
    figure("f_min_ghz", min(values) / 1e9)
    figure("f_max_ghz", max(values) / 1e9)
    note(PROGRAM, f"steepest step {describe(points[index])} to {controls[index + 1]:.2f} V, "
                  f"flattest {describe(points[least])} to {controls[least + 1]:.2f} V")
    grid = [vctrl for vctrl in controls if abs(vctrl / STEP - round(vctrl / STEP)) < 1e-6]
    if numpy.allclose(numpy.diff(grid), STEP) and grid[0] == FIRST and grid[-1] == LAST and len(grid) < len(controls):
        figure(COARSE, steepest_slope(grid, [frequencies[CODE, vctrl] for vctrl in grid])[0] / 1e6)
    return None


def measure(folder):
    frequencies, failures = sweep_frequencies(folder, BENCH)
    failures.append(kvco(frequencies))
    failures += [split.report(PROGRAM, frequencies, lower) for lower in PAIRS]
    return [failure for failure in failures if failure]


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
