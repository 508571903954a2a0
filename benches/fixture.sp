* SUPPLY
VDD vdd 0 {vdd}

* ENABLE
* 100 ps edge at 1 ns through 200 Ohm; a bench that reads the running tank sets
* en0 = 1, so that en is high from the start and the operating point holds the bias
* lines and the bank's off plates already settled (start-up needs en0 = 0)
VEN enx 0 pwl(0 {en0*vdd} 1n {en0*vdd} 1.1n {vdd})
REN enx en 200

* TAIL FILTER BYPASS
* fast is high from enable until the band search is done, as the system drives it; a
* bench that reads the running tank after calibration sets fast0 = 0, one that starts
* the tank fast0 = 1
VFAST fastx 0 {fast0*vdd}
RFAST fastx fast 200

* REFERENCE CURRENT
* A PMOS mirror output from VDD, as the system feeds the pin, so the pin sees a real
* compliance: 1 um long, 40 um wide devices keep 47.4 to 50.1 uA from the system's
* 50 uA with the pin at 0.85 V (schematic, .op over the five corners), above 100 kOhm.
* The system's current is 50 uA (iref_sys; the model bench steps it for pushing). A
* diode set by rppd from VDD instead spreads it from 35 uA (ss_cold) to 69 uA (ff_hot),
* which the bias is not built for.
.param iref_sys=50u
ISYS refd 0 {iref_sys}
XRD refd refd vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XRO iref refd vdd vdd sg13_lv_pmos w=40u l=1u ng=4
* route to the pin
CREF iref 0 50f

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
