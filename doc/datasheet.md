# cobandlock datasheet

cobandlock is a 5.0 to 6.0 GHz LC VCO with a 5-bit switched MIM bank, a CML output buffer and a
divide-by-32, on IHP SG13G2 with one 1.2 V supply. A band search (rtl/band_search.sv) counts divided
edges over 512 cycles of a 125 MHz reference and picks the bank code at 0.6 V of control voltage; the
PLL then tunes within the band from 0.3 to 0.9 V.

Every figure here names its run and says where it comes from: the VCO core (pair, tail, varactors, fixed MIM and
bank) is drawn and extracted; the bias, bank driver, buffer and divider are schematics. Corners are
tt (1.20 V, 27 C), ss_cold and ss_hot (1.08 V, -20 and 100 C, slow passives), ff_cold and ff_hot
(1.32 V, -20 and 100 C, fast passives).

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.2 V +-10% | one domain; the tank's centre tap is vdd |
| en | in | CMOS | high: bias on; low: power-down, every leg off, the reference input open and every bank switch on |
| iref | in | 50 uA into the pin, from a source on VDD | reference current, for example a PMOS mirror output; the pin sits at 0.68 to 0.81 V with en high (ff_cold to ss_hot, schematic, benches/blocks/bias_tb.sp). With en low the pin is open: it rises to the source's ceiling (VDD for a mirror output) and draws leakage only, so the reference may stay on in power-down |
| vctrl | in | 0.3 to 0.9 V | control voltage; frequency rises with vctrl. It must stay at or above 0.3 V whenever en is high: below it the varactors exceed the devices' 1.5 V |
| code0 to code4 | in | CMOS | bank code; 0 = every bank capacitor off = highest band |
| outp, outn | out | CML, about VDD - 0.2 V common mode | tank frequency, rated load 20 fF a side |
| divout | out | CMOS | tank frequency / 32, 130 to 225 MHz; drives 10 fF and one gate |

The band search's ports are in rtl/band_search.sv: clk_ref (125 MHz), rst_n, start, target[9:0] and
half_step[3:0] in; code[4:0], busy, done, error and count[9:0] out; clk_div from divout. Set half_step to 3 for a
6.0 GHz target, 2 for 5.5 GHz and 1 for 5.0 GHz: by the split rows and the estimates in the design notes (Tuning split at
the three targets) those keep the control voltage that the PLL needs within 0.3 to 0.9 V at every corner with a
count of rounding each way; the band search's own row against the transistor-level bands is still open.

## Performance

Figures from `signoff run signoff/cobandlock.toml` in the CI run at commit bf26fd3 (spec/table.md and each bench's
post.log of that run): the extracted core with the other blocks' schematics. Ranges are over the five corners unless
a corner is named.

| parameter | condition | value |
|---|---|---|
| frequency, code 0 | 0.3 to 0.9 V, tt | 6.018 to 6.210 GHz |
| frequency, code 0 at 0.9 V | every corner | 6.180 to 6.210 GHz |
| frequency, code 16 at 0.6 V | tt | 5.254 GHz |
| frequency, code 31 at 0.3 V | every corner | 4.508 to 4.748 GHz |
| band step, codes 15 to 16 at 0.6 V | every corner | 38.3 to 49.6 MHz |
| bank step error, largest over the 31 steps | every corner, ten mismatch samples each | 0.084 of a step |
| KVCO, steepest 0.1 V step, code 0 | every corner | 360 to 371 MHz/V |
| tuning split, least slack (pairs 0-1, 15-16, 30-31) | every corner, half_step 3, 2, 1 | 3.23, 1.72, 0.63 counts |
| division of the tank frequency | every corner | 32.000 |
| start-up, en to 400 mV differential peak | every corner, codes 0 and 31 | 7.8 to 14.4 ns |
| power from vdd, code 16 at 0.6 V | tt | 7.34 mW |
| worst device voltage (pair, varactors, switches, buffer inputs) | ff_cold, code 0, 0.3 V | 1.422 V |
| supply current with en low, the reference left on | every corner (whole-circuit schematic) | 0.29 to 4.14 uA |
| phase noise at 1 MHz | | not yet estimated (needs the model) |

The band search (RTL in Icarus, planned band table) places 5.0, 5.5 and 6.0 GHz at codes 24, 13 and 4, ends with
error = 1 for targets outside every band or with clk_div stopped, and takes about 22 us (26 us when it ends at code
0). Routed on the kit's standard cells it has 666 instances and positive setup and hold slack at the slow and fast
corners with a 5 % derate. The band search has not yet been run against the transistor-level bands; the model that
gives it their table is still open.

Known limit: at 1.08 V and 100 C with fast passives, a crossing outside the five corners, the divider does not divide
at 7.2 GHz in its block bench, and in one whole-circuit run it stopped after one edge with the tank at 4.82 GHz
(design notes, Crossings).

## Curves

![Start-up at typical](startup_tt.png)

![Frequency against control voltage](kvco.png)

Both plots are made by scripts/plot_datasheet.py (`make plots`) from the raw files of the run named in their
titles.
