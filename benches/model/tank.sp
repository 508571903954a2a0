model tank: differential admittance of the biased core with the tank held, and of the coil
.options reltol=1e-4 noopiter
* noopiter: each analysis finds its operating point afresh, and plain Newton iteration gives
* up after 100 steps here before gmin stepping converges in about 70; going straight to gmin
* stepping halves the run and leaves C unchanged to nine digits (tank deck, tt)

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.include ../../ip/coil.sp
.param code=0 vctrl=0.6
.param en0=1 fast0=0
.include ../fixture.sp

* CORE, BANK, BIAS AND BUFFER
* as in the kvco bench, with the divider's first stage on the buffer
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
Xload outp outn half1p half1n vbn_div1 vdd 0 cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6
CLP outp 0 20f
CLN outn 0 20f

* TANK HELD
* The coil's place. The sources hold the two sides at VDD +- x/2, a point that the tank
* passes through in a cycle, with the tail running at the code's current, and put 1 V
* differential across them for .ac.
VTP tp 0 dc {vdd} ac 0.5
VTN tn 0 dc {vdd} ac 0.5 180

* COIL
* alone, its centre tap held, the same drive
Xcoil cp cn cct coil
VCP cp 0 dc 0 ac 0.5
VCN cn 0 dc 0 ac 0.5 180
VCC cct 0 0

* only what the readings need: every .ac plot of every node would fill the memory
.save i(VTP) i(VTN) i(VCP) i(VCN) v(vdd)

.control
* Each point's admittance is printed as "tank code vctrl x" and C, G at 4.5, 5.5 and
* 6.5 GHz; the differential current is half the difference of the side currents.
op
let held = v(vdd)
set supply = "$&held"
set controls = ( 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 )
set swings = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 )

* COIL
ac lin 3 4.5g 6.5g
let omega = 2*pi*real(frequency)
let ycoil = (i(VCN) - i(VCP))/2
let bcoil = imag(ycoil)
let gcoil = real(ycoil)
let f0 = real(frequency[0])
let f1 = real(frequency[1])
let f2 = real(frequency[2])
let b0 = bcoil[0]
let b1 = bcoil[1]
let b2 = bcoil[2]
let g0 = gcoil[0]
let g1 = gcoil[1]
let g2 = gcoil[2]
echo "coil $&f0 $&f1 $&f2 $&b0 $&b1 $&b2 $&g0 $&g1 $&g2"
destroy all

* BANK
* every code at 0.6 V with the tank at rest
alter VCT dc = 0.6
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
          let code = 16*$bit4 + 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
          set code = "$&code"
          ac lin 3 4.5g 6.5g
          let y = (i(VTN) - i(VTP))/2
          let c = imag(y)/(2*pi*real(frequency))
          let g = real(y)
          let c0 = c[0]
          let c1 = c[1]
          let c2 = c[2]
          let g0 = g[0]
          let g1 = g[1]
          let g2 = g[2]
          echo "bank $code 0.6 0 $&c0 $&c1 $&c2 $&g0 $&g1 $&g2"
          destroy all
        end
      end
    end
  end
end

* CAPACITANCE AGAINST CONTROL AND SWING
* codes 0, 16 and 31, the control from 0.2 to 1.0 V, the tank from rest to 1.2 V
* differential; the describing function averages these over the swing
foreach code 0 16 31
  if $code = 0
    set bits = ( 0 0 0 0 0 )
  end
  if $code = 16
    set bits = ( 1 0 0 0 0 )
  end
  if $code = 31
    set bits = ( 1 1 1 1 1 )
  end
  let level = $bits[1]*$supply
  alter VC4 dc = $&level
  let level = $bits[2]*$supply
  alter VC3 dc = $&level
  let level = $bits[3]*$supply
  alter VC2 dc = $&level
  let level = $bits[4]*$supply
  alter VC1 dc = $&level
  let level = $bits[5]*$supply
  alter VC0 dc = $&level
  foreach vc $controls
    alter VCT dc = $vc
    foreach x $swings
      let high = $supply + $x/2
      let low = $supply - $x/2
      alter VTP dc = $&high
      alter VTN dc = $&low
      ac lin 3 4.5g 6.5g
      let y = (i(VTN) - i(VTP))/2
      let c = imag(y)/(2*pi*real(frequency))
      let g = real(y)
      let c0 = c[0]
      let c1 = c[1]
      let c2 = c[2]
      let g0 = g[0]
      let g1 = g[1]
      let g2 = g[2]
      echo "tank $code $vc $x $&c0 $&c1 $&c2 $&g0 $&g1 $&g2"
      destroy all
    end
  end
end
.endc
.end
