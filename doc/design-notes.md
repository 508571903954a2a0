# Design notes

These notes keep each design failure met so far, with its cause and fix, and the facts behind the sizes. Every figure
says where it comes from: the schematic (block decks in benches/blocks/ run by cobandlock/blocksim.py, or the sign-off
decks run by `signoff sim`), the extracted core (the sign-off decks on the core that `signoff` extracts from the GDS
of layout/vco_core.py, with the other blocks from their schematics), the RTL, or the routed band-search layout. The
VCO core (pair, tail, varactors, fixed MIM and bank) is drawn; the bias, bank driver, buffer and divider are not.

## Core, tuning and bias

The tank is the lumped 1.5 nH coil (Q = 12 at 5.5 GHz, outside the drawn core), a cross-coupled NMOS pair (75 um,
0.13 um), NMOS varactors as the specification draws them (sg13_lv_nmos, 156 um at 0.13 um a side, source and drain
on vctrl, bulk at vss, gate on the tank), a fixed 2.0 um square cap_cmim across the tank and a 5-bit bank of 31
cells, each a square MIM a side (4.31 to 4.48 um, trimmed by bit) with a 6 um switch slice between the bottom plates
(2^b cells a bit). The tail is a low-voltage cascode mirrored 14:1 from the bias block's core leg, 1.40 to 2.72 mA
from code 0 to 31. In the runs at commit 133b74e (`signoff sim` of each bench at each corner, extracted core) code 0
at 0.9 V runs at 6.143 (ff_hot) to 6.214 GHz in the kvco bench and 6.138 GHz in the wc bench at ff_hot, code 31 at
0.3 V at 4.742 GHz in the wc bench at ff_cold (4.519 to 4.743 GHz over the corners, scratch deck of the split
section), the steepest 0.05 V step of KVCO at code 0 is 373 MHz/V (ff_hot), the least split is 3.86 counts (bands 30
and 31, ff_hot), the 15-to-16 step at 0.6 V is 38.3 to 49.2 MHz, and the worst device voltage is 1.412 V settled
(ff_cold, code 31, 0.3 V, stress bench) and 1.455 V over the wc bench's whole run, start-up included (ff_cold,
code 31, 0.3 V).

### The first cut ran too fast and too large
With 2.0 to 4.5 mA of tail and a 9.6 um fixed MIM, code 0 ran at 6.57 GHz at 0.6 V and the swing was 1.15 to 1.23 V
differential peak (0.6 V a side), which puts the varactors over 1.5 V at ff_cold. The current-limited swing is
(2/pi) x I x Rp, and Rp was higher than the plan's because the tank's loss is the coil's alone. We cut the tail to
1.4 to 2.9 mA (100 uA + 3.45 uA a code step into a 1/14 diode) and grew the fixed MIM to 11.4 um; the swing was then
0.65 to 0.93 V differential peak over all corners and both code ends, and code 0 at 0.9 V ran 6.24 to 6.38 GHz
(core_tb, schematic). The stress at ff_cold (below) cut the current further.

### The varactor passed 1.5 V at ff_cold
The first whole-circuit run at every corner (signoff run, schematic) gave vstress_v = 1.555 V at ff_cold, code 31,
0.3 V: the varactor's gate sits at VDD plus the swing and its channel at vctrl, and the swing there was 0.51 V a side
against 0.31 V at ss_hot. The current-limited swing follows the tail current, which the uncascoded tail gives
about 10 % high at ff (its drain sits 0.35 V above the diode's), and the coil's Rp, which grows as f^2. Cutting the
tail from 14:1 to 12.5:1 left 1.508 V, with code 31 still 0.04 V above code 0; the tail was then set at 12:1 and
a code step of 3.04 uA (1.2 to 2.33 mA). The cascoded tail below replaced it.

### The bias lines settled in 23 ns
The first bias block had one PMOS gate line, at 50 uA, feeding every leg with 1 um lengths, about 1.5 pF of gate.
vbn_core took 22.6 ns after en to come within 2 % (benches/blocks/bias_tb.sp, schematic). The PMOS devices now have
0.5 um lengths (a quarter of the gate area at the same ratio) and the line runs at 100 uA; vbn_core settles in
5.3 ns.

### The bank dividers drew current in power-down
Each bank bit holds its off plates near VDD/2 through rppd from a divider on swb. With en low and code 0, the first
dividers (80k/80k, 7.5 uA a bit) drew 38 uA against the 10 uA allowed. bank_drv now forms swb = NOR(code, not en),
so every switch is on and every divider is at 0 V in power-down.

### A kvco run that depended on its order
The kvco deck runs seven control voltages in one ngspice session. Its first run read 30 to 45 MHz lower than the
trend of the others (456 MHz/V on the first step at typical, schematic), and moving 0.4 V to the front moved the
low reading with it: 6.100 GHz first, 6.134 GHz when run again. Later runs start from the previous solution, so they
skipped a slow settling that every real start has. The bank's off plates are held at 0 V in power-down and charge to
VDD/2 after en through 40k plate resistors and an 80k/80k divider, a time constant of about 54 ns for bit 4; the
switches' junction capacitance moved the frequency through the whole run. The plate resistors and dividers now
scale with the bit (bit 4: 10k plates, 7.8k/7.8k divider), every bit settles with about 8 ns, and the first and
second runs at 0.4 V agree within 2 MHz (6.130 and 6.132 GHz, schematic). The cost is about 160 uA of divider
current at code 0 and about 2% of the tank's Q.

### The bank was not binary
In the runs at commit dc82993 (schematic, mono bench) the step from code 15 to 16 at 0.6 V was 1.75 to 1.81 bit-0
steps at every corner: bits 0 to 3 were light against bit 4 by about 0.8 of a bit-0 step. Each bit had its own MIM
sizes and its own plate resistors, longest on the smallest bits (76 um of rppd on bit 0, 19 um on bit 4), and rppd's
substrate capacitance (about 90 aF/um^2) was a larger share of a small bit's off capacitance. The bank became 31
identical cells, 2^b a bit, each a MIM pair and a switch slice, so that every MIM and junction scales with the bit.
The plate bias stays one resistor pair a bit, in the bit's first cell (bank_head<b>, 0.5 um by 38.2 um, about 20 kOhm
to the bit's divider); every other cell carries a shorted 0.5 um by 18.5 um rppd on each plate (bank_unit<b>, both ends
on the plate), the same area as the plate's half of a bias resistor, so every cell loads its plates alike. A
resistor in every cell would not serve: at bit 0's length it costs bit 4 about 8% of the tank's Q. The bank bench
(benches/bank.sp) reads the differential capacitance of the core at all 32 codes from .ac with the tail off, through
the bank driver, ten fixed-seed mismatch samples a corner: on the schematic the largest step error is 0.005 to 0.010
of a step (typical, two samples). On the extracted core it was not binary; the next section gives why and the trim.

### The extracted bank was not binary
With the identical cells above, the bank bench gave a largest step error of 0.010 of a step on the schematic
(typical, two samples) but 0.29 to 0.36 on the extracted core at every corner, the 15-to-16 step 1.30 to 1.36 steps
(CI run at commit 4201673, fifty samples). Reading all 32 codes at typical (the bench's deck with the capacitances
printed, extracted core, sample 1) gave a cell of bits 0 to 4 1.056, 1.005, 0.958, 0.976 and 0.997 of the average
step, and the same step read apart with bit 4 off and on (7-to-8 1.00, 23-to-24 1.10). The cause is the plate
tracks: a bit's plates join its head cell on Metal5 tracks in the channels and on risers, and that load on the off
plates is set by where the bit's cells lie, not by how many there are. Bit 0 is one cell and needs no track, so it
is the heaviest a cell; bit 2's four cells lie in two rows apart and are the lightest. Tracks of adjacent bits also
couple, which is the part that moves with the other bits' states. Each bit's MIM is now trimmed against it, 4.31,
4.43, 4.48, 4.43 and 4.40 um for bits 0 to 4: a minimax of the largest error over a linear model of the extracted
readings, rounded to 0.01 um, then checked by the bench's deck on the extracted netlist with only the MIM sizes
changed: 0.066 at typical, 0.076 at ff_hot (sample 2, the worst before) and 0.058 at ss_cold (sample 1). The cells
stay alike in everything but the MIM. In the CI run at commit bf26fd3 the bank bench on the extracted core gives a
largest step error of 0.058 to 0.084 of a step over the five corners and ten samples each (worst ff_hot, sample 3),
a 15-to-16 step of 0.98 to 1.04 steps and a smallest step of 8.5 fF.

### The tail ran above its design
At dc82993 the tail ran 1.24 (ss), 1.48 (tt) and 1.71 mA (ff) at code 0 against a 1.2 mA design, and 2.99 mA at code
30 at ff_hot against 2.29 (schematic). The 12:1 mirror's diode sat at its own Vgs while the tail's drain sat about
0.2 V higher at 0.26 um, and that spread was most of the swing's spread over corners (0.25 to 0.44 V a side). The
tail is now a low-voltage cascode: XMT (224 um, 0.52 um) under XMC (224 um, 0.13 um), and the bias block's core
diode (1/14, 16 um at 0.52 um) sits under a 1/14 copy of the cascode on the same gate line vcn, so both bottom
drains sit at vcn less one cascode Vgs, 0.2 to 0.26 V. The ratio holds within 4% over the 0.35 to 0.95 V that the
pair's source sweeps with code and corner (benches/blocks/bias_tb.sp with the tail and its decoupling, schematic).
With the ratio held, 14:1 of 100 uA plus 3.03 uA a code step (1.40 to 2.72 mA) puts ff_cold just under the stress
limit: the stress bench gives 1.422 V at ff_cold (code 0, 0.3 V, a varactor's gate to channel) in the CI run at
commit bf26fd3, and the wc bench's whole run, start-up included, 1.421 V (code 31, 0.3 V). The tail in the bias
block bench, fed from the system's PMOS mirror, is 1.31 (ss_hot) to 1.50 mA (ff_hot) at code 0 and 2.49 to 2.91 mA
at code 31, -8.5% to +7.1% of its design (schematic, `python3 -m cobandlock.blocksim benches/blocks/bias_tb.sp --corner
all --param code=0`, and code=31).

### The tail overshot after enable
The first wc runs on the extracted core with the cascoded tail showed vbn_core reaching 0.835 V after enable against
0.447 V settled at ff_cold, code 31, a differential swing of 1.26 V peak during start-up against 0.794 V settled, and
1.661 V across a varactor in that window (wc bench, extracted core, ff_cold). The core's cascode line vcn then ran at
50 uA into its diode and the 0.5 pF decoupling MIM, and rose after vbn_core: with the reference cascode still off,
the core leg's current charged vbn_core instead of flowing through the diode, and the tail started 66% above its
current. The block bench now feeds the bias from the system's PMOS mirror and loads it with the cascoded tail and its
decoupling, and prints the tail's peak over its settled current (ipk_ratio). Variants at ff_cold (schematic,
`blocksim.py benches/blocks/bias_tb.sp --param code=31`):

| vcn leg | ipk_ratio |
|---|---|
| 50 uA, 0.5 pF on vcn (first cut) | 1.67 |
| 50 uA, 0.1 pF on vcn | 1.35 |
| 100 uA, 0.5 pF | 1.35 |
| 50 uA, with an NMOS clamp | 1.43 |
| 50 uA, with a PMOS clamp | 1.66 |
| 100 uA, 0.1 pF | 1.017 |
| 100 uA, 0.22 pF | 1.11 |
| 200 uA, 0.5 pF (chosen) | 1.014 |

The 200 uA leg keeps the full 0.5 pF against the tail's 2f ripple on vcn. With it, ipk_ratio is 1.005 to 1.018 over
the five corners at code 31, and vbn_core comes within 2% in 5.6 to 8.8 ns at code 31 and 7.5 to 11.7 ns at code 0
(schematic). In the whole circuit (wc bench, CI run at commit bf26fd3) vbn_core comes within 2% 6.0 to 12.3 ns after
en and the worst device voltage over the whole run, start-up included, is 1.421 V at ff_cold.

