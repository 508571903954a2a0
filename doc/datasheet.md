# cobandlock datasheet

cobandlock is a 5.0 to 6.0 GHz LC VCO for the clock PLL of a serial link, on IHP SG13G2 with one 1.2 V supply. A
5-bit switched MIM bank splits the range into 32 overlapping bands, and a counter-based binary band search
(rtl/band_search.sv) picks the band at start-up: it counts divided edges over 512 cycles of a 125 MHz reference
with the control voltage held at 0.6 V, then checks the chosen band at 0.3 and 0.9 V and steps one band until the
target lies inside it with room for the tank's drift over -20 to 100 C. The PLL then tunes within the band from 0.3
to 0.9 V and holds the target there while the die warms or cools, without a new search, at the supply of calibration:
the tank moves with VDD through its centre tap, so after a change of supply the band is searched again. The IP holds
the core (cross-coupled NMOS pair, cascoded tail, NMOS inversion-mode varactors, fixed MIM and bank), the bank driver,
the bias, a CML output buffer and a divide-by-32; the coil is a lumped model with Q = 12, outside the drawn core.

Every figure names its run and says where it comes from. The VCO core is drawn (layout/vco_core.py) and every
transistor figure is of the core extracted from that layout, with the bias, bank driver, buffer and divider from
their schematics. Model figures come from cobandlock/model.py with parameters from block runs on the same
extracted core at the same corner. Phase noise is an estimate from .noise and the ISF of the tank. Corners are tt
(1.20 V, 27 C), ss_cold and ss_hot (1.08 V, -20 and 100 C, slow passives), ff_cold and ff_hot (1.32 V, -20 and
100 C, fast passives).

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.2 V +-10% | one domain; the tank's centre tap is vdd |
| en | in | CMOS | high: bias on; low: power-down, every leg off, the reference input open and every bank switch on, the tail's filters bypassed. For about 100 ns after en rises (77 to 127 ns over the corners, schematic, benches/blocks/bias_tb.sp) the filters stay bypassed, so the tank starts within 50 ns whatever fast is. en must rise after VDD has settled, since the one-shot starts on en's rising edge; with en tied to VDD and fast low, the tail settles through its filters over tens of microseconds |
| fast | in | CMOS | high: the RC filters on the tail's gate lines are bypassed, so the tail follows code changes within the band search's 256 ns settling. The band search drives it (its fast output, high from start until done); low for the rated phase noise. The tail current is the same in both states within 0.2% once the filters have settled (tens of microseconds), so the tank that the search counted is the one that the loop runs |
| iref | in | 50 uA into the pin, from a source on VDD | reference current, for example a PMOS mirror output; the pin sits at 0.68 to 0.81 V with en high (ff_cold to ss_hot, schematic, benches/blocks/bias_tb.sp). With en low the pin is open: it rises to the source's ceiling (VDD for a mirror output) and draws leakage only |
| vctrl | in | 0.3 to 0.9 V | control voltage; frequency rises with vctrl. It must stay at or above 0.3 V whenever en is high: below it the varactors exceed the devices' 1.5 V. During calibration the loop holds the level that the band search's vctrl_sel asks for (0.6, 0.3 or 0.9 V) |
| code0 to code4 | in | CMOS | bank code; 0 = every bank capacitor off = highest band |
| outp, outn | out | CML, about VDD - 0.3 V common mode (0.91 V at tt, code 16, wc bench, CI run at 7f2c964) | tank frequency, rated load 20 fF a side |
| divout | out | CMOS | tank frequency / 32, 141 to 195 MHz over the range and corners (wc bench, CI run at 7f2c964); the divider itself divides 4.2 to 7.2 GHz (131 to 225 MHz out). Drives 10 fF and one gate. From about 6 ns after en rises, before the tank has started, it runs free with 4 to 6 ns periods, since the CML stages oscillate without input (wc bench, CI run at b41bc31); the band search's settling keeps that out of its counts |

