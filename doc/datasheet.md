# cobandlock datasheet

cobandlock is a 5.0 to 6.0 GHz LC VCO with a 5-bit switched MIM bank, a CML output buffer and a
divide-by-32, on IHP SG13G2 with one 1.2 V supply. A band search (rtl/band_search.sv) counts divided
edges over 512 cycles of a 125 MHz reference and picks the bank code at 0.6 V of control voltage; the
PLL then tunes within the band from 0.3 to 0.9 V.

Every figure here comes from the schematic (no block is drawn yet) and names its run. Corners are
tt (1.20 V, 27 C), ss_cold and ss_hot (1.08 V, -20 and 100 C, slow passives), ff_cold and ff_hot
(1.32 V, -20 and 100 C, fast passives).

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.2 V +-10% | one domain; the tank's centre tap is vdd |
| en | in | CMOS | high: bias on; low: every leg off and every bank switch on |
| iref | in | 50 uA into the pin | reference current, pin near 0.75 V |
| vctrl | in | 0.3 to 0.9 V | control voltage; frequency rises with vctrl. It must stay at or above 0.3 V whenever en is high: below it the varactors exceed the devices' 1.5 V |
| code0 to code4 | in | CMOS | bank code; 0 = every bank capacitor off = highest band |
| outp, outn | out | CML, about VDD - 0.2 V common mode | tank frequency, rated load 20 fF a side |
| divout | out | CMOS | tank frequency / 32, 130 to 225 MHz; drives 10 fF and one gate |

The band search's ports are in rtl/band_search.sv: clk_ref (125 MHz), rst_n, start, target[9:0] and
half_step[3:0] in; code[4:0], busy, done, error and count[9:0] out; clk_div from divout.

## Performance

Figures from the schematic, `signoff run signoff/cobandlock.toml` in CI at commit 2a7c35d (spec/table.md and
each bench's post.log of that run). Ranges are over the five corners unless a corner is named.

| parameter | condition | value |
|---|---|---|
| frequency, code 0 | 0.3 to 0.9 V, tt | 6.13 to 6.30 GHz |
| frequency, code 0 at 0.9 V | every corner | 6.225 to 6.347 GHz |
| frequency, code 16 at 0.6 V | tt | 5.340 GHz |
| frequency, code 31 at 0.3 V | every corner | 4.617 to 4.893 GHz |
| band step, codes 15 to 16 at 0.6 V | every corner | 62.7 to 70.9 MHz |
| KVCO, steepest 0.1 V step, code 0 | every corner | 336 to 374 MHz/V |
| division of the tank frequency | every corner | 32.000 |
| start-up, en to 400 mV differential peak | every corner, codes 0 and 31 | 6.3 to 11.0 ns |
| power from vdd, code 16 at 0.6 V | tt | 7.29 mW |
| worst device voltage (pair, varactors, switches, buffer inputs) | ff_cold, code 31, 0.3 V | 1.469 V |
| phase noise at 1 MHz | | not yet estimated (needs the model) |

The band search (RTL in Icarus, planned band table) places 5.0, 5.5 and 6.0 GHz at codes 24, 13 and 4, ends with
error = 1 for targets outside every band or with clk_div stopped, and takes about 22 us (26 us when it ends at code
0). Routed on the kit's standard cells it has 666 instances and positive setup and hold slack at the slow and fast
corners with a 5 % derate.

The tuning left on each side of 0.6 V at the corners is not yet enough for the search to place every target at
every corner; the design notes give the figures.

## Curves

![Start-up at typical](startup_tt.png)

![Frequency against control voltage](kvco.png)

Both plots are made by scripts/plot_datasheet.py (`make plots`) from the raw files of the run named in their
titles.
