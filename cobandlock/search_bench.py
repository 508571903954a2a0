import os
import re
import sys
import time
from pathlib import Path

from .post import note
from . import band_table, characterise, logic_bench
from .model import CODES, COUNT_HZ, Model, ParameterError
from .spice import SimulationFailed

BENCH = logic_bench.TB / "band_search_corner_tb.sv"
RESULT = re.compile(r"^search target=(\d+) half=(\d+) pattern=(\d+) code=(\d+) count=(\d+) error=(\d)\s*$", re.M)
LOW, HIGH = 0.3, 0.9

# TARGETS
# the specification's three, each with its half_step, and two that lie midway between two
# bands' 0.6 V frequencies at this corner, near 5.25 and 5.75 GHz, where a search at 0.6 V
# alone leaves the loop the farthest from 0.6 V
TARGETS = {640: 1, 704: 2, 768: 3}
BETWEEN = (5.25e9, 5.75e9)
BETWEEN_HALF_STEP = 2


def timed(label, run):
    """run(), noting the cpu-s and the time that its simulations took."""
    before, start = os.times(), time.monotonic()
    result = run()
    after = os.times()
    used = after.children_user - before.children_user + after.children_system - before.children_system
    note("search", f"{label}: {used:.0f} cpu-s, {time.monotonic() - start:.0f} s")
    return result


def model_at_corner(folder, temperature=None):
    """(model, {code: Hz of its tone run}) at this corner from its own block simulations: tank, swing
    from transients, driven tank.

    temperature (C) builds it away from the corner's own temperature, with the corner's process,
    supply and passives, in a folder of its own.
    """
    parts = {"corner": characterise.corner()}
    where = ""
    if temperature is not None:
        parts["corner"] = {**parts["corner"], "temp": float(temperature)}
        folder, where = Path(folder) / f"temp_{temperature:g}", f" at {temperature:g} C"
    # every other swing of the model's grid: at tt the band table moves by at most 0.05 count and
    # the control voltage by 5 mV against the full grid (design notes, The search bench's runs)
    parts.update(timed(f"tank{where}", lambda: characterise.tank(folder, swings=characterise.SWINGS[::2],
                                                                  temperature=temperature)))
    reference = characterise.REFERENCES[0]
    tones = timed(f"tone{where}", lambda: characterise.tones(folder, references=[reference],
                                                             temperature=temperature))
    parts["swing"] = {"codes": list(characterise.TONE_CODES),
                      "amplitude_v": [tones[code, reference]["amplitude_v"] for code in characterise.TONE_CODES]}
    parts["drive"] = timed(f"drive{where}", lambda: characterise.drives(
        folder, Model(parts, source="the quasi-static parameters"), temperature=temperature))
    return (Model(parts, source=f"the search bench's parameters{where}"),
            {code: tones[code, reference]["frequency_hz"] for code in characterise.TONE_CODES})


# DRIFT
# After calibration the loop holds its target while the die moves over the corners' -20 to 100 C
# without a new search. The band check keeps band c for targets down to f(c, low level) plus
# M_LOW - 1 check counts (a step while the low level's count is above 4 x target - M_LOW, one
# count going to rounding) and up to f(c, high level) less M_HIGH - 1 (a step while the high
# level's is below 4 x target + M_HIGH); at the other temperature that target must still lie
# within 0.3 to 0.9 V in band c. The other temperature's model takes its own tank, tone
# and driven-tank runs: the home swing and driven-tank correction with its tank alone put the
# control voltage 70 to 650 mV off at codes 0 to 31 (tt, ss_cold and ff_cold; design notes, The
# search bench's runs).
COLD, HOT = -20.0, 100.0
CHECK_COUNT_HZ = COUNT_HZ / 4


def drift_temperatures(home):
    """The temperatures that the corner's run judges against: the hot end from the cold one, none
    from the hot end (its pair is judged from the cold corner) or from between them. ss and ff
    hold the process's ends over the whole range both ways; tt's two extra models (about 1,000
    cpu-s) gave 10.2 mV at least in the CI run at 66f3897, and are left out to keep CI inside
    its time."""
    if home <= COLD:
        return [HOT]
    return []


def edge_targets(tank):
    """{(code, edge): Hz} of the targets at the band check's edges: the least that the check keeps in
    each band, f(c, low level) plus M_LOW - 1 check counts, and the most, f(c, high level) less
    M_HIGH - 1."""
    targets = {}
    for code in range(CODES):
        targets[code, "low"] = tank.frequency(code, band_table.LOW_VCTRL) + (band_table.M_LOW - 1) * CHECK_COUNT_HZ
        targets[code, "high"] = tank.frequency(code, band_table.HIGH_VCTRL) - (band_table.M_HIGH - 1) * CHECK_COUNT_HZ
    return targets


def drift_margins(calibrated, judged):
    """{(code, edge): (margin mV, control V)} of the calibrated model's edge targets in judged's tuning."""
    margins = {}
    for (code, edge), target in edge_targets(calibrated).items():
        control = judged.control_for(code, target, LOW, HIGH)
        margins[code, edge] = (min(control - LOW, HIGH - control) * 1e3, control)
    return margins