### Power-down sank the reference
With en low, XOFF0 pulled vbr to ground through XRC, so the iref pin drew the bench's 50 uA plus its 100 kOhm share,
57.8 uA at ss_cold (benches/blocks/bias_tb.sp, schematic, at dc82993). A PMOS pass switch (20 um) now sits between
the pin and the reference, opened by en low; the pin then rises to its source's ceiling and draws leakage only. The
ioff bench (benches/ioff.sp) powers the whole IP up with en low from a supply ramp, with iref fed from a PMOS mirror
output on VDD that stays on: 0.29 (ff_cold) to 4.14 uA (ff_hot) in all against the 10 uA limit, of which the iref
pin takes at most 0.11 uA, and the pin sits within 0.17 mV of VDD (CI run at commit bf26fd3, whole-circuit
schematic).

### The kvco bench could read a drifting tank
The kvco deck ran its transients in one ngspice session, and a second transient was seen to start with bank bit 4
effectively out for 8 to 12 ns; a frequency was accepted with up to 1% period drift. Every point of kvco and mono is
now its own run from its own operating point (`reset` before each), the benches start with en high so that the bias
lines and the bank's off plates settle in the operating point, and a frequency is printed only when the last 50
periods agree with the 50 before them within 0.05% (cobandlock/measure.py; tests feed steady, drifting and chirped
tones and period steps on each side of the rule).

### The whole-circuit bench missed a divider that divided
In the CI run at commit 4201673, f_high had no value at ff_hot: the wc post counted 513 tank periods in 16 divided
periods and left the frequency out, though the divided period was 32.0004 tank periods. The divided edges keep their
place in the tank's cycle, and there a tank crossing lay within a picosecond of both window edges, inside the window
at its start and at its end. The post now counts the tank's phase advance across the window (each window edge placed
between the tank crossings around it), which a divider that drops or adds a period moves by a whole cycle; the
same run then reads 512 periods and 6.185 GHz. A test drifts synthetic divided edges from 0.3 ps before a tank
crossing to 0.3 ps after across the window, where the plain count gives 513, and others drop or add a tank period.

### The fixed MIM and the bank as drawn
The drawn tank's wiring (buses, TopMetal2 arms and trunks, straps over the bank) adds capacitance that the schematic
lacks, so the fixed MIM that the schematic had set (11.0 um) went to 8.6 um for the drawn core and then, with the
bank grown for the crossings (below), to 5.0 um. The bank cell went from 4.0 to 4.4 um (MIM 29.7 fF a side at
typical; the bit trims above came later) so that the switched capacitance grew by more than the 2% that the
crossings ask plus what the plate parasitics take. With the trimmed bank (CI run at commit bf26fd3) code 31 at 0.3 V
runs at 4.508 (ss_hot) to 4.748 GHz (ff_cold) against 4.95 and code 0 at 0.9 V at 6.180 (ff_hot) to 6.210 GHz
against 6.05. With the NMOS-only varactors (Tuning split, below) the varactor's fixed part, about 0.6 of its top
capacitance at 0.13 um, took most of the fixed MIM's share, and XCF went to 2.0 um.

### Tuning split at the three targets
The band search ends with a band check (architecture.md, revision after the specification stood): after its five
steps at 0.6 V the loop holds vctrl at 0.35 V and then at 0.85 V, and a window of 4 x the search's 512 cycles is
counted at each. A target between bands c and c + 1 (band c + 1 the lower) is served when band c reaches down to it
at 0.35 V and band c + 1 up to it at 0.85 V. The split rows print that overlap, f(c + 1, 0.85 V) - f(c, 0.35 V) in
counts of 7.8125 MHz, less 0.5 count (each check reading may be one of its own counts, a quarter of the search's,
off), at the pairs (0, 1) from the kvco bench and (15, 16), (30, 31) from the mono bench; cobandlock/split.py prints
the parts beside it (band c's count at 0.35 V, band c + 1's at 0.85 V, the overlap, and a band's whole range between
the check levels where the bench runs both ends), and `python3 -m cobandlock.split CORNER=FOLDER ...` tabulates run
folders with the worst corner of each pair.

The rows changed with the varactors. The specification names NMOS varactors only; the PMOS accumulation slices
that stood beside them (10 um at 0.5 um a side) kept tuning below 0.6 V at ff, where the NMOS C-V has moved up, and
so served the earlier rows, which held the search at 0.6 V alone against an integer half_step per target
(min(A - (h + 1), B - (S - h + 1)), with A and B the tuning above and below 0.6 V). With them the least of those
slacks was 0.63 counts (pair (30, 31), ff_hot, h = 1; CI run at commit bf26fd3, extracted core). Without them the
NMOS C-V midpoint moves from about 0.55 V (ss_cold) to 0.90 V (ff_hot), and no fixed half_step serves every corner
(attempt 1 of the earlier record: A = 9.57, B = 4.09, S = 8.60 counts at pair (0, 1), ff_cold), so the search gained
the check and the rows follow it.

The C-V by gate length (scratch deck outside the repository: lone sg13_lv_nmos slices, S/D on vctrl and bulk at
vss, gate ramped at 0.1 V/ns for the small-signal C at vctrl 0.1 to 1.1 V, then the describing-function average over
a 0.40 V swing a side about VDD): the midpoint lies near 0.48 V at ss_cold, 0.63 V at tt and 0.75 V at ff_hot for
0.13 um, and 0.15, 0.12 and 0.10 V higher for 1.0 um, with every length between in order; finger width (0.5 to 5 um)
moves it by under 0.03 V. C at the bottom of the C-V is 0.61 of its top at 0.13 um (overlap and fringe) and 0.17 at
1.0 um. Fitted to attempt 1's kvco runs (1/(2 pi f)^2 linear in the varactor's C, within 0.023% of f at all 14 points
of each corner), a search over lengths and widths for the worst split under a KVCO bound put every micron on the
shortest length: ff_hot, whose C-V sits highest, holds the least split, and a longer slice puts its tuning above
0.85 V there and its steeper C-V into KVCO at ss_cold. The fit read the tuning of a wider slice about 8% high
(attempt 2: 365 MHz/V predicted against 336 at ff_hot), so attempt 3 was sized from attempt 2's runs.

