model check: the running core at points that the model's calibration does not use
.include ../../ip/coil.sp
.include ../excitation.sp
.options method=trap reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param code=0 vctrl=0.6
.param en0=1 fast0=0
.include ../fixture.sp

* CORE, BANK, BIAS AND BUFFER
* as in the tone deck
Xcoil tp tn tap coil
VTAP vdd tap 0
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
Xload outp outn half1p half1n vbn_div1 vdd 0 cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6
CLP outp 0 20f
CLN outn 0 20f

* START
Xkick tp tn tank_kick
Xkickl xload.mp xload.mn latch_kick

* RUNS
* The model is calibrated at 0.6 V (the driven tank at codes 0, 16 and 31) and takes its
* swing there; these points lie off it: both ends of the control range at codes 0 and 31,
* and codes 8 and 24 between the calibrated codes. Each run starts from its own operating
* point and is read as the tone deck's runs are.
.save v(tp) v(tn) i(VTAP)
.control
* pairs of code and control voltage, one run each
set codes = ( 0 0 31 31 8 24 )
set controls = ( 0.3 0.9 0.3 0.9 0.75 0.45 )
let point = 1
while point <= $#codes
  alterparam code = $codes[$&point]
  alterparam vctrl = $controls[$&point]
  reset
  tran 1p 8n 0 2p
  set rawfile = "check_c{$codes[$&point]}_v{$controls[$&point]}.raw"
  write $rawfile v(tp) v(tn) i(VTAP)
  let point = point + 1
end
.endc
.end
