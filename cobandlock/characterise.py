import math
import os
import re
from pathlib import Path

import numpy

from . import measure, raw, spice
from .model import CODES

BENCHES = spice.ROOT / "benches" / "model"
TANK_FREQUENCIES = (4.5e9, 5.5e9, 6.5e9)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COIL_LINE = re.compile(rf"^coil((?:\s+{NUMBER}){{9}})\s*$")
TANK_LINE = re.compile(rf"^(tank|bank)\s+(\d+)\s+({NUMBER})\s+({NUMBER})((?:\s+{NUMBER}){{6}})\s*$")
TONE_CODES = (0, 16, 31)
REFERENCES = (50e-6, 55e-6)  # the system's reference current, and 10% above it for pushing
REFERENCE_STEP = 0.1


class CharacterisationFailed(Exception):
    """A block simulation of the model ran but its output cannot be read."""


def corner():
    """The corner that signoff runs this command at."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"]), "seed": os.environ.get("SIGNOFF_SEED") or None}
    except (KeyError, ValueError):
        raise CharacterisationFailed("SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VDD must be set") from None


# TANK

def parse_tank(log, controls, swings, codes=TONE_CODES):
    """The coil's admittance, the bank at rest at every code and the held tank's C and G, from the tank deck's log."""
    coil, bank, held = None, {}, {}
    for line in log.split("\n"):
        if line.startswith("coil"):
            match = COIL_LINE.match(line.strip())
            if not match:
                raise CharacterisationFailed(f"tank: unreadable line {line.strip()!r}")
            values = [float(value) for value in match[1].split()]
            coil = {"frequencies_hz": values[0:3], "susceptance_s": values[3:6], "conductance_s": values[6:9]}
        elif line.startswith(("tank", "bank")):
            match = TANK_LINE.match(line.strip())
            if not match:
                raise CharacterisationFailed(f"tank: unreadable line {line.strip()!r}")
            code, control, swing = int(match[2]), float(match[3]), float(match[4])
            values = [float(value) for value in match[5].split()]
            point = (values[0:3], values[3:6])
            if match[1] == "bank":
                bank[code] = point
            else:
                held[(code, round(control, 6), round(swing, 6))] = point
    if coil is None:
        raise CharacterisationFailed("tank: no coil line")
    if sorted(bank) != list(range(CODES)):
        raise CharacterisationFailed(f"tank: the bank has {len(bank)} of {CODES} codes")
    shape = (len(codes), len(controls), len(swings), len(TANK_FREQUENCIES))
    capacitance, conductance = numpy.empty(shape), numpy.empty(shape)
    for a, code in enumerate(codes):
        for b, control in enumerate(controls):
            for c, swing in enumerate(swings):
                key = (code, round(control, 6), round(swing, 6))
                if key not in held:
                    raise CharacterisationFailed(f"tank: no point at code {code}, {control} V, x = {swing} V")
                capacitance[a, b, c], conductance[a, b, c] = held[key]
    return {
        "coil": coil,
        "bank": {"frequencies_hz": list(TANK_FREQUENCIES),
                 "capacitance_f": [bank[code][0] for code in range(CODES)],
                 "conductance_s": [bank[code][1] for code in range(CODES)]},
        "tank": {"codes": list(codes), "controls_v": list(controls), "swings_v": list(swings),
                 "frequencies_hz": list(TANK_FREQUENCIES),
                 "capacitance_f": capacitance.tolist(), "conductance_s": conductance.tolist()},
    }


CONTROLS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
SWINGS = tuple(round(0.1 * step, 1) for step in range(13))


def tank(folder, controls=CONTROLS, swings=SWINGS, temperature=None):
    """The coil, the bank and the held tank; temperature (C) away from the corner's own, as spice.run."""
    log = spice.run(BENCHES / "tank.sp", folder, "tank", lists={"controls": controls, "swings": swings}, minutes=20,
                    temperature=temperature)
    return parse_tank(log, controls, swings)


# TONE

def read_tone(path, settle=5e-9, agreement=3e-4):
    """Frequency, differential peak swing and mean tail current of a running tank over the run's end.

    The window from settle to the end is split in halves, whose frequency must agree within the
    share given and whose swing within ten times it; an unsettled tank is not measured.
    """
    waves = raw.read(path, ["v(tp)", "v(tn)", "i(vtap)"])
    time, differential = waves["time"], waves["v(tp)"] - waves["v(tn)"]
    stop = float(time[-1])
    if stop <= settle:
        raise CharacterisationFailed(f"{path}: the run ends at {stop * 1e9:.1f} ns, before {settle * 1e9:.1f} ns")
    late = differential[time >= settle]
    crossings = measure.rising_crossings(time, differential, 0.1 * float(numpy.max(numpy.abs(late))))
    crossings = crossings[crossings >= settle]
    middle = (settle + stop) / 2
    halves = [crossings[crossings < middle], crossings[crossings >= middle]]
    if min(len(half) for half in halves) < 6:
        raise CharacterisationFailed(f"{path}: too few periods after {settle * 1e9:.1f} ns")
    frequencies = [(len(half) - 1) / (half[-1] - half[0]) for half in halves]
    swings = [float(numpy.median(measure.cycle_peak_to_peak(time, differential, half))) / 2 for half in halves]
    if abs(frequencies[1] / frequencies[0] - 1) > agreement or abs(swings[1] / swings[0] - 1) > 10 * agreement:
        raise CharacterisationFailed(f"{path}: not settled: {frequencies[0]:.6e} then {frequencies[1]:.6e} Hz, "
                                     f"swing {swings[0]:.4f} then {swings[1]:.4f} V")
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    current = measure.mean_over(time, waves["i(vtap)"], crossings[0], crossings[-1])
    return {"frequency_hz": frequency, "amplitude_v": swings[1], "tail_a": current}


