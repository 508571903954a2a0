#!/usr/bin/env python3
"""Datasheet plots from the raw files of a signoff run of signoff/cobandlock.toml.

Writes doc/startup_tt.png (wc bench, typical, code 16 at 0.6 V) and doc/kvco.png
(kvco bench, code 0, every corner). Each plot names the run it was read from; the core
in those runs is the extracted one (vco_core has a layout key), the other blocks their
schematics.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cobandlock import measure, raw  # noqa: E402
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def startup(spec, label, out):
    runs = sorted((spec / "wc").glob("tt_code_16*_vctrl_0.6"))
    if not runs:
        sys.exit(f"plot_datasheet: no wc run at tt, code 16, 0.6 V under {spec}")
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
        if len(files) != 7:
            print(f"plot_datasheet: {folder} has {len(files)} of 7 kvco runs; corner left out", file=sys.stderr)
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
        sys.exit(f"plot_datasheet: no complete kvco corner under {spec}")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f at code 0 (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Frequency against control voltage, code 0 (extracted core)\n{label}", fontsize=8)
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


if __name__ == "__main__":
    main()
