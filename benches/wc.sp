whole circuit: enable, start-up from noise, and the divided output at one code and control voltage
.include ../ip/cobandlock.sp
.include ../ip/coil.sp
.include start_noise.sp
.options method=trap reltol=1e-4
* the TSPC stages leave nodes with no DC path; 1 TOhm at every node lets the operating point converge
.options rshunt=1e12

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
* en rises at 1 ns with fast low, as on a re-enable after a finished search: the bias block's
* one-shot alone bypasses the tail filters for the first 77 to 127 ns, so start-up runs as it
* does with fast high at the search's start, and the window after it sees the filters opened
.param en0=0
.param fast0=0
.include fixture.sp

* THE IP
Xdut vdd 0 en fast iref vctrl code0 code1 code2 code3 code4 outp outn divout cobandlock

* LOADS
* 20 fF on each output pin; divout drives 10 fF and the band search's input
CLP outp 0 20f
CLN outn 0 20f
CLD divout 0 10f
XLP dl divout vdd vdd sg13_lv_pmos w=1u l=0.13u
XLN dl divout 0 0 sg13_lv_nmos w=0.5u l=0.13u

* START-UP EXCITATION
* seeded noise for the first 40 ns (start_noise.sp, generated)
Xnoise xdut.tp xdut.tn tank_noise
Xlatch1 xdut.xdiv.x1.mp xdut.xdiv.x1.mn latch_noise_first
Xlatch2 xdut.xdiv.x2.mp xdut.xdiv.x2.mn latch_noise_second

.save v(xdut.tp) v(xdut.tn) v(divout) v(en) v(xdut.vbn_core) i(VDD) v(vdd) v(vctrl)
.save v(xdut.xcore.tail) v(xdut.sw0) v(xdut.sw1) v(xdut.sw2) v(xdut.sw3) v(xdut.sw4)
.save v(xdut.xcore.bp0) v(xdut.xcore.bp1) v(xdut.xcore.bp2)
.save v(xdut.xcore.bp3) v(xdut.xcore.bp4) v(xdut.xcore.bn0)
.save v(xdut.xcore.bn1) v(xdut.xcore.bn2) v(xdut.xcore.bn3)
.save v(xdut.xcore.bn4) v(xdut.xbuf.tail) v(outp) v(outn)

* RUN
* en rises at 1 ns and the tank reaches 400 mV by 32.5 ns at worst (ss_cold, code 31). The
* post skips the first divout period after that and measures 16, so a run needs that time
* and 18 divout periods: 128 ns at code 31 (4.5 GHz at 0.3 V), 110 ns at code 16 (5.25 GHz
* at 0.6 V, tt) and 93 ns at code 0 (6.17 GHz at 0.9 V). The run lasts 140 ns at code 0,
* rising to 175 ns at code 31, which leaves two periods or more in hand. Trapezoidal steps
* of at most 4 ps put the tank 0.2% low at 6.1 GHz and less below it (against 0.5 ps
* steps).
.param tstop={140n + 35n*code/31}
.tran 1p {tstop} 0 4p

.control
run
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let vbn_core = v(xdut.vbn_core)
let ivdd = -i(VDD)
let vctrl_int = v(vctrl)
let tail = v(xdut.xcore.tail)
let sw0 = v(xdut.sw0)
let sw1 = v(xdut.sw1)
let sw2 = v(xdut.sw2)
let sw3 = v(xdut.sw3)
let sw4 = v(xdut.sw4)
let bp0 = v(xdut.xcore.bp0)
let bp1 = v(xdut.xcore.bp1)
let bp2 = v(xdut.xcore.bp2)
let bp3 = v(xdut.xcore.bp3)
let bp4 = v(xdut.xcore.bp4)
let bn0 = v(xdut.xcore.bn0)
let bn1 = v(xdut.xcore.bn1)
let bn2 = v(xdut.xcore.bn2)
let bn3 = v(xdut.xcore.bn3)
let bn4 = v(xdut.xcore.bn4)
let bufs = v(xdut.xbuf.tail)
let bufop = v(outp)
let bufon = v(outn)
write wc.raw tp tn divout en vbn_core ivdd vdd vctrl_int tail sw0 sw1 sw2 sw3 sw4 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 bufs bufop bufon
.endc
.end
