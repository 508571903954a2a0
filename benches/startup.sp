whole circuit: start-up from noise after enable with fast low, at one code and control voltage
.include ../ip/cobandlock.sp
.include ../ip/coil.sp
.include start_noise.sp
.options method=trap reltol=1e-4
* the TSPC stages leave nodes with no DC path; 1 TOhm at every node, as in the wc bench
.options rshunt=1e12

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
* en rises at 1 ns; fast stays low, as on a re-enable after a finished search, so only the
* bias block's one-shot bypasses the tail filters
.param en0=0
.param fast0=0
.include fixture.sp

* THE IP
Xdut vdd 0 en fast iref vctrl code0 code1 code2 code3 code4 outp outn divout cobandlock

* LOADS
* as in the wc bench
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

.save v(xdut.tp) v(xdut.tn) v(en) v(vdd)

* RUN
* 55 ns: the row's 50 ns after en rises at 1 ns, and 4 ns to see a late start; the
* one-shot's pulse (77 ns at its shortest, ff_cold) outlasts the run. Steps as in the wc
* bench. The run stops once tp is 0.25 V above VDD, a differential peak near 0.5 V, a few
* periods after the 400 mV that the post reads: nothing after it is measured.
.tran 1p 55n 0 4p
.csparam vdd={vdd}

.control
let started = vdd + 0.25
stop when v(xdut.tp) > $&started
run
let tp = v(xdut.tp)
let tn = v(xdut.tn)
write startup.raw tp tn en vdd
.endc
.end
