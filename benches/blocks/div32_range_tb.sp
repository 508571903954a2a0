div32 behind cml_buffer outside the tank's range, at the least swing
.include ../../ip/cml_buffer.sp
.include ../../ip/cml_div2.sp
.include ../../ip/cml2cmos.sp
.include ../../ip/tspc_div2.sp
.include ../../ip/div32.sp
.options method=gear reltol=1e-4
* The TSPC stages leave nodes with no DC path, and the operating point fails at
* ss_cold without a shunt; 1 TOhm to ground at every node is far below any leakage.
.options rshunt=1e12
.csparam vdd={vdd}

* SUPPLIES
VBUF vddbuf 0 {vdd}
VDIV vdddiv 0 {vdd}
VREF vddref 0 {vdd}
VLOAD vddload 0 {vdd}

* BIAS REFERENCES
IR1 vddref vbnb 100u
RR1 vddref vbnb 100k
CR1 vddref vbnb 50f
XD1 vbnb vbnb 0 0 sg13_lv_nmos w=5u l=0.26u
IR2 vddref vbn1 100u
RR2 vddref vbn1 100k
CR2 vddref vbn1 50f
XD2 vbn1 vbn1 0 0 sg13_lv_nmos w=5u l=0.26u
IR3 vddref vbn2 100u
RR3 vddref vbn2 100k
CR3 vddref vbn2 50f
XD3 vbn2 vbn2 0 0 sg13_lv_nmos w=5u l=0.26u
IR4 vddref vbnc 100u
RR4 vddref vbnc 100k
CR4 vddref vbnc 50f
XD4 vbnc vbnc 0 0 sg13_lv_nmos w=5u l=0.26u

* TANK, THROUGH 100 OHM A SIDE
VTP sourcep 0 sin({vdd} 0.3 7.2e9 0 0 0)
VTN sourcen 0 sin({vdd} 0.3 7.2e9 0 0 180)
RTP sourcep tp 100
RTN sourcen tn 100

* BUFFER AND PIN LOADS
Xbuffer tp tn outp outn vbnb vddbuf 0 cml_buffer
CPINP outp 0 20f
CPINN outn 0 20f

* DIVIDER AND ITS LOAD
Xdivider outp outn divout vbn1 vbn2 vbnc vdddiv 0 div32
CPIN divout 0 10f

* The divider latches' own noise, from .noise at their balanced point (benches/blocks/div_noise.sp),
* seeded, for the first 40 ns
.include ../../benches/start_noise.sp
Xlatch1 xdivider.x1.mp xdivider.x1.mn latch_noise_first
Xlatch2 xdivider.x2.mp xdivider.x2.mn latch_noise_second
XL1 gate divout 0 0 sg13_lv_nmos w=0.5u l=0.13u
XL2 gate divout vddload vddload sg13_lv_pmos w=1u l=0.13u

.control
save outp outn divout vbuf#branch vdiv#branch xdivider.x1.mtail xdivider.x2.mtail
let vhalf = vdd/2
foreach swing 30
  foreach mhz 1000 2000 3000 8000 9000 10000
    let amplitude = $swing/100
    let fin = $mhz*1e6
    let tstop = 12*32/fin + 4n
    let tmax = 1/(40*fin)
    alter @vtp[sin] = [ $&vdd $&amplitude $&fin 0 0 0 ]
    alter @vtn[sin] = [ $&vdd $&amplitude $&fin 0 0 180 ]
    tran $&tmax $&tstop 0 $&tmax

    * DIVOUT EDGES 3 TO 11
    let edges = vector(9)*0 - 1
    let k = 0
    while k < 9
      let rise = k + 3
      let edge = -1
      meas tran edge when v(divout)=$&vhalf rise=$&rise > /dev/null
      let edges[k] = edge
      let k = k + 1
    end
    let periods = (edges[1,8] - edges[0,7])*fin
    let ratio_min = vecmin(periods)
    let ratio_max = vecmax(periods)
    let start = edges[0]
    let stop = edges[8]
    let fout_mhz = 8/(stop - start)/1e6

    * SWING AND CURRENTS
    let vdiff = v(outp) - v(outn)
    let peak = -1
    let ibuffer = 1
    let idivider = 1
    meas tran peak max vdiff from=$&start to=$&stop > /dev/null
    meas tran ibuffer avg vbuf#branch from=$&start to=$&stop > /dev/null
    meas tran idivider avg vdiv#branch from=$&start to=$&stop > /dev/null
    let ibuffer_ma = -ibuffer*1e3
    let tail1 = -1
    let tail2 = -1
    meas tran tail1 avg v(xdivider.x1.mtail) from=$&start to=$&stop > /dev/null
    meas tran tail2 avg v(xdivider.x2.mtail) from=$&start to=$&stop > /dev/null
    let idivider_ma = -idivider*1e3
    echo "ratio_min_{$mhz}_$swing = $&ratio_min"
    echo "ratio_max_{$mhz}_$swing = $&ratio_max"
    echo "fout_mhz_{$mhz}_$swing = $&fout_mhz"
    echo "swing_{$mhz}_$swing = $&peak"
    echo "ibuffer_ma_{$mhz}_$swing = $&ibuffer_ma"
    echo "idivider_ma_{$mhz}_$swing = $&idivider_ma"
    echo "tail_v_first_{$mhz}_$swing = $&tail1"
    echo "tail_v_second_{$mhz}_$swing = $&tail2"
    destroy all
  end
end
.endc
.end
