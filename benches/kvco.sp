KVCO at code 0 from 0.3 to 0.9 V, and code 1 at 0.9 V for the split of bands 0 and 1
.include ../ip/coil.sp
.include ../ip/cml_div2.sp
.include excitation.sp
.options method=trap reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param code=0 vctrl=0.3
.param en0=1 fast0=0
.include fixture.sp

* CORE, BANK, BIAS AND BUFFER
* the divider's first stage loads the buffer; the rest of the divider is left out to keep
* the runs short, and the wc bench runs the whole chain
Xcoil tp tn vdd coil
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
Xload outp outn half1p half1n vbn_div1 vdd 0 cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6
CLP outp 0 20f
CLN outn 0 20f

* START
* the running tank is read, not its start-up: a kick starts it (excitation.sp)
Xkick tp tn tank_kick
Xkickl xload.mp xload.mn latch_kick

* RUNS
* Every point starts from its own operating point: a run that followed the previous
* solution skipped the bank's plate settling and read up to 45 MHz off. With en high
* from the start, that operating point holds the bias and the off plates settled, and
* after the kick the swing is full within 4 ns (extracted core, tt, code 0); each run is
* 5 ns for that and 17 ns, over 100 periods at 5.9 GHz and more, for the two groups of
* 50 periods that the post compares. Trapezoidal steps of at most 4 ps put the tank 0.2%
* low at 6.1 GHz (against 0.5 ps steps), the same at neighbouring points, so KVCO and
* the split keep their figures.
.save v(tp) v(tn) v(vctrl) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
.control
* CODE 0
* 0.1 V steps of KVCO; 0.30 V is the band check's low level, for the split
foreach vc 0.30 0.40 0.50 0.60 0.70 0.80 0.90
  alterparam vctrl = $vc
  reset
  tran 1p 22n 0 4p
  set rawfile = "kvco_c00_v{$vc}.raw"
  write $rawfile v(tp) v(tn) v(vctrl) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
end

* CODE 1, AT THE HIGH CHECK LEVEL
alterparam code = 1
foreach vc 0.90
  alterparam vctrl = $vc
  reset
  tran 1p 22n 0 4p
  set rawfile = "kvco_c01_v{$vc}.raw"
  write $rawfile v(tp) v(tn) v(vctrl) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
end
.endc
.end
