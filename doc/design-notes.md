# Design notes

These notes keep each design failure met so far, with its cause and fix, and the facts behind the sizes. Every figure
says where it comes from: the schematic (block decks in benches/blocks/ run by scripts/blocksim.py, or the sign-off
decks run by `signoff sim`), the RTL, or the routed band-search layout. Nothing of the analog IP is drawn yet.

## Core, tuning and bias

The tank is the lumped 1.5 nH coil (Q = 12 at 5.5 GHz), a cross-coupled NMOS pair (75 um, 0.13 um), inversion-mode
varactors (60 um at 0.13 um and 10 um at 0.26 um a side), a fixed 11.4 um square cap_cmim across the tank and a 5-bit
bank of 3.8 um square units with one NMOS switch a bit between the bottom plates. At typical, in the CI run at
commit dc82993 (schematic, whole circuit), code 0 runs 6.13 to 6.30 GHz from 0.3 to 0.9 V (kvco bench), code 31 at
0.3 V 4.760 GHz and code 16 at 0.6 V 5.339 GHz (wc bench), with 0.35 to 0.39 V a side; over every corner and code
end the swing is 0.25 to 0.44 V a side.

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
tail from 14:1 to 12.5:1 left 1.508 V, with code 31 still 0.04 V above code 0; the tail is now 12:1 and the code
step 3.04 uA (1.2 to 2.33 mA). The lowest swing, ss_hot at code 31, falls with it, so start-up there keeps less
margin over the 400 mV differential threshold.

### The bias lines settled in 23 ns
The first bias block had one PMOS gate line, at 50 uA, feeding every leg with 1 um lengths, about 1.5 pF of gate.
vbn_core took 22.6 ns after en to come within 2 % (benches/blocks/bias_tb.sp, schematic). The PMOS devices now have
0.5 um lengths (a quarter of the gate area at the same ratio) and the line runs at 100 uA; vbn_core settles in
5.3 ns.

### The bank dividers drew current in power-down
Each bank bit holds its off plates near VDD/2 through rppd from a divider on swb. With en low and code 0, the first
dividers (80k/80k, 7.5 uA a bit) drew 38 uA against the 10 uA allowed. bank_drv now forms swb = NOR(code, not en), so every
switch is on and every divider is at 0 V in power-down.

### Tuning on each side of 0.6 V at the corners
The varactor's C-V moves one for one with VDD and Vth, because its gate sits at VDD. From small-signal C-V sweeps
(schematic) the midpoint of a 0.13 um slice lies near 0.50 V at ss_cold, 0.68 V at tt and 0.87 V at ff_hot, and a
0.5 um slice 0.12 V higher. The 0.13 um slices, whose reverse short-channel effect raises the threshold, are the
ones that keep tuning below 0.6 V at the fast corners. This is still short. In the kvco bench of the CI run at
commit 2a7c35d (schematic, code 0; doc/kvco.png) ff_cold tunes 45 MHz below and 100 MHz above 0.6 V and ss_cold
107 MHz below and 65 MHz above, against a code-0 step of about 95 MHz at ff and 113 MHz at ss (the mono step scaled
as f^3). That is 0.47 of a step below 0.6 V at ff_cold and 0.58 above it at ss_cold. A search that keeps a bit while
count >= target - half_step needs the short side to cover half_step (above) and step - half_step (below), each with
about 0.2 of a step for one count of rounding, and no single half_step meets both corners. Cutting the swing for the
stress limit (below) narrowed the describing-function spread of the C-V and made this worse. The varactor cannot
simply grow, since the steepest 0.1 V step is already 374 MHz/V at ss_cold against 400. The band_search row, judged
on the model, is open; the corner work has to move the C-V's spread or the split of tuning, not the limit.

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

### Tool facts met
- ngspice reads `{2*pi*...}` in a .param as an error here; the coil writes the number.
- `write kvco_$vc.raw` writes a file named with the variable left in; `set rawfile = "kvco_{$vc}.raw"` and
  `write $rawfile` works.
