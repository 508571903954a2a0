import sys

from cobandlock.measure import NotMeasured, steepest_slope
from cobandlock.post import figure, main, note, tank_frequency

PROGRAM = "kvco_post"

# CONTROL POINTS, 0.3 TO 0.9 V
CONTROLS = [round(0.3 + 0.1 * step, 2) for step in range(7)]


def measure(folder):
    # An unreadable file fails the run; one without a clean oscillation leaves the figures out
    paths = {control: folder / f"kvco_{control:.2f}.raw" for control in CONTROLS}
    frequencies = {}
    failures = []
    for control, path in paths.items():
        try:
            frequencies[control] = tank_frequency(path)
        except NotMeasured as reason:
            failures.append(f"{path.name}: {reason}")
    if failures:
        note(PROGRAM, "no frequency from " + "; ".join(failures) + "; no figure printed")
        return
    values = [frequencies[control] for control in CONTROLS]
    slope, index, slopes = steepest_slope(CONTROLS, values)
    figure("kvco_mhz_per_v", slope / 1e6)
    figure("f_min_ghz", min(values) / 1e9)
    figure("f_max_ghz", max(values) / 1e9)
    note(PROGRAM, f"steepest step {CONTROLS[index]:.2f} to {CONTROLS[index + 1]:.2f} V")
    if (slopes > 0).any() and (slopes < 0).any():
        note(PROGRAM, "the tuning curve is not monotonic over 0.3 to 0.9 V")


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