Three recorded attempts, kvco and mono benches on the extracted core at the five corners (`signoff sim` of each
bench and corner, the drawn core extracted from that attempt's layout); KVCO is the steepest 0.05 V step at code 0
(the steepest 0.1 V step is 0.5 to 3.4 MHz/V less), f_high is f(0, 0.9 V):

| attempt | varactor a side, XCF | KVCO (MHz/V) | f_high (GHz) | split (0, 1) | split (15, 16) | split (30, 31) |
|---|---|---|---|---|---|---|
| 1, commit ae9bfb5 | NMOS 66 um at 0.13 um and 10 um at 0.26 um (the PMOS slice taken out), 5.0 um | 249 (ss_hot) to 270 (ff_hot) | 6.261 (ss_hot) to 6.279 | 1.70 (ff_hot) to 4.58 | 1.68 (ff_hot) to 3.61 | 0.75 (ff_hot) to 2.45 |
| 2, ae9bfb5 with these sizes | 144 um at 0.13 um, 4.4 um | 316 (ss_hot) to 336 (ff_hot) | 6.060 (ff_hot) to 6.089 | 6.03 (ff_hot) to 9.34 | 4.76 (ff_hot) to 6.88 | 3.15 (ff_hot) to 4.95 |
| 3, commit 838bf80 | 156 um at 0.13 um, 2.0 um | 353 (ss_hot) to 373 (ff_hot) | 6.143 (ff_hot) to 6.214 | 7.26 (ff_hot) to 11.08 | 5.76 (ff_hot) to 8.17 | 3.86 (ff_hot) to 5.85 |

Attempt 1 met the rows with little to spare at ff_hot and left 130 MHz/V of KVCO unused. Attempt 2 put that room
into tuning but left f_high under the 6.10 GHz aim: the wider slice's fixed part and its wiring lowered the tank by
0.7% more than the fit gave. Attempt 3 took XCF from 4.4 to 2.0 um and grew the slice by 12 um, for KVCO 12 MHz/V under
the 385 aim. It is the design.

The design at commit 133b74e (attempt 3's sizes; the XCF strap of Layout of the core moved no figure by more than
0.1 MHz), by pair and corner, from the kvco and mono benches (`signoff sim signoff/cobandlock.toml kvco|mono --corner
C`, extracted core) and, for the ends that no row needs (band c at 0.85 V, band c + 1 at 0.35 V), a scratch deck
outside the repository: benches/mono.sp with only those points and code 31 at 0.3 V, run the same way in a scratch
configuration. Counts of 7.8125 MHz; the table is `python3 -m cobandlock.split` over those run folders:

| pair | corner | band c at 0.35 V | band c at 0.85 V | band c+1 at 0.35 V | band c+1 at 0.85 V | overlap | split |
|---|---|---|---|---|---|---|---|
| (0, 1) | tt | 770.39 | 790.85 | 762.15 | 781.97 | 11.58 | 11.08 |
| (0, 1) | ss_cold | 774.42 | 794.66 | 765.22 | 784.79 | 10.37 | 9.87 |
| (0, 1) | ss_hot | 774.04 | 794.03 | 764.84 | 784.25 | 10.21 | 9.71 |
| (0, 1) | ff_cold | 767.48 | 784.48 | 760.12 | 776.64 | 9.15 | 8.65 |
| (0, 1) | ff_hot | 768.38 | 783.96 | 760.95 | 776.14 | 7.76 | 7.26 |
| (15, 16) | tt | 670.20 | 684.45 | 664.69 | 678.87 | 8.67 | 8.17 |
| (15, 16) | ss_cold | 663.24 | 676.63 | 657.02 | 670.22 | 6.99 | 6.49 |
| (15, 16) | ss_hot | 661.89 | 675.61 | 655.60 | 669.11 | 7.22 | 6.72 |
| (15, 16) | ff_cold | 677.74 | 689.91 | 673.01 | 685.08 | 7.34 | 6.84 |
| (15, 16) | ff_hot | 677.66 | 688.93 | 672.79 | 683.92 | 6.26 | 5.76 |
| (30, 31) | tt | 597.91 | 608.56 | 593.85 | 604.26 | 6.35 | 5.85 |
| (30, 31) | ss_cold | 585.22 | 594.80 | 580.98 | 590.35 | 5.14 | 4.64 |
| (30, 31) | ss_hot | 583.37 | 593.13 | 579.13 | 588.68 | 5.31 | 4.81 |
| (30, 31) | ff_cold | 611.20 | 620.41 | 607.29 | 616.30 | 5.10 | 4.60 |
| (30, 31) | ff_hot | 610.41 | 618.86 | 606.49 | 614.78 | 4.36 | 3.86 |

worst split of (0, 1): 7.26 counts at ff_hot
worst split of (15, 16): 5.76 counts at ff_hot
worst split of (30, 31): 3.86 counts at ff_hot

Every band's range between the check levels is wider than the step to its neighbour, and the overlap narrows as
the C-V moves up: ff_hot is the worst corner of every pair. By corner, from the same runs (KVCO at code 0; f(31, 0.3
V) from the scratch deck, the bank bench's largest step error over ten mismatch samples at commit c17825a, whose
core is 133b74e's but for the XCF strap):

| corner | kvco (0.05 V) | kvco (0.1 V) | kvco_min | f(0, 0.9) | f(31, 0.3) | f15 - f16 at 0.6 V | bank_error |
|---|---|---|---|---|---|---|---|
| tt | 358.8 | 358.2 | 156.4 | 6.1935 | 4.6361 | 43.73 | 0.073 |
| ss_cold | 364.4 | 361.1 | 108.3 | 6.2137 | 4.5309 | 48.01 | 0.065 |
| ss_hot | 353.2 | 351.7 | 146.3 | 6.2106 | 4.5188 | 49.18 | 0.064 |
| ff_cold | 370.5 | 368.2 | 68.3 | 6.1470 | 4.7426 | 38.27 | 0.083 |
| ff_hot | 372.6 | 371.7 | 72.4 | 6.1432 | 4.7363 | 39.10 | 0.082 |

The overlap row's share from the kvco runs, (span - step) / span at pair (0, 1) with the span over 0.3 to 0.9 V and
the step at 0.85 V, is 56.9% (ss_cold, ss_hot) to 62.0% (tt) against the 25% that the model row asks. The overlap
bench itself (`signoff sim ... overlap --corner C --samples 0`, the model without mismatch, at 133b74e) gives 54.7%
(ss_cold, bands 17 and 18) to 63.0% (tt); the row's ten mismatch samples a corner were not run here. That bench's
model puts f(0, 0.9 V) at 6.204 to 6.282 GHz, 0.9 to 1.2% above the kvco bench's transistors.

### Crossings
The specification asks each block's shortest bench to run once, outside CI, at the crossings that its ranges allow.
A scratch configuration outside the repository included signoff/cobandlock.toml and added ten corners: slow MOS at
1.32 V and -20 C (xss_cold_hi), fast MOS at 1.08 V and 100 C (xff_hot_lo), both with their own passives, and slow
MOS with fast passives (xssbcs) and fast MOS with slow passives (xffwcs), each at 1.08 and 1.32 V and at -20 and
100 C. The wc bench ran there (`signoff sim` on that configuration, extracted core, at commit 4201673, before the
bank trim above; its figures read again by the wc post at commit 0b29408): code 31 at 0.3 V at the xssbcs corners,
where f_low is nearest its limit, code 0 at 0.9 V at the xffwcs corners, where f_high is, and both code 31 at 0.3 V
and code 0 at 0.9 V at xss_cold_hi and xff_hot_lo (their code-0 runs at commit 57b6ef8, with the bank trim). The
block decks (bias_tb at code 31, cml_buffer_tb, div32_tb) ran at all ten through blocksim with the corner table
swapped (schematic).

| corner | MOS, passives, VDD, T | wc: f (GHz) | wc: vstress (V) | div32_tb, 4.2 and 7.2 GHz |
|---|---|---|---|---|
| xssbcs_lo_cold | ss, bcs, 1.08 V, -20 C | 4.839 (code 31, 0.3 V) | 1.127 | divides |
| xssbcs_lo_hot | ss, bcs, 1.08 V, 100 C | 4.820 from the tank; divout stops (divides since b41bc31) | 1.108 | 4.2 GHz only (both since b41bc31) |
| xssbcs_hi_cold | ss, bcs, 1.32 V, -20 C | 4.806 | 1.426 | divides |
| xssbcs_hi_hot | ss, bcs, 1.32 V, 100 C | 4.793 | 1.397 | divides |
| xss_cold_hi | ss, wcs, 1.32 V, -20 C | 4.515; code 0: 6.164 | 1.354; 1.347 | divides |
| xff_hot_lo | ff, bcs, 1.08 V, 100 C | 4.776 from the tank, divout late; code 0: 6.241 from the tank, divout erratic (both divide since b41bc31) | 1.119; 1.105 | 4.2 GHz only (both since b41bc31) |
| xffwcs_lo_cold | ff, wcs, 1.08 V, -20 C | 6.157 (code 0, 0.9 V) | 1.111 | divides |
| xffwcs_lo_hot | ff, wcs, 1.08 V, 100 C | 6.139 | 1.113 | divides |
| xffwcs_hi_cold | ff, wcs, 1.32 V, -20 C | 6.103 | 1.341 | divides |
| xffwcs_hi_hot | ff, wcs, 1.32 V, 100 C | 6.082 | 1.335 | divides |

The range holds at the crossings: f(31, 0.3 V) at most 4.839 GHz against 4.95, and f(0, 0.9 V) at least 6.082 GHz
against 6.05. The bank trim moves these by little: in the bank bench it raised the core's capacitance by 0.5% at
code 31 and 0.15% at code 0 (ss_cold), so about 0.26% and 0.07% lower in frequency. The bias block's tail peak after
enable is 1.000 to 1.028 of its settled current and its code-31 tail 2.49 to 2.89 mA at the ten corners; the buffer's
largest device voltage is 1.31 V.

The divider did not serve at 1.08 V and 100 C with fast passives. In the wc bench at xssbcs_lo_hot divout stopped
high after its first edge for the rest of the 150 ns run, with the tank at 4.820 GHz and 0.61 V differential peak
(read from the tank's own crossings); at xff_hot_lo it gave one period of 32.9 ns and then divided by 32 (6.70 ns
periods at a 4.776 GHz tank), so the run held 17 divided periods after the swing where the post needs 18. At code 0
there (6.241 GHz tank) divout gave periods of 26.8, 14.5, 36.5, 7.9 and 19.7 ns before it divided by 32 (5.127 ns)
for the last 36 ns of the run. The block deck divided at 4.2 GHz at both corners but not at 7.2 GHz, at both swings.
The cause was the second CML stage's loop gain, and its track and hold pairs are now wider (Output buffer and
divide-by-32, Design failures). With that (commit b41bc31's divider, the wc deck and benches of that commit, extracted core,
scratch configuration with the two corners) the wc bench divides by 32 at both: xssbcs_lo_hot code 31 at 0.3 V
4.811 GHz (start-up 24.8 ns), xff_hot_lo code 0 at 0.9 V 6.235 GHz (18.3 ns) and code 31 at 0.3 V 4.766 GHz
(17.6 ns), and div32_tb divides at the five corners and all ten crossings (schematic). The latches' start-up noise is
not the cause: with trnoise in place of trrandom (which can put nothing into the circuit at some step caps; Sign-off
run time, below) the old divider still did not divide at 7.2 GHz at xssbcs_lo_hot.

The case is now an own row, divider_hot_low_fast: benches/divider.sp runs the buffer and the divider at their design
currents, fed with the tank's least swing (0.3 V a side) at 4.2 and 7.2 GHz, their latches started by the seeded
noise, at ff_hot with the supply at 1.08 V (the row's at), and holds every divided period within 0.05 of 32 input
periods. With the divider of b41bc31 it reads 0.0055 (signoff sim at 6d3b9b3, schematic); with the second stage at
its old widths (the planted fault tests/faults/div32_second_stage_narrow.patch) divout gives too few edges and the
row fails. A first version of the bench started the latches with a kick and took the bias block's legs: it divided
with the old widths too, so it could not tell the regression. The slow-MOS, fast-passive point stays a run outside
CI: `make crossings` writes a scratch configuration a crossing and runs wc at the end of the range nearest its limit
and the divider bench there.

With the NMOS-only varactors all ten crossings ran again (`make crossings`, that is `python3 -m
cobandlock.crossings`, at 03abe20 for xffwcs_hi_hot and xssbcs_lo_cold and at cef7827 for the others, both with the
tuning of 133b74e, extracted core): wc at the end of the range nearest its limit there, and the divider bench (which
runs at 1.08 V, the divider row's supply, at every crossing; at that time on bench current sources, since replaced by
the bias block, Design failures under Output buffer and divide-by-32).

| corner | wc point | f (GHz) | start-up (ns) | vstress over the run (V) | divider bench, largest error |
|---|---|---|---|---|---|
| xssbcs_lo_cold | code 31, 0.3 V | 4.814 | 25.7 | 1.127 | 0.0072 |
| xssbcs_lo_hot | code 31, 0.3 V | 4.803 | 25.5 | 1.113 | 0.0064 |
| xssbcs_hi_cold | code 31, 0.3 V | 4.794 | 17.7 | 1.442 | 0.0072 |
| xssbcs_hi_hot | code 31, 0.3 V | 4.787 | 19.0 | 1.411 | 0.0064 |
| xss_cold_hi | code 31, 0.3 V | 4.521 | 20.9 | 1.373 | 0.0113 |
| xffwcs_lo_cold | code 0, 0.9 V | 6.152 | 21.6 | 1.111 | 0.0054 |
| xffwcs_lo_hot | code 0, 0.9 V | 6.144 | 20.9 | 1.114 | 0.0056 |
| xffwcs_hi_cold | code 0, 0.9 V | 6.087 | 20.2 | 1.341 | 0.0054 |
| xffwcs_hi_hot | code 0, 0.9 V | 6.078 | 19.3 | 1.335 | 0.0056 |
| xff_hot_lo | code 0, 0.9 V | 6.207 | 19.3 | 1.104 | 0.0055 |

The range holds at every crossing (f(31, 0.3 V) at most 4.814 GHz against 4.95, f(0, 0.9 V) at least 6.078 GHz
against 6.05), every wc run divides by 32 and starts within 26 ns, the device voltages stay under 1.5 V, and the
divider bench divides everywhere within 0.012 of a period. f(0, 0.9 V) at fast MOS with slow passives is the
tightest point, 28 MHz over its limit at 1.32 V and 100 C.

### Layout of the core
layout/vco_core.py draws the core with the kit's PCells through klayout.db (`make layout`, build/gds/vco_core.gds):
the tail band (XMT under XMC, column by column, with the decoupling MIMs), the pair in one ABBA row with a varactor
group on either side (the tn group is the tp group turned 180 degrees about the pair's centre; each group is one
NMOS slice of 52 fingers of 3 um, drawn from SIZES["var"], a list of slices from the pair outwards), the bank's
4 by 8 slots with each bit point-symmetric about the array's centre, and the coil landing with XCF between the pads.
The tank's trunks run on TopMetal2 straight down from the pair's arms across the bank. Substrate ties and guard
rings surround each group. `signoff run signoff/vco_core.toml` at commit 133b74e gives zero DRC errors, an LVS match
and the carry row at 38.3 (ff_cold) to 49.2 MHz, and `python3 -m cobandlock.rules` (LU.b tie distance and wide-line
spacing) finds no violation; its tests draw one violation of each kind and it fails them. With XCF cut to 2.0 um,
DRC found TopMetal1 under its least width (TM1.a, 1.64 um) where the strap from the tp trunk ended at the MIM's
centre: the kit's cmim draws a 2.0 um MIM's top plate 1.26 um square, so the half of it past the strap was a narrow
stub. The strap now runs over the whole top plate. The planted layout fault (tests/faults/bank_cell_on_bit1.patch) gives a bit-3 cell
beside bit 1's head cell to bit 1 in the bank map, and LVS catches it. doc/vco_core_layout.png is drawn from the GDS
by cobandlock/layout_plot.py (`make layout-png`).

### Tool facts met
- ngspice reads `{2*pi*...}` in a .param as an error here; the coil writes the number.
- `write kvco_$vc.raw` writes a file named with the variable left in; `set rawfile = "kvco_{$vc}.raw"` and
  `write $rawfile` works.
- signoff puts only the cells that a deck instantiates into the run, so a deck that uses cml_div2 alone must
  include its file.

### Enable without fast
With fast low, vbn_core charged through the filter's 6.5 MOhm into about 3.5 pF (tau about 23 us), so a re-enable
after a finished search (fast low) started in tens of microseconds: the wc bench at tt, code 31, 0.3 V with fast low
ended its 175 ns with the tank at 0.5 mV (design review, E3). The bias block now closes the filters' bypass for a
fixed time after en rises, whatever fast is: byp = fast OR pulse drives the four transmission gates, and pulse is a
one-shot of kit parts (ip/bias.sp, ENABLE ONE-SHOT): XOSP charges osd from VDD through 500 squares of rppd (130 kOhm)
into one 1.26 pF MIM while en is high, XOSI (long devices, for its slow input) ends the pulse at about 0.45 VDD,
0.6 RC, and NAND gates form pulse = en AND NOT osd and byp. Start-up takes at most about 32 ns and the band search
waits 256 ns before its first window, so the pulse is set near 100 ns, over twice the slowest start-up where it is
shortest and half the wait where it is longest; rppd (+-10% over the corners) rather than rhigh (+-25%) holds that spread. With en
low, XOSN holds osd at ground and every gate sits at a rail. With fast high the bypass is closed as before.

bias_tb (benches/blocks/bias_tb.sp, now with fast held low and a second enable 20 ns after en falls at 300 ns;
schematic; `python3 -m cobandlock.blocksim benches/blocks/bias_tb.sp --corner all --param code=0`, and code=31, at
dad1c71):

| corner | pulse (ns) | pulse after 20 ns low (ns) | vbn_core within 2%, code 0 / 31 (ns) | tail peak / settled, code 0 / 31 | supply current with en low (uA) |
|---|---|---|---|---|---|
| tt | 99.05 | 99.05 | 25.5 / 14.6 | 0.999 / 1.045 | 0.004 |
| ss_cold | 127.15 | 127.15 | 33.9 / 30.8 | 0.962 / 0.972 | 0.0002 |
| ss_hot | 125.90 | 125.90 | 33.5 / 22.5 | 0.979 / 1.005 | 0.019 |
| ff_cold | 77.26 | 77.26 | 20.1 / 11.3 | 1.001 / 1.079 | 0.007 |
| ff_hot | 79.70 | 79.70 | 22.3 / 12.4 | 1.000 / 1.048 | 0.33 |

The pulse after a 20 ns power-down is the first to five digits: the capacitor is discharged. At tt, code 0, the bias
settles as it did with fast high and the old block (25.49 ns against 25.47 ns, the same deck with fast high at
50ce298).

Start-up with fast low, whole circuit (benches/startup.sp: ip/cobandlock.sp with the extracted core, en rising at
1 ns, fast0 = 0, 60 ns, seeded start-up noise; `signoff sim signoff/cobandlock.toml startup --corner C --at code=0
--at vctrl=0.9`, and code=31 at 0.3 V, at dad1c71; run through a scratch configuration that only includes
signoff/cobandlock.toml under another name, so that two runs had folders of their own), against 50 ns:

| corner | code 0, 0.9 V (ns) | code 31, 0.3 V (ns) |
|---|---|---|
| tt | 21.81 | 19.39 |
| ss_cold | 28.76 | 30.99 |
| ss_hot | 27.43 | 29.98 |
| ff_cold | 17.44 | 14.75 |
| ff_hot | 17.14 | 16.13 |

These match the start-up with fast high in the wc bench (14.9 to 31.2 ns in the CI run at b41bc31): the one-shot
does what fast did. With the NMOS-only varactors the CI run at 7f2c964 read 14.67 (ff_cold, code 31) to 31.32 ns
(ss_cold, code 31) with fast low, within 0.1 ns of the wc bench's start-up with fast high at every point. The bench
now runs 55 ns and stops a few periods after the swing passes 400 mV (tp 0.25 V above VDD), which halves its run time
and leaves the figure as it was (14.67036 ns at ff_cold, code 31, in both). The shortest pulse (77 ns, ff_cold) is 4.4 times that corner's slowest start-up (17.4 ns) and
2.5 times the slowest start-up anywhere (31.0 ns, ss_cold); the longest (127 ns, ss_cold) ends 129 ns before the
search's first window would open if the search started with en. The same bench with the bias of 50ce298 (scratch configuration, tt, code 31, with that
commit's trnoise) ends its 60 ns with the tank at 0.40 mV peak: the post prints no t_swing_ns and exits non-zero,
so the row fails.

The ioff row with the one-shot (`signoff sim signoff/cobandlock.toml ioff --corner C`, whole-circuit schematic, at
dad1c71): 0.468 (tt), 0.662 (ss_cold), 0.889 (ss_hot), 0.301 (ff_cold) and 4.209 uA (ff_hot) against 10 uA, the iref
pin taking at most 0.112 uA; at ff_hot the old block gave 4.146 uA on the same bench (scratch configuration with
the bias of 50ce298).

### The search counted a tank that the loop did not run
The band search counts every window with fast high, the tail filters bypassed, and the loop then runs the tank with
fast low. The power-down pulls on the filtered lines (XOFF2 on vbn_core, XOFF7 on vcn_core) leaked through 6.5 and
3.3 MOhm once the bypass opened, so the tail ran 5% low at ff_hot and the tank 4 to 5 MHz high after done (design
review, F1). We took both pulls out. byp is now fast OR osq, and osq is high while en is low as well as through the
one-shot, so the bypass stays closed in power-down and the pulls on vbn_diode and vcn_diode reach both lines through
it. No device with a drain-source voltage sits on vbn_core or vcn_core.

The bypass bench (benches/bypass.sp) measures what is left: the extracted core with the bias block and the bank
driver, the coil at its DC resistance so that the pair sits at its balanced point and cannot oscillate, and the tail
current through the centre tap with fast high and with fast low. The own row tail_bypass_step holds the two within
0.5% at codes 0 and 31 at every corner, and the post prints the tank's step that the model bench's pushing at 0.6 V
gives for it. The bench first ran transients, 2 us with fast high and 200 us with fast low (over six of the filters'
time constants); an operating point of the same deck agreed to four digits (2.94072 against 2.940716 mA at ff_hot,
code 31), so a scratch .op served the variants below, and the bench now takes the two operating points (about 25 s
a run less). Against the transients of the CI run at 66f3897 the operating points read the tail with fast low within
0.05% at every corner and code, the transient still settling at ss_cold (-0.129 against -0.078% at code 0).

With the pulls gone the tail still differed by up to 2.6% between the states. The tail device's gate draws 0.2 to
0.5 nA by tunnelling (0.495 nA at ff_cold, code 31, through a 0 V source in the schematic's gate line), which drops
2.8 mV across XRF; at 100 C the PMOS bypass device's junctions leak into vbn_core the other way (1.7 mV at ff_hot,
code 31, from the same deck without XFP). The attempts, as the tail with fast low against fast high (bypass bench,
`signoff sim signoff/cobandlock.toml bypass` on the working tree of 2026-12-26, extracted core, attempt 2 by .op):

| corner, code | 1: pulls removed | 2: XRF a sixth (1.1 MOhm) | 3: leakage replica (kept) |
|---|---|---|---|
| tt, 0 / 31 | -0.83 / -1.33% | -0.15 / -0.24% | -0.04 / -0.11% |
| ss_cold, 0 / 31 | -0.52 / -0.70% | -0.09 / -0.13% | -0.13 / -0.17% |
| ss_hot, 0 / 31 | +1.18 / +0.34% | +0.22 / +0.09% | +0.05 / +0.03% |
| ff_cold, 0 / 31 | -1.61 / -2.56% | -0.28 / -0.46% | -0.06 / -0.15% |
| ff_hot, 0 / 31 | +0.22 / -1.59% | +0.06 / -0.24% | +0.12 / +0.00% |

Attempt 2 meets the row, but at a fixed capacitor the resistor's noise on the tail gate at 1 MHz goes as 1/R, six
times the power, and the filter resistor was already a fifth to a third of the phase noise at 1 MHz (Phase noise, an
ISF estimate). Holding that noise would take 2.5 times the filter capacitor, which the core leg charges at start-up
(the first 2.5 pF added 16 ns at ss_hot, code 31). We did not take it.

Attempt 3 gives the diode the same drop. Its gate (vbn_ref) sits behind a copy of XRF with a copy of the bypass,
and carries a dummy of gate area beside its own, so that both gates draw the tail's leakage through equal resistors
and the mirror keeps its ratio in both states. At zero drain voltage a finger leaks 2.1 to 2.3 times what a tail
finger leaks in saturation (one 4 um finger, gate at 0.44 V, drain at 0.25 or 0 V, .op at each corner: 2.73 against
5.75 pA at tt, 0.48 against 0.89 at ss_cold, 0.95 against 2.05 at ss_hot, 8.16 against 17.37 at ff_cold, 18.6
against 42.6 pA at ff_hot), so 24 dummy fingers stand for the tail's 52 beyond the diode's 4, within 15% at every
corner. The copies of XFN and XFP match the junction leakage. XCX (3.8 pF across the copy of XRF) keeps the diode's
loop one-pole above 10 kHz and gives the replica about the tail side's time constant. The fast-high currents are
unchanged to five digits, and the supply current with en low is 4.213 uA at ff_hot (ioff bench), as before.

What remains when fast falls is the transmission gates' charge: 2 us after the one-shot ends the tail sits -0.46%
(ff_hot, code 0) to +0.84% (ss_cold, code 0) from its bypassed value, and this decays with the filters' 23 to 30 us
(transient bypass bench, CI run at 66f3897).

### One bench for start-up
For the first 77 to 127 ns after en the one-shot closes the bypass whatever fast is, so start-up with fast high and
with fast low is one circuit state: the CI run at 7f2c964 read 28.485 ns (wc bench, fast high) against 28.486 ns
(startup bench, fast low) at ss_cold, code 0. The wc bench now runs with fast low, as on a re-enable after a finished
search, and carries the locked start-up rows and the fast-low rows, so the startup bench (about 750 cpu-s) is gone.
Its window then sees the one-shot end, and the bypass open, inside it. Nothing that the window reads moved (wc bench,
`signoff sim` on the working tree of 2026-12-26 with fast low against fast high, extracted core, the bias with the
pulls removed and without the replica): at ss_cold, code 0, 0.9 V, where the pulse ends 127 ns after en near the
window's end, 6.2158 GHz, 31.999 and 5.2026 mW both ways and the start-up 28.408 against 28.409 ns; at ff_cold, code
31, 0.3 V, where it ends at 77 ns mid-window, 4.7418 against 4.7419 GHz, a ratio of 32 both ways and 9.6954 against
9.6870 mW.

## Model, phase noise and the band search on the model

### How the model is built
The model (cobandlock/model.py) gives f(code, vctrl) = 1 / (2 pi sqrt(L C)) with C the coil's own capacitance plus the
core's large-signal capacitance. Its parameters come from block runs that each bench makes at its own corner on the
extracted core, with the bias, bank driver, buffer and the divider's first stage from their schematics
(benches/model/, run by cobandlock/characterise.py through signoff's header and netlist):

- tank.sp: the coil's admittance at 4.5, 5.5 and 6.5 GHz (L and its own C by a fit of B w = w^2 Cw - 1/L), the core's
  differential C and G at rest at all 32 codes at 0.6 V, and at codes 0, 16 and 31 with the tank held at VDD +- x/2
  (x from 0 to 1.2 V) and the control from 0.2 to 1.0 V, the tail running at the code's current. The describing
  function (2/pi) * integral over 0..pi of C(A cos t) sin^2 t dt averages every nonlinear capacitance of the core over
  the swing (varactors, pair, switches, buffer inputs).
- tone.sp: 8 ns transients (10 ns until the CI run at 7f2c964) from the operating point, the tank started by a kick (Sign-off run time, below), at
  codes 0, 16 and 31 at 0.6 V, at the system's 50 uA and at 55 uA (15 ns from noise until 25624f5). They give the swing A (differential peak) and the tail current; the two reference currents give the pushing
  df/dI. The frequencies of the 50 uA runs are the transistor figures that the model is held to, and they feed
  nothing else.
- drive.sp: the core with its tank driven by a differential sine of the run's swing at the model's quasi-static
  frequency, at codes 0, 16 and 31 and 0.6 V. Its fundamental current gives the core's large-signal C as it runs.
- noise.sp: .noise with the tank held, for the phase-noise estimate below.

Between codes 0, 16 and 31 the swing and the change that the control and the swing make are interpolated in code;
the bank's own steps come from the 32 codes at rest.

### The quasi-static average overshot
The first model took the held-tank average alone and ran 1.74% (code 0), 1.14% (16) and 0.67% (31) above the
transistors at tt, against the 1.5% that model_agreement allows; the small-signal C (no average) ran 1.0 to 1.7%
below. Cause: with the tank held at x, the pair's common source settles to its DC value for that x, so the average
takes the tail node as following the swing. Its capacitance (the tail cascode's drain and the pair's sources, about
0.4 pF) holds it near its mean at 2f instead: with the tail node held, C(x) stays within 1.5% of its value at rest,
where the quasi-static C dips by 11% near x = 0.4 V (code 0; scratch runs of the tank deck at tt on the extracted
core, before dd7a138). Neither limit is the oscillator. Fix: the tank is driven by the
sine that it runs with (drive.sp), where the tail node moves as it does in the oscillator, and the difference
between that C and the quasi-static average at 0.6 V is carried to every control voltage. The errors at tt became
0.40, 0.14 and 0.07%, and 0.47% at most over the five corners (model bench, CI run at cf4cb63), and against the kvco and mono benches' transistor points
of the CI run at bf26fd3 (codes 0, 1, 15, 16, 30 and 31 from 0.3 to 0.9 V; the model from a scratch run of its decks
at tt just before dd7a138) the model lies 0.08 to 0.43% above,
with the same shape in vctrl within 0.12% across code 0's range.

### Overlap without transients
The overlap row runs ten mismatch samples at each corner, so its bench (cobandlock/overlap_bench.py) simulates
only the held tank at 0.3, 0.6 and 0.9 V, on every other swing of the model's grid (Sign-off run time, below): the
sample's mismatch sits in the bank's MIMs and switches, each cell its own instance. It takes the swing from the energy balance instead of transients (the swing at which the describing
function of the core's G(x) cancels the coil's conductance) and leaves out the driven-tank correction. On the tt
parameters above that reduced model gives an overlap within 0.9 points of the full model's (63.6 against 64.3%, parameters of a scratch run before dd7a138);
its balanced swing is 24% above the transient's at code 0 (the same tail-node effect), which narrows the bands
slightly, so the reduced overlap errs low.

### The model off its calibration
The driven-tank correction is measured at codes 0, 16 and 31 at 0.6 V, exactly where model_agreement judges the
model, so that row cannot show how the model does at the ends of the control range, where the band search and the
overlap are decided. The model bench therefore also runs the tank (benches/model/check.sp, read as the tone runs) at
points that the calibration does not use: codes 0 and 31 at 0.3 and 0.9 V, code 8 at 0.75 V and code 24 at 0.45 V.
Two own rows hold the model there: model_held_out (the full model) and model_reduced (the overlap bench's model,
built the same way from the same tank run cut to its grid, against those points and the three calibrated ones). At
tt (signoff sim of the model bench at d6ff37a, extracted core with the PMOS slices) the full model lies within 0.37%
of the transistors off its calibration and the reduced one within 0.66%, where the limit is 1.5%. With the NMOS-only
varactors, in the CI run at 7f2c964, the full model lies within 0.41 (ss_hot) to 0.53% (ff_cold) of the transistors
off its calibration and the reduced one within 0.16 (ff_hot) to 0.91% (ss_cold); the reduced model's largest error
is f(0, 0.9 V), which it puts high. The six runs add about 4 minutes a corner to the model bench.

### The search bench's runs
The locked band_search row names the search bench, and benches share no results, so the search bench builds the
model at its corner from its own runs. What each run gives it, and what it costs (signoff sim at tt, db58531, on a
machine shared with other runs): the tank deck, the model's C against code, control and swing (60 to 140 s); three
tone runs at codes 0, 16 and 31 at 0.6 V, the swing that the describing function averages over (40 s each); three
driven-tank runs, the correction that takes the model from 1.7% to within 0.5% of the transistors (25 s each); and
Icarus, 640 searches for five targets with every window rounded both ways (75 s). The model bench's tone runs at
55 uA (pushing), its noise runs and its check points are left out. The tank deck now takes every other swing: on the
tt parameters of the model bench (d6ff37a) the band table moves by at most 0.05 count and the control voltage that a
target needs by 5 mV against the full grid, where dropping the control voltages 0.2 and 1.0 V as well moves it by up
to 18 mV (the spline's ends), so those stay.

The band_search_drift row asks the search bench for the other end of -20 to 100 C at the corner's process, supply
and passives: spice.run puts a `.temp` line after the header and cells, and the last `.temp` of a deck wins (in a
scratch run at tt an rhigh resistor read 65.1 kOhm at 27 C, 54.9 kOhm at 100 C and 72.4 kOhm at -20 C). The other
temperature's model needs its own tank, tone and driven-tank runs. With its tank run alone and the home swing and
correction, the control voltage that an edge target needs moved by up to 399 mV at ss_cold, 648 mV at ff_cold and
168 mV at tt, since the correction itself changes by 30 to 45% over temperature (code 0: 18.8 to 12.7 fF at ss).
The runs add 312 cpu-s at ss_cold, 393 at ff_cold and 983 at tt, which judges against both ends; the bench took
14:39, 18:40 and 26:22 on a shared machine (signoff sim on the working tree of 2026-12-26).

### The check levels and temperature drift
After calibration the loop must hold its target from -20 to 100 C without a new search. band_search_drift judges
the targets at the check's edges, calibrated on one temperature's model, on the other temperature's model. The
tank's frequency falls with temperature at every corner, by 12.7 to 14.2 MHz at code 31 at the ends of the tuning
(check runs at codes 0 and 31, 0.3 and 0.9 V, -20 against 100 C, extracted core: ff 8.47 MHz at 0.3 V and
14.18 MHz at 0.9 V, ss 12.65 and 13.29 MHz; the model gives 7.19, 13.83, 12.28 and 13.19 MHz), and the tuning is
flat at the top at ss and at the bottom at ff. The first three attempts held room in volts: the check kept band c
for targets from f(c, low level) less one check count to f(c, high level) plus one.

1. 0.35 and 0.85 V, the levels of the band check as it landed: least margin -81.6 mV at tt (calibrated at 100 C,
   used at -20 C, code 31, low edge), -728.0 mV at ss_cold (-20 C to 100 C, code 31, high edge) and -195.1 mV at
   ff_cold (100 C to -20 C, code 31, low edge). A margin beyond a rail is extrapolated with the end's slope, so
   -728 mV is 13 to 15 MHz short.
2. Levels from the room that each end needs, cobandlock/band_table.py room_levels (since replaced by the margins'
   budget): the check's rounding, the drift and a 2.5 MHz bypass step over the calibrated tuning's slope between
   the rail and the level put the low level at 0.51 V or more (ff, code 31, 11.65 MHz at 56 MHz/V) and the high level at 0.64 V or less (ss, code 31,
   17.64 MHz at 67.9 MHz/V). Between them the splits at ff_hot are -4.19, -2.57 and -2.35 counts (mono deck at
   those levels, extracted core), and -3.39 to -1.88 at ff_cold. With the bypass step that tail_bypass_step now
   bounds (0.5 MHz) the levels are 0.48 and 0.66 V, still without overlap.
3. Both levels scanned on a 0.01 V grid on the models, keeping every band pair's split at 0.5 count or more: the
   best drift figure is -308 mV.

No fixed pair of levels holds the drift and the split rows together: drift is a shift in frequency, and the flat
ends of the tuning make room in volts expensive. The ideal check that knew the temperature at calibration would keep
3.3 counts of overlap at ss on the models, so the tank has the range; a check in volts has not. The model's drift
at code 0 is 6 to 8 MHz larger than the check runs', and at ff at 0.3 V of the other sign (transistors +3.20 MHz,
model -2.54 MHz); at code 31 it agrees within 1.3 MHz.

4. Room in frequency (the fix). The check holds the ends of the loop's range, 0.3 and 0.9 V, and keeps band c for a
   target T only while the low level's count is at most 4T - M_LOW and the high level's at least 4T + M_HIGH
   (rtl/band_search.sv). A kept target lies at least M_LOW - 1 check counts above f(c, 0.3 V) and M_HIGH - 1 below
   f(c, 0.9 V), one count going to the window's rounding. The budget (cobandlock/band_table.py), in check counts of
   1.953 MHz, each end from the larger of the check runs and the search bench's models over codes 0 to 31:

   | end | rounding | drift | bypass step | sum | margin |
   |---|---|---|---|---|---|
   | low, hot to cold | 1 | 12.65 MHz, ss, code 31, check runs (model 12.28; ff 8.47): 6.48 | 0.5 MHz: 0.26 | 7.73 | M_LOW = 8 |
   | high, cold to hot | 1 | 15.59 MHz, ff, code 0, model (code 31: 14.18 check runs, 13.83 model): 7.98 | 0.26 | 9.24 | M_HIGH = 10 |

   The loop's error in holding a level is not budgeted: settling leaves vctrl short of the level, towards 0.6 V,
   which narrows the kept range and costs split, not drift. band_search_drift on the models of the search bench's
   runs (signoff sim on the working tree of 2026-12-26, evaluated with search_bench.drift on their parameters):

   | corner | calibrated -> judged | least margin | where |
   |---|---|---|---|
   | tt | 27 -> -20 C | 70.1 mV | code 0, low edge |
   | tt | 27 -> 100 C | 20.3 mV | code 0, high edge |
   | tt | -20 -> 27 C | 50.7 mV | code 0, high edge |
   | tt | -20 -> 100 C | 10.2 mV | code 0, high edge |
   | tt | 100 -> 27 C | 52.3 mV | code 0, low edge |
   | tt | 100 -> -20 C | 52.7 mV | code 0, low edge |
   | ss_cold | -20 -> 100 C | 68.5 mV | code 0, high edge |
   | ss_cold | 100 -> -20 C | 10.2 mV | code 31, low edge |
   | ff_cold | -20 -> 100 C | 5.4 mV | code 0, high edge |
   | ff_cold | 100 -> -20 C | 88.4 mV | code 0, high edge |

   The margins cost 4.5 search counts of every pair's overlap, and the levels at the rails give back part of it.
   The split rows now take the kept ranges, f(c + 1, 0.9 V) - M_HIGH - (f(c, 0.3 V) + M_LOW) less 0.5 count of
   rounding. On the models the least split is 0.92 counts (ff at 100 C, bands 30 and 31; 1.03 at ss at 100 C).
   On transistors (kvco and mono decks at 0.3 and 0.9 V, extracted core, signoff sim on the working tree of
   2026-12-26; table by `python3 -m cobandlock.split`):

   | pair | ff_hot | ff_cold |
   |---|---|---|
   | (0, 1) | 5.23 | 6.72 |
   | (15, 16) | 3.16 | 4.19 |
   | (30, 31) | 0.65 | 1.39 |

   Bands 30 and 31 at ff_hot keep 0.15 count over the row's 0.5, about 1.2 MHz: neither margin can grow by a
   whole check count without a wider tank. The search bench at ss_cold, re-run with the RTL, gives the
   figures above (10.23 and 68.55 mV), band_search 193.0 mV, band_search_between 203.3 mV, no errors and no
   rounding misses.

   The CI run at 66f3897 gave the same figures at all three corners (search bench, extracted core). The row now
   stands at ss_cold and ff_cold, which hold the process's ends over the whole temperature range both ways; tt's two
   extra models cost about 1,600 s of run time on the CI machine (the tt search run took 38 minutes), and CI ran
   within a quarter of its two-hour limit, so they were left out, with their figure kept here (10.2 mV, -20 to 100 C).

   band_search_drift is met at ss_cold and ff_cold (and was at tt) and has left signoff/pending. The least figure, 5.4 mV at
   ff_cold (code 0, high edge), is 17.58 MHz of room (9 counts) against the model's 15.59 MHz of drift at 0.9 V,
   where code 0 tunes steepest; the row leaves out the bypass step, which the budget holds.

### Phase noise, an ISF estimate
ngspice has no periodic noise analysis, so the figure is an estimate from .noise. The noise deck holds the tank at
VDD +- x/2 as the tank deck does and reads the Norton noise current into it, device by device, near the carrier at
each x, and the tail current's noise at 10 kHz to 100 MHz with the tank at rest. The estimate is

  L(df) = [ (1/pi) * integral over 0..pi of sin^2 t S(A cos t) dt + 2kTG_coil ] / (2 q^2 (2 pi df)^2)
          + K^2 S_tail(df) / (2 df^2),

with q = (Cw + C) A the tank's charge swing, S the differential noise current density at the held point, sin^2 the
ISF of an LC tank, G_coil the coil's conductance (its noise is 4kTG and enters with the ISF's mean 1/2), K the
pushing in Hz/A and S_tail the tail current's density. rppd and rhigh make noise in .noise (the bank resistors and
the filter resistors appear among the contributors). Tail noise near 2f that mixes down is not in the estimate.

The first estimate (tt, extracted core, scratch runs of the model's decks before dd7a138, no tail filter) was -98.9 dBc/Hz at 1 MHz at code 0, where
pushing is -61 MHz/mA: 64% of it came from the bias block's core leg and 32% from the bench's reference mirror,
both through the 14:1 mirror into the tail current. Codes 16 and 31 gave -109.4 and -114.0 dBc/Hz. Fix 1: an RC on
vbn_core in the bias block (3.3 MOhm of rhigh, 2.5 pF) with a transmission gate that shorts the resistor while the
new pin fast is high, from enable until the band search is done. That gave -107.9 dBc/Hz at code 0 (tt, signoff sim
at dd7a138), with the
filter resistor (47%), the reference (21%, through the cascode gate vcn_core, which moves the tail's drain) and the
tail device itself (12%) left. Fix 2: the same RC and bypass on vcn_core, and 6.5 MOhm on vbn_core. The model bench
then gave -111.7 (tt), -112.8 (ss_cold), -111.4 (ss_hot, code 16), -111.0 (ff_cold) and -109.8 dBc/Hz (ff_hot) at
the worst of codes 0, 16 and 31 (signoff sim at 97a18c9, and the same in the CI run at cf4cb63), against -105; the largest parts at code 0 are now the
tail device's own flicker noise, the pair and the filter resistor, each 20 to 35%. The stretch row (-110) misses
at ff_hot by 0.2 dB, where pushing at code 0 is -69 MHz/mA.

### The start-up through the bypass left the whole-circuit window short
With the filters' 2.5 pF on each line, charged through the bypass by the core leg (100 uA at code 0) and the
cascode leg (200 uA), the tank at ss_hot, code 31, 0.3 V reached 400 mV 30.3 ns after en instead of 14.4 ns (wc
bench, signoff sim at 97a18c9, against 50 ns; 30.9 ns at ss_cold in the CI run at cf4cb63). The wc post then found 17 divout edges after that instant where it
needs 18, and printed no frequency. Fix: the wc run lasts 175 ns instead of 150 ns. A first wc run with the filter
also never started at all: the fixture had set fast0 = 0 as a default after the deck's own fast0 = 1, and the later
definition wins, so the 6.5 MOhm stood in the way of the tail's gate. The fixture now sets no default.

### Tool facts met in the model's benches
- ngspice keeps the plot of every analysis. The tank deck's 400 .ac runs on the extracted core held 8.5 GB and the
  machine killed three corners' runs; with `.save` of the sources' currents and `destroy all` after each point it
  runs in a few MB.
- A `foreach` over a `set` list reads 50u as a number and writes it as 5E-05 into file names; the tone deck's runs
  are found by the value in their names.
- A .param given twice takes the later value, also across .include.

## Sign-off run time

The CI run at cf4cb63 took 117 minutes on 8 cores. Nearly all of it was ngspice stepping the extracted core, whose
290 PSP transistors (the layout's fingers, each its own device) cost about 10 ms a step, three Newton iterations of
2.7 ms, three quarters of that in device evaluation (kvco deck, tt). Two things set the number of steps:

- The start-up noise was trrandom, held samples every 10 ps, and each sample is a breakpoint. The runs averaged
  1.25 ps steps under a 2 ps cap: one 26 ns kvco point took 20,806 points, and 13,027, the cap's count, with the
  noise source taken out.
- Gear integration needs small steps for the frequency. Against 0.5 ps trapezoidal steps (6.1204 GHz, code 0,
  0.6 V, tt), gear with a 2 ps cap reads the tank 0.21% low and with 1 ps 0.05% low, trapezoidal steps of 2, 3 and
  4 ps 0.05, 0.12 and 0.21% low, and the noise-driven gear runs of the benches 0.12% low (one kvco point, scratch
  runs on the run folder of the CI run at cf4cb63).

What we changed (commit 25624f5):

- Benches that read the running tank (kvco, mono, carry, stress, and the model's tone runs) start it with a kick, a
  100 ps pulse of 2 mA across the tank, and carry no noise source. The swing is full within 4 ns (the first 25
  periods read 6.074 GHz, the next 25 within 0.003% of the last), so each run is 4 to 5 ns shorter, and the steps
  follow the cap.
- Integration is trapezoidal, with a 4 ps cap in wc, kvco, mono and carry (0.21% low at 6.1 GHz, alike at
  neighbouring points, so KVCO, the band steps and the splits keep their figures; f_low and f_high hold 4% and 2%
  margins), and a 2 ps cap in the tone runs (the frequencies that the model is judged against, 0.05% low), the
  stress runs (over 80 points a period for the peaks) and the drive runs (C within 0.003% of 0.25 ps steps, where
  gear with 1 ps read it 0.04% high).
- The start-up noise is trnoise, white samples of the same rms every 10 ps (below).
- The held-tank decks (tank, noise) set `noopiter`. Each .ac finds its operating point afresh, and plain Newton
  iteration gave up after 100 steps before gmin stepping converged in about 70; going straight to gmin stepping
  halves the tank deck and leaves C unchanged to nine digits.
- The bank deck sets each code at the driver's sources with `alter` instead of `alterparam` and `reset`, which
  re-read the whole netlist for each of the 32 codes: 3.7 s a sample instead of 22.7 s, the same figures to six
  digits (tt, sample 1).
- The overlap bench takes every other swing of the model's grid (0 to 1.2 V in 0.2 V steps): the least overlap at tt
  moves from 63.78 to 63.74% (the model bench's tank run at tt, scratch run at 25624f5).
- The drawn core's configuration (DRC, LVS, extraction and the carry bench, about 17 minutes of work) runs on one
  worker and the whole circuit's on seven.

The CI run at 25624f5 took 39 minutes on 8 cores (2,347 s), against 117, with every row met as before. Its runs
took on average (at most), against the CI run at cf4cb63: wc 360 s a run (393 s; about 875 s before), kvco 435 s a
corner (447 s; about 1,350 s), mono 520 s (540 s; about 1,700 s), model 439 s (469 s; about 870 s), search 326 s
(370 s; 566 s), an overlap sample 27 s (65 s; 84 s) and a bank sample 5 s (7 s; 21 s). Then the wc run was cut to what its window
needs, 140 ns at code 0 rising to 175 ns at code 31 (b41bc31), which saves about a tenth of its time, and the CI
run at b41bc31 took 35 minutes (2,122 s).

### The run time with the band check, the one-shot and the model's check points
The CI run at 7f2c964 took 49 minutes on 8 cores (2,927 s: pytest, layout and rule script about 90 s, the whole
circuit's configuration 2,672 s for its rows and 206 s for its five faults, the drawn core's configuration alongside
on one worker), against 35 minutes at b41bc31 and the aim of about 38. Its runs took, in cpu-s over the five corners
on a fully loaded machine (from the run folders' file times): wc 4,800 (11 runs, 436 s on average), model 4,100
(823 s a corner), kvco 2,600, search 2,200, overlap 2,200 (50 samples, 44 s each), mono 2,100, startup 1,500 (10
runs), and ioff, stress, bank, flow, divider and logic about 1,000 together; about 20,500 cpu-s in all, which the
configuration ran at 7.7 cores on average. What grew:

- The startup rows (1,500 cpu-s) and the model bench's six check runs (about 1,200 cpu-s) are new.
- The varactor is one slice of 52 fingers a side where there were 32 fingers of NMOS and PMOS, so the extracted
  core holds 338 MOS devices against 298, and every step of every bench on it costs about 13% more.
- The start-up noise puts a breakpoint every 20 ps for the first 40 ns of wc and startup runs.
- The runs share the machine at 8 ngspice processes and more, and each takes 20 to 40% longer than alone (an
  overlap sample 44 s against 27 s, a tone run 55 s against 40 s).

Two cuts went into the CI run at cef7827: the startup bench stops a few periods after the swing passes 400 mV, and
the tone and check runs last 8 ns. That run took 2,920 s (the configuration's rows 2,639 s, its faults 228 s), 7 s
less than at 7f2c964 in all: the configuration's time is set less by the sum than by its longest runs. The run
folders' times show the benches started in the order of the rows that name them (search, wc, kvco, overlap, mono,
then model), so the model bench, 12 to 13 minutes a corner, started about 31 minutes in and ended the run at 44
minutes, while the startup runs had finished at 41. Its figures are those of 7f2c964 to four digits, and every wc and
startup figure to the last digit.

Cuts not made in this revision, each to be measured (the model bench first, since it sets the end of the run): the startup bench ending its run once the swing reaches
400 mV (about half of its 1,500 cpu-s), tone and check runs of 8 ns instead of 10 ns if the settled-frequency test
still passes (about 800 cpu-s), the start-up noise stopped at 25 ns (about 240 cpu-s), and the tail's cascode leaving
the core with the plain tail that the specification draws (56 devices fewer).

### The run time with the bypass bench, the drift row and one start-up bench
The CI run at 66f3897 took 103 minutes on 8 cores (6,174 s: pytest 129 s, layout and rule script about 60 s, the
whole circuit's configuration 5,655 s for its rows and 380 s for its six faults, the drawn core's configuration
alongside on one worker). The first minutes shared the machine with the runs of an earlier clone that had been
stopped. Summed over the run folders (each folder's first to last file time, one ngspice thread a run):

| bench | runs | s, at 66f3897 | cpu-s at 7f2c964 |
|---|---|---|---|
| wc | 11 | 8,050 | 4,800 |
| model | 5 | 7,640 | 4,100 |
| overlap | 50 | 6,890 | 2,200 |
| search | 5 | 6,770 | 2,200 |
| mono | 5 | 3,610 | 2,100 |
| kvco | 5 | 3,590 | 2,600 |
| ioff, stress, bank, flow, bypass, divider, logic | 73 | 2,120 | about 1,000 |
| startup | gone | | 1,500 |
| all | | 38,660 | about 20,500 |

Every simulation ran 1.4 to 3 times longer than at 7f2c964 (a wc run 732 s against 436 s, with the same circuit
but for the bias block's replica; an overlap sample 138 s against 44 s), so the machine, not the circuit, doubled
most of it. The changes themselves, at this run's speed: the startup bench is gone (about 1,300 s), the kvco deck
lost its 0.35 V point (one point of nine), the search bench's models at the other temperature end added 2,800 s
(tt 1,262 s for two ends, ss_cold 671 s, ff_cold 863 s, from its notes), the bypass bench 255 s and its fault as
much, and the divider bench on the bias block about twice its old 64 s. After the run the bypass bench moved to
operating points and the drift row dropped the tt run's two models, about 1,700 s less. The run misses the
specification's aim of 30 minutes and the earlier runs' cpu-s; the next cuts to measure are the start-up noise
stopped at 25 ns (about 240 cpu-s at the old speed), and the cascode's 56 devices that the amplitude-regulation
work takes out of every core run.

### The start-up noise that put nothing in
The first wc trial with 4 ps steps started 4 ns late (23.4 ns at tt, code 16, where the CI run at cf4cb63 read
19.7 ns), and the tank's noise before start-up was a tenth of what 2 ps steps give. Cause: with a 4 ps cap,
trrandom's held samples put nothing into the circuit (4e-8 V rms across an LC where 1, 2 and 8 ps caps give
3.5e-4 V, ngspice 45). Fix: the noise sources are trnoise, which gives the same noise at 1 to 8 ps. With trnoise
and 4 ps steps the start-up reads 19.6 ns there (scratch run), and 31.5 ns at ss_cold, code 31, in the CI run at
25624f5 (30.9 ns at cf4cb63).

trnoise, though, is not seeded by the run (signoff: 'trrandom repeats; trnoise does not'): two runs of one trnoise
deck with one seed gave 0.44 mV and 0.09 mV peaks (design review, E5). The cause of trrandom's silence is narrower
than the step cap: on a lone LC (1.5 nH, 0.558 pF, 622 Ohm, 200 ns, scratch runs at 50ce298) trrandom held 10 ps gave
2.8e-9 V rms at a 4 ps cap but 1.86e-4 V at 1, 2, 3 and 5 ps caps, and held 20 ps it gave 1.81e-4 V at 2, 3, 4 and 5
ps caps but 3.1e-9 V at an 8 ps cap: it fails where the hold is 2.5 steps, and 1 ps caps are not needed. The start-up
sources (then in benches/excitation.sp) became trrandom held 20 ps, five steps of the benches' 4 ps cap, with sigma set for
the same densities (1.74, 1.66 and 0.98 uA for 11, 10.5 and 6.2 pA/rtHz; the hold's sinc^2 is 0.96 at 5.5 GHz).
tests/test_startup.py put the tank's source across that LC at the startup and wc benches' cap and checked the rms
against 11 pA/rtHz (1.78e-4 V read, 1.84e-4 V expected), and that seed 1 repeated exactly and seed 2 differed (the test now does the same on the PWL below). In the
start-up bench itself (tt, code 31) the tank's differential noise before en, 0.2 to 1 ns, is 0.047 mV rms with
trrandom and 0.053 mV with trnoise (the runs below). Two runs of the start-up bench at tt, code 31, 0.3 V
(`signoff sim signoff/cobandlock.toml startup --corner tt --at code=31 --at vctrl=0.3`, twice, at dad1c71, the same
way) gave 19.39075 ns both times, with every saved sample of tp, tn, en and vdd identical (24,007 points). The wc
bench at tt, code 16, 0.6 V with the seeded noise
(`signoff sim signoff/cobandlock.toml wc --corner tt --at code=16 --at vctrl=0.6`, at dad1c71, through the scratch
configuration of Enable without fast): t_swing_ns 20.49 (19.6 to 19.7 ns with trnoise, above), fvco_ghz 5.2553
(5.2532 in the CI run at b41bc31), power_mw 7.357 (7.344), swing_v 0.3495, t_bias_ns 19.88, vstress_v 1.222, n_tank
512.

The price is breakpoints: every 20 ps sample is one, and the steps after it start short. The wc run above took
63,236 points for its 158 ns (2.5 ps on average, where the 4 ps cap alone gives 39,500) and 493 s on a shared
machine. The start-up bench at tt, code 31 took 24,007 points and 188 to 194 s with trrandom, and 15,024 points and
117 s with the trnoise sources of 50ce298 (19.17 ns; scratch configuration at dad1c71), so the benches that start
the tank from noise (wc, startup) run about 1.6 times as long. A 40 ps hold (10 steps) would take back about half
of the extra points on the lone LC, at a sinc^2 of 0.81 at 6.2 GHz. The shorter steps also read the tank a little
less low (trapezoidal steps read it low, above): fvco at tt, code 16 rose by 0.04%.

Breakpoints are only needed while a tank starts, so the sources are now a PWL of the same samples for the first
40 ns of a run and zero after it (benches/start_noise.sp, written by cobandlock/start_noise.py with fixed seeds,
one a source): Gaussian samples every 20 ps joined by straight lines, sigma as above, whose density is 2 sigma^2 T
times sinc^4(f T), 0.92 at 5.5 GHz. The latest start-up reaches 400 mV near 31 ns and has grown out of the noise
well before, and the runs step at their own pace after 40 ns. On the lone LC (40 ns, 4 ps cap) the tank reads
1.68e-4 V rms against 1.76e-4 V expected; tests/test_startup.py checks the density over a 200 ns window, that the
committed file is the generator's and that one seed repeats. The start-up bench at ss_cold, code 31, 0.3 V read
31.31 ns in 161 s (signoff sim at the commit that brought the PWL, machine shared with other runs). The divider
bench's latches start from the same sources.

## The main job
`make` ran `signoff sim ... wc --corner tt --at code=16 --at vctrl=0.6` and took its exit status as the result, but
`signoff sim` judges every row that reads the wc bench, f_low and f_high too, which apply at code 31 at 0.3 V and
code 0 at 0.9 V. A new user got `Error 1` after about ten silent minutes although the circuit had started and
divided by 32. cobandlock/main_job.py now says beforehand what runs and for how long, reads the figures that the wc
bench printed in the run's post.log, and fails only when there are no figures, ngspice reports an error or the
circuit does not divide by 32. In a fresh clone with an empty HOME `make` took 605 s and ended with status 0 (the
working tree of 2026-12-26, wc bench with fast high); the sign-off stays `make test`.

## Output buffer and divide-by-32

The buffer is an NMOS differential pair with rppd loads, DC-coupled to the tank. Its gates sit at VDD and swing 0.30 to
0.45 V a side, so the pair switches fully and its tail node follows the higher gate. The divider is two CML
divide-by-2 stages (static master-slave latches with inverted feedback), a differential-to-single-ended converter
with a PMOS mirror, and three TSPC divide-by-2 stages with an inverter pair driving divout. Every tail mirrors its
bias line at 20 uA/um with l = 0.26 um.

All figures below come from the schematic (benches/blocks, run through cobandlock/blocksim.py), with estimated wire
loads and the kit's junction areas. Nothing here has been laid out.

### Sizes

| block | current (tt) | main sizes |
|---|---|---|
| cml_buffer | 1.77 to 1.80 mA | pair 8 um / 0.13 um, tail 90 um (18 fingers), loads 340 Ohm |
| cml_div2, first stage | 0.8 mA (two latches of 400 uA) | track 8 um, hold 6 um, clock 8 um, 0.6 V swing |
| cml_div2, second stage | 0.4 mA (two latches of 200 uA) | track 8 um, hold 6 um, clock 4 um, 0.6 V swing |
| cml2cmos and TSPC stages | about 0.12 mA | converter tail 200 uA; TSPC devices 0.5 to 1 um |
| div32, total | 1.32 to 1.35 mA | |

### Results

Schematic figures, div32 behind cml_buffer (benches/blocks/div32_tb.sp and div32_range_tb.sp), 20 fF on each buffer
output, divout loaded with 10 fF and one inverter. The count check takes eight divout periods after the second
divout edge and compares each with 32 input periods. The first table is of the divider as it is since b41bc31
(div32_range_tb through blocksim at b4f8a91, and div32_tb through blocksim in a scratch copy with the same
divider, both at the five corners), but for the 8.5 GHz row, which is older. Every pass there is within 0.031 of 32 for each of the eight periods; the earlier runs,
whose latch noise was trrandom, were within 0.004. Each run starts from the transient's own operating point, with no
initial conditions.

| input | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1.0, 2.0, 3.0 GHz, 0.30 V | pass | pass | pass | pass | pass |
| 4.2 GHz, 0.30 and 0.45 V | pass | pass | pass | pass | pass |
| 7.2 GHz, 0.30 and 0.45 V | pass | pass | pass | pass | pass |
| 8.0 GHz, 0.30 V | pass | pass | pass | pass | pass |
| 8.5 GHz, 0.30 V | | pass | pass | | |
| 9.0 GHz, 0.30 V | pass | fail | fail | pass | pass |
| 10.0 GHz, 0.30 V | fail | fail | fail | pass | fail (37.3 to 37.8; passed before b41bc31) |

The upper limit is between 8.5 and 9.0 GHz at the slow corners, 18 % above the range, and between 9 and 10 GHz at
ff_hot since the second stage was widened. No lower limit was found down to 1 GHz. The figures below are from the
runs before b41bc31; the divider's current there now reads 1.29 to 1.36 mA (tt), 1.06 to 1.08 (ss_cold), 1.08 to
1.11 (ss_hot), 1.47 to 1.55 (ff_cold) and 1.50 to 1.60 mA (ff_hot) wherever it divides.

| figure (schematic) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| buffer swing at 7.2 GHz, 0.30 V tank, V differential peak | 0.469 | 0.463 | 0.425 | 0.486 | 0.439 |
| buffer current, mA | 1.77 to 1.80 | 1.54 to 1.59 | 1.55 to 1.60 | 1.95 to 1.98 | 1.99 to 2.01 |
| div32 current, mA | 1.32 to 1.35 | 1.07 to 1.08 | 1.10 to 1.11 | 1.50 to 1.53 | 1.55 to 1.58 |
| largest buffer device voltage, V (0.45 V tank) | 1.25 | 1.24 | 1.25 | 1.25 | 1.27 |
| div32 with the bias off, uA | 0.015 | < 0.001 | 0.062 | 0.009 | 1.32 |
| converter and TSPC with the bias off, uA | 0.003 | < 0.001 | 0.010 | 0.003 | 0.24 |

The device voltages are the largest |Vgs|, |Vgd| and |Vds| of the buffer's pair and tail. The pair's gate-to-bulk
voltage reaches VDD plus the tank swing (1.77 V at ff_cold), which the three figures do not cover.

### Design failures

- **The divider sat at its balanced state for ever.** A transient has no device noise, and a differential clock is
  only a common-mode disturbance for a symmetric latch pair, so the first chain never started. A first fix made the
  master's two loads 3 % unequal; we removed that, because it put a simulation aid into the product. The latches are
  now symmetric, and every bench injects each CML master's own noise across its outputs, as it does for the tank:
  10.5 and 6.2 pA/rtHz for the first and second stage from .noise at the balanced point
  (benches/blocks/div_noise.sp), as seeded white currents of 2.3 and 1.4 uA rms sampled every 10 ps. div32_tb then divides by
  exactly 32 at 4.2 and 7.2 GHz, 0.30 and 0.45 V, at all five corners (schematic, `make blocks`).
- **A wrong division ratio that looked like a divided output.** With the CML stages balanced, the converter's output
  sat mid-rail and the TSPC stages were all transparent at once. Three inverting stages around their own feedback
  then ran as a ring oscillator near 214 MHz, close to a correct divout. The count check (input periods per divout
  period) showed 19.6 at 4.2 GHz and 33.6 at 7.2 GHz. Starting the CML stages (above) removed it, and the check
  stays in every bench.
- **The first latch sizing did not divide at 7.2 GHz.** Pairs of 4 um at 500 uA (125 uA/um) with 0.36 V swing
  needed about 1 V of Vgs, which left the tail at 0.18 V even at typical, and gm x R was near 1.4, too little for the
  hold pair to regenerate within a half period. We moved the track pair to 50 uA/um, made the clock pair wide enough
  to work as a switch in triode, and raised the swing to 0.6 V for gain.
- **The second stage did not start at ss_hot, 7.2 GHz.** The first stage's output reached only 0.2 V differential
  peak there, and a second stage with the first stage's current density had too little gain to respond. The second
  stage now runs at a lower density (33 uA/um in the track pair, 25 uA/um since the fix below) with 0.6 V swing, and its clock pair is half the
  width, which also halves its load on the first stage.
- **The second stage did not divide at 1.08 V and 100 C with fast passives.** At that crossing (slow or fast MOS,
  rppd at its low end) div32_tb did not divide at 7.2 GHz, and in the wc bench divout stopped after one edge (slow
  MOS, code 31) or ran erratic for 110 ns (fast MOS, code 0). The first stage divided there (3.6 GHz, 0.44 V
  differential peak to peak at its output); the second stage only rang at 1.17 GHz with 0.05 to 0.08 V. Cause: the
  latch's loop gain gm R, with R at its lowest and gm at its hottest and lowest supply. More current with the same
  devices (300 uA, at 0.6 or 0.7 V swing) made it worse, since R falls with the swing held; a larger swing (0.75 V)
  or wider track and hold pairs at the same current both divided. Fix: the second stage's track pair is 8 um and its
  hold pair 6 um (25 uA/um), with the current, swing and clock pair unchanged (commit b41bc31; the variants were
  scratch runs of div32_tb at that crossing, schematic). div32_tb then divides at 4.2 and 7.2 GHz, 0.30 and 0.45 V, at
  the five corners and the ten crossings, each of eight divout periods within 0.021 of 32 input periods, and the wc
  bench divides at both crossings (extracted core; Crossings, above).
- **A longer channel did not buy speed.** The kit's reverse short-channel effect makes l = 0.13 um devices about
  40 mV higher in threshold than l = 0.18 um, so we tried l = 0.18 and 0.2 um for headroom. Their transit frequency is
  lower at every current density (ss_hot, 20 uA/um: 18.7 GHz at 0.13 um, 14.0 GHz at 0.18 um), and the divider was
  slower. Every latch device stays at 0.13 um.
- **The converter drew 48 to 167 uA with the bias off.** With the tails off, the CML outputs rise to VDD and both
  input devices of the converter conduct. Holding the mirror output low then drew current through the diode PMOS
  and both input devices. We now hold that node high with a small PMOS driven from the idle detector, and a single
  inverter follows it, so every divider clock still stops low. The converter and TSPC stages now draw 0.24 uA at
  ff_hot and less than 0.01 uA at the other corners.
- **The operating point failed at ss_cold.** The TSPC stages leave nodes with no DC path (between two off devices),
  so Newton, gmin stepping and source stepping all failed before the transient. The benches now set
  `.options rshunt=1e12`. 1 TOhm to ground is far below any leakage in the circuit.
- **The buffer drew 2.1 mA at the fast corners.** With 19 tail fingers the tail's drain sits well above the bias
  diode's, so the tail carried 5 % more than its ratio. We cut it to 18 fingers and raised the loads from 300 to
  340 Ohm to keep the swing.

- **The divider row ran on bench current sources.** benches/divider.sp fed 100 uA into a diode for each of the
  buffer and divider tails, so the row did not run on the bias block that its description named, and a regression
  of a bias leg at 1.08 V and 100 C would have passed (design review, F3). The bench now runs the buffer and divider
  on the bias block itself, fed from the system's 50 uA through the PMOS mirror of benches/fixture.sp, enabled from
  the operating point with fast low as after calibration, code 16 through the bank driver, and its core outputs
  loaded by copies of the core's tail, cascode and decoupling under a copy of the pair held at VDD. The tank's least
  swing is a parameter (swing_min, 0.3 V a side). Each buffer and divider leg carries 99.96 uA at ff_hot, 96.6 uA at
  tt and 93.5 uA at ss_cold (all at 1.08 V, .op of each run's deck). The row reads 0.0056 at ff_hot 1.08 V (0.0055
  with the bench sources), 0.0115 at tt 1.08 V, 0.0074 at tt 1.2 V and 0.0138 at ss_cold 1.08 V (signoff sim on the
  working tree of 2026-12-26, schematic). With the planted fault the second stage still divides at 4.2 GHz but not
  at 7.2 GHz, and the row fails.

### Known shortfalls

- The CML tails sit below the 0.2 V that the bias convention asks for at ss_cold: 0.12 to 0.15 V on average while
  dividing (0.15 to 0.18 V at ss_hot, 0.25 to 0.29 V at tt). The latch stacks a tail, a clock switch and a track
  pair whose gate is at most VDD, so at 1.08 V with a threshold near 0.55 V the only way to lift the tail is a wider,
  slower track pair. The tails still carry about 80 % of their nominal current there, and division holds at every
  corner. A cascoded or higher-voltage bias would not help, since the limit is the stack, not the mirror.
- The buffer's current reaches 2.01 mA at ff_hot with the 0.45 V tank swing, against a 2 mA budget.
- Before the tank has started, divout already runs: from about 6 ns after en rises it toggles with 4 to 6 ns
  periods (5.0 ns at tt, 5.6 ns at ss_cold, 4.1 to 4.4 ns at ff_hot), since a static CML divider oscillates on its
  own with no input (wc bench, CI run at b41bc31, the divider's schematic). The band search's first window opens
  after 256 ns of settling, so the count never sees it; a PLL that watches divout must also wait for the tank.
- Input capacitance is 12 to 16 fF a side, single-ended, read from the fundamental of the input current at 4.2 and
  7.2 GHz (a 30 fF calibration capacitor on the same source reads 30.04 to 30.07 fF). That is 6 to 8 fF differential,
  against about 20 fF allowed.

### Tool notes

- A parameter named `ln` is read as the natural logarithm.
- A `.param` default written in a deck overrides the one that blocksim puts in front of it (the last definition
  wins), so these decks sweep frequency and swing in `.control` with `alter` instead of parameters.
- After `linearize`, vectors of the transient plot are out of scope: carry values across in `set` variables.
- `meas` prints its own `name = value` line, which blocksim would pick up; the decks send it to /dev/null.

## Band search logic

Figures below come from the RTL in Icarus on the planned band table (the logic bench before the model existed; it now runs
on the model's table at tt, `python3 -m cobandlock.logic_bench`) or from the
routed layout with extracted RC (`flow/run.sh`), as each says.

### Unknown outputs reported on known values
Every check of the first bench run (40 of 40 searches) reported unknown outputs while the printed outputs were all 0
or 1. Cause: in Icarus 13, `$isunknown` on a concatenation of nets returned 1 inside a function. Fix: the benches
compare the reduction XOR of the outputs with `1'bx`, which any x or z bit makes x. Checked the other way: with the
reset of `count` removed, the reset test reports 201 unknown outputs (RTL in Icarus).

### A missing settle wait passed the bench
With the settle wait cut from 32 cycles to 1, the bench still reported no failure. Cause: the only late clk_div case
aimed at 5.5 GHz, where the first trial (code 16, 683 counts on the planned table) is already 18 counts under the
threshold, so the about 14 counts lost to a clk_div that starts 100 ns late changed no decision. Fix: a second
late-start case whose target keeps the first trial bit by 2 counts; with a one-cycle settle it ends at code 15
instead of 16 and fails (RTL in Icarus).

### A longer watchdog passed the bench
With the watchdog raised from 64 to 100 cycles, the stopped-clock case still passed. Cause: the bench allowed 750
clk_ref cycles, more than the 608 that settle, window and watchdog take. Fix: the bound is 620 cycles (32 + 512 + 64
and 12 of margin); a 100-cycle watchdog now fails it (RTL in Icarus).

### Decision logic fed from the clk_div domain
In the first cut the comparator read the clk_div counter directly once the synchronised done arrived. With the two
clocks in asynchronous groups, the paths from that bus through the comparator to the code, count and error flops
were untimed, and the synthesised logic gave no guarantee that a deselected count bit could not glitch a flop input.
Fix: on the synchronised done the count is copied once into a clk_ref register, and the decision runs a cycle later
on that copy; the only bus crossing left is the copy itself, taken while the counter is stopped.

### Slow routing in the stock flow
The first flow run took 4 min 29 s, of which global routing 58 s and detailed routing 2 min 41 s for about 690 cells.
Cause: the platform's routing tracks miss the standard-cell grid. Fix: flow/tracks.tcl sets 0.48 um by 0.42 um tracks
on Metal1 to Metal5, and flow/fastroute.tcl a global-routing layer adjustment of 0.3. The same RTL then took 11 s and
1 min 24 s, 2 min 21 s in all; the final RTL takes 2 min 1 s, with zero violations after detailed routing (flow on
two cores).

### Band check
With NMOS varactors alone the C-V midpoint moves about 0.35 V over the corners, so a band chosen at 0.6 V alone may
need a control voltage outside 0.3 to 0.9 V. With `band_check` high (read at start) the search is followed by a
check of its band at the loop's two check levels:

1. `vctrl_sel` = 1 (loop holds 0.6 V) from start; the five-step search and, at code 0, its extra window, as before.
   With the check the first search window waits 128 cycles, not 32, since the loop slews vctrl onto 0.6 V from
   where it last locked.
2. `vctrl_sel` = 2 (0.3 V, the low end of the loop's range), 128 cycles of settle, one check window of 2048 cycles.
   While the count is above 4 x target - M_LOW (M_LOW = 8: the target lies under the range that the check keeps in
   the band), code + 1 (next lower band), settle, count again.
3. `vctrl_sel` = 3 (0.9 V, the high end), settle, check window. While the count is below 4 x target + M_HIGH
   (M_HIGH = 10), code - 1, settle, count again.
4. Done, `vctrl_sel` = 0 (loop). `fast` is high from start until done (it is `busy`).

The check ends with error when a step would pass code 31 or code 0, when a fifth step is asked for (4 in all, both
levels together), or when the high level asks for a step up after the low level stepped down: the target then lies
between the two bands' ranges, and stepping back would only return to a band known to sit above it. With the check
on, the search's own error at a saturated code gives way to the check's (a target just over code 0's 0.6 V count but
inside its kept range at 0.9 V is served). `count` keeps the search's 0.6 V count. The watchdog covers the check windows; a
watchdog there ends with the code under check. With `band_check` low the sequence and timing are those of the
search alone. The levels and margins come from the tank's drift over temperature (The check levels and temperature
drift); the limits are 13 bits wide, so that 4 x target - M_LOW below target 2 and 4 x target + M_HIGH above 4095
compare without wrapping.

Check window: 2048 cycles, 4 x the search window, so that a check count is 4 x a search count and 4 x target is a
shift of the target, with a 12-bit saturating counter. Its rounding is one check count, a quarter of a search count
(about 2 MHz at the VCO). The architecture's NMOS-only estimate puts the overlap of bands 30 and 31 between the check
levels near 2.5 counts; a 512-cycle window's rounding of one count on each level would take most of it, a 2048-cycle
window a tenth a level. 8192 cycles would cut that to a sixteenth of a count for 49 us more a window.

Settle: 128 cycles (1024 ns). The loop must hold each level within 1024 ns of the change to well under a check
count (1 check count is 2 MHz, 6 mV at code 0 to 12 mV at code 31 at this table's gains); the benches model its slew as done
in 400 ns. The bank's own settle inside a level is covered by the same wait.

Times (RTL in Icarus at f26d4bc, model table at tt, `python3 -m cobandlock.logic_bench`, verbose): search alone
21.98 us (26.36 us when it ends at code 0); with the check and no step 57.64 us (62.01 us at code 0); each step adds
17.46 us (2182 cycles: one step down 75.10 us, two up 92.54 us); the step limit reached after the search's five
windows 127.42 us. Worst case, six search and six check windows: 16482 cycles, 131.9 us, under the bench's bound of
16580 cycles.

Benches. The logic bench's tank follows the code after 20 ns and the level after 400 ns, at the table's frequency for
that code and level. Steps that the tt table cannot give (each band spans 12 to 25 counts between the levels, more
than a step) come from tanks whose tuning is flat over part of the range: the tank at 0.6 V running as the table's
at the low level (steps down) or the high level (steps up), a control line stuck at the low level (the gap error), a
bank stuck after the search (step limit both ways). Each case's target is found in the table (its search sure, every rounding of its
check windows on one path with the steps asked for), so a regenerated table keeps the cases. Each checked search is
replayed on the counts its check windows took (each the table's count rounded down or up) and must give the same
windows, code and error. Two cases round a check window onto a margin's edge, 4 x target - M_LOW at the low level
(rounded down) and 4 x target + M_HIGH at the high level (rounded up), and must not step; two more land one count
past each edge and must step once. fast and vctrl_sel are sampled every cycle in every state: 0 when idle, before the first start
and after done, fast high while busy, levels only in the order 1, 2, 3, and 1 alone with band_check low; a window
must open 32 cycles after a code change and, with the check, 128 after a level change. Twenty mutations of the check
(step limit off or 5, gap rule off, limits at 0 and 31 off, >= for >, <= for <, settle 16, window 2047, first settle
32 or 128 regardless of band_check, watchdog clearing a bit in the check, fast only in the search, wrong high level,
count overwritten, band_check ignored, vctrl_sel not reset or kept after done, a short low window) each gave
failures or unknown outputs above zero; the planted faults logic_keep_without_half_step (17 failures) and
logic_check_step_at_equal_count (2 failures) are caught (`signoff sim signoff/cobandlock.toml logic --corner tt` at
f26d4bc; logic_bench 0 failures, logic_reset 0 unknown outputs, 9.8 s). With the margins and the levels at 0.3 and
0.9 V (`python3 -m cobandlock.logic_bench` on the working tree of 2026-12-26) the bench gives 0 failures and 0
unknown outputs, and the two planted faults 41 and 2 failures.

Corner bench (tb/band_search_corner_tb.sv): targets and half_steps by plusargs; each target's search with every
rounding of the search windows (64 patterns, the sixth window's bit only where that window opens) crossed with four
check schemes (every check window down, every one up, low up and high down, the reverse). On the tt table with
640/1, 704/2, 768/3, 677/2 and 602/1 (target/half_step): 640 searches, rounding_misses 0, 75.6 s of Icarus on one
core (at 2757383); the chosen codes 22, 11, 2, 15 and 30 or 31, none with error. On the ss_cold and ff_hot tables
(model bench runs at cbc92b3, tables by cobandlock.band_table, not committed), with the two extra targets between
bands 15/16 and 30/31 of each corner (669/2 and 589/1 at ss_cold, 683/2 and 614/1 at ff_hot): 640 searches each,
rounding_misses 0, none with error, 63.5 s and 72.4 s. The logic bench on those two tables also gives 0 failures.

Flow at 2757383 (`make flow`, two cores, 2 min 32 s): route_violations 0, setup slack 1.505 ns (slow), hold slack
0.078 ns (fast), 5% derate; 985 cells, 13,329 um2. With the margins (`bash flow/run.sh` on the working tree of 2026-12-26, a
machine shared with a CI run): route_violations 0, setup slack 1.006 ns, hold slack 0.067 ns; 1047 cells, 13,660 um2
after synthesis.

### Rounding misses after a check
The first corner-bench run gave 1279 rounding misses in 1280 searches, all in the first search window, counting 674
where the tb had set 681 or 682. Cause: a search started a few cycles after the last one's done, while the loop was
still slewing vctrl from the high check level; the first window opened 32 cycles after start, before the 400 ns
slew of the bench's loop, and counted partly at 0.85 V. Fix: with the check, the first search window waits the
level settle (128 cycles); the logic bench now requires 128 cycles after every level change before a window. With the
first settle back at 32 cycles it reports 37 failures (RTL in Icarus).

### A tie at 4 x target passed the bench
With the low-level step taken at a count equal to 4 x target (>= for >) the first logic bench reported no failure.
Cause: it accepted any path that some rounding of each check window allowed, and a count could round onto 4 x target
either way. Fix: each check is replayed on the counts its windows took, and two cases restart clk_div at a check
window's opening so that its count lands on 4 x target; the slip now gives 2 failures, and is kept as the planted
fault logic_check_step_at_equal_count.

### Placement over 100% in the flow
The first flow run on the RTL with the check stopped in global placement: 1011 cells of 13,257 um2 in a 14,005 um2
core (108%). Cause: the check adds a 12-bit counter and comparisons, an 11-bit timer and the phase and step state
(91 flops after synthesis). Fix: a 170 um core in a 210 um die (about 0.47 utilisation).

### A logic-bench case without a target on another corner's table
On the ff_hot table the case 'one step up onto code 0' found no target: with half_step 15 every target that puts
the search on code 1 also keeps code 2's bit, since that corner's bands 1 and 2 lie 8 counts apart at 0.85 V. Cause:
the up-step cases fixed half_step at 15. Fix: they try half_step from 15 down and take the first that gives a sure
target; the tt, ss_cold and ff_hot tables then give 0 failures (RTL in Icarus, logic bench with --table).