- signoff puts only the cells that a deck instantiates into the run, so a deck that uses cml_div2 alone must
  include its file.

## Output buffer and divide-by-32

The buffer is an NMOS differential pair with rppd loads, DC-coupled to the tank. Its gates sit at VDD and swing 0.30 to
0.45 V a side, so the pair switches fully and its tail node follows the higher gate. The divider is two CML
divide-by-2 stages (static master-slave latches with inverted feedback), a differential-to-single-ended converter
with a PMOS mirror, and three TSPC divide-by-2 stages with an inverter pair driving divout. Every tail mirrors its
bias line at 20 uA/um with l = 0.26 um.

All figures below come from the schematic (benches/blocks, run through scripts/blocksim.py), with estimated wire
loads and the kit's junction areas. Nothing here has been laid out.

### Sizes

| block | current (tt) | main sizes |
|---|---|---|
| cml_buffer | 1.77 to 1.80 mA | pair 8 um / 0.13 um, tail 90 um (18 fingers), loads 340 Ohm |
| cml_div2, first stage | 0.8 mA (two latches of 400 uA) | track 8 um, hold 6 um, clock 8 um, 0.6 V swing |
| cml_div2, second stage | 0.4 mA (two latches of 200 uA) | track 6 um, hold 4 um, clock 4 um, 0.6 V swing |
| cml2cmos and TSPC stages | about 0.12 mA | converter tail 200 uA; TSPC devices 0.5 to 1 um |
| div32, total | 1.32 to 1.35 mA | |

### Results

Schematic figures, div32 behind cml_buffer (benches/blocks/div32_tb.sp and div32_range_tb.sp), 20 fF on each buffer
output, divout loaded with 10 fF and one inverter. The count check takes eight divout periods after the second
divout edge and compares each with 32 input periods. Every pass below is 32.000 for each of the eight periods
(within 0.004). Each run starts from the transient's own operating point, with no initial conditions.

| input | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1.0, 2.0, 3.0 GHz, 0.30 V | pass | pass | pass | pass | pass |
| 4.2 GHz, 0.30 and 0.45 V | pass | pass | pass | pass | pass |
| 7.2 GHz, 0.30 and 0.45 V | pass | pass | pass | pass | pass |
| 8.0 GHz, 0.30 V | pass | pass | pass | pass | pass |
| 8.5 GHz, 0.30 V | | pass | pass | | |
| 9.0 GHz, 0.30 V | pass | fail | fail | pass | pass |
| 10.0 GHz, 0.30 V | fail | fail | fail | pass | pass |

The upper limit is between 8.5 and 9.0 GHz at the slow corners, 18 % above the range. No lower limit was found down
to 1 GHz.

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
  (benches/blocks/div_noise.sp), as seeded trrandom currents of 2.3 and 1.4 uA every 10 ps. div32_tb then divides by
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
  stage now runs at a lower density (33 uA/um in the track pair) with 0.6 V swing, and its clock pair is half the
  width, which also halves its load on the first stage.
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

### Known shortfalls

- The CML tails sit below the 0.2 V that the bias convention asks for at ss_cold: 0.12 to 0.15 V on average while
  dividing (0.15 to 0.18 V at ss_hot, 0.25 to 0.29 V at tt). The latch stacks a tail, a clock switch and a track
  pair whose gate is at most VDD, so at 1.08 V with a threshold near 0.55 V the only way to lift the tail is a wider,
  slower track pair. The tails still carry about 80 % of their nominal current there, and division holds at every
  corner. A cascoded or higher-voltage bias would not help, since the limit is the stack, not the mirror.
- The buffer's current reaches 2.01 mA at ff_hot with the 0.45 V tank swing, against a 2 mA budget.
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

Figures below come from the RTL in Icarus on the planned band table (`python3 scripts/logic_bench.py`) or from the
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
