# cobandlock

cobandlock is a 5.0 to 6.0 GHz LC voltage-controlled oscillator for the clock PLL of a
half-rate serial-link chip on IHP SG13G2. A 5-bit switched MIM bank, picked at start-up by a
counter-based binary band search, splits the range into 32 bands, so the varactors need only
a small KVCO. The IP holds the core, its bank and bias, a CML output buffer and a
divide-by-32 for the search and the PLL. One supply, VDD = 1.2 V (1.08 to 1.32 V), -20 to
100 C.

```
                 VDD (centre tap)
                     |
                coil (lumped, Q = 12; outside the drawn core)
                 tp  |  tn
 vctrl ---[ tuning: varactors + fixed MIM + 5-bit MIM bank ]--- sw, swb <--[ bank_drv ]<-- code[4:0], en
                 |          |
               [ core: cross-coupled NMOS pair, NMOS tail ]<-- vbn_core
                                                                 |
 iref, en --->[ bias: cascode mirror, one leg a block, core leg follows the code ]
 tp,tn --> [ cml_buffer ] --> outp,outn --> [ div32: 2 x CML /2, CML-to-CMOS, 3 x TSPC /2 ] --> divout
 clk_ref, rst_n, start, target, half_step --> [ band_search (RTL) ] <-- divout
                                                '--> code[4:0], busy, done, error, count
```

## Results

The figures below are from `signoff run signoff/cobandlock.toml` in CI at commit 2a7c35d
(spec/table.md of that run), over the five corners; the run at dc82993, which shares the benches'
stimulus through benches/fixture.sp, gave the same figures. Every transistor figure is from the schematic:
no block is drawn yet, so the rows that the specification sets on the extracted core (kvco, mono,
pn_1mhz, model_agreement) are judged on the schematic for now. The rows of the model are open.

| row | limit | worst | where | from |
|---|---|---|---|---|
| f_low: code 31 at 0.3 V | <= 4.95 GHz | 4.893 GHz | ff_hot | schematic |
| f_high: code 0 at 0.9 V | >= 6.05 GHz | 6.225 GHz | ss_hot | schematic |
| function_tt: code 16 at 0.6 V | 5.0 to 6.0 GHz | 5.340 GHz | tt | schematic |
| function: divided over tank period, code 0 at 0.9 V | 31.95 to 32.05 | 32.000 | every corner | schematic |
| kvco: steepest 0.1 V step at code 0 | <= 400 MHz/V | 374 MHz/V | ss_cold | schematic |
| mono: f(15) - f(16) at 0.6 V | >= 0 | 62.7 MHz | ff_cold | schematic |
| startup_code0: en to 400 mV differential | <= 50 ns | 8.3 ns | ss_hot | schematic |
| startup_code31 | <= 50 ns | 11.0 ns | ss_hot | schematic |
| power: code 16 at 0.6 V | <= 19 mW | 7.29 mW | tt | schematic |
| vstress (own row): worst device voltage | <= 1.5 V | 1.469 V | ff_cold, code 31, 0.3 V | schematic |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | RTL |
| flow_drc, flow_setup, flow_hold | 0, >= 0, >= 0 | 0, 1.72 ns, 0.07 ns | slow and fast | routed band search |
| band_search, overlap, model_agreement | | open | | model not built |
| pn_1mhz (stretch -110) | <= -105 dBc/Hz | open | | model not built |

The open rows and parts stand in signoff/pending, which `make test` prints.

## Use

Two commands do everything on a fresh machine with the tools below:

```
make        # the whole circuit at typical, code 16 at 0.6 V, with its figures
make test   # CI: pytest, signoff run on every configuration in signoff/, the open rows
```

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
| benches/ | the sign-off decks (wc, kvco, mono); benches/blocks/ the block decks (`make blocks`) |
| rtl/, tb/ | the band search in SystemVerilog and its Icarus benches |
| flow/ | OpenROAD-flow-scripts configuration and script for the band search |
| cobandlock/ | Python measurement code for the benches |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the open rows |
| doc/ | datasheet, design notes, plots and the design review |
