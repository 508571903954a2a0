power-down: the IP's current from the supply and the reference pin's voltage with en low
.include ../ip/cobandlock.sp
.include ../ip/coil.sp
.options method=gear reltol=1e-4
* the TSPC stages leave nodes with no DC path; 1 TOhm at every node, as in the wc bench
.options rshunt=1e12
.param code=0 vctrl=0.6
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

* SUPPLY
* The supply rises from 0 V over 10 ns, so the run starts from the trivial all-zero point
* and the power-down state comes from a power-up, never from a converged operating point.
* VIP senses the IP's own supply pin.
VDD vdd 0 pwl(0 0 10n {vdd})
VIP vdd vddip 0

* ENABLE
* held low through 200 Ohm
VEN enx 0 0
REN enx en 200
* fast as in calibration; with en low it draws nothing either way
VFAST fastx 0 {vdd}
RFAST fastx fast 200

* REFERENCE CURRENT
* A PMOS mirror output from VDD, its diode set by 13.5 kOhm of rppd, 50 uA at tt. It is
* left on, because the datasheet sets no order for the reference and en. VSO senses its
* output, which is what the pin takes from the supply.
XRR refd 0 0 rppd w=1u l=52u
XRD refd refd vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XRO iref refd srco vdd sg13_lv_pmos w=40u l=1u ng=4
VSO vdd srco 0
CREF iref 0 50f

* CONTROL VOLTAGE
VCT vcx 0 {vctrl}
RCT vcx vctrl 1k
CCT vctrl 0 10p

* BANK CODE
* from flops on the same supply, 500 Ohm each
VC0 cx0 0 pwl(0 0 10n {b0*vdd})
VC1 cx1 0 pwl(0 0 10n {b1*vdd})
VC2 cx2 0 pwl(0 0 10n {b2*vdd})
VC3 cx3 0 pwl(0 0 10n {b3*vdd})
VC4 cx4 0 pwl(0 0 10n {b4*vdd})
RC0 cx0 code0 500
RC1 cx1 code1 500
RC2 cx2 code2 500
RC3 cx3 code3 500
RC4 cx4 code4 500

* THE IP
Xdut vddip 0 en fast iref vctrl code0 code1 code2 code3 code4 outp outn divout cobandlock

* LOADS
* as in the wc bench
CLP outp 0 20f
CLN outn 0 20f
CLD divout 0 10f
XLP dl divout vddip vddip sg13_lv_pmos w=1u l=0.13u
XLN dl divout 0 0 sg13_lv_nmos w=0.5u l=0.13u

.save i(VIP) i(VSO) v(iref) v(vdd)
.tran 10p 100n

.control
run
* the last 20 ns, 90 ns after the supply is up
meas tran ivdd avg i(VIP) from=80n to=100n
meas tran ipin avg i(VSO) from=80n to=100n
meas tran vpin avg v(iref) from=80n to=100n
meas tran vsupply avg v(vdd) from=80n to=100n
let ioff_ua = 1e6*(ivdd + ipin)
let ioff_vdd_pin_ua = 1e6*ivdd
let ioff_iref_pin_ua = 1e6*ipin
let iref_v = vpin
let to_vdd = vsupply - vpin
let iref_rail_mv = 1e3*vpin
if to_vdd < vpin
  let iref_rail_mv = 1e3*to_vdd
end
echo "ioff_ua = $&ioff_ua"
echo "ioff_vdd_pin_ua = $&ioff_vdd_pin_ua"
echo "ioff_iref_pin_ua = $&ioff_iref_pin_ua"
echo "iref_v = $&iref_v"
echo "iref_rail_mv = $&iref_rail_mv"
.endc
.end
