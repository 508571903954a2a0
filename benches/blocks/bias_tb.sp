bias legs against the code, power-down current and settling after enable
.include ../../ip/bias.sp
.include ../../ip/bank_drv.sp
.options method=gear reltol=1e-4
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

VDD vdd 0 {vdd}
* en rises at 10 ns, falls at 300 ns after the one-shot has ended, and rises again 20 ns
* later: the second pulse shows the reset
VEN enx 0 pwl(0 0 10n 0 10.1n {vdd} 300n {vdd} 300.1n 0 320n 0 320.1n {vdd})
REN enx en 200
* fast low, as after a finished search, so the one-shot alone bypasses the tail filters
VFAST fastx 0 0
RFAST fastx fast 200
* the reference as the system feeds it: a PMOS mirror output (benches/fixture.sp), on a
* supply of its own so that i(VDD) is the IP's current alone; run with --param code=N
VDDS vdds 0 {vdd}
ISYS refd 0 50u
XRD refd refd vdds vdds sg13_lv_pmos w=40u l=1u ng=4
XRO iref refd vdds vdds sg13_lv_pmos w=40u l=1u ng=4
CREF iref 0 50f
VC0 code0 0 {b0*vdd}
VC1 code1 0 {b1*vdd}
VC2 code2 0 {b2*vdd}
VC3 code3 0 {b3*vdd}
VC4 code4 0 {b4*vdd}

Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias

* TAILS AS LOADS
* the tails at a fixed 0.5 V drain: core 14:1 with its cascode (ip/core.sp), buffer 18:1,
* divider stages 8:1 and 4:1, converter 2:1
VT t 0 0.5
VT1 t1 0 0.5
XT1 cas vbn_core 0 0 sg13_lv_nmos w=224u l=0.52u ng=56
XT1C t1 vcn_core cas 0 sg13_lv_nmos w=224u l=0.13u ng=56
* the core's decoupling on its two bias lines (ip/core.sp)
XCDB vbn_core 0 cap_cmim w=18u l=18u
XCDC vcn_core 0 cap_cmim w=18u l=18u
XT2 t vbn_buf 0 0 sg13_lv_nmos w=90u l=0.26u ng=18
XT3 t vbn_div1 0 0 sg13_lv_nmos w=40u l=0.26u ng=8
XT4 t vbn_div2 0 0 sg13_lv_nmos w=20u l=0.26u ng=4
XT5 t vbn_c2c 0 0 sg13_lv_nmos w=10u l=0.26u ng=2

.tran 10p 520n
.control
run
* ONE-SHOT
* en rising through VDD/2 to the bypass line falling through it, both enables
let half = vdd/2
meas tran ten1 when v(en)=half rise=1
meas tran tend1 when v(xbias.byp)=half fall=1
meas tran ten2 when v(en)=half rise=2
meas tran tend2 when v(xbias.byp)=half fall=2
let pulse_ns = (tend1-ten1)*1e9
let repulse_ns = (tend2-ten2)*1e9
echo "pulse_ns = $&pulse_ns"
echo "repulse_ns = $&repulse_ns"
* supply current with en high after the pulse, and with en low after the first
meas tran ilate avg i(VDD) from=250n to=300n
let ilate_ua = -ilate*1e6
echo "ilate_ua = $&ilate_ua"
meas tran ilow avg i(VDD) from=310n to=319n
let ilow_ua = -ilow*1e6
echo "ilow_ua = $&ilow_ua"
meas tran ioff avg i(VDD) from=5n to=9n
meas tran icore avg i(VT1) from=50n to=60n
let icore_ua = -icore*1e6
* the tail's largest current after enable against its settled current
meas tran ipk min i(VT1) from=10n to=50n
let ipk_ratio = ipk/icore
echo "ipk_ratio = $&ipk_ratio"
echo "icore_ua = $&icore_ua"
let ioff_ua = -ioff*1e6
meas tran vfin avg v(vbn_core) from=50n to=60n
let lo = vfin*0.98
meas tran tset when v(vbn_core)=lo rise=1
let tbias_ns = (tset-10.05e-9)*1e9
meas tran ion avg i(VDD) from=50n to=60n
let ion_ua = -ion*1e6
echo "ioff_ua = $&ioff_ua"
echo "ion_ua = $&ion_ua"
echo "tbias_ns = $&tbias_ns"
echo "vbn_core_v = $&vfin"
* the reference pin's voltage with en high, for the datasheet
meas tran viref avg v(iref) from=50n to=60n
echo "iref_v = $&viref"
op
let ic = -i(VT)
print ic
.endc
.end
