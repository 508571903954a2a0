#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "band_search.sv"
TB = ROOT / "tb"

# BENCHES: top, bench file, figure it prints
BENCHES = [
    ("band_search_tb", TB / "band_search_tb.sv", "failures"),
    ("band_search_reset_tb", TB / "band_search_reset_tb.sv", "unknown_outputs"),
]


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def bench_figure(top, source, figure, work, table):
    program = work / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program),
                       "-s", top, "-I", str(TB)]
    if table is not None:
        compile_command.append(f'-DBAND_TABLE="{table.resolve()}"')
    compile_command += [str(RTL), str(source)]
    compiled = run(compile_command, work / f"{top}.compile.log", work)
    if compiled.returncode != 0:
        fail(f"{top} did not compile (see {work / (top + '.compile.log')})")

    simulated = run(["vvp", "-n", str(program)], work / f"{top}.log", work)
    if simulated.returncode != 0:
        fail(f"{top} ended with status {simulated.returncode} (see {work / (top + '.log')})")
    values = re.findall(rf"^{figure} = (\d+)\s*$", simulated.stdout, re.MULTILINE)
    if len(values) != 1:
        fail(f"{top} printed {len(values)} '{figure}' lines, not one (see {work / (top + '.log')})")
    if "$finish called" not in simulated.stdout + simulated.stderr:
        fail(f"{top} did not reach $finish")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", type=pathlib.Path, help="band table to include instead of the planned one")
    arguments = parser.parse_args()
    if arguments.table is not None and not arguments.table.is_file():
        fail(f"no table {arguments.table}")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    figures = [(figure, bench_figure(top, source, figure, work, arguments.table))
               for top, source, figure in BENCHES]
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
