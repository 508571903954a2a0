import sys

import numpy

from cobandlock import raw
from cobandlock.measure import (cycle_peak_to_peak, cycles_between, first_reaching, first_rising, last_outside,
                                mean_over, rising_crossings, running_mean, worst_device_voltage)
from cobandlock.post import figure, main, note
from cobandlock.stress_post import DEVICES, TERMINALS
from cobandlock.stress_post import VECTORS as STRESS_VECTORS

PROGRAM = "wc_post"
RAW_FILE = "wc.raw"

# WINDOW
SWING_THRESHOLD = 0.4        # differential peak for start-up, V
SKIPPED_EDGES = 1            # divout edge left for the divider to settle
WINDOW_PERIODS = 16          # divout periods measured
DIVISION = 32
TANK_PERIODS = WINDOW_PERIODS * DIVISION
TANK_HYSTERESIS = 0.05       # V; far under the running swing, above numerical ripple
EDGE_HYSTERESIS = 0.1        # share of VDD about VDD/2
BIAS_BAND = 0.02             # vbn_core settled within +-2% of final
BIAS_WINDOW = 1e-9           # s; several tank periods

VECTORS = sorted({"tp", "tn", "divout", "en", "vbn_core", "ivdd", "vdd"} | set(STRESS_VECTORS))
# what the start-up measurement reads
START_VECTORS = ["tp", "tn", "en", "vdd"]


def start_up(program, waves):
    """(en rising through VDD/2, first 400 mV differential peak after it), s; None where not found.

    Prints t_swing_ns when both are found, and notes why not otherwise."""
    time = waves["time"]
    supply = waves["vdd"]
    differential = waves["tp"] - waves["tn"]
    edge_hysteresis = EDGE_HYSTERESIS * float(numpy.mean(supply))
    enable = first_rising(time, waves["en"] - supply / 2, edge_hysteresis)
    if enable is None:
        note(program, "en never rises through VDD/2; no timed figure")
        return None, None
    swing_instant = first_reaching(time, numpy.abs(differential), SWING_THRESHOLD, after=enable)
    if swing_instant is None:
        peak = float(numpy.max(numpy.abs(differential[time >= enable])))
        note(program, f"the tank never reaches {SWING_THRESHOLD} V differential (peak {peak:.3g} V): "
                      "oscillator did not start; no t_swing_ns")
        return enable, None
    figure("t_swing_ns", (swing_instant - enable) * 1e9)
    return enable, swing_instant


def measure(folder):
    waves = raw.read(folder / RAW_FILE, VECTORS)
    time = waves["time"]
    supply = waves["vdd"]
    differential = waves["tp"] - waves["tn"]
    edge_hysteresis = EDGE_HYSTERESIS * float(numpy.mean(supply))

    # STRESS, WHOLE RUN
    volts, device, pair = worst_device_voltage(waves, DEVICES)
    figure("vstress_v", volts)
    note(PROGRAM, f"worst device voltage {volts:.4g} V: {device}, {TERMINALS[pair]}")

    # START-UP
    enable, swing_instant = start_up(PROGRAM, waves)
    if swing_instant is None:
        note(PROGRAM, "no start-up: only vstress_v printed")
        return

    # WINDOW OF 16 DIVOUT PERIODS
    edges = rising_crossings(time, waves["divout"] - supply / 2, edge_hysteresis)
    edges = edges[edges > swing_instant]
    needed = SKIPPED_EDGES + WINDOW_PERIODS + 1
    if len(edges) < needed:
        note(PROGRAM, f"{len(edges)} divout rising edges after the swing instant, {needed} needed: "
                      "no window, so no fvco_ghz, n_tank, div_ratio, power_mw, t_bias_ns or swing_v")
        return
    start, stop = edges[SKIPPED_EDGES], edges[SKIPPED_EDGES + WINDOW_PERIODS]

    # TANK COUNT AND FREQUENCY
    # The divided edges keep their place in the tank's cycle, so a tank crossing can sit within a
    # picosecond of both window edges and fall inside at one end and outside at the other. The count
    # is the tank's phase advance across the window instead: each window edge placed between the tank
    # crossings around it. A divider that drops or adds a tank period moves it by a whole cycle.
    tank = rising_crossings(time, differential, TANK_HYSTERESIS)
    inside = tank[(tank >= start) & (tank < stop)]
    cycles = cycles_between(tank, start, stop)
    if cycles is None:
        count = len(inside)
        figure("n_tank", count)
        note(PROGRAM, "the window's edges lie outside the tank's crossings: no phase count, so no fvco_ghz")
    else:
        count = int(round(cycles))
        figure("n_tank", count)
        if count == TANK_PERIODS:
            figure("fvco_ghz", TANK_PERIODS / (stop - start) / 1e9)
        else:
            note(PROGRAM, f"{count} tank periods in {WINDOW_PERIODS} divout periods, not {TANK_PERIODS}: "
                          "the divider does not divide the running tank by 32; fvco_ghz left out")
    if len(inside) >= 2:
        tank_period = (inside[-1] - inside[0]) / (len(inside) - 1)
        figure("div_ratio", (stop - start) / WINDOW_PERIODS / tank_period)
        swings = cycle_peak_to_peak(time, differential, inside)
        # Differential peak-to-peak over 4: single-ended peak
        figure("swing_v", float(numpy.nanmean(swings)) / 4)
    else:
        note(PROGRAM, f"{len(inside)} tank crossings in the window; div_ratio and swing_v left out")

    # POWER
    power = mean_over(time, supply * waves["ivdd"], start, stop)
    figure("power_mw", power * 1e3)
    if power < 0:
        note(PROGRAM, "power is negative: ivdd must be the current drawn from VDD (minus the source's current)")

    # BIAS SETTLING
    # The tail couples the tank's second harmonic onto vbn_core; the mean over the last
    # nanosecond strips that ripple, which would otherwise never settle within 2%.
    final = mean_over(time, waves["vbn_core"], start, stop)
    smooth = running_mean(time, waves["vbn_core"], BIAS_WINDOW)
    settled = last_outside(time, smooth, final, BIAS_BAND, after=enable)
    if settled is None:
        note(PROGRAM, "vbn_core's 1 ns mean ends the run outside 2% of its mean over the window; t_bias_ns left out")
    else:
        figure("t_bias_ns", (settled - enable) * 1e9)


if __name__ == "__main__":
    sys.exit(main(PROGRAM, measure))
