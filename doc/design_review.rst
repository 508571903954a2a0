Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. Each finding below is a failing case that they
could show by hand arithmetic; nothing was simulated in the reviews. The last
column names the run or test that answers it and what that run gave. Runs are
``signoff run signoff/cobandlock.toml`` in CI at commit 2a7c35d unless named
otherwise; figures are from the schematic until the core is drawn.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - A fixed tail doubles the swing from code 31 to code 0 (Rp grows as f^2), so
       devices see about 1.9 to 2 V at ff_cold and code 31 barely starts at ss_hot.
     - high
     - Tail current follows the code (100 uA + 3.03 uA a step into a 1/14
       diode, 1.40 to 2.72 mA); off bank plates held near VDD/2 through rppd.
     - Own row vstress at ff_cold, codes 0 and 31, 0.3 and 0.9 V: 1.469 V
       worst; startup rows met (11.0 ns worst, ss_hot code 31).
   * - R2
     - The varactor C-V moves with VDD and Vth, so the tuning left on one side of
       0.6 V falls under the search's half step at ss_cold and ff_hot.
     - high
     - Short (0.13 um) varactor slices, whose higher threshold moves the C-V
       down, with a long slice to spread it; sized from the C-V at all corners.
       Superseded by E1: one 0.13 um NMOS slice a side and the band check.
     - Split rows met (design notes); band_search met, 169 mV least margin
       (ff_cold, 5.0 GHz) with every count rounded both ways; overlap met,
       52.6% least (ss_cold), CI run at b41bc31.
   * - R3
     - The model's small-signal C-V overstates the span by about 30% under the
       tank's swing.
     - medium
     - Describing-function average of the C-V over the swing, with the
       tank driven at its swing for the pair's tail node (design notes).
     - model_agreement row met: 0.41% largest error, CI run at b41bc31.
   * - R4
     - The search can hang with no clk_div, or count short just after start or
       a code change.
     - high
     - 32 clk_ref cycles of settling before each window; count-based watchdog
       sets error.
     - logic bench cases: clk_div stopped, late clk_div, reset mid-search;
       logic_bench 0 failures.
   * - R5
     - The divider was budgeted 4.5 to 6.8 GHz, but the tank runs 4.42 to
       6.77 GHz at the corners; a short divider can pass f_high falsely.
     - high
     - Divider works from 4.2 to 7.2 GHz; wc prints fvco only when 16 divided
       periods hold exactly 512 tank periods.
     - function row met (32.000 at every corner); div32_tb divides 4.2 and
       7.2 GHz at every corner (schematic).
   * - R6
     - The fixed capacitance did not add up to the 0.42 pF top of the band.
     - high
     - A fixed differential cap_cmim (11.4 um square, about 0.2 pF) makes up
       the top.
     - f_high row met: 6.225 GHz worst (ss_hot).
   * - R7
     - Loop gain >= 3 at ss_hot code 31 with 2.5 mA needs a pair too large for
       f_high.
     - medium
     - Pair 75 um, 0.13 um; current rises with the code.
     - startup_code31 met, 11.0 ns at ss_hot; power 7.29 mW.
   * - R8
     - A band step is 4.8 to 8.3 counts (f^3), so one half step skews the 6 GHz
       decision.
     - medium
     - half_step is an input set per target.
     - search bench with half_step 1, 2 and 3 for 5.0, 5.5 and 6.0 GHz
       (band_search met); logic bench targets.
   * - R9
     - One bias line for 8.5 mA of tails rises in about 45 ns.
     - high
     - One leg a block; the PMOS gate line runs at 100 uA with 0.5 um lengths.
     - wc prints t_bias_ns: 5.2 to 6.5 ns; startup rows met.
   * - R10
     - 170 ns runs end before 16 divided periods at 4.42 GHz.
     - high
     - The run lasts as long as start-up and 18 divided periods need (140 ns
       at code 0 rising to 175 ns at code 31); the window skips the first
       divided period after the swing reaches 400 mV.
     - f_low and startup rows met at ss_hot.
   * - R11
     - KVCO was budgeted as a typical mean but is judged at its steepest step
       at every corner.
     - medium
     - Steepest 0.1 V step kept down by the C-V spread of two gate lengths.
     - kvco row met at every corner: 374 MHz/V worst (ss_cold).
   * - R12
     - A target outside every band had no defined outcome.
     - medium
     - The search saturates at code 0 or 31 and raises error.
     - logic bench cases above and below the range pass.
   * - R13
     - The model is judged only at 0.6 V.
     - low
     - Model against the kvco bench's seven points.
     - Design notes (Model): 0.31 to 0.42% above the kvco bench's seven
       points at code 0 and the mono bench's points, same shape in vctrl
       within 0.12%; the model bench itself compares codes 0, 16 and 31.
   * - R14
     - signoff does not check device voltages.
     - medium
     - Own figure vstress_v and own row.
     - vstress row met.
   * - R15
     - divout was stated as 140 to 215 MHz.
     - low
     - The divider divides 4.2 to 7.2 GHz (131 to 225 MHz out); the datasheet
       gives divout's measured 141 to 195 MHz over the range and corners.
     - datasheet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - S1
     - At ff_hot the tuning below 0.6 V is under one step, and a count that
       rounds up by one keeps a bit that leaves the target out of reach; a
       search bench with one clock phase a corner can miss it.
     - high
     - The search bench takes both roundings of every count and reports the
       worst control voltage; half_step is set from the measured tuning on
       each side of 0.6 V.
     - search bench: 64 searches a target with every window's count rounded
       down and up; least margin 169 mV (ff_cold), CI run at b41bc31.
   * - S2
     - The stress row never ran its worst case (ff_cold, code 0, 0.3 V), and
       a discharged loop filter (vctrl = 0 V) gives more.
     - high
     - The vstress row runs codes 0 and 31 at 0.3 and 0.9 V at ff_cold; the
       datasheet requires vctrl >= 0.3 V whenever en is high.
     - vstress row; datasheet ports table.

