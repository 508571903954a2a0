# cobandlock

cobandlock is a 5.0 to 6.0 GHz LC voltage-controlled oscillator for the clock PLL of a
half-rate serial-link chip on IHP SG13G2. A 5-bit switched MIM bank, picked at start-up by a
counter-based binary band search, splits the range into 32 bands, so the varactors need only
a small KVCO. The varactors are sg13_lv NMOS in inversion (source and drain on vctrl, bulk on
ground, gates on the tank), whose C-V moves with the corner, so the search checks its band at
0.3 and 0.9 V and steps one band until the target lies inside it with room for the tank's drift
over -20 to 100 C (8 check counts at the low end, 10 at the high). That room covers temperature
at the supply of calibration: the tank moves with VDD through its centre tap, so after a change
of supply the band is searched again. The IP holds the core, its bank and bias, a CML output
buffer and a divide-by-32 for the search and the PLL. One supply, VDD = 1.2 V (1.08 to 1.32 V),
-20 to 100 C; en must rise after VDD has settled, since the start-up one-shot starts on en's
rising edge (datasheet, Pins).

```
                 VDD (centre tap)
                     |
                coil (lumped, Q = 12; outside the drawn core)
                 tp  |  tn
 vctrl ---[ tuning: NMOS varactors + fixed MIM + 5-bit MIM bank ]--- sw, swb <--[ bank_drv ]<-- code[4:0], en
                 |          |
               [ core: cross-coupled NMOS pair, cascoded NMOS tail ]<-- vbn_core, vcn_core
                                                                 |
 iref, en, fast -->[ bias: cascode mirror, one leg a block, core leg follows the code,
                     RC on the tail's gates and a leak-matched copy on the diode's, bypassed
                     by fast, while en is low and for 100 ns after en rises ]
 tp,tn --> [ cml_buffer ] --> outp,outn --> [ div32: 2 x CML /2, CML-to-CMOS, 3 x TSPC /2 ] --> divout
 clk_ref, rst_n, start, target, half_step, band_check --> [ band_search (RTL) ] <-- divout
                      '--> code[4:0], fast, vctrl_sel[1:0] (to the loop), busy, done, error, count
```

## Results

The figures below are from the final CI run, `make test` from a clean clone at commit 66f3897 (2026-12-26, 103
minutes on 8 cores), which runs `signoff run` on both configurations at the five corners. The VCO core (pair, tail,
varactors, fixed MIM and bank) is drawn by layout/vco_core.py, and every transistor figure below is of the core
extracted from that layout, with the bias, bank driver, buffer and divider from their schematics. The rows
band_search, band_search_between, band_search_drift, search_errors, rounding_misses, overlap, pn_1mhz and the three
model rows come from the model (cobandlock/model.py), whose parameters each bench takes from its own block runs on
the same extracted core at the same corner; the search rows run the band search's RTL in Icarus on the model's
table. pn_1mhz is an ISF estimate from .noise. The rows from vstress on are the project's own.

| row | limit | worst | where | status |
|---|---|---|---|---|
| band_search | at least 0 | 192.96 mV | ss_cold | met on the schematic |
| f_low | at most 4.95 | 4.741831 GHz | ff_cold code=31 vctrl=0.3 | met on the schematic |
| f_high | at least 6.05 | 6.139092 GHz | ff_hot code=0 vctrl=0.9 | met on the schematic |
| kvco | at most 400 | 364.1045 MHz/V | ff_cold | met on the schematic |
| overlap | at least 25 | 54.1 % | ss_cold sample 2 | met on the schematic |
| mono | at least 0 | 37.95563 MHz | ff_cold | met on the schematic |
| startup_code0 | at most 50 | 30.0746 ns | ss_cold code=0 vctrl=0.9 | met on the schematic |
| startup_code31 | at most 50 | 31.60118 ns | ss_hot code=31 vctrl=0.3 | met on the schematic |
| pn_1mhz | at most -105 | -110.42 dBc/Hz | ff_hot | met on the schematic |
| pn_1mhz_stretch | at most -110 | -110.42 dBc/Hz | ff_hot | met on the schematic (stretch) |
| power | at most 19 | 7.360024 mW | tt code=16 vctrl=0.6 | met on the schematic |
| model_agreement | at most 1.5 | 0.569 % | ss_cold | met on the schematic |
| function_tt | at least 5, at most 6 | 5.245182 GHz | tt code=16 vctrl=0.6 | met on the schematic |
| function | at least 31.95, at most 32.05 | 31.99934 | tt code=0 vctrl=0.9 | met on the schematic |
| logic_bench | at most 0 | 0 | tt | met |
| logic_reset | at most 0 | 0 | tt | met |
| flow_drc | at most 0 | 0 | tt | met |
| flow_setup | at least 0 | 1.0063 ns | tt | met |
| flow_hold | at least 0 | 0.0674 ns | tt | met |
| vstress | at most 1.5 | 1.420438 V | ff_cold code=31 vctrl=0.3 | met on the schematic |
| kvco_min | at least 0 | 78.46475 MHz/V | ff_cold | met on the schematic |
| split_0_1 | at least 0.5 | 5.230773 counts | ff_hot | met on the schematic |
| split_15_16 | at least 0.5 | 3.16059 counts | ff_hot | met on the schematic |
| split_30_31 | at least 0.5 | 0.6527434 counts | ff_hot | met on the schematic |
| bank_error | at most 0.25 | 0.082757 LSB | ff_cold sample 7 | met on the schematic |
| bank_step | at least 0 | 8.514 fF | ff_hot sample 7 | met on the schematic |
| ioff | at most 10 | 4.21312 uA | ff_hot | met on the schematic |
| iref_rail | at least 0 | 0 mV | ss_cold | met on the schematic |
| startup_fast_low_code0 | at most 50 | 30.0746 ns | ss_cold code=0 vctrl=0.9 | met on the schematic |
| startup_fast_low_code31 | at most 50 | 31.60118 ns | ss_hot code=31 vctrl=0.3 | met on the schematic |
| model_held_out | at most 1.5 | 0.527 % | ff_cold | met on the schematic |
| model_reduced | at most 1.5 | 0.913 % | ss_cold | met on the schematic |
| search_errors | at most 0 | 0 | tt | met on the schematic |
| rounding_misses | at most 0 | 0 | tt | met on the schematic |
| band_search_between | at least 0 | 193.79 mV | ss_hot | met on the schematic |
| band_search_drift | at least 0 | 5.38 mV | ff_cold | met on the schematic |
| divider_hot_low_fast | at most 0.05 | 0.005596 | ff_hot vdd=1.08 | met on the schematic |
| tail_bypass_step | at most 0.5 | 0.171941 % | ss_cold code=31 | met on the schematic |

