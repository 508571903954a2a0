import math
import re
import sys
from pathlib import Path

# Only the standard library: the plan prints before the packages are installed
PROGRAM = "main_job"
FOLDER = Path("build/signoff/cobandlock.sim.wc")
LOG = Path("build/main_job.log")
CORNER, CODE, VCTRL = "tt", 16, 0.6
DIVISION = 32

# FIGURES OF THE WC BENCH
# name, what it is, unit, as wc_post prints them
SHOWN = [
    ("fvco_ghz", "tank frequency, 16 divided periods", "GHz"),
    ("div_ratio", "divided period / tank period", ""),
    ("n_tank", "tank periods in 16 divided periods", ""),
    ("t_swing_ns", "start-up, en to 400 mV differential", "ns"),
    ("t_bias_ns", "tail bias within 2 % of final", "ns"),
    ("swing_v", "tank swing, single-ended peak", "V"),
    ("power_mw", "power from VDD", "mW"),
    ("vstress_v", "worst device voltage", "V"),
]
# a circuit that runs and divides prints these
NEEDED = ["fvco_ghz", "div_ratio", "t_swing_ns"]

FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$")
# a run's folder, as tt_code_16.0_vctrl_0.6
POINT = re.compile(r"^(?P<corner>[a-z_]+?)_code_(?P<code>[\d.]+)_vctrl_(?P<vctrl>[\d.]+)$")
NOTE = re.compile(r"^wc_post: ")
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.I)


class NotRun(Exception):
    pass


def plan():
    return "\n".join([
        f"{PROGRAM}: the whole circuit at typical, code {CODE} at {VCTRL} V: core, bank, bias, buffer and",
        f"{PROGRAM}: divide-by-32, one ngspice transient (benches/wc.sp), the core extracted from its",
        f"{PROGRAM}: layout. About 10 minutes: under a minute for the Python packages and the layout, then",
        f"{PROGRAM}: 9 to 10 minutes of simulation on a shared 8-core machine, with no output meanwhile.",
        f"{PROGRAM}: Runs: signoff sim signoff/cobandlock.toml wc --corner {CORNER} "
        f"--at code={CODE} --at vctrl={VCTRL} (log {LOG})",
    ])


def at_point(path):
    match = POINT.match(path.name)
    return bool(match) and match["corner"] == CORNER and float(match["code"]) == CODE \
        and float(match["vctrl"]) == VCTRL


def run_folder(folder):
    """The one wc run at the main job's point in a signoff sim folder."""
    place = Path(folder) / "spec" / "wc"
    runs = [path for path in sorted(place.glob("*")) if path.is_dir() and at_point(path)]
    if not runs:
        raise NotRun(f"no figures: no wc run at {CORNER} code {CODE}, {VCTRL} V in {place}" + last_line(LOG))
    if len(runs) > 1:
        raise NotRun(f"{len(runs)} wc runs at {CORNER} code {CODE}, {VCTRL} V in {place}, one expected")
    return runs[0]


def last_line(log):
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()] if log.is_file() else []
    return f"; signoff sim ended: {lines[-1].strip()}" if lines else ""


def ngspice_error(run):
    log = run / "run.log"
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if NGSPICE_ERROR.match(line):
            return line.strip()
    return None


def read_figures(path):
    """{name: value} of a wc_post output; its notes are skipped, any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise NotRun(f"no figures: {path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or NOTE.match(line):
            continue
        match = FIGURE.match(line.strip())
        try:
            value = float(match[2])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise NotRun(f"{path}, line {number} is not a figure: {line!r}")
        figures[match[1]] = value
    return figures


def check(figures):
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise NotRun(f"the circuit did not run and divide: no {', '.join(missing)} "
                     f"(printed: {', '.join(figures) or 'nothing'})")
    if round(figures["div_ratio"]) != DIVISION:
        raise NotRun(f"no division by {DIVISION}: divided period / tank period = {figures['div_ratio']:.5g}")


def netlists(folder):
    """What the run simulated, from the netlists that signoff wrote."""
    schematics = sorted(path.name.split(".")[0] for path in (Path(folder) / "netlists").glob("*.schematic.spice"))
    core = "vco_core extracted from its layout" if (Path(folder) / "netlists" / "vco_core.spice").is_file() \
        else "vco_core from its schematic"
    return f"{core}; {', '.join(schematics)} from their schematics" if schematics else core


def report(folder):
    folder = Path(folder)
    run = run_folder(folder)
    error = ngspice_error(run)
    if error:
        raise NotRun(f"ngspice error in {run / 'run.log'}: {error}")
    figures = read_figures(run / "post.log")
    check(figures)
    lines = [f"The whole circuit at typical, {CORNER} code {CODE} at {VCTRL} V: {netlists(folder)}."]
    for name, what, unit in SHOWN:
        if name in figures:
            lines.append(f"  {what:38s} {figures[name]:.5g} {unit}".rstrip())
        else:
            lines.append(f"  {what:38s} not measured")
    lines += [
        f"Figures from {run / 'post.log'}; this run's log is {LOG}.",
        "This is a demonstration run, not a sign-off. signoff sim judges every row that reads the wc bench,",
        "also f_low (code 31, 0.3 V) and f_high (code 0, 0.9 V), which do not apply at code 16, so its own",
        "status is left aside. The sign-off is `make test` (signoff run on both configurations) at every",
        "corner, and only SIGNOFF PASS is signed off.",
    ]
    return "\n".join(lines)


def main(arguments):
    if arguments == ["plan"]:
        print(plan())
        return 0
    folder = arguments[0] if arguments else FOLDER
    try:
        print(report(folder))
    except NotRun as reason:
        print(f"{PROGRAM}: FAILED: {reason}; see {LOG}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
