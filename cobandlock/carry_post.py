"""The monotonic carry alone: f(15) - f(16) at 0.6 V, from the carry bench of the drawn core."""
import sys

from cobandlock.mono_post import BENCH, carry
from cobandlock.post import main, sweep_frequencies

PROGRAM = "carry_post"


def measure(folder):
    frequencies, failures = sweep_frequencies(folder, BENCH)
    carry(frequencies, failures)
    return [failure for failure in failures if failure]


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
