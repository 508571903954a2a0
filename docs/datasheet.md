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

TABLE

## Curves

PLOTS
