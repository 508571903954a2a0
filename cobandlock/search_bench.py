import os
import re
import sys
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


def model_at_corner(folder):
    """The model at this corner from its own block simulations: tank, swing from transients, driven tank."""
    parts = {"corner": characterise.corner()}
    # every other swing of the model's grid: at tt the band table moves by at most 0.05 count and
    # the control voltage by 5 mV against the full grid (design notes, The search bench's runs)
    parts.update(characterise.tank(folder, swings=characterise.SWINGS[::2]))
    tones = characterise.tones(folder, references=characterise.REFERENCES[:1])
    parts["swing"] = {"codes": list(characterise.TONE_CODES),
                      "amplitude_v": [tones[(code, characterise.REFERENCES[0])]["amplitude_v"]
                                      for code in characterise.TONE_CODES]}
    parts["drive"] = characterise.drives(folder, Model(parts, source="the quasi-static parameters"))
    return Model(parts, source="the search bench's parameters")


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
        tank = model_at_corner(folder)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