The band search (rtl/band_search.sv) runs on clk_ref and counts clk_div, which divout drives:

| port | direction | width | use |
|---|---|---|---|
| clk_ref | in | 1 | 125 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | a rising edge starts a calibration |
| target | in | 10 | wanted frequency over 7.8125 MHz (640, 704 and 768 for 5.0, 5.5 and 6.0 GHz) |
| half_step | in | 4 | counts below the target that still keep a trial bit |
| band_check | in | 1 | read at start: high runs the band check after the search, low gives the search at 0.6 V alone |
| clk_div | in | 1 | from divout |
| code | out | 5 | bank code, to code0 to code4 |
| vctrl_sel | out | 2 | level asked of the loop: 0 loop closed, 1 hold 0.6 V, 2 hold 0.3 V, 3 hold 0.9 V |
| fast | out | 1 | high from start until done, to the IP's fast pin |
| busy, done, error | out | 1 each | calibration running, finished, finished without a band that holds the target |
| count | out | 10 | the kept count of the search at 0.6 V |

## Band search

A target count is the wanted frequency over 7.8125 MHz (640, 704 and 768 for 5.0, 5.5 and 6.0 GHz). With vctrl_sel
at 1 the loop holds 0.6 V, and the search keeps a trial bit while the window's count is at least target - half_step
(half_step 3 for 6.0 GHz, 2 for 5.5 GHz and 1 for 5.0 GHz). With band_check high the search then checks the chosen
band at the ends of the loop's range. The loop holds 0.3 V (vctrl_sel 2) and one window of 2048 cycles counts four
times a search count; while that count is above 4 x target - 8, the target lies under the range that the check keeps
in the band and the code steps to the next lower band (code + 1) and counts again. Then the same at 0.9 V
(vctrl_sel 3), stepping up (code - 1) while the count is below 4 x target + 10. The check ends with error after four
steps, past code 0 or 31, or when the low level stepped down and the high level asks for a step up. After the check
the target lies at least 7 check counts (13.7 MHz) above the band's frequency at 0.3 V and 9 (17.6 MHz) below its
frequency at 0.9 V, one count of each margin going to the window's rounding. That is room for the tank's drift after
calibration, over -20 to 100 C without a new search: 13.2 MHz of rise (cooling) at the low end and 17.1 MHz of fall
(heating) at the high end, after the 0.5 MHz step between the bypassed and filtered tail bias. The tank moves at most
12.65 MHz at 0.3 V (ss, code 31, hot to cold) and 15.59 MHz at 0.9 V (ff, code 0 on the model, cold to hot) over that
range. The room covers temperature at the supply of calibration: the tank moves with VDD through its centre tap, so
after a change of supply the band is searched again. On the search bench's models (signoff sim on the working tree of
2026-12-26) a target calibrated at one end of -20 to 100 C needs a control voltage at least 10.2 mV (tt), 10.2 mV
(ss_cold) and 5.4 mV (ff_cold) inside 0.3 to 0.9 V at the other. Adjacent bands' kept ranges overlap, so every target
has a band.

The loop must hold each level it is asked for within 1 us (128 clk_ref cycles of settling before each check window)
to well under one check count, 6 to 12 mV. A calibration takes 22.0 us for the search alone (26.4 us when it ends at
code 0, which gets one more window), 57.6 us with the check (62.0 us at code 0) plus 17.5 us for each band step, and
131.9 us at most (RTL in Icarus, logic bench).

