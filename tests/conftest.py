import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# RAW FILES FROM NUMPY

def write_raw(path, vectors):
    """An ngspice-style binary raw file of one real transient; 'time' first."""
    names = list(vectors)
    assert names[0] == "time"
    points = len(vectors["time"])
    lines = ["Title: written by the tests' conftest.py", "Date: none", "Command: numpy",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    columns = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + columns.tobytes())
    return Path(path)


def tank_waves(frequency, stop, step=2e-12, swing=0.7, start=0.0, delay=0.0, rise=3e-9, supply=1.2):
    """Time, tp, tn of a tank whose differential peak rises to swing from start."""
    time = numpy.arange(0.0, stop, step)
    envelope = numpy.where(time > start, swing * (1 - numpy.exp(-(time - start) / rise)), 0.0)
    differential = envelope * numpy.sin(2 * numpy.pi * frequency * (time - delay))
    return time, supply + differential / 2, supply - differential / 2


def swept_waves(frequency, stop, step=2e-12, swing=0.7, supply=1.2):
    """Time, tp, tn of a steady-swing tank whose frequency follows frequency(time)."""
    time = numpy.arange(0.0, stop, step)
    rate = frequency(time)
    phase = numpy.concatenate(([0.0], numpy.cumsum((rate[1:] + rate[:-1]) / 2 * numpy.diff(time))))
    differential = swing * numpy.sin(2 * numpy.pi * phase)
    return time, supply + differential / 2, supply - differential / 2


def point_vectors(time, code, vctrl, supply=1.2):
    """The supply, control voltage and code pins that a kvco or mono run writes beside the tank."""
    vectors = {"v(vdd)": numpy.full_like(time, supply), "v(vctrl)": numpy.full_like(time, vctrl)}
    for bit in range(5):
        vectors[f"v(code{bit})"] = numpy.full_like(time, supply * ((code >> bit) & 1))
    return vectors


# RUNNING THE ENTRY POINTS

def run_post(module, folder, **environment):
    """(exit status, {figure: [values]}, stderr) of python3 -m module on folder, as signoff runs it."""
    settings = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
                    SIGNOFF_TEMP="27", SIGNOFF_CODE="16", SIGNOFF_VCTRL="0.6")
    settings.update({key: str(value) for key, value in environment.items()})
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=settings, capture_output=True,
                          text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line {line!r} is not a figure"
        figures.setdefault(match[1], []).append(float(match[2]))
    for line in done.stderr.splitlines():
        assert not FIGURE.match(line), f"stderr line {line!r} reads as a figure"
        assert not re.match(r"\s*(error|fatal)\b", line, re.I) or done.returncode != 0, line
    return done.returncode, {name: values[0] for name, values in figures.items()}, done.stderr


@pytest.fixture
def ngspice_raw(tmp_path):
    """Run a deck of tests/cases with ngspice -b in tmp_path and return the folder."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"

    def run(deck):
        done = subprocess.run([program, "-b", str(CASES / deck)], cwd=tmp_path, capture_output=True,
                              text=True, timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path

    return run
