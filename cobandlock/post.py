import os
import sys
from pathlib import Path

from cobandlock.measure import settled_frequency
from cobandlock.raw import RawError, read

# Exit status when a file or a vector cannot be read
UNREADABLE = 2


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
    """Run measure(folder) on the run's folder; a RawError exits non-zero."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        folder = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        note(program, "no run folder: set SIGNOFF_DIR or name the folder")
        return UNREADABLE
    try:
        measure(Path(folder))
    except RawError as error:
        note(program, f"cannot read: {error}")
        return UNREADABLE
    return 0


def tank_frequency(path):
    """Settled frequency of tp - tn in a core transient's raw file, Hz."""
    waves = read(path, ["tp", "tn"])
    frequency, periods, swing = settled_frequency(waves["time"], waves["tp"] - waves["tn"])
    return frequency
