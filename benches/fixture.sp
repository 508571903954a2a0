* SUPPLY
VDD vdd 0 {vdd}

* ENABLE
* 100 ps edge at 1 ns through 200 Ohm
VEN enx 0 pwl(0 0 1n 0 1.1n {vdd})
REN enx en 200

* REFERENCE CURRENT
* 50 uA into the mirror with 100 kOhm and 50 fF across the source
IREF vdd iref 50u
RREF vdd iref 100k
CREF vdd iref 50f

* CONTROL VOLTAGE
* loop filter: 1 kOhm from the charge pump side, 10 pF at the pin
VCT vcx 0 {vctrl}
RCT vcx vctrl 1k
CCT vctrl 0 10p

* BANK CODE
* static bits from the band search's flops, 500 Ohm each
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
VC0 cx0 0 {b0*vdd}
VC1 cx1 0 {b1*vdd}
VC2 cx2 0 {b2*vdd}
VC3 cx3 0 {b3*vdd}
VC4 cx4 0 {b4*vdd}
RC0 cx0 code0 500
RC1 cx1 code1 500
RC2 cx2 code2 500
RC3 cx3 code3 500
RC4 cx4 code4 500
