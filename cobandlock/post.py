import os
import re
import sys
from pathlib import Path

import numpy

from cobandlock.measure import NotMeasured, settled_frequency
from cobandlock.raw import RawError, read

# Exit status when a figure that the bench owes cannot be measured
UNMEASURED = 1
# Exit status when a file or a vector cannot be read
UNREADABLE = 2

# SWEEP FILES
# A point's raw file carries its code and control voltage, as kvco_c00_v0.60.raw
POINT_FILE = re.compile(r"^(?P<bench>[a-z]+)_c(?P<code>\d{2})_v(?P<vctrl>\d\.\d{2})\.raw$")
# and the run's own code pins and control voltage, which must agree with the name
CODE_PINS = [f"code{bit}" for bit in range(5)]
VCTRL_AGREEMENT = 5e-3


def figure(name, value):
    # Only figures go to stdout, as signoff reads them
    if isinstance(value, int):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {float(value):.7g}", flush=True)


def note(program, text):
    # signoff merges stderr into its log: no line may start as 'name =' or 'Error'
    print(f"{program}: {text}", file=sys.stderr, flush=True)


def main(program, measure, arguments=None):
    """Run measure(folder) on the run's folder.

    measure returns the list of what it could not measure; each is named and the exit
    status is then non-zero, as it is for a file that cannot be read.
    """
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        folder = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        note(program, "no run folder: set SIGNOFF_DIR or name the folder")
        return UNREADABLE
    try:
        failures = measure(Path(folder)) or []
    except RawError as error:
        note(program, f"cannot read: {error}")
        return UNREADABLE
    for failure in failures:
        note(program, f"not measured: {failure}")
    return UNMEASURED if failures else 0


def tank_frequency(path):
    """Settled frequency of tp - tn in a core transient's raw file, Hz."""
    waves = read(path, ["tp", "tn"])
    frequency, periods, swing = settled_frequency(waves["time"], waves["tp"] - waves["tn"])
    return frequency


def simulated_point(path):
    """(code, vctrl) that the run in path simulated, from its code pins and control voltage."""
    waves = read(path, ["vdd", "vctrl", *CODE_PINS])
    supply = float(numpy.mean(waves["vdd"]))
    code = sum(2 ** bit for bit, pin in enumerate(CODE_PINS) if numpy.mean(waves[pin]) > supply / 2)
    return code, float(numpy.mean(waves["vctrl"]))


# SWEEPS

def sweep(folder, bench):
    """{(code, vctrl): path} of the bench's point files in folder, read from their names."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RawError(f"{folder}: no such folder")
    points = {}
    for path in sorted(folder.glob(f"{bench}_*.raw")):
        match = POINT_FILE.match(path.name)
        if not match or match["bench"] != bench:
            raise RawError(f"{path}: the name does not read as {bench}_cNN_vN.NN.raw")
        point = int(match["code"]), round(float(match["vctrl"]), 2)
        code, vctrl = simulated_point(path)
        if code != point[0] or abs(vctrl - point[1]) > VCTRL_AGREEMENT:
            raise RawError(f"{path}: the run simulated code {code} at {vctrl:.3f} V, not the point its name gives")
        points[point] = path
    if not points:
        raise RawError(f"{folder}: no {bench}_cNN_vN.NN.raw file")
    return points


def point_name(code, vctrl):
    """Figure name of one point's frequency; signoff reads no dot in a name."""
    return f"f_c{code:02d}_v{vctrl:.2f}_ghz".replace(".", "p")


def describe(point):
    code, vctrl = point
    return f"code {code} at {vctrl:.2f} V"


def sweep_frequencies(folder, bench):
    """({(code, vctrl): Hz or None}, [failure]) over every point file of the bench in folder.

    A point whose tank has not settled maps to None and is named in the failures. Every
    file is read before anything is printed, so a file that cannot be read leaves no
    figure at all.
    """
    paths = sweep(folder, bench)
    frequencies = {}
    failures = []
    for point, path in paths.items():
        try:
            frequencies[point] = tank_frequency(path)
        except NotMeasured as reason:
            frequencies[point] = None
            failures.append(f"{describe(point)} ({path.name}): {reason}")
    for point, frequency in sorted(frequencies.items()):
        if frequency is not None:
            figure(point_name(*point), frequency / 1e9)
    return frequencies, failures


def lacking(frequencies, points, figures):
    """A failure naming the points without a frequency and the figures left out, or None."""
    missing = [point for point in points if frequencies.get(point) is None]
    if not missing:
        return None
    return f"no frequency at {', '.join(describe(point) for point in missing)}, so no {', '.join(figures)}"
