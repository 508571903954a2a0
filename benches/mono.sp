monotonic bank: the running frequency at codes 15 and 16, 0.6 V
.include ../ip/coil.sp
.include ../ip/cml_div2.sp
.options method=gear reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param code=15 vctrl=0.6
.include fixture.sp

* CORE, BANK, BIAS AND BUFFER
* the divider's first stage loads the buffer; the rest of the divider is left out to keep
* the runs short, and the wc bench runs the whole chain
Xcoil tp tn vdd coil
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
Xload outp outn half1p half1n vbn_div1 vdd 0 cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6
CLP outp 0 20f
CLN outn 0 20f

* START-UP EXCITATION
* the tank's own noise, as in the wc bench: 2.5 uA samples every 10 ps
INZ tp tn dc 0 trrandom(2 10p 0 2.5u 0)
* the loading latch's own noise, as in the wc bench
INZ1 xload.mp xload.mn dc 0 trrandom(2 10p 0 2.3u 0)

.save v(tp) v(tn)
.control
tran 1p 45n 0 2p
write mono_15.raw v(tp) v(tn)
alterparam code=16
reset
tran 1p 45n 0 2p
write mono_16.raw v(tp) v(tn)
.endc
.end
