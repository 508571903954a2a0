KVCO at code 0: the running frequency at seven control voltages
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
VCT vcx 0 0.3
RCT vcx vctrl 1k
CCT vctrl 0 10p

* CODE 0
RC0 code0 0 500
RC1 code1 0 500
RC2 code2 0 500
RC3 code3 0 500
RC4 code4 0 500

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
foreach vc 0.30 0.40 0.50 0.60 0.70 0.80 0.90
  alter VCT dc=$vc
  tran 1p 45n 0 2p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  write kvco_$vc.raw tp tn
end
.endc
.end
