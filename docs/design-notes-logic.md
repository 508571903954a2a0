# Band search logic: design notes

Figures below come from the RTL in Icarus on the planned band table (`python3 scripts/logic_bench.py`) or from the
routed layout with extracted RC (`flow/run.sh`), as each says.

## Unknown outputs reported on known values
Every check of the first bench run (40 of 40 searches) reported unknown outputs while the printed outputs were all 0
or 1. Cause: in Icarus 13, `$isunknown` on a concatenation of nets returned 1 inside a function. Fix: the benches
compare the reduction XOR of the outputs with `1'bx`, which any x or z bit makes x. Checked the other way: with the
reset of `count` removed, the reset test reports 201 unknown outputs (RTL in Icarus).

## A missing settle wait passed the bench
With the settle wait cut from 32 cycles to 1, the bench still reported no failure. Cause: the only late clk_div case
aimed at 5.5 GHz, where the first trial (code 16, 683 counts on the planned table) is already 18 counts under the
threshold, so the about 14 counts lost to a clk_div that starts 100 ns late changed no decision. Fix: a second
late-start case whose target keeps the first trial bit by 2 counts; with a one-cycle settle it ends at code 15
instead of 16 and fails (RTL in Icarus).

## A longer watchdog passed the bench
With the watchdog raised from 64 to 100 cycles, the stopped-clock case still passed. Cause: the bench allowed 750
clk_ref cycles, more than the 608 that settle, window and watchdog take. Fix: the bound is 620 cycles (32 + 512 + 64
and 12 of margin); a 100-cycle watchdog now fails it (RTL in Icarus).

## Decision logic fed from the clk_div domain
In the first cut the comparator read the clk_div counter directly once the synchronised done arrived. With the two
clocks in asynchronous groups, the paths from that bus through the comparator to the code, count and error flops
were untimed, and the synthesised logic gave no guarantee that a deselected count bit could not glitch a flop input.
Fix: on the synchronised done the count is copied once into a clk_ref register, and the decision runs a cycle later
on that copy; the only bus crossing left is the copy itself, taken while the counter is stopped.

## Slow routing in the stock flow
The first flow run took 4 min 29 s, of which global routing 58 s and detailed routing 2 min 41 s for about 690 cells.
Cause: the platform's routing tracks miss the standard-cell grid. Fix: flow/tracks.tcl sets 0.48 um by 0.42 um tracks
on Metal1 to Metal5, and flow/fastroute.tcl a global-routing layer adjustment of 0.3. The same RTL then took 11 s and
1 min 24 s, 2 min 21 s in all; the final RTL takes 2 min 1 s, with zero violations after detailed routing (flow on
two cores).
