divider: the buffer and the divide-by-32 at their design currents, fed with the tank's least swing at the range ends
.include ../ip/cml_div2.sp
.include ../ip/cml2cmos.sp
.include ../ip/tspc_div2.sp
.include ../ip/div32.sp
.include start_noise.sp
.options method=gear reltol=1e-4
* the TSPC stages leave nodes with no DC path; 1 TOhm at every node lets the operating point converge
.options rshunt=1e12
.csparam vdd={vdd}

* SUPPLY AND BIAS REFERENCES
* 100 uA into each block's diode, the bias block's leg current, from a source with 100 kOhm
* and 50 fF across it: the legs' own spread with the corner is left out, so that the stages
* run at their design current
VDD vdd 0 {vdd}
IR1 vdd vbn_buf 100u
RR1 vdd vbn_buf 100k
CR1 vdd vbn_buf 50f
XD1 vbn_buf vbn_buf 0 0 sg13_lv_nmos w=5u l=0.26u
IR2 vdd vbn_div1 100u
RR2 vdd vbn_div1 100k
CR2 vdd vbn_div1 50f
XD2 vbn_div1 vbn_div1 0 0 sg13_lv_nmos w=5u l=0.26u
IR3 vdd vbn_div2 100u
RR3 vdd vbn_div2 100k
CR3 vdd vbn_div2 50f
XD3 vbn_div2 vbn_div2 0 0 sg13_lv_nmos w=5u l=0.26u
IR4 vdd vbn_c2c 100u
RR4 vdd vbn_c2c 100k
CR4 vdd vbn_c2c 50f
XD4 vbn_c2c vbn_c2c 0 0 sg13_lv_nmos w=5u l=0.26u

* TANK, THROUGH 100 OHM A SIDE
* the tank's least swing, 0.30 V a side about VDD
VTP sourcep 0 sin({vdd} 0.3 7.2e9 0 0 0)
VTN sourcen 0 sin({vdd} 0.3 7.2e9 0 0 180)
RTP sourcep tp 100
RTN sourcen tn 100

* BUFFER, DIVIDER AND THEIR LOADS
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
CLP outp 0 20f
CLN outn 0 20f
Xdiv outp outn divout vbn_div1 vbn_div2 vbn_c2c vdd 0 div32
CLD divout 0 10f
XLP dl divout vdd vdd sg13_lv_pmos w=1u l=0.13u
XLN dl divout 0 0 sg13_lv_nmos w=0.5u l=0.13u

* START
* the masters of the CML stages leave their balanced point on their own noise, as in the IP
* (start_noise.sp); a stage short of gain then rings at its own rate instead of dividing
Xlatch1 xdiv.x1.mp xdiv.x1.mn latch_noise_first
Xlatch2 xdiv.x2.mp xdiv.x2.mn latch_noise_second

* RUNS
* 4.2 and 7.2 GHz, the divider's range; each run is 12 divided periods after 4 ns and
* the ratio is read from divout's edges 3 to 11 against the source's period
.control
save divout
let vhalf = vdd/2
foreach mhz 4200 7200
  let fin = $mhz*1e6
  let tstop = 12*32/fin + 4n
  let tmax = 1/(40*fin)
  alter @vtp[sin] = [ $&vdd 0.3 $&fin 0 0 0 ]
  alter @vtn[sin] = [ $&vdd 0.3 $&fin 0 0 180 ]
  tran $&tmax $&tstop 0 $&tmax
  let edges = vector(9)*0 - 1
  let k = 0
  while k < 9
    let rise = k + 3
    let edge = -1
    meas tran edge when v(divout)=$&vhalf rise=$&rise
    let edges[k] = edge
    let k = k + 1
  end
  let periods = (edges[1,8] - edges[0,7])*fin
  let ratio_min = vecmin(periods)
  let ratio_max = vecmax(periods)
  echo "div_ratio_min_$mhz = $&ratio_min"
  echo "div_ratio_max_$mhz = $&ratio_max"
end

* WORST RATIO
* each run's ratios stay in its own plot, tran1 at 4.2 GHz and tran2 at 7.2 GHz
let ratios = vector(4)
let ratios[0] = tran1.ratio_min
let ratios[1] = tran1.ratio_max
let ratios[2] = tran2.ratio_min
let ratios[3] = tran2.ratio_max
let error = vecmax(abs(ratios - 32))
echo "div_ratio_error = $&error"
.endc
.end
