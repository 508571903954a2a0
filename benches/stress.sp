device voltages of the running core at one code and control voltage
.include ../ip/coil.sp
.include ../ip/cml_div2.sp
.include excitation.sp
.options method=trap reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param en0=1 fast0=0
.include fixture.sp

* CORE, BANK, BIAS AND BUFFER
* the divider's first stage loads the buffer, as in the kvco bench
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

* RUN
* With en high from the start, the bias and the bank's off plates begin settled and
* after the kick the swing is full within 4 ns (extracted core, tt, code 0). The post
* compares the peaks of the last 5 ns with the 5 ns before, and 15 ns starts both windows
* 1 ns after that. Steps of at most 2 ps, over 80 a period, find the peaks.
.save v(tp) v(tn) v(vctrl) v(xcore.tail) v(sw0) v(sw1) v(sw2) v(sw3) v(sw4)
.save v(xcore.bp0) v(xcore.bp1) v(xcore.bp2) v(xcore.bp3) v(xcore.bp4)
.save v(xcore.bn0) v(xcore.bn1) v(xcore.bn2) v(xcore.bn3) v(xcore.bn4)
.save v(xbuf.tail) v(outp) v(outn)
.tran 1p 15n 0 2p

.control
run
let vctrl_int = v(vctrl)
let tail = v(xcore.tail)
let bp0 = v(xcore.bp0)
let bp1 = v(xcore.bp1)
let bp2 = v(xcore.bp2)
let bp3 = v(xcore.bp3)
let bp4 = v(xcore.bp4)
let bn0 = v(xcore.bn0)
let bn1 = v(xcore.bn1)
let bn2 = v(xcore.bn2)
let bn3 = v(xcore.bn3)
let bn4 = v(xcore.bn4)
let bufs = v(xbuf.tail)
let bufop = v(outp)
let bufon = v(outn)
write stress.raw tp tn vctrl_int tail sw0 sw1 sw2 sw3 sw4 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 bufs bufop bufon
.endc
.end