The search bench runs the RTL in Icarus on the model's band table at each corner (the model at 0.6 V and at both
check levels), with the check on, for 5.0, 5.5 and 6.0 GHz and two targets midway between two bands' 0.6 V
frequencies near 5.25 and 5.75 GHz, with each window's count rounded down and up (128 searches a target). In the CI
run at 7f2c964 it chose codes 20 to 24 for 5.0 GHz, 10 and 11 for 5.5 GHz and 1 and 2 for 6.0 GHz over the five
corners, no search ended with error, and every window counted as set. The control voltage that the model needs in
the chosen band lay at least 193 mV inside 0.3 to 0.9 V for the three targets (ss_cold, 5.5 GHz, code 10) and
173 mV for the targets between bands (ff_hot, 5.234 GHz, code 17). With the NMOS varactors' wide bands (a band spans
8 to 21 counts between the check's earlier levels, 0.35 and 0.85 V, from code 31 at ff_hot to code 0 at tt, runs at
133b74e), the check confirmed the search's band in every case; its steps are exercised by the logic bench's cases.
With the levels at 0.3 and 0.9 V and the margins the search bench at ss_cold gives the same figures (193.0 and
203.3 mV, no errors or misses; signoff sim on the working tree of 2026-12-26), and the kept ranges of adjacent bands
overlap, less the rounding, by 0.65 counts or more on transistors (bands 30 and 31 at ff_hot, mono deck).

## Performance