Third review
------------

The third review ran the project at commit dc82993 (schematic, every corner) and
measured each case below. The last column names the run that answers it: the
final CI run, ``signoff run`` of both configurations at commit bf26fd3, on the
extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - T1
     - The bank is not binary: the 15-to-16 step at 0.6 V is 1.75 to 1.81
       bit-0 steps at every corner, since the plate resistors' substrate
       capacitance is a larger share of the small bits.
     - high
     - 31 cells alike, 2^b a bit; one plate bias pair a bit in the bit's
       first cell and a shorted dummy rppd of the same plate area in every
       other cell. On the extracted core the plate tracks left the bank
       0.29 to 0.36 of a step off, and each bit's MIM is trimmed against
       them (4.31 to 4.48 um).
     - bank bench (.ac, all 32 codes, ten mismatch samples a corner):
       largest step error 0.058 to 0.084 of a step over the five corners
       (limit 0.25), 15-to-16 step 0.98 to 1.04 steps, smallest step
       8.5 fF; 0.29 to 0.36 before the trim.
   * - T2
     - The tuning split in the design notes scaled the wrong step, and the
       measured split is short at the 15-to-16 carry and near 5.0 GHz.
     - high
     - Split measured per band pair from the kvco and mono benches, each point
       from its own operating point; the half_step per target taken from the
       design notes' table; a PMOS varactor slice (10 um at 0.5 um a side,
       well on vctrl) for tuning below 0.6 V at the fast corners, after a
       thick-oxide NMOS slice fell short at the (30, 31) pair.
     - split rows: least slack 3.23 counts at (0, 1), 1.72 at (15, 16)
       and 0.63 at (30, 31), all at least the 0.5 asked; the design notes
       give A, B and S at every corner.
   * - T3
     - The tail runs 3 to 43% above its design, which spreads the swing over
       corners and leaves 31 mV of stress margin at ff_cold.
     - high
     - Low-voltage cascode tail with the bias block's core diode under a
       1/14 copy of its cascode, 14:1; the cascode line at 200 uA so that it
       rises before vbn_core after enable.
     - vstress: 1.422 V at ff_cold (stress bench) and 1.421 V over the
       wc bench's whole run, start-up included; bias block bench, tail
       within 2% of its settled current after enable at every corner
       (schematic).
   * - T4
     - Power-down sinks the reference: with en low the iref pin draws 57.8 uA
       at ss_cold.
     - high
     - PMOS pass switch at the reference input, opened by en low.
     - ioff bench (whole IP powered up with en low, reference from a PMOS
       mirror on VDD left on): 0.29 to 4.14 uA in all, of which the iref
       pin takes at most 0.11 uA; the pin sits within 0.17 mV of VDD.
   * - T5
     - The kvco bench can read a drifting tank: its transients share one
       session and a frequency is accepted with 1% period drift.
     - medium
     - Each point its own run from its own operating point; a frequency only
       when the last 50 periods agree with the 50 before within 0.05%.
     - kvco and mono benches; tests of the settle rule with drifting tones
       (pytest).
   * - T6
     - Stale sizing notes: ip/core.sp claims 2.25 mA a side and loop gain
       >= 3; the datasheet gives the iref pin near 0.75 V where ss_cold reads
       0.80 V.
     - low
     - Comments and datasheet rewritten from the runs.
     - ip/core.sp, ip/bias.sp comments; datasheet pins table.

