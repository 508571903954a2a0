divider: the buffer and the divide-by-32 on the bias block, fed with the tank's least swing at the range ends
.include ../ip/cml_div2.sp
.include ../ip/cml2cmos.sp
.include ../ip/tspc_div2.sp
.include ../ip/div32.sp
.include start_noise.sp
.options method=gear reltol=1e-4
* the TSPC stages leave nodes with no DC path; 1 TOhm at every node lets the operating point converge
.options rshunt=1e12
.csparam vdd={vdd}

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
* en high from the start and fast low, as after calibration, so that the operating point
* holds the bias settled; code 16, mid-band (the code moves the core leg alone); vctrl
* drives no pin here
.param code=16 vctrl=0.6
.param en0=1 fast0=0
.include fixture.sp

* BIAS AND BANK DRIVER
* the buffer and divider legs carry the reference's spread and their own with the
* corner; sw0 to sw4 drive no bank here, the code being static
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias

* CORE TAIL AS THE BIAS LINES' LOAD
* copies of the core's tail, its cascode and its decoupling (ip/core.sp), under a copy of the
* pair that holds the cascode's drain where the core holds it
XPAIR vdd vdd ctail 0 sg13_lv_nmos w=150u l=0.13u ng=60  ; both halves, gates and drains at the tank's centre tap
XTC ctail vcn_core ccas 0 sg13_lv_nmos w=224u l=0.13u ng=56
XT ccas vbn_core 0 0 sg13_lv_nmos w=224u l=0.52u ng=56
XCDB vbn_core 0 cap_cmim w=18u l=18u
XCDC vcn_core 0 cap_cmim w=18u l=18u

* TANK, THROUGH 100 OHM A SIDE
* the tank's least swing a side about VDD
.param swing_min=0.3
.csparam swing_min={swing_min}
VTP sourcep 0 sin({vdd} {swing_min} 7.2e9 0 0 0)
VTN sourcen 0 sin({vdd} {swing_min} 7.2e9 0 0 180)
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
  alter @vtp[sin] = [ $&vdd $&swing_min $&fin 0 0 0 ]
  alter @vtn[sin] = [ $&vdd $&swing_min $&fin 0 0 180 ]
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