def tone_file(folder, code, reference):
    """The raw file of one tone run; ngspice writes the reference current in its own number format."""
    for path in Path(folder).glob(f"tone_c{code}_i*.raw"):
        try:
            written = float(path.stem.split("_i", 1)[1])
        except ValueError:
            continue
        if math.isclose(written, reference, rel_tol=1e-6):
            return path
    raise CharacterisationFailed(f"{folder}: no tone run at code {code} and {reference * 1e6:g} uA")


def tones(folder, references=REFERENCES, temperature=None):
    """The running tank at codes 0, 16 and 31, 0.6 V, at each reference current listed (A)."""
    spice.run(BENCHES / "tone.sp", folder, "tone", lists={"references": references}, minutes=30,
              temperature=temperature)
    return {(code, reference): read_tone(tone_file(folder, code, reference))
            for code in TONE_CODES for reference in references}


# POINTS OFF THE CALIBRATION
# both ends of the control range at codes 0 and 31, and codes 8 and 24 between the calibrated ones
CHECK_POINTS = ((0, 0.3), (0, 0.9), (31, 0.3), (31, 0.9), (8, 0.75), (24, 0.45))


def checks(folder, points=CHECK_POINTS):
    """The running tank at each (code, control voltage) given, read as the tones are: {point: tone}."""
    spice.run(BENCHES / "check.sp", folder, "check", minutes=30,
              lists={"codes": [f"{code:d}" for code, _ in points], "controls": [f"{control:g}" for _, control in points]})
    return {(code, control): read_tone(Path(folder) / f"check_c{code:d}_v{control:g}.raw") for code, control in points}


def subset(parts, controls, swings):
    """The tank part of the parameters cut to the control voltages and swings given, which it must hold."""
    tank = parts["tank"]
    rows = [tank["controls_v"].index(value) for value in controls]
    columns = [tank["swings_v"].index(value) for value in swings]
    cut = lambda table: [[[table[code][row][column] for column in columns] for row in rows]
                         for code in range(len(tank["codes"]))]
    return {**parts, "tank": {**tank, "controls_v": list(controls), "swings_v": list(swings),
                              "capacitance_f": cut(tank["capacitance_f"]),
                              "conductance_s": cut(tank["conductance_s"])}}


# NOISE

def device_roles(netlist):
    """Role of each device of the drawn core, by the nets on its terminals, from the extracted netlist."""
    roles, inside = {}, False
    for line in Path(netlist).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "vco_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        name, nets = words[0].lower(), [word.lower() for word in words[1:] if "=" not in word]
        model = nets[-1] if nets else ""
        if model.startswith(("sg13_lv_nmos", "sg13_lv_pmos")):
            # the extraction may name either end of a channel its drain
            drain, gate, source = nets[0], nets[1], nets[2]
            ends = {drain, source}
            if "vctrl" in ends:
                roles[name] = "varactors"
            elif gate in ("tp", "tn") and ends & {"tp", "tn"}:
                roles[name] = "pair"
            elif gate.startswith("sw"):
                roles[name] = "bank switches"
            elif gate == "vbn":
                roles[name] = "tail"
            elif gate == "vcn":
                roles[name] = "tail cascode"
            else:
                roles[name] = "core, other"
        elif model == "rppd":
            roles[name] = "bank resistors"
        elif model == "cap_cmim":
            roles[name] = "capacitors"
        else:
            roles[name] = "core, other"
    return roles


BLOCKS = {"xbias": "bias", "xbuf": "buffer", "xload": "divider", "xdrv": "bank driver", "xrd": "reference",
          "xro": "reference"}


def group_of(vector, roles):
    """The group that a device's noise vector belongs to: a role in the core, or its block."""
    path = vector[len("onoise_"):].split(".")
    if len(path) < 3:
        return "other"
    block = path[1]
    if block == "xcore":
        return roles.get(path[2], "core, other")
    return BLOCKS.get(block, "other")


