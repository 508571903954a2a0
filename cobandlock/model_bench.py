import json
import math
import os
import sys
from pathlib import Path

import numpy

from .post import note
from . import characterise, overlap_bench
from .model import Model, ParameterError
from .spice import SimulationFailed

OFFSETS = numpy.logspace(4, 8, 41)
PN_OFFSET = 1e6


def parameters(folder, netlist):
    """The model's parameters at this corner, from its own block simulations, and the transistors' tones."""
    parts = {"corner": characterise.corner()}
    parts.update(characterise.tank(folder))
    tones = characterise.tones(folder)
    nominal, raised = characterise.REFERENCES
    parts["swing"] = {"codes": list(characterise.TONE_CODES),
                      "amplitude_v": [tones[(code, nominal)]["amplitude_v"] for code in characterise.TONE_CODES]}
    parts["drive"] = characterise.drives(folder, Model(parts, source="the quasi-static parameters"))
    noise = characterise.noise(folder, characterise.device_roles(netlist))
    noise["pushing_hz_per_a"] = [
        (tones[(code, raised)]["frequency_hz"] - tones[(code, nominal)]["frequency_hz"])
        / (tones[(code, raised)]["tail_a"] - tones[(code, nominal)]["tail_a"])
        for code in characterise.TONE_CODES]
    parts["noise"] = noise
    return parts, tones


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        parts, tones = parameters(folder, netlist)
        (folder / "model_parameters.json").write_text(json.dumps(parts))
        model = Model(parts, source="model_parameters.json")
    except (SimulationFailed, characterise.CharacterisationFailed, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    nominal = characterise.REFERENCES[0]
    vdd = parts["corner"]["vdd"]

    # AGREEMENT
    errors = []
    for code in characterise.TONE_CODES:
        transistors = tones[(code, nominal)]["frequency_hz"]
        predicted = model.frequency(code, 0.6)
        errors.append(abs(predicted - transistors) / transistors * 100)
        print(f"f_transistors_c{code}_ghz = {transistors / 1e9:.5f}")
        print(f"f_model_c{code}_ghz = {predicted / 1e9:.5f}")
        print(f"swing_c{code}_v = {model.amplitude(code):.4f}")
        balanced = model.balanced_amplitude(code)
        print(f"swing_balance_c{code}_v = {balanced:.4f}")
    print(f"err_pct = {max(errors):.3f}")

    # AGREEMENT OFF THE CALIBRATION
    # the full model, and the overlap bench's reduced one, against the transistors at points that
    # the driven-tank correction does not use, and the reduced one at the calibrated points too
    try:
        checks = characterise.checks(folder)
        reduced = overlap_bench.reduced_model(
            characterise.subset(parts, overlap_bench.CONTROLS, overlap_bench.SWINGS))
    except (SimulationFailed, characterise.CharacterisationFailed, ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    held_out, reduced_errors = [], []
    points = {point: tone["frequency_hz"] for point, tone in checks.items()}
    points.update({(code, 0.6): tones[(code, nominal)]["frequency_hz"] for code in characterise.TONE_CODES})
    for (code, control), transistors in points.items():
        name = f"c{code}_v{control:g}".replace(".", "p")
        predicted, cut = model.frequency(code, control), reduced.frequency(code, control)
        reduced_errors.append(abs(cut - transistors) / transistors * 100)
        print(f"f_reduced_{name}_ghz = {cut / 1e9:.5f}")
        if (code, control) in checks:
            held_out.append(abs(predicted - transistors) / transistors * 100)
            print(f"f_transistors_{name}_ghz = {transistors / 1e9:.5f}")
            print(f"f_model_{name}_ghz = {predicted / 1e9:.5f}")
    print(f"err_held_out_pct = {max(held_out):.3f}")
    print(f"err_reduced_pct = {max(reduced_errors):.3f}")
    (folder / "transistors.json").write_text(json.dumps(
        {str(code): tones[(code, nominal)]["frequency_hz"] for code in characterise.TONE_CODES}))

    # PHASE NOISE
    worst, curves = None, {}
    for index, code in enumerate(characterise.TONE_CODES):
        levels, shares = model.phase_noise(parts["noise"], code, OFFSETS)
        at_offset, at_shares = model.phase_noise(parts["noise"], code, [PN_OFFSET])
        level = float(at_offset[0])
        curves[code] = levels.tolist()
        tail = tones[(code, nominal)]["tail_a"]
        carrier = model.frequency(code, 0.6)
        core_mw = vdd * tail * 1e3
        pushing = parts["noise"]["pushing_hz_per_a"][index]
        print(f"pn_1mhz_c{code}_dbc = {level:.2f}")
        print(f"pushing_c{code}_mhz_per_ma = {pushing / 1e9:.3f}")
        print(f"core_power_c{code}_mw = {core_mw:.3f}")
        print(f"fom_core_c{code}_db = {-level + 20 * math.log10(carrier / PN_OFFSET) - 10 * math.log10(core_mw):.2f}")
        ranked = sorted(((share[0], group) for group, share in at_shares.items()), reverse=True)
        note("model", f"contributors at 1 MHz, code {code}: "
              + ", ".join(f"{group} {share * 100:.1f}%" for share, group in ranked[:3]))
        if worst is None or level > worst[0]:
            worst = (level, code, ranked)
    level, code, ranked = worst
    print(f"pn_1mhz_dbc = {level:.2f}")
    print(f"pn_worst_code = {code}")
    for place, (share, group) in enumerate(ranked[:3], start=1):
        print(f"pn_part{place}_pct = {share * 100:.1f}")
        note("model", f"part {place} at 1 MHz: {group}")
    (folder / "phase_noise.json").write_text(json.dumps({"offsets_hz": OFFSETS.tolist(), "dbc_per_hz": curves,
                                                         "estimate": "ISF from .noise"}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
