bypass states: the core's tail current with the tail filters bypassed and with their resistors alone, at one code
.include ../ip/vco_core.sp
.include ../ip/bias.sp
.include ../ip/bank_drv.sp
.options method=gear reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
* en high from the operating point; fast0 is stepped below; the control voltage leaves the
* tail alone
.param en0=1
.param vctrl=0.6
.param fast0=1
.include fixture.sp

* THE CORE, ITS BIAS AND ITS BANK DRIVER
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
* the other legs' tails, as in benches/blocks/bias_tb.sp, so that vbp carries its load
VT t 0 0.5
XT2 t vbn_buf 0 0 sg13_lv_nmos w=90u l=0.26u ng=18
XT3 t vbn_div1 0 0 sg13_lv_nmos w=40u l=0.26u ng=8
XT4 t vbn_div2 0 0 sg13_lv_nmos w=20u l=0.26u ng=4
XT5 t vbn_c2c 0 0 sg13_lv_nmos w=10u l=0.26u ng=2

* THE COIL AT DC
* its series resistance to the centre tap, 2.16 Ohm a side (ip/coil.sp at 5.5 GHz); with no
* inductance the pair sits at its balanced point and can't oscillate, so a run can last as
* long as the filters need. VCTAP senses the tail current through the centre tap.
VCTAP vdd ct 0
RCP ct tp 2.16
RCN ct tn 2.16

* RUNS
* Operating points, en high: fast high holds both tail gates on their diodes; fast low leaves
* them behind 6.5 and 3.3 MOhm, where only leakage moves them, so the operating point is where
* a transient settles after the filters' 23 to 30 us. 200 us transients of this deck (2 us
* with fast high) read the tail within 0.05% of it at every corner and code, still settling at
* ss_cold (design notes, The search counted a tank that the loop did not run).
.control
op
alterparam fast0=0
reset
op
let high = op1.vctap#branch * 1e3
let low = op2.vctap#branch * 1e3
let signed = (low/high - 1)*100
let step = abs(signed)
echo "tail_fast_high_ma = $&high"
echo "tail_fast_low_ma = $&low"
echo "tail_step_signed_pct = $&signed"
echo "tail_step_pct = $&step"
.endc
.end