def device_totals(vectors):
    """Each device's total output noise: the vectors that other vectors extend by '_part'."""
    names = [name for name, _ in vectors]
    stems = set()
    for name in names:
        pieces = name.split("_")
        stems.update("_".join(pieces[:cut]) for cut in range(1, len(pieces)))
    return [(name, values) for name, values in vectors if name in stems and name.startswith("onoise_")]


def grouped_noise(path, roles, scale):
    """{group: A^2/Hz at each frequency} and the frequencies, from one noise run; the output is scale V per A."""
    frequencies, vectors = raw.read_noise(path)
    total = dict(vectors).get("onoise_spectrum")
    if total is None:
        raise CharacterisationFailed(f"{path}: no onoise_spectrum")
    groups = {}
    for name, values in device_totals(vectors):
        group = group_of(name, roles)
        groups[group] = groups.get(group, 0) + (values / scale) ** 2
    summed = sum(groups.values())
    if not numpy.allclose(summed, (total / scale) ** 2, rtol=1e-3, atol=0):
        raise CharacterisationFailed(f"{path}: the devices' noise does not add up to the total")
    return frequencies, groups


def noise(folder, roles, swings=SWINGS, codes=TONE_CODES):
    """Noise currents into the held tank by group: differential near the carrier over the swing,
    and the tail current's at low offsets, at codes 0, 16 and 31."""
    spice.run(BENCHES / "noise.sp", folder, "noise", lists={"swings": swings}, minutes=20)
    folder = Path(folder)
    differential, tail = {}, {}
    frequencies = offsets = None
    for index, code in enumerate(codes):
        for step, swing in enumerate(swings):
            # the output is the difference of the side currents, twice the differential current
            frequencies, groups = grouped_noise(folder / f"noise_c{code}_x{swing:g}.raw", roles, 2.0)
            for group, values in groups.items():
                table = differential.setdefault(group, numpy.zeros((len(codes), len(swings), len(values))))
                table[index, step] = values
        offsets, groups = grouped_noise(folder / f"noise_c{code}_tail.raw", roles, 1.0)
        for group, values in groups.items():
            table = tail.setdefault(group, numpy.zeros((len(codes), len(values))))
            table[index] = values
    return {"codes": list(codes), "swings_v": list(swings), "frequencies_hz": frequencies.tolist(),
            "differential_a2_per_hz": {group: values.tolist() for group, values in differential.items()},
            "tail_offsets_hz": offsets.tolist(),
            "tail_a2_per_hz": {group: values.tolist() for group, values in tail.items()}}


# DRIVEN TANK

def read_drive(path, amplitude, frequency, settle=3e-9):
    """Large-signal differential C and G of the driven core: the fundamental of its current over the swing.

    The current is read over whole periods from settle to the end; the first and second half
    must agree within 0.2% in C, or the core has not settled.
    """
    waves = raw.read(path, ["i(vtp)", "i(vtn)"])
    time = waves["time"]
    current = (waves["i(vtn)"] - waves["i(vtp)"]) / 2
    period = 1 / frequency
    periods = int((time[-1] - settle) / period)
    if periods < 4:
        raise CharacterisationFailed(f"{path}: {periods} whole periods after {settle * 1e9:.1f} ns")
    results = []
    for start, count in ((time[-1] - periods * period, periods // 2),
                         (time[-1] - (periods // 2) * period, periods // 2)):
        grid = start + numpy.arange(count * 200) * period / 200
        values = numpy.interp(grid, time, current)
        angle = 2 * numpy.pi * frequency * grid
        in_phase = 2 * numpy.mean(values * numpy.sin(angle))
        quadrature = 2 * numpy.mean(values * numpy.cos(angle))
        results.append((quadrature / (2 * numpy.pi * frequency * amplitude), in_phase / amplitude))
    (first, _), (capacitance, conductance) = results
    if abs(capacitance / first - 1) > 2e-3:
        raise CharacterisationFailed(f"{path}: C {first:.5e} then {capacitance:.5e} F: not settled")
    return capacitance, conductance


def drive(folder, code, amplitude, frequency, temperature=None):
    """Large-signal C and G of the core at the code and 0.6 V, driven at the swing and frequency given."""
    run = Path(folder) / f"drive_c{code}"
    spice.run(BENCHES / "drive.sp", run, "drive", lists={"drive": [code, f"{amplitude:.5f}", f"{frequency:.6e}"]},
              minutes=10, temperature=temperature)
    return read_drive(run / "drive.raw", amplitude, frequency)


def drives(folder, model, codes=TONE_CODES, temperature=None):
    """The drive part of the parameters: the core driven at each code's swing and quasi-static frequency."""
    points = {code: (model.amplitude(code), model.frequency(code, 0.6)) for code in codes}
    measured = {code: drive(folder, code, *points[code], temperature=temperature) for code in codes}
    return {"codes": list(codes), "capacitance_f": [measured[code][0] for code in codes],
            "conductance_s": [measured[code][1] for code in codes],
            "amplitude_v": [points[code][0] for code in codes], "frequencies_hz": [points[code][1] for code in codes]}
