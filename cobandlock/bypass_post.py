import os
import re
import sys

from cobandlock.post import figure, main, note
from cobandlock.raw import RawError

PROGRAM = "bypass_post"
LOG = "run.log"
CURRENTS = ("tail_fast_high_ma", "tail_fast_low_ma")

# PUSHING
# The model bench's pushing at 0.6 V, MHz/mA, from its tone runs at 50 and 55 uA of reference
# on the extracted core (signoff sim signoff/cobandlock.toml model at each corner, on the working
# tree of 2026-12-26 with the gate-leak replica in the bias block)
PUSHING_MHZ_PER_MA = {
    "tt": {0: -56.422, 31: -3.018},
    "ss_cold": {0: -62.464, 31: 12.226},
    "ss_hot": {0: -61.488, 31: 15.440},
    "ff_cold": {0: -51.629, 31: -22.848},
    "ff_hot": {0: -60.642, 31: -22.267},
}


def read_currents(path):
    """The tail currents with fast high and fast low, mA, as the deck printed them once each."""
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    currents = {}
    for name in CURRENTS:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RawError(f"{path}: {len(found)} lines '{name} = ...', one expected")
        try:
            currents[name] = float(found[0])
        except ValueError:
            raise RawError(f"{path}: {name} = {found[0]!r} is not a number") from None
    return currents


def pushing_at(corner, code):
    """The recorded pushing in MHz/mA at a locked corner and code, or None off them."""
    try:
        return PUSHING_MHZ_PER_MA[corner][int(round(float(code)))]
    except (KeyError, TypeError, ValueError):
        return None


def measure(folder):
    currents = read_currents(folder / LOG)
    high, low = currents["tail_fast_high_ma"], currents["tail_fast_low_ma"]
    corner, code = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_CODE")
    pushing = pushing_at(corner, code)
    if pushing is None:
        if corner in PUSHING_MHZ_PER_MA:
            return [f"freq_step_mhz (no pushing recorded for code {code})"]
        note(PROGRAM, f"no pushing recorded at {corner}, off the locked corners: freq_step_mhz not printed")
        return []
    figure("pushing_mhz_per_ma", pushing)
    figure("freq_step_mhz", (low - high) * pushing)
    return []


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
