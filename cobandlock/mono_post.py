import sys

from cobandlock import split
from cobandlock.post import figure, lacking, main, sweep_frequencies

PROGRAM = "mono_post"
BENCH = "mono"

# CARRY AT 0.6 V
BELOW_CARRY, ABOVE_CARRY = (15, 0.6), (16, 0.6)

# TUNING SPLIT
PAIRS = [15, 30]


def carry(frequencies, failures):
    """Print f15, f16 and their step at 0.6 V, or add what is lacking to failures."""
    for point, name in ((BELOW_CARRY, "f15_ghz"), (ABOVE_CARRY, "f16_ghz")):
        if frequencies.get(point) is not None:
            figure(name, frequencies[point] / 1e9)
    failure = lacking(frequencies, [BELOW_CARRY, ABOVE_CARRY], ["step_15_16_mhz"])
    if failure:
        failures.append(failure)
    else:
        figure("step_15_16_mhz", (frequencies[BELOW_CARRY] - frequencies[ABOVE_CARRY]) / 1e6)


def measure(folder):
    frequencies, failures = sweep_frequencies(folder, BENCH)
    carry(frequencies, failures)
    failures += [split.report(PROGRAM, frequencies, lower) for lower in PAIRS]
    return [failure for failure in failures if failure]


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
