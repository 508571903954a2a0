import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RELATIVE_INCLUDE = re.compile(r"^(\.include\s+)(\.\./\S+)\s*$", re.I | re.M)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open input file|^undefined parameter|too (few|many) parameters for subcircuit|"
                   r"is not a valid .* line, ignored", re.I | re.M)


class SimulationFailed(Exception):
    """ngspice stopped, reported an error, or left out what the deck prints."""


def compose(deck, header, netlist, lists=None, temperature=None):
    """A committed deck with the corner's models and the cells put in after its title line.

    The deck's own includes are relative to its folder; they become whole paths, so the run
    can sit in any folder. lists replaces the values of the deck's own 'set NAME = ( ... )'
    lines, each of which must be there. temperature (C), when given, follows the header as a
    '.temp' line: the last '.temp' of a deck wins, so the run keeps the corner's process,
    supply and passives at that temperature.
    """
    deck = Path(deck)
    text = deck.read_text()
    title, newline, body = text.partition("\n")
    if not newline or not title.strip():
        raise SimulationFailed(f"{deck}: no title line")
    body = RELATIVE_INCLUDE.sub(lambda match: match[1] + str((deck.parent / match[2]).resolve()), body)
    for name, values in (lists or {}).items():
        line = re.compile(rf"^(\s*set {name} = \()[^)]*(\))\s*$", re.M)
        body, count = line.subn(lambda match: match[1] + " " + " ".join(value if isinstance(value, str) else f"{value:g}" for value in values) + " " + match[2], body)
        if count != 1:
            raise SimulationFailed(f"{deck}: {count} lines 'set {name} = ( ... )', one expected")
    if temperature is not None and re.search(r"^\s*\.temp\b", body, re.I | re.M):
        raise SimulationFailed(f"{deck}: sets its own .temp, which would override the run's temperature")
    moved = "" if temperature is None else f".temp {float(temperature):g}\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{moved}{body}"


def run(deck, folder, name, header=None, netlist=None, minutes=20, lists=None, temperature=None):
    """Run a deck in folder through ngspice on one thread and return its log.

    header and netlist default to signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST; temperature
    (C) runs it away from the corner's own (compose).
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationFailed("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    composed = folder / f"{name}.sp"
    composed.write_text(compose(deck, header, netlist, lists, temperature))
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", composed.name], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{composed}: ngspice ran over {minutes} min") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationFailed(f"{composed}: ngspice exit {result.returncode}, see {log}")
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise SimulationFailed(f"{composed}: {errors[0]} (see {log})")
    return text
