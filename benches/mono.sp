monotonic bank and tuning split: codes 15 and 16 at 0.6 V, the lower band of each pair at 0.30 V, the upper at 0.90 V
.include ../ip/coil.sp
.include ../ip/cml_div2.sp
.include excitation.sp
.options method=trap reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param code=15 vctrl=0.6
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
* Every point starts from its own operating point, as in the kvco bench, with en high
* from the start: 5 ns for the swing after the kick and 23 ns, over 100 periods at 4.4 GHz
* and more, for the two groups of 50 periods that the post compares. The 4 ps steps move
* neighbouring bands alike (kvco bench).
.save v(tp) v(tn) v(vctrl) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
.control
* CARRY, 0.6 V
foreach code 15 16
  alterparam code = $code
  alterparam vctrl = 0.60
  reset
  tran 1p 28n 0 4p
  set rawfile = "mono_c{$code}_v0.60.raw"
  write $rawfile v(tp) v(tn) v(vctrl) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
end

* LOWER BAND OF EACH PAIR AT THE LOW CHECK LEVEL, 0.30 V
foreach code 15 30
  alterparam code = $code
  alterparam vctrl = 0.30
  reset
  tran 1p 28n 0 4p
  set rawfile = "mono_c{$code}_v0.30.raw"
  write $rawfile v(tp) v(tn) v(vctrl) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
end

* UPPER BAND OF EACH PAIR AT THE HIGH CHECK LEVEL, 0.90 V
foreach code 16 31
  alterparam code = $code
  alterparam vctrl = 0.90
  reset
  tran 1p 28n 0 4p
  set rawfile = "mono_c{$code}_v0.90.raw"
  write $rawfile v(tp) v(tn) v(vctrl) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
end
.endc
.end
