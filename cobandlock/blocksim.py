"""Run a block's own ngspice deck at the corners of the specification's lock.

The block decks in benches/blocks/ are design benches, outside sign-off. Each one is
a plain deck with a title line that uses {vdd}; this script puts the kit's corner
libraries, the temperature and the parameters in front of it, runs ngspice on one
thread in its own folder under build/blocks/, and prints every "name = number" line.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cobandlock.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CAP_LIB = {"wcs": "cap_wcs", "bcs": "cap_bcs", None: "cap_typ"}
RES_LIB = {"wcs": "res_wcs", "bcs": "res_bcs", None: "res_typ"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("blocksim: PDK_ROOT is not set")
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        sys.exit(f"blocksim: no ngspice models under {models}")
    return models


def header(corner, params, models):
    lib = models / "models"
    lines = [
        f".lib {lib}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {lib}/cornerRES.lib {RES_LIB[corner.get('res')]}",
        f".lib {lib}/cornerCAP.lib {CAP_LIB[corner.get('cap')]}",
        f".temp {corner['temp']}",
        ".option seed=1",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(models):
    osdi = models / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def absolute_includes(text, deck_dir):
    def fix(match):
        path = pathlib.Path(match.group(2))
        if not path.is_absolute():
            path = (deck_dir / path).resolve()
        return f"{match.group(1)}{path}"
    return re.sub(r"^(\s*\.include\s+)(\S+)", fix, text, flags=re.MULTILINE | re.IGNORECASE)


def run(deck, name, corner, params, timeout):
    models = pdk_models()
    tag = "_".join(f"{key}_{value}" for key, value in params.items())
    folder = ROOT / "build" / "blocks" / deck.stem / (name + (f"_{tag}" if tag else ""))
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    title, _, body = text.partition("\n")
    body = absolute_includes(body, deck.parent)
    (folder / "run.sp").write_text(title + "\n" + header(corner, params, models) + body)
    (folder / ".spiceinit").write_text(spiceinit(models))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return name, folder, None, "time-out"
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = result.returncode != 0 or re.search(r"^(Error|ERROR)", log, re.MULTILINE)
    return name, folder, figures, ("ngspice error" if failed else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--corner", action="append", default=[],
                        help="corner name from the lock, or 'all' (default tt)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--timeout", type=int, default=1800, help="seconds a run")
    args = parser.parse_args()

    table = corners()
    names = args.corner or ["tt"]
    if "all" in names:
        names = list(table)
    params = dict(item.split("=", 1) for item in args.param)
    deck = args.deck.resolve()

    status = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run, deck, name, table[name], params, args.timeout) for name in names]
        for job in jobs:
            name, folder, figures, problem = job.result()
            shown = " ".join(f"{key}={value:.6g}" for key, value in (figures or {}).items())
            print(f"{name}: {shown}" + (f"  [{problem}, see {folder}/run.log]" if problem else ""))
            status |= bool(problem)
    return status


if __name__ == "__main__":
    sys.exit(main())