Figures from `signoff run signoff/cobandlock.toml` in the CI run at commit 66f3897 (`make test` from a clean clone;
each bench's log of that run). The transistor rows are the extracted core with the other blocks' schematics; the
model rows come from the model at each corner, built from that corner's own block runs on the extracted core.

| parameter | condition | least | tt | greatest | from |
|---|---|---|---|---|---|
| frequency, code 0 at 0.9 V | | 6.139 GHz (ff_hot) | 6.195 GHz | 6.215 GHz (ss_cold) | transistors, wc |
| frequency, code 31 at 0.3 V | | 4.519 GHz (ss_hot) | 4.637 GHz | 4.742 GHz (ff_cold) | transistors, wc |
| frequency, code 16 at 0.6 V | | | 5.245 GHz | | transistors, wc |
| KVCO, steepest step, code 0 | 0.3 to 0.9 V, 0.1 V steps | 354.0 MHz/V (ss_hot) | 355.9 MHz/V | 364.1 MHz/V (ff_cold) | transistors, kvco |
| band step, codes 15 to 16 at 0.6 V | | 38.0 MHz (ff_cold) | 43.6 MHz | 49.2 MHz (ss_hot) | transistors, mono |
| overlap of adjacent bands' kept ranges (0.3 V plus 8, 0.9 V less 10 check counts), less 0.5 count | pairs (0, 1), (15, 16), (30, 31) | 0.65 counts (ff_hot, 30 and 31) | 2.52 counts (30 and 31) | | transistors, kvco and mono |
| band overlap under mismatch | 10 samples a corner, least of 31 pairs, 0.3 to 0.9 V | 54.1% (ss_cold) | | 63.3% | model |
| control voltage margin of the band search | 5.0, 5.5, 6.0 GHz, check on, both roundings | 193.0 mV (ss_cold) | 263.9 mV | 263.9 mV (tt) | model and RTL |
| the same, targets between bands | near 5.25 and 5.75 GHz | 193.8 mV (ss_hot) | 200.4 mV | 218.7 mV (ff_hot) | model and RTL |
| the same after calibration at one end of -20 to 100 C, used at the other | targets at every band's kept edges, both ways | 5.4 mV (ff_cold) | 10.2 mV | 10.2 mV (ss_cold) | model, search bench's runs at both ends |
| tail current, fast low against fast high | codes 0 and 31, filters settled | | 0.04 and 0.11% | 0.17% (ss_cold, code 31), 0.11 MHz of tank | transistors, bypass (transient) |
| model against transistors, calibrated points | codes 0, 16, 31 at 0.6 V | 0.26% (ff_hot) | 0.47% | 0.57% (ss_cold) | model, tone runs |
| model against transistors, points off the calibration | codes 0 and 31 at 0.3 and 0.9 V, code 8 at 0.75 V, code 24 at 0.45 V | 0.40% (ss_hot) | 0.50% | 0.53% (ff_cold) | model, check runs |
| the overlap bench's reduced model against the same runs | those and the calibrated points | 0.19% (ff_hot) | 0.57% | 0.91% (ss_cold) | model, check runs |
| phase noise at 1 MHz, worst of codes 0, 16, 31 | fast low, 0.6 V | -110.4 dBc/Hz (ff_hot, code 0) | -111.9 dBc/Hz (code 0) | -112.3 dBc/Hz (ss_cold, code 0) | estimate, ISF from .noise |
| FoM of the core (PN, f0, core power), code 0 | | 183.0 dB (ff_hot) | 185.2 dB | 186.5 dB (ss_cold) | estimate |
| start-up, en to 400 mV differential peak | codes 0 and 31, fast low (the one-shot alone; with fast high the circuit is the same until the one-shot ends) | 15.5 ns (ff_cold, code 31) | 19.8 to 23.5 ns | 31.6 ns (ss_hot, code 31) | transistors, wc |
| division of the tank frequency | code 0, 0.9 V | 31.9993 (tt) | 31.9993 | 31.9998 (ff_cold) | transistors, wc |
| division at 1.08 V, 100 C, fast passives | 4.2 and 7.2 GHz, 0.3 V a side, on the IP's bias | | | 0.0056 of a period from 32 (ff_hot at 1.08 V) | schematic, divider |
| power from vdd, code 16 at 0.6 V | | | 7.36 mW | | transistors, wc |
| power from vdd, code 0 at 0.9 V and code 31 at 0.3 V | | 5.21 mW (ss_cold, code 0) | 6.71 and 8.04 mW | 9.96 mW (ff_hot, code 31) | transistors, wc |
| worst device voltage (pair, varactors, switches, buffer inputs) | ff_cold | | | 1.420 V (code 31, 0.3 V) | transistors, stress |
| bank step error, largest over 31 steps | 10 mismatch samples a corner | 0.058 | | 0.083 of a step (ff_cold) | extracted core, bank |
| supply current with en low, the reference left on | | 0.30 uA (ff_cold) | 0.47 uA | 4.21 uA (ff_hot) | whole-circuit schematic, ioff |

The estimate takes the noise of every device of the extracted core and of the bias, buffer and divider's first
stage, the coil's loss, and the bench's reference mirror (a 50 uA PMOS mirror on VDD, as the system feeds the
pin); the three largest parts at 1 MHz at code 0 are the tail device, the pair and the bias block (mostly the filter
resistor), 20 to 33% each, with the coil's loss third at the slow corners. It holds with fast low; while fast is high
(during the band search) the tail filters are bypassed and the noise of the bias and the reference reaches the tail,
as in the first estimate of the design notes (about -99 dBc/Hz at code 0, tt). The estimate is at 0.6 V; the ends of
the tuning range are not estimated in this revision.

At the crossings outside the five corners (slow or fast MOS with the other passives, 1.08 and 1.32 V, -20 and
100 C, and slow MOS at 1.32 V, fast MOS at 1.08 V) the range holds and the divider divides: code 31 at 0.3 V runs at
4.814 GHz at most and code 0 at 0.9 V at 6.078 GHz at least (fast MOS, slow passives, 1.32 V, 100 C), from `make
crossings` with the NMOS-only varactors (design notes, Crossings).

## Curves

![Frequency against control voltage, all codes, tt (model)](tuning_tt.png)

![Band map at the corners (model)](band_map.png)

![Phase noise against offset (estimate)](phase_noise.png)

![Start-up at typical (transistors)](startup_tt.png)

![Frequency against control voltage, code 0, every corner (transistors)](kvco.png)

![The drawn core](vco_core_layout.png)

The plots are made by `make plots` (cobandlock/plots.py) from the run named in their titles; the layout picture by
`make layout-png` from the GDS of layout/vco_core.py.
