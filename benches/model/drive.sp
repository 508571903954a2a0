model drive: the biased core with its tank driven by the swing that it runs at, codes 0, 16 and 31 at 0.6 V
.options method=trap reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param code=0 vctrl=0.6
.param en0=1 fast0=0 swing=0.7 carrier=5.5g
.include ../fixture.sp

* CORE, BANK, BIAS AND BUFFER
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
Xload outp outn half1p half1n vbn_div1 vdd 0 cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6
CLP outp 0 20f
CLN outn 0 20f

* TANK DRIVEN
* The coil's place: the sources put the differential sine of the running tank across the
* core, about VDD, so that the pair, its tail node and every capacitance of the core move as
* they do in the oscillator; the fundamental of the current gives the large-signal C and G.
VTP tp 0 dc {vdd} sin({vdd} {swing/2} {carrier})
VTN tn 0 dc {vdd} sin({vdd} {-swing/2} {carrier})

.save i(VTP) i(VTN)
.control
* one run a deck: the code, the differential peak swing and the frequency. Trapezoidal
* steps of at most 2 ps read C within 0.003% of 0.25 ps steps (code 0, tt), where the
* earlier gear steps of 1 ps read it 0.04% high.
set drive = ( 0 0.7 5.5g )
alterparam code = $drive[1]
alterparam swing = $drive[2]
alterparam carrier = $drive[3]
reset
tran 1p 6n 0 2p
write drive.raw i(VTP) i(VTN)
.endc
.end