The core's own configuration (`signoff run signoff/vco_core.toml`, same run): DRC clean, LVS match (174 devices and
16 ports), extraction, the 15-to-16 step on the extracted core 37.96 MHz at least, the layout fault caught; SIGNOFF
PASS. The whole circuit's configuration also ends SIGNOFF PASS: all 36 rows are met and its six planted faults are
caught. The stretch row for phase noise is met at every corner (-110.42 dBc/Hz at ff_hot) and gates nothing.
signoff's status column reads 'met on the schematic' for the transistor and model rows: their runs hold the
extracted core, and the run's log notes that bank_drv, bias, cml_buffer and div32 were simulated from their netlists,
with no layout extracted. Only SIGNOFF PASS is signed off.

Two changes came after that run, each checked on its own bench: the bypass bench takes operating points instead of
200 us transients (tail_bypass_step 0.143% at most, at ff_cold, code 31, against the run's 0.172%, which was still
settling; the planted fault caught at 2.09%), and band_search_drift stands at ss_cold and ff_cold, without the tt
run's two extra models (10.2 mV there in the run above). Together they take about 1,700 s of run time off CI.

signoff/pending holds no row; it lists three departures that the amplitude-regulation work answers. The run took 103
minutes (6,174 s) against 49 at cef7827 and the specification's aim of 30: every simulation ran 1.4 to 1.8 times
longer than in the run at 7f2c964 (a wc run 730 s against 436 s), and the search bench's models at the other
temperature end added about 2,800 s (design notes, Sign-off run time).

## Use

Two commands do everything on a fresh machine with the tools below:

```
make        # the whole circuit at typical, code 16 at 0.6 V, with its figures (about 10 minutes)
make test   # CI: pytest, the core's layout and its rule check, signoff run on both configurations, the open rows
```

`make` runs the wc bench once (`signoff sim signoff/cobandlock.toml wc --corner tt --at code=16 --at vctrl=0.6`)
on the core extracted from its layout, prints the frequency, division ratio, start-up time, swing and power that
it measured, and fails only when the circuit does not start or divide. It is a demonstration, not a sign-off.

`make help` lists the other targets (the block decks, the crossings of the ranges, the logic bench, the flow,
the plots).

The project needs these tools on the PATH: ngspice, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts ($FLOW_HOME), KLayout, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11
with pip, and `signoff`, the project's sign-off command. `signoff run` runs the benches at the
typical, slow and fast corners and holds every figure to the specification; its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which `make test` prints.

## Files

| folder | contents |
|---|---|
| ip/ | one block a file, ngspice subcircuits; ip/cobandlock.sp is the top |
| benches/ | the sign-off decks (wc, kvco, mono, carry, stress, bank, ioff, divider, bypass), the seeded start-up noise (benches/start_noise.sp, generated by cobandlock/start_noise.py); benches/model/ the model's block decks; benches/blocks/ the block decks (`make blocks`) |
| layout/ | layout/vco_core.py, the drawn VCO core from the kit's PCells (`make layout`, build/gds/vco_core.gds) |
| rtl/, tb/ | the band search in SystemVerilog and its Icarus benches |
| flow/ | OpenROAD-flow-scripts configuration and script for the band search |
| cobandlock/ | the Python package: the main job's report (main_job.py), the benches' measurements, the model and its benches (model, overlap, search), the logic bench, the block-deck runner, the crossings runner, the band-table and start-up-noise generators, the datasheet plots and the layout picture (`make help` lists the targets) |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations (the whole IP, and the drawn core: DRC, LVS and its row), the locked limits and the open rows |
| doc/ | datasheet, design notes, plots and the design review |
