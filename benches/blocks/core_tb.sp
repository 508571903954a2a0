core, tank and bank at one code and control voltage
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.include ../../ip/coil.sp
.include ../../ip/core.sp
.include ../../ip/tuning.sp
.include ../../ip/vco_core.sp
.option seed=1
.options method=gear reltol=1e-4

* SUPPLY AND CONTROL
VDD vdd 0 {vdd}
VCT vct 0 {vctrl}
RCT vct vctrl 1k
CCT vctrl 0 10p

* BANK CODE, THROUGH 1 KOHM
VS0 s0 0 {b0*vdd}
VS1 s1 0 {b1*vdd}
VS2 s2 0 {b2*vdd}
VS3 s3 0 {b3*vdd}
VS4 s4 0 {b4*vdd}
VB0 sb0 0 {(1-b0)*vdd}
VB1 sb1 0 {(1-b1)*vdd}
VB2 sb2 0 {(1-b2)*vdd}
VB3 sb3 0 {(1-b3)*vdd}
VB4 sb4 0 {(1-b4)*vdd}
R0 s0 sw0 1k
R1 s1 sw1 1k
R2 s2 sw2 1k
R3 s3 sw3 1k
R4 s4 sw4 1k
R5 sb0 swb0 1k
R6 sb1 swb1 1k
R7 sb2 swb2 1k
R8 sb3 swb3 1k
R9 sb4 swb4 1k

* BIAS STAND-IN
IB vdd vbn {100u+3.04u*code}
XC vbn vcn nd 0 sg13_lv_nmos w=16u l=0.13u ng=4
XD nd vbn 0 0 sg13_lv_nmos w=16u l=0.52u ng=4
IC vdd vcn 50u
XDC vcn vcn rc 0 sg13_lv_nmos w=8u l=0.13u ng=2
XRC rc 0 0 rppd w=1u l=20u
RB vbn 0 100k
CB vbn 0 50f

* CORE
Xcoil tp tn vdd coil
Xdut tp tn vctrl vbn vcn sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
* the tank's own noise, as in the wc bench
.include ../../benches/start_noise.sp
Xnoise tp tn tank_noise

.tran 1p 40n 0 2p
.control
run
let vd = v(tp)-v(tn)
meas tran t1 when vd=0 rise=60
meas tran t2 when vd=0 rise=160
let fghz = 100/(t2-t1)/1e9
meas tran vpk max vd from=30n to=40n
meas tran itail avg i(VDD) from=30n to=40n
meas tran vtail avg v(xdut.tail) from=30n to=40n
let imA = -itail*1e3
echo "fghz = $&fghz"
echo "vpk = $&vpk"
echo "ima = $&imA"
echo "vtail = $&vtail"
.endc
.end
