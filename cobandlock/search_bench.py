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


def model_at_corner(folder):
    """The model at this corner from its own block simulations: tank, swing from transients, driven tank."""
    parts = {"corner": characterise.corner()}
    parts.update(characterise.tank(folder))
    tones = characterise.tones(folder, references=characterise.REFERENCES[:1])
    parts["swing"] = {"codes": list(characterise.TONE_CODES),
                      "amplitude_v": [tones[(code, characterise.REFERENCES[0])]["amplitude_v"]
                                      for code in characterise.TONE_CODES]}
    parts["drive"] = characterise.drives(folder, Model(parts, source="the quasi-static parameters"))
    return Model(parts, source="the search bench's parameters")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tank = model_at_corner(folder)
        frequencies = [tank.frequency(code, 0.6) for code in range(CODES)]
        table = folder / "band_table.svh"
        table.write_text(band_table.table_text(frequencies, f"the model at {os.environ.get('SIGNOFF_CORNER')}"))
        output = logic_bench.simulate("band_search_corner_tb", BENCH, folder, table)
        misses = logic_bench.figure_of(output, "rounding_misses", "band_search_corner_tb")
    except (SimulationFailed, characterise.CharacterisationFailed, ParameterError, logic_bench.LogicFailed) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    results = RESULT.findall(output)
    if "unfinished" in output or not results:
        print("search: a search did not finish, or none printed its result", file=sys.stderr)
        return 1

    # CONTROL VOLTAGE NEEDED IN THE CHOSEN BAND
    worst, flagged, chosen = None, 0, {}
    for target, half, pattern, code, count, error in results:
        target, code = int(target), int(code)
        flagged += int(error)
        chosen.setdefault(target, set()).add(code)
        control = tank.control_for(code, target * COUNT_HZ, LOW, HIGH)
        margin = min(control - LOW, HIGH - control) * 1e3
        if worst is None or margin < worst[0]:
            worst = (margin, target, code, control, int(half))
    for target, codes in sorted(chosen.items()):
        margins = [min(tank.control_for(code, target * COUNT_HZ) - LOW, HIGH - tank.control_for(code, target * COUNT_HZ))
                   for code in sorted(codes)]
        note("search", f"target {target} ({target * COUNT_HZ / 1e9:.3f} GHz) chose codes "
              f"{', '.join(map(str, sorted(codes)))} over {2 ** 6} roundings; least margin {min(margins) * 1e3:.1f} mV")
        print(f"vctrl_margin_{target}_mv = {min(margins) * 1e3:.2f}")
    margin, target, code, control, half = worst
    print(f"vctrl_margin_mv = {margin:.2f}")
    print(f"search_errors = {flagged}")
    print(f"rounding_misses = {misses}")
    print(f"searches = {len(results)}")
    note("search", f"least margin at target {target}, half_step {half}, code {code}, needing {control:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
