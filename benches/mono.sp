monotonic bank: the running frequency at codes 15 and 16, 0.6 V
.include ../ip/cobandlock.sp
.include ../ip/coil.sp
.options method=gear reltol=1e-4

* SUPPLY, ENABLE AND REFERENCE
VDD vdd 0 {vdd}
VEN enx 0 pwl(0 0 1n 0 1.1n {vdd})
REN enx en 200
IREF vdd iref 50u
RREF vdd iref 100k
CREF vdd iref 50f

* CONTROL VOLTAGE
VCT vcx 0 0.6
RCT vcx vctrl 1k
CCT vctrl 0 10p

* CODES 15 AND 16
.param m0=1 m1=1 m2=1 m3=1 m4=0
VB0 cx0 0 {m0*vdd}
VB1 cx1 0 {m1*vdd}
VB2 cx2 0 {m2*vdd}
VB3 cx3 0 {m3*vdd}
VB4 cx4 0 {m4*vdd}
RC0 cx0 code0 500
RC1 cx1 code1 500
RC2 cx2 code2 500
RC3 cx3 code3 500
RC4 cx4 code4 500

Xdut vdd 0 en iref vctrl code0 code1 code2 code3 code4 outp outn divout cobandlock
CLP outp 0 20f
CLN outn 0 20f
CLD divout 0 10f
XLP dl divout vdd vdd sg13_lv_pmos w=1u l=0.13u
XLN dl divout 0 0 sg13_lv_nmos w=0.5u l=0.13u

* START-UP EXCITATION
* the tank's own noise, as in the wc bench: 2.5 uA samples every 10 ps
INZ xdut.tp xdut.tn dc 0 trrandom(2 10p 0 2.5u 0)

.save v(xdut.tp) v(xdut.tn)
.control
tran 1p 45n 0 2p
let tp = v(xdut.tp)
let tn = v(xdut.tn)
write mono_15.raw tp tn
alterparam m0=0
alterparam m1=0
alterparam m2=0
alterparam m3=0
alterparam m4=1
reset
tran 1p 45n 0 2p
let tp = v(xdut.tp)
let tn = v(xdut.tn)
write mono_16.raw tp tn
.endc
.end