def label(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def drift(models):
    """Print the drift figures over every ordered pair of the models {temperature: Model}; return the least."""
    least = None
    for calibration, calibrated in models.items():
        for judgement, judged in models.items():
            if calibration == judgement:
                continue
            margins = drift_margins(calibrated, judged)
            (code, edge), (margin, control) = min(margins.items(), key=lambda item: item[1][0])
            level = band_table.LOW_VCTRL if edge == "low" else band_table.HIGH_VCTRL
            moves = {vctrl: [(judged.frequency(each, vctrl) - calibrated.frequency(each, vctrl)) / 1e6
                             for each in range(CODES)] for vctrl in (band_table.LOW_VCTRL, band_table.HIGH_VCTRL)}
            note("search", f"calibrated at {calibration:g} C, judged at {judgement:g} C: least margin {margin:.1f} mV "
                           f"at code {code}, {edge} edge ({level:.2f} V), needing {control:.3f} V; the tank moves "
                           + " and ".join(f"{min(values):+.2f} to {max(values):+.2f} MHz at {vctrl:.2f} V"
                                          for vctrl, values in moves.items()) + " over the codes")
            print(f"vctrl_margin_drift_{label(calibration)}_to_{label(judgement)}_mv = {margin:.2f}")
            if least is None or margin < least[0]:
                least = (margin, code, edge, calibration, judgement)
    margin, code, edge, calibration, judgement = least
    note("search", f"worst drift: code {code}, {edge} edge, calibrated at {calibration:g} C and judged at "
                   f"{judgement:g} C")
    print(f"vctrl_margin_drift_mv = {margin:.2f}")
    return margin


def tone_drift(models, tones):
    """Note how far the tank moves at 0.6 V between the temperatures, in the tone runs and in the model."""
    temperatures = sorted(models)
    for cold, hot in zip(temperatures, temperatures[1:]):
        note("search", f"{cold:g} to {hot:g} C at 0.6 V, codes {', '.join(map(str, characterise.TONE_CODES))}: tone runs "
                       + ", ".join(f"{(tones[hot][code] - tones[cold][code]) / 1e6:+.2f}" for code in characterise.TONE_CODES)
                       + " MHz, model " + ", ".join(
                           f"{(models[hot].frequency(code, 0.6) - models[cold].frequency(code, 0.6)) / 1e6:+.2f}"
                           for code in characterise.TONE_CODES) + " MHz")


def between_targets(frequencies):
    """Counts midway between the 0.6 V frequencies of the two bands either side of each BETWEEN frequency."""
    counts = []
    for wanted in BETWEEN:
        above = [code for code in range(CODES - 1) if frequencies[code] >= wanted > frequencies[code + 1]]
        if len(above) != 1:
            raise ValueError(f"{wanted / 1e9:g} GHz lies between {len(above)} pairs of adjacent bands, not one")
        code = above[0]
        counts.append(round((frequencies[code] + frequencies[code + 1]) / 2 / COUNT_HZ))
    return counts


def margin_of(tank, code, target):
    control = tank.control_for(code, target * COUNT_HZ, LOW, HIGH)
    return min(control - LOW, HIGH - control) * 1e3, control


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tank, tones = model_at_corner(folder)
        models, tones = {tank.temperature: tank}, {tank.temperature: tones}
        for temperature in drift_temperatures(tank.temperature):
            models[temperature], tones[temperature] = model_at_corner(folder, temperature)
        search, low, high = band_table.level_frequencies(tank)
        table = folder / "band_table.svh"
        table.write_text(band_table.table_text(search, f"the model at {os.environ.get('SIGNOFF_CORNER')}", low, high))
        targets = dict(TARGETS)
        between = between_targets(search)
        targets.update({count: BETWEEN_HALF_STEP for count in between})
        plusargs = [f"+targets={len(targets)}"]
        for index, (count, half) in enumerate(targets.items()):
            plusargs += [f"+target{index}={count}", f"+half{index}={half}"]
        output = logic_bench.simulate("band_search_corner_tb", BENCH, folder, table, plusargs=plusargs)
        misses = logic_bench.figure_of(output, "rounding_misses", "band_search_corner_tb")
    except (SimulationFailed, characterise.CharacterisationFailed, ParameterError, band_table.TableError,
            logic_bench.LogicFailed, ValueError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    results = RESULT.findall(output)
    if "unfinished" in output or not results:
        print("search: a search did not finish, or none printed its result", file=sys.stderr)
        return 1
    if {int(target) for target, *_ in results} != set(targets):
        print(f"search: results for targets {sorted({int(t) for t, *_ in results})}, not {sorted(targets)}",
              file=sys.stderr)
        return 1

    # CONTROL VOLTAGE NEEDED IN THE CHOSEN BAND
    flagged, chosen, counted = 0, {}, {}
    for target, half, pattern, code, count, error in results:
        flagged += int(error)
        chosen.setdefault(int(target), set()).add(int(code))
        counted[int(target)] = counted.get(int(target), 0) + 1
    least = {}
    for target, codes in sorted(chosen.items()):
        margins = {code: margin_of(tank, code, target) for code in sorted(codes)}
        code = min(margins, key=lambda code: margins[code][0])
        least[target] = (margins[code][0], code, margins[code][1])
        note("search", f"target {target} ({target * COUNT_HZ / 1e9:.4f} GHz, half_step {targets[target]}) chose codes "
              f"{', '.join(map(str, sorted(codes)))} over {counted[target]} roundings; least margin "
              f"{least[target][0]:.1f} mV (code {code} at {least[target][2]:.3f} V)")
        print(f"vctrl_margin_{target}_mv = {least[target][0]:.2f}")
    main_worst = min(least[target][0] for target in TARGETS)
    between_worst = min(least[target][0] for target in between)
    print(f"vctrl_margin_mv = {main_worst:.2f}")
    print(f"vctrl_margin_between_mv = {between_worst:.2f}")
    print(f"search_errors = {flagged}")
    print(f"rounding_misses = {misses}")
    print(f"searches = {len(results)}")
    if len(models) > 1:
        tone_drift(models, tones)
        drift(models)
    return 0


if __name__ == "__main__":
    sys.exit(main())
