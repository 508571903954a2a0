"""Tuning split of adjacent bands at the band check's levels and margins.

After its five-step search at 0.6 V the band search holds the control voltage at a low and a
high check level and counts a window at each. It keeps band c for targets from M_LOW check
counts above f(c, LOW) to M_HIGH below f(c, HIGH). A target between bands c and c + 1 (band
c + 1 the lower in frequency) is served when the two bands' kept ranges overlap: band c keeps
down to f(c, LOW) + M_LOW check counts, band c + 1 up to f(c + 1, HIGH) - M_HIGH. The split of
the pair is that overlap in search counts less the rounding of the two check windows.
"""
import sys
from pathlib import Path

from cobandlock import band_table
from cobandlock.measure import NotMeasured
from cobandlock.post import describe, figure, lacking, note, sweep, tank_frequency

# COUNT
# 512 cycles of the 125 MHz reference count the tank divided by 32
REFERENCE_HZ = 125e6
WINDOW_CYCLES = 512
DIVISION = 32
COUNT_HZ = REFERENCE_HZ * DIVISION / WINDOW_CYCLES

# CHECK LEVELS AND MARGINS
LOW, HIGH = band_table.LOW_VCTRL, band_table.HIGH_VCTRL

# ROUNDING
# The check windows count 4 x the search's window, so a reading may be one of its own counts, a
# quarter of the search's, off: half a count over the two readings that the overlap takes.
CHECK_WINDOWS = 4
ROUNDING = 2 / CHECK_WINDOWS
MARGIN_LOW = band_table.M_LOW / CHECK_WINDOWS    # in search counts
MARGIN_HIGH = band_table.M_HIGH / CHECK_WINDOWS

# PAIRS
PAIRS = [(0, 1), (15, 16), (30, 31)]


def name(lower, part="split"):
    """Figure name of a pair's split, or of its part: low (band lower at LOW), high (band
    lower + 1 at HIGH) or overlap (of the kept ranges), all in counts."""
    if part == "split":
        return f"split_{lower}_{lower + 1}_counts"
    return f"split_{lower}_{lower + 1}_{part}_counts"


def points(lower):
    """The two points that the split of bands lower and lower + 1 needs."""
    return [(lower, LOW), (lower + 1, HIGH)]


def split(frequencies, lower):
    """(split, low, high) in counts for the pair (lower, lower + 1).

    low is band lower's count at the low check level, and high band lower + 1's count at the
    high check level; the kept ranges overlap by high - MARGIN_HIGH - (low + MARGIN_LOW), and
    the split is that overlap less ROUNDING.
    """
    low = frequencies[lower, LOW] / COUNT_HZ
    high = frequencies[lower + 1, HIGH] / COUNT_HZ
    return overlap(low, high) - ROUNDING, low, high


def overlap(low, high):
    """Overlap in counts of the kept ranges from the two counts at the levels."""
    return high - MARGIN_HIGH - (low + MARGIN_LOW)


def band_range(frequencies, code):
    """(count at LOW, count at HIGH) of a band; None for an end that the run lacks."""
    return tuple(None if frequencies.get((code, level)) is None else frequencies[code, level] / COUNT_HZ
                 for level in (LOW, HIGH))


def report(program, frequencies, lower):
    """Print the pair's split and its parts; return a failure naming the points it lacks, or None."""
    failure = lacking(frequencies, points(lower), [name(lower)])
    if failure:
        return failure
    value, low, high = split(frequencies, lower)
    figure(name(lower), value)
    figure(name(lower, "low"), low)
    figure(name(lower, "high"), high)
    figure(name(lower, "overlap"), overlap(low, high))
    ranges = []
    for code in (lower, lower + 1):
        ends = band_range(frequencies, code)
        if None not in ends:
            figure(f"band_{code}_range_counts", ends[1] - ends[0])
        shown = " to ".join("?" if end is None else f"{end:.2f}" for end in ends)
        ranges.append(f"band {code} {shown}")
    note(program, f"bands {lower} and {lower + 1} between {LOW:.2f} and {HIGH:.2f} V: {', '.join(ranges)} counts; "
                  f"kept ranges (margins {MARGIN_LOW:.2f} and {MARGIN_HIGH:.2f}) overlap {overlap(low, high):.2f}, "
                  f"less {ROUNDING:.2f} of rounding, split {value:.2f}")
    return None


def worst(values):
    """(key, value) of the least value of a mapping, as the worst split over corners; None values are
    lacking and make it fail."""
    lacking_keys = [key for key, value in values.items() if value is None]
    if lacking_keys or not values:
        raise ValueError(f"no split at {', '.join(map(str, lacking_keys)) or 'any point'}")
    key = min(values, key=lambda key: values[key])
    return key, values[key]


def table(runs):
    """Lines of a table over {corner: {(code, vctrl): Hz}}: per pair and corner, the ends of each
    band's range between the check levels that the runs hold, the overlap and the split, then
    the worst corner of each pair."""
    lines = [f"| pair | corner | band c at {LOW:.2f} V | band c at {HIGH:.2f} V | band c+1 at {LOW:.2f} V "
             f"| band c+1 at {HIGH:.2f} V | kept overlap | split |", "|---|---|---|---|---|---|---|---|"]
    worst_lines = []
    for lower, upper in PAIRS:
        values = {}
        for corner, frequencies in runs.items():
            if any(frequencies.get(point) is None for point in points(lower)):
                values[corner] = None
                continue
            value, low, high = split(frequencies, lower)
            values[corner] = value
            ends = [end for code in (lower, upper) for end in band_range(frequencies, code)]
            cells = ["" if end is None else f"{end:.2f}" for end in ends]
            lines.append(f"| ({lower}, {upper}) | {corner} | {' | '.join(cells)} | {overlap(low, high):.2f} | {value:.2f} |")
        try:
            corner, value = worst(values)
            worst_lines.append(f"worst split of ({lower}, {upper}): {value:.2f} counts at {corner}")
        except ValueError as error:
            worst_lines.append(f"({lower}, {upper}): {error}")
    return lines + [""] + worst_lines


def main(arguments):
    """python3 -m cobandlock.split CORNER=FOLDER ...: the table over run folders of the kvco and mono
    benches (several folders may name one corner); exits 1 when a folder holds neither bench's
    files or a pair lacks a point."""
    runs = {}
    for argument in arguments:
        corner, _, folder = argument.partition("=")
        benches = [bench for bench in ("kvco", "mono") if list(Path(folder).glob(f"{bench}_*.raw"))]
        if not corner or not benches:
            note("split", f"{argument}: not CORNER=FOLDER with kvco or mono point files")
            return 1
        for bench in benches:
            for point, path in sweep(folder, bench).items():
                try:
                    runs.setdefault(corner, {})[point] = tank_frequency(path)
                except NotMeasured as reason:
                    note("split", f"{describe(point)} ({path}): {reason}")
                    runs.setdefault(corner, {})[point] = None
    lines = table(runs)
    print("\n".join(lines))
    return 1 if any(": no split at" in line for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
