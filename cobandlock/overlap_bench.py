import os
import sys
from pathlib import Path

import numpy

from .post import note
from . import characterise
from .model import CODES, ParameterError, with_balanced_swing
from .spice import SimulationFailed

ENDS = (0.3, 0.9)

# REDUCED GRID
# the control voltages of the row and every other swing of the model's grid: the least overlap
# at tt moves by 0.04 points against the full grid (63.74 and 63.78%, from one tank run at tt);
# the model bench holds this reduced model against the transistors at its check points
CONTROLS = (0.3, 0.6, 0.9)
SWINGS = characterise.SWINGS[::2]


def reduced_model(parts, source="the overlap bench's parameters"):
    """The overlap bench's model: the tank on the reduced grid, its swing from the energy balance."""
    return with_balanced_swing(parts, source=source)


def overlaps(table):
    """Overlap of each pair of adjacent bands as a share of the smaller span, percent, and the spans.

    table holds each code's frequency at the two ends of the control range (rows in code order);
    the overlap is the part of the two bands' ranges that both cover, whichever of them runs higher.
    """
    table = numpy.sort(numpy.asarray(table, dtype=float), axis=1)
    spans = table[:, 1] - table[:, 0]
    shared = numpy.minimum(table[1:, 1], table[:-1, 1]) - numpy.maximum(table[1:, 0], table[:-1, 0])
    return 100 * shared / numpy.minimum(spans[:-1], spans[1:]), spans


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parts = {"corner": characterise.corner()}
        parts.update(characterise.tank(folder, controls=CONTROLS, swings=SWINGS))
        tank = reduced_model(parts)
    except (SimulationFailed, characterise.CharacterisationFailed, ParameterError, ValueError) as error:
        print(f"overlap: {error}", file=sys.stderr)
        return 1
    shares, spans = overlaps(tank.table(ENDS))
    worst = int(numpy.argmin(shares))
    print(f"overlap_pct = {shares[worst]:.2f}")
    print(f"overlap_worst_code = {worst}")
    print(f"span_min_mhz = {spans.min() / 1e6:.2f}")
    print(f"f_c0_v0p9_ghz = {tank.frequency(0, 0.9) / 1e9:.5f}")
    print(f"f_c31_v0p3_ghz = {tank.frequency(CODES - 1, 0.3) / 1e9:.5f}")
    note("overlap", f"least between bands {worst} and {worst + 1}; swing from the energy balance "
          f"{', '.join(f'{value:.3f}' for value in tank.swing_amplitudes)} V at codes 0, 16, 31")
    return 0


if __name__ == "__main__":
    sys.exit(main())
