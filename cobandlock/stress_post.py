import sys

import numpy

from cobandlock import raw
from cobandlock.measure import worst_device_voltage
from cobandlock.post import figure, main, note

PROGRAM = "stress_post"
RAW_FILE = "stress.raw"

# DEVICE TABLE (drain, gate, source)
DEVICES = {
    "pair, drain tp": ("tp", "tn", "tail"),
    "pair, drain tn": ("tn", "tp", "tail"),
    "varactor, gate tp": ("vctrl_int", "tp", "vctrl_int"),
    "varactor, gate tn": ("vctrl_int", "tn", "vctrl_int"),
    **{f"bank switch {bit}": (f"bp{bit}", f"sw{bit}", f"bn{bit}") for bit in range(5)},
    "buffer, gate tp": ("bufon", "tp", "bufs"),
    "buffer, gate tn": ("bufop", "tn", "bufs"),
}
TERMINALS = {"gs": "|Vgs|", "gd": "|Vgd|", "ds": "|Vds|"}
VECTORS = sorted({node for nodes in DEVICES.values() for node in nodes})

# SETTLING
# The worst voltage over the last 5 ns must agree with the 5 ns before within 5 mV
WINDOW = 5e-9
AGREEMENT = 5e-3


def window(waves, start, stop):
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    return {name: values[inside] for name, values in waves.items()}


def settled_stress(waves):
    """(volts, device, terminal pair) of the last window, or a failure text when it still moves."""
    end = float(waves["time"][-1])
    if end - waves["time"][0] < 2 * WINDOW:
        return None, f"the run lasts {end * 1e9:.3g} ns, less than two {WINDOW * 1e9:g} ns windows"
    last = worst_device_voltage(window(waves, end - WINDOW, end), DEVICES)
    before = worst_device_voltage(window(waves, end - 2 * WINDOW, end - WINDOW), DEVICES)
    if abs(last[0] - before[0]) > AGREEMENT:
        return None, (f"the worst device voltage is {last[0]:.4g} V over the last {WINDOW * 1e9:g} ns and "
                      f"{before[0]:.4g} V over the {WINDOW * 1e9:g} ns before, more than "
                      f"{AGREEMENT * 1e3:g} mV apart: not settled, so no vstress_v")
    return last, None


def measure(folder):
    waves = raw.read(folder / RAW_FILE, VECTORS)
    worst, failure = settled_stress(waves)
    if failure:
        return [failure]
    volts, device, pair = worst
    figure("vstress_v", volts)
    note(PROGRAM, f"worst device voltage {volts:.4g} V over the last {WINDOW * 1e9:g} ns: {device}, {TERMINALS[pair]}")
    return []


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
