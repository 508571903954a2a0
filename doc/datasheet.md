# cobandlock datasheet

cobandlock is a 5.0 to 6.0 GHz LC VCO for the clock PLL of a serial link, on IHP SG13G2 with one 1.2 V supply. A
5-bit switched MIM bank splits the range into 32 overlapping bands, and a counter-based binary band search
(rtl/band_search.sv) picks the band at start-up: it counts divided edges over 512 cycles of a 125 MHz reference
with the control voltage held at 0.6 V, then checks the chosen band at 0.35 and 0.85 V and steps one band while the
target lies outside it. The PLL then tunes within the band from 0.3 to 0.9 V. The IP holds the core (cross-coupled
NMOS pair, cascoded tail, NMOS inversion-mode varactors, fixed MIM and bank), the bank driver, the bias, a CML output
buffer and a divide-by-32; the coil is a lumped model with Q = 12, outside the drawn core.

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
| en | in | CMOS | high: bias on; low: power-down, every leg off, the reference input open and every bank switch on. For about 100 ns after en rises (77 to 127 ns over the corners, schematic, benches/blocks/bias_tb.sp) the tail's filters are bypassed, so the tank starts within 50 ns whatever fast is |
| fast | in | CMOS | high: the RC filters on the tail's gate lines are bypassed, so the tail follows code changes within the band search's 256 ns settling. The band search drives it (its fast output, high from start until done); low for the rated phase noise |
| iref | in | 50 uA into the pin, from a source on VDD | reference current, for example a PMOS mirror output; the pin sits at 0.68 to 0.81 V with en high (ff_cold to ss_hot, schematic, benches/blocks/bias_tb.sp). With en low the pin is open: it rises to the source's ceiling (VDD for a mirror output) and draws leakage only |
| vctrl | in | 0.3 to 0.9 V | control voltage; frequency rises with vctrl. It must stay at or above 0.3 V whenever en is high: below it the varactors exceed the devices' 1.5 V |
| code0 to code4 | in | CMOS | bank code; 0 = every bank capacitor off = highest band |
| outp, outn | out | CML, about VDD - 0.2 V common mode | tank frequency, rated load 20 fF a side |
| divout | out | CMOS | tank frequency / 32, 140 to 195 MHz; drives 10 fF and one gate. From about 6 ns after en rises, before the tank has started, it runs free with 4 to 6 ns periods, since the CML stages oscillate without input (wc bench, CI run at b41bc31); the band search's 256 ns settling keeps that out of its counts |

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
| vctrl_sel | out | 2 | level asked of the loop: 0 loop closed, 1 hold 0.6 V, 2 hold 0.35 V, 3 hold 0.85 V |
| fast | out | 1 | high from start until done, to the IP's fast pin |
| busy, done, error | out | 1 each | calibration running, finished, finished without a band that holds the target |
| count | out | 10 | the kept count of the search at 0.6 V |

## Band search

A target count is the wanted frequency over 7.8125 MHz (640, 704 and 768 for 5.0, 5.5 and 6.0 GHz). With vctrl_sel
at 1 the loop holds 0.6 V, and the search keeps a trial bit while the window's count is at least target - half_step
(half_step 3 for 6.0 GHz, 2 for 5.5 GHz and 1 for 5.0 GHz). With band_check high the search then checks the chosen
band. The loop holds 0.35 V (vctrl_sel 2) and one window of 2048 cycles counts four times a search count; while that
count is above 4 x target, the target lies under the band and the code steps to the next lower band (code + 1) and
counts again. Then the same at 0.85 V (vctrl_sel 3), stepping up (code - 1) while the count is below 4 x target. The
check ends with error after four steps, past code 0 or 31, or when the low level stepped down and the high level asks
for a step up. After the check the target lies in the band between 0.35 and 0.85 V, which leaves the loop about
50 mV from either end of 0.3 to 0.9 V for temperature drift.

The loop must hold each level it is asked for within 1 us (128 clk_ref cycles of settling before each check window)
to well under one check count, 6 to 12 mV. A calibration takes 22.0 us for the search alone (26.4 us when it ends at
code 0, which gets one more window), 57.6 us with the check (62.0 us at code 0) plus 17.5 us for each band step, and
131.9 us at most (RTL in Icarus, logic bench).

TBD_SEARCH

## Performance

