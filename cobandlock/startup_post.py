import sys

from cobandlock import raw
from cobandlock.post import main
from cobandlock.wc_post import START_VECTORS, start_up

PROGRAM = "startup_post"
RAW_FILE = "startup.raw"


def measure(folder):
    # t_swing_ns as the wc bench measures it; a run that does not start owes it
    waves = raw.read(folder / RAW_FILE, START_VECTORS)
    enable, swing_instant = start_up(PROGRAM, waves)
    return [] if swing_instant is not None else ["t_swing_ns"]


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