Fourth review
-------------

The fourth review read the netlists, benches, model and documents at commit
50ce298, where every locked row was met, and measured two of its cases (E2 by
held-out runs, E5 by a two-run deck). The findings E7 to E9 (device limits of
1.6 V, the cascode tail, phase noise over the tuning range) belong to the
amplitude-regulation work and are not answered here. The last column names the
run that answers each case: the CI run at commit 7f2c964, on the extracted core
unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - E1
     - The tuning block holds PMOS accumulation slices beside the NMOS
       varactors, which the specification does not draw; without them the
       NMOS C-V midpoint moves from about 0.55 V (ss_cold) to 0.90 V (ff_hot),
       so no fixed half_step serves every corner with a search at 0.6 V alone.
     - high
     - NMOS varactors only, in the schematic and the layout; the band search
       gains a band check at 0.35 and 0.85 V that steps one band while the
       target lies outside the band there.
     - ip/tuning.sp and the layout hold one sg13_lv_nmos slice a side (156 um
       at 0.13 um); DRC clean and LVS match. band_search 193 mV least
       margin (ss_cold), band_search_between 173 mV (ff_hot), no search
       error and no rounding miss over 640 searches a corner; the split
       rows 3.86 counts least (bands 30 and 31, ff_hot); kvco 371.7 MHz/V;
       overlap 53.7%; logic bench cases for each step of the check.
   * - E2
     - model_agreement is judged where the model is calibrated (codes 0, 16
       and 31 at 0.6 V); the ends of the control range and the overlap bench's
       reduced model are held by nothing.
     - medium
     - The model bench runs the tank at six points off the calibration; own
       rows hold the full model and the overlap bench's model there.
     - model_held_out 0.53% at most (ff_cold), model_reduced 0.91% at most
       (ss_cold), against 1.5%; model_agreement 0.57%.
   * - E3
     - Start-up within 50 ns holds only with fast high, and nothing in the IP
       drives fast: a re-enable after a finished search starts in tens of
       microseconds.
     - high
     - A one-shot of rppd and MIM in the bias block bypasses the tail filters
       for about 100 ns after en rises, whatever fast is; the band search
       drives fast from start until done.
     - startup_fast_low_code0 and _code31: 31.3 ns at most (ss_cold, code
       31), against 50 ns; one-shot 77 to 127 ns over the corners
       (bias_tb, schematic); logic bench checks fast at every state.
   * - E4
     - The divider failed at 1.08 V and 100 C with fast passives, was mended,
       and the case was not kept as a row.
     - medium
     - An own row runs the buffer and divider at ff_hot at 1.08 V, with a
       planted fault (the second stage at its old widths) that it must catch;
       the slow-MOS, fast-passive range point stays a recorded run outside CI
       (make crossings).
     - divider_hot_low_fast 0.0055 of a period; the planted fault is caught.
       The range points nearest their limits at the crossings, 6.078 and
       4.814 GHz (make crossings at 03abe20, design notes).
   * - E5
     - The start-up noise was trnoise, which the run's seed does not fix: two
       runs of one deck gave 0.44 and 0.09 mV peaks.
     - medium
     - Seeded samples from a committed generator, as a PWL for the first
       40 ns of a run.
     - The CI runs at 7f2c964 and cef7827 gave every wc and startup figure
       to the last digit (t_swing_ns, fvco_ghz, div_ratio, power_mw at the
       five corners); tests/test_start_noise.py checks the density, the
       generator's file and that one seed repeats.
   * - E6
     - The search bench printed rounding misses and search errors but gated
       neither.
     - medium
     - Own rows, each at most 0.
     - search_errors 0 and rounding_misses 0 at every corner.
   * - E10
     - The search and overlap benches rebuild the model's block runs, and CI
       took 35 to 39 minutes against an aim of 30.
     - low
     - The search bench keeps the runs that its table needs and takes every
       other swing of the tank grid; each bench's time is measured.
     - CI took 49 minutes at 7f2c964 and at cef7827 (35 before), above the
       aim: the new rows add the startup bench, the model's six check runs
       and the divider bench, and the larger varactor 40 devices; the two
       cuts made at cef7827 saved 33 s. Still open (design notes, Sign-off
       run time).