Figures from `signoff run signoff/cobandlock.toml` in the CI run at commit b41bc31 (spec/table.md and each
bench's log of that run). The transistor rows are the extracted core with the other blocks' schematics; the model
rows come from the model at each corner, built from that corner's own block runs on the extracted core.

| parameter | condition | least | tt | greatest | from |
|---|---|---|---|---|---|
| frequency, code 0 at 0.9 V | | 6.174 GHz (ff_hot) | 6.204 GHz | 6.204 GHz | transistors, wc |
| frequency, code 31 at 0.3 V | | 4.509 GHz (ss_hot) | 4.637 GHz | 4.750 GHz (ff_cold) | transistors, wc |
| frequency, code 16 at 0.6 V | | | 5.253 GHz | | transistors, wc |
| KVCO, steepest 0.1 V step, code 0 | 0.3 to 0.9 V | 354.1 MHz/V (ss_hot) | 362.2 MHz/V | 367.1 MHz/V (ss_cold) | transistors, kvco |
| band step, codes 15 to 16 at 0.6 V | | 38.2 MHz (ff_cold) | 43.8 MHz | 49.2 MHz (ss_hot) | transistors, mono |
| band overlap under mismatch | 10 samples a corner, least of 31 pairs | 52.6% (ss_cold) | 63.4% | 66.9% (ff_cold) | model |
| control voltage margin of the band search | 5.0, 5.5, 6.0 GHz, both roundings | 169 mV (ff_cold) | 251 mV | 267 mV (ss_hot) | model and RTL |
| model against transistors | codes 0, 16, 31 at 0.6 V | 0.21% (ff_hot) | 0.33% | 0.41% (ss_cold) | model, tone runs |
| phase noise at 1 MHz, worst of codes 0, 16, 31 | fast low, 0.6 V | -109.7 dBc/Hz (ff_hot, code 0) | -111.6 dBc/Hz (code 0) | -112.7 dBc/Hz (ss_cold, code 0) | estimate, ISF from .noise |
| FoM of the core (PN, f0, core power), code 0 | | 182.6 dB (ff_hot) | 185.0 dB | 186.9 dB (ss_cold) | estimate |
| FoM of the IP (whole-IP power at code 0, 0.9 V) | | 176.2 dB (ff_hot) | 179.1 dB | 181.3 dB (ss_cold) | estimate, power from wc |
| start-up, en to 400 mV differential peak | codes 0 and 31, fast high | 14.9 ns (ff_cold, code 31) | 19.3 to 21.4 ns | 31.2 ns (ss_cold, code 31) | transistors, wc |
| division of the tank frequency | code 0, 0.9 V | 32.000 | 32.000 | 32.000 | transistors, wc |
| power from vdd, code 16 at 0.6 V | | | 7.34 mW | | transistors, wc |
| power from vdd, code 0 at 0.9 V and code 31 at 0.3 V | | 5.21 mW (ss_cold, code 0) | 6.70 and 8.03 mW | 9.94 mW (ff_hot, code 31) | transistors, wc |
| worst device voltage (pair, varactors, switches, buffer inputs) | ff_cold | | | 1.424 V (code 0, 0.3 V) | transistors, stress |
| bank step error, largest over 31 steps | 10 mismatch samples a corner | 0.058 | | 0.084 of a step (ff_hot) | extracted core, bank |
| supply current with en low, the reference left on | | 0.30 uA | | 4.15 uA (ff_hot) | whole-circuit schematic, ioff |

The estimate takes the noise of every device of the extracted core and of the bias, buffer and divider's first
stage, the coil's loss, and the bench's reference mirror (a 50 uA PMOS mirror on VDD, as the system feeds the
pin); the three largest parts at 1 MHz are the tail device, the pair and the bias block (mostly the filter resistor) at tt and ff_hot, each 20 to 35%. It holds with fast low; while fast is high (during the band
search) the tail filters are bypassed and the noise of the bias and the reference reaches the tail, as in the
first estimate of the design notes (about -99 dBc/Hz at code 0, tt).

At the crossings outside the five corners (slow or fast MOS with the other passives, 1.08 and 1.32 V, -20 and
100 C) the range holds and the divider divides, also at 1.08 V and 100 C with fast passives, where it did not until
its second stage was widened (design notes, Crossings).

## Curves

![Frequency against control voltage, all codes, tt (model)](tuning_tt.png)

![Band map at the corners (model)](band_map.png)

![Phase noise against offset (estimate)](phase_noise.png)

![Start-up at typical (transistors)](startup_tt.png)

![Frequency against control voltage, code 0, every corner (transistors)](kvco.png)

![The drawn core](vco_core_layout.png)

The plots are made by `make plots` (cobandlock/plots.py) from the run named in their titles; the layout picture by
`make layout-png` from the GDS of layout/vco_core.py.
