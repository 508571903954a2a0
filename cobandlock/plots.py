"""Datasheet plots from the raw files and model parameters of a signoff run of signoff/cobandlock.toml.

Writes doc/startup_tt.png (wc bench, typical, code 16 at 0.6 V), doc/kvco.png (kvco bench,
code 0, every corner), doc/tuning_tt.png (the model at tt, all 32 codes, with the transistor
points of the model bench), doc/band_map.png (the model's bands at each corner) and
doc/phase_noise.png (the model bench's ISF estimate). Each plot names the run it was read
from; the core in those runs is the extracted one (vco_core has a layout key), the other
blocks their schematics.
"""

import argparse
import json
import pathlib
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, model, raw  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# code 0 on the 0.1 V grid from 0.3 to 0.9 V, whose ends are the band check's levels
KVCO_POINTS = 7


def startup(spec, label, out):
    runs = sorted((spec / "wc").glob("tt_code_16*_vctrl_0.6"))
    if not runs:
        sys.exit(f"plots: no wc run at tt, code 16, 0.6 V under {spec}")
    waves = raw.read(runs[0] / "wc.raw", ["tp", "tn", "divout", "en"])
    time = waves["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(time, waves["tp"] - waves["tn"], linewidth=0.3)
    top.plot(time, waves["en"], linewidth=1.0)
    top.set_ylabel("tp - tn, en (V)")
    bottom.plot(time, waves["divout"], linewidth=0.8)
    bottom.set_ylabel("divout (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Start-up and divided output, tt, code 16, 0.6 V (extracted core)\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def kvco(spec, label, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    plotted = 0
    for corner in CORNERS:
        folder = spec / "kvco" / corner
        files = sorted(folder.glob("kvco_c00_v*.raw"))
        if len(files) != KVCO_POINTS:
            print(f"plots: {folder} has {len(files)} of {KVCO_POINTS} kvco runs; corner left out", file=sys.stderr)
            continue
        controls, frequencies = [], []
        for path in files:
            waves = raw.read(path, ["tp", "tn"])
            frequency, _, _ = measure.settled_frequency(waves["time"], waves["tp"] - waves["tn"])
            controls.append(float(path.stem.split("_v")[-1]))
            frequencies.append(frequency / 1e9)
        axes.plot(controls, frequencies, marker="o", label=corner)
        plotted += 1
    if not plotted:
        sys.exit(f"plots: no complete kvco corner under {spec}")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f at code 0 (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Frequency against control voltage, code 0 (extracted core)\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def model_runs(spec):
    runs = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "model_parameters.json"
        if path.is_file():
            runs[corner] = (model.load(path), spec / "model" / corner)
        else:
            print(f"plots: no model parameters at {corner} under {spec}; corner left out", file=sys.stderr)
    if "tt" not in runs:
        sys.exit(f"plots: no model bench run at tt under {spec}")
    return runs


def tuning(runs, label, out):
    tank, folder = runs["tt"]
    controls = numpy.linspace(0.3, 0.9, 13)
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for code in range(model.CODES):
        axes.plot(controls, [tank.frequency(code, control) / 1e9 for control in controls], linewidth=0.7,
                  color=plt.cm.viridis(code / 31))
    transistors = json.loads((folder / "transistors.json").read_text())
    axes.plot([0.6] * len(transistors), [value / 1e9 for value in transistors.values()], "kx",
              label="transistors (extracted core), codes " + ", ".join(transistors))
    for target in (5.0, 5.5, 6.0):
        axes.axhline(target, color="grey", linewidth=0.4, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Frequency against control voltage, codes 0 (top) to 31, tt (model)\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def band_map(runs, label, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    codes = numpy.arange(model.CODES)
    for offset, (corner, (tank, _)) in zip(numpy.linspace(-0.3, 0.3, len(runs)), runs.items()):
        table = tank.table([0.3, 0.9])
        axes.vlines(codes + offset, table[:, 0] / 1e9, table[:, 1] / 1e9, linewidth=1.2, label=corner,
                    color=plt.cm.tab10(CORNERS.index(corner)))
    for target in (5.0, 5.5, 6.0):
        axes.axhline(target, color="grey", linewidth=0.4, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("f from 0.3 to 0.9 V (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Band map at the corners (model)\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def phase_noise(runs, label, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, (_, folder) in runs.items():
        curves = json.loads((folder / "phase_noise.json").read_text())
        for code, levels in curves["dbc_per_hz"].items():
            axes.semilogx(curves["offsets_hz"], levels, linewidth=0.8, label=f"{corner}, code {code}",
                          color=plt.cm.tab10(CORNERS.index(corner)), linestyle=["-", "--", ":"][["0", "16", "31"].index(code)])
    axes.axhline(-105, color="red", linewidth=0.5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(-160, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=5, ncol=3)
    axes.set_title(f"Phase noise at 0.6 V, an ISF estimate from .noise (extracted core)\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/cobandlock", help="signoff output folder")
    parser.add_argument("--label", default="run: signoff run signoff/cobandlock.toml")
    args = parser.parse_args()
    spec = ROOT / args.run / "spec"
    startup(spec, args.label, ROOT / "doc" / "startup_tt.png")
    kvco(spec, args.label, ROOT / "doc" / "kvco.png")
    runs = model_runs(spec)
    tuning(runs, args.label, ROOT / "doc" / "tuning_tt.png")
    band_map(runs, args.label, ROOT / "doc" / "band_map.png")
    phase_noise(runs, args.label, ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    main()
