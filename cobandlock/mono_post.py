import sys

from cobandlock.measure import NotMeasured
from cobandlock.post import figure, main, note, tank_frequency

PROGRAM = "mono_post"
CODES = (15, 16)


def measure(folder):
    frequencies = {}
    failures = []
    for code in CODES:
        path = folder / f"mono_{code}.raw"
        try:
            frequencies[code] = tank_frequency(path)
        except NotMeasured as reason:
            failures.append(f"{path.name}: {reason}")
    for code, frequency in frequencies.items():
        figure(f"f{code}_ghz", frequency / 1e9)
    if failures:
        note(PROGRAM, "no frequency from " + "; ".join(failures) + "; step_15_16_mhz left out")
        return
    figure("step_15_16_mhz", (frequencies[15] - frequencies[16]) / 1e6)


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
