bank: differential capacitance of the core at every code, tail off, 0.6 V control
.param code=0 vctrl=0.6
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

* SUPPLY AND CONTROL
VDD vdd 0 {vdd}
VCT vcx 0 {vctrl}
RCT vcx vctrl 1k
CCT vctrl 0 10p

* TAIL OFF
RBN vbn 0 1k
RCN vcn 0 1k

* ENABLE AND BANK CODE
* the bank driver sets sw and swb as in the product, from static bits through 500 Ohm
VEN enx 0 {vdd}
REN enx en 200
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
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv

* CORE PORT
* 100 squares of rppd, about 26 kOhm, hold each side at VDD as the coil's centre tap does;
* the 1 V test signal is applied across the tank through 50 Ohm
XRP vdd tp 0 rppd w=0.5u l=50u
XRN vdd tn 0 rppd w=0.5u l=50u
VAC pa tn dc 0 ac 1
RS pa tp 50
Xdut tp tn vctrl vbn vcn sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core

* CALIBRATION PORT
* one kit MIM near the middle of the core's range, about 0.49 pF
XRPC vdd cp 0 rppd w=0.5u l=50u
XRNC vdd cn 0 rppd w=0.5u l=50u
VACC pc cn dc 0 ac 1
RSC pc cp 50
XCAL cp cn cap_cmim w=18u l=18u

* OPEN PORT
* the port's own resistors and source, subtracted from both readings
XRPO vdd op 0 rppd w=0.5u l=50u
XRNO vdd on 0 rppd w=0.5u l=50u
VACO po on dc 0 ac 1
RSO po op 50

.control
* CODES
* each code set at the bank driver's inputs, then one .ac point at 5.5 GHz from an operating
* point found afresh; the circuit is read once for all 32 codes (a reset at each code gave
* the same figures, six times slower)
op
let held = v(vdd)
set supply = "$&held"
setplot const
let cap_ff = vector(32)
foreach bit4 0 1
  let level = $bit4*$supply
  alter VC4 dc = $&level
  foreach bit3 0 1
    let level = $bit3*$supply
    alter VC3 dc = $&level
    foreach bit2 0 1
      let level = $bit2*$supply
      alter VC2 dc = $&level
      foreach bit1 0 1
        let level = $bit1*$supply
        alter VC1 dc = $&level
        foreach bit0 0 1
          let level = $bit0*$supply
          alter VC0 dc = $&level
          let k = 16*$bit4 + 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
          set k = "$&k"
          ac lin 1 5.5g 5.5g
          let omega = 2*pi*real(frequency)
          let copen = imag(-i(VACO)/(v(po)-v(on)))/omega
          let ccore = imag(-i(VAC)/(v(tp)-v(tn)))/omega - copen
          let ccal = imag(-i(VACC)/(v(cp)-v(cn)))/omega - copen
          set reading = "$&ccore"
          set calibration = "$&ccal"
          setplot const
          let cap_ff[$k] = 1e15*$reading
        end
      end
    end
  end
end

* STEPS
* in units of the average step, the bank's bit-0 weight
let steps = cap_ff[1,31] - cap_ff[0,30]
let lsb = (cap_ff[31] - cap_ff[0])/31
let errors = abs(steps/lsb - 1)
let bank_error_lsb = vecmax(errors)
let bank_step_min_ff = vecmin(steps)
let bank_step_15_16_lsb = steps[15]/lsb
let bank_c0_ff = cap_ff[0]
let bank_c31_ff = cap_ff[31]
let bank_lsb_ff = lsb
echo "bank_error_lsb = $&bank_error_lsb"
echo "bank_step_min_ff = $&bank_step_min_ff"
echo "bank_step_15_16_lsb = $&bank_step_15_16_lsb"
echo "bank_lsb_ff = $&bank_lsb_ff"
echo "bank_c0_ff = $&bank_c0_ff"
echo "bank_c31_ff = $&bank_c31_ff"

* CALIBRATION
* the same reading of a MIM, against the value that the kit's model gives it
let bank_calibration_ff = 1e15*$calibration
let bank_calibration_model_ff = 1e15*@c.xcal.c1[capacitance]
let bank_calibration_error_pct = 100*(bank_calibration_ff/bank_calibration_model_ff - 1)
echo "bank_calibration_ff = $&bank_calibration_ff"
echo "bank_calibration_model_ff = $&bank_calibration_model_ff"
echo "bank_calibration_error_pct = $&bank_calibration_error_pct"
.endc
.end