Fifth review
------------

The fifth review read what landed with the band check (CI at 26b82c8) and ran
one scratch operating point of the bias block at tt and ff_hot. F1 to F3
concern what landed and are answered here; F4 to F8 review the
amplitude-regulation plan before it is built and belong to that work. The last
column names the run that answers each case: the CI run at commit 66f3897, on the
extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - F1
     - The search counts with fast high (the tail filters bypassed) and the
       loop then runs the tank with fast low, where the power-down pulls on
       vbn_core and vcn_core leak through 6.5 and 3.3 MOhm: the tail 5% low
       and the band about 5 MHz high after done at ff_hot.
     - high
     - No device with a drain-source voltage on a filtered line: the pulls
       act through the bypass, which stays closed while en is low. The tail
       gate's own tunnelling leakage (0.2 to 0.5 nA) then still moved the
       tail by up to 2.6% (ff_cold, code 31); the diode's gate now sits
       behind a leak-matched copy of the filter (design notes, The search
       counted a tank that the loop did not run).
     - Own row tail_bypass_step (bypass bench): 0.17% at most (ss_cold,
       code 31), against 0.5%, a tank step of at most 0.11 MHz by the
       model's pushing; its planted fault (the replica's dummy at the
       diode's size) is caught. ioff 4.21 uA at most (ff_hot), as before.
   * - F2
     - The check's 50 mV for temperature drift does not hold drift, the
       bypass step and rounding together at ff, and no run calibrates at one
       temperature and judges at the other.
     - high
     - The check holds the ends of the loop's range, 0.3 and 0.9 V, and keeps
       a band only with 8 check counts of room above the target at 0.3 V and
       10 below it at 0.9 V, from a budget of the drift (check runs and the
       search bench's models at both temperature ends), the rounding and the
       bypass step. Three attempts with levels in volts failed first
       (design notes, The check levels and temperature drift).
     - Own row band_search_drift (the search bench builds the other
       temperature's model itself): 10.2 mV (tt), 10.2 mV (ss_cold) and
       5.4 mV (ff_cold) least margin, both ways; split rows 0.65 counts at
       least (bands 30 and 31, ff_hot); band_search 193.0 mV,
       band_search_between 193.8 mV, no search error or rounding miss;
       logic bench cases at each margin's edge.
   * - F3
     - The divider row runs on four bench current sources in place of the
       bias block's legs, so a bias-leg regression at 1.08 V, 100 C passes.
     - medium
     - The bench runs the buffer and divider on ip/bias.sp, fed from the
       fixture's PMOS mirror, with the tank's least swing as a parameter.
     - divider_hot_low_fast 0.0056 of a period (ff_hot at 1.08 V); the
       planted fault (the second stage at its old widths) is caught there.

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - U1
     - A supply change after calibration moves the tank past the check's
       room; en rising on a ramping supply spends the one-shot early.
     - low
     - Stated: search again after a supply change; en rises after VDD
       settles.
     - Datasheet, README.
