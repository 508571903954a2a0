model noise: noise currents into the held tank, codes 0, 16 and 31
.options reltol=1e-4 noopiter
* noopiter: each analysis finds its operating point afresh, and in the tank deck, which
* holds the same circuit, plain Newton iteration gives up after 100 steps before gmin stepping
* converges in about 70; going straight to gmin stepping halved that deck and left C unchanged
* to nine digits (tt). This deck's noise figures were not compared with and without it.

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param code=0 vctrl=0.6
.param en0=1 fast0=0
.include ../fixture.sp

* CORE, BANK, BIAS AND BUFFER
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
Xload outp outn half1p half1n vbn_div1 vdd 0 cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6
CLP outp 0 20f
CLN outn 0 20f

* TANK HELD
* As in the tank deck, the sources hold the two sides at VDD +- x/2. The noise that they
* take is the Norton current into the tank: HD reads the difference of the two side
* currents (twice the differential current) and HS their sum (the tail's current), both
* as 1 V per A; controlled sources add no noise.
VTP tp 0 dc {vdd} ac 0.5
VTN tn 0 dc {vdd} ac 0.5 180
HD diff 0 VTP 1
HN ndiff 0 VTN 1
BS sum 0 v = i(VTP) + i(VTN)
RD diff 0 1g noisy=0
RN ndiff 0 1g noisy=0
RS sum 0 1g noisy=0

.control
op
let held = v(vdd)
set supply = "$&held"
set swings = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 )
foreach code 0 16 31
  alterparam code = $code
  reset
  * SWING
  * near the carrier, at held points over the cycle
  foreach x $swings
    let high = $supply + $x/2
    let low = $supply - $x/2
    alter VTP dc = $&high
    alter VTN dc = $&low
    noise v(diff,ndiff) VTP lin 3 4.5g 6.5g 1
    setplot noise1
    set rawfile = "noise_c{$code}_x{$x}.raw"
    write $rawfile all
    destroy all
  end

  * TAIL
  * the tail current's noise at low offsets, the tank at rest
  alter VTP dc = $supply
  alter VTN dc = $supply
  noise v(sum) VTP dec 5 10k 100meg 1
  setplot noise1
  set rawfile = "noise_c{$code}_tail.raw"
  write $rawfile all
  destroy all
end
.endc
.end
