cml_buffer on the tank's antiphase sinusoid, loaded by its pins and div32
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

* CALIBRATION, 30 FF ON THE SAME SOURCE
RCAL sourcep calibration 100
CCAL calibration 0 30f

* BUFFER AND PIN LOADS
Xbuffer tp tn outp outn vbnb vddbuf 0 cml_buffer
CPINP outp 0 20f
CPINN outn 0 20f

* DIVIDER AND ITS LOAD
Xdivider outp outn divout vbn1 vbn2 vbnc vdddiv 0 div32
CPIN divout 0 10f
XL1 gate divout 0 0 sg13_lv_nmos w=0.5u l=0.13u
XL2 gate divout vddload vddload sg13_lv_pmos w=1u l=0.13u

.control
save sourcep tp tn outp outn calibration xbuffer.tail vbuf#branch
foreach swing 30 45
  foreach mhz 4200 7200
    let amplitude = $swing/100
    let fin = $mhz*1e6
    let period = 1/fin
    let tstop = 10n
    let tmax = period/100
    alter @vtp[sin] = [ $&vdd $&amplitude $&fin 0 0 0 ]
    alter @vtn[sin] = [ $&vdd $&amplitude $&fin 0 0 180 ]
    tran $&tmax $&tstop 0 $&tmax
    let start = tstop - floor(5n/period)*period

    * SWING AND CURRENT
    let vdiff = v(outp) - v(outn)
    let peak = -1
    let ibuffer = 1
    meas tran peak max vdiff from=$&start to=$&tstop > /dev/null
    meas tran ibuffer avg vbuf#branch from=$&start to=$&tstop > /dev/null
    let ibuffer_ma = -ibuffer*1e3

    * DEVICE VOLTAGES
    let vgs_pair = max(abs(v(tp) - v(xbuffer.tail)), abs(v(tn) - v(xbuffer.tail)))
    let vgd_pair = max(abs(v(tp) - v(outn)), abs(v(tn) - v(outp)))
    let vds_pair = max(abs(v(outn) - v(xbuffer.tail)), abs(v(outp) - v(xbuffer.tail)))
    let vds_tail = abs(v(xbuffer.tail))
    let stress = max(max(vgs_pair, vgd_pair), max(vds_pair, vds_tail))
    let stress_v = -1
    meas tran stress_v max stress from=$&start to=$&tstop > /dev/null
    let tail_v = -1
    meas tran tail_v min v(xbuffer.tail) from=$&start to=$&tstop > /dev/null
    echo "swing_{$mhz}_$swing = $&peak"
    echo "ibuffer_ma_{$mhz}_$swing = $&ibuffer_ma"
    echo "stress_v_{$mhz}_$swing = $&stress_v"
    echo "tail_v_{$mhz}_$swing = $&tail_v"

    * INPUT CAPACITANCE FROM THE FUNDAMENTAL
    * The current into tp is read across its 100 Ohm source resistor and its
    * fundamental is taken over whole periods; CCAL checks the method.
    set first = $&start
    set omega = $&fin
    linearize sourcep tp calibration
    let omega = 2*pi*$omega
    let window = time ge $first
    let cosine = cos(omega*time)*window
    let sine = sin(omega*time)*window
    let current = (v(sourcep) - v(tp))/100
    let vc = mean(v(tp)*cosine)
    let vs = mean(v(tp)*sine)
    let ic = mean(current*cosine)
    let is = mean(current*sine)
    let cin = (ic*vs - is*vc)/(vc*vc + vs*vs)/omega
    let cin_ff = cin*1e15
    let calibration_current = (v(sourcep) - v(calibration))/100
    let vc = mean(v(calibration)*cosine)
    let vs = mean(v(calibration)*sine)
    let ic = mean(calibration_current*cosine)
    let is = mean(calibration_current*sine)
    let ccal_ff = (ic*vs - is*vc)/(vc*vc + vs*vs)/omega*1e15

    echo "cin_ff_{$mhz}_$swing = $&cin_ff"
    echo "ccal_ff_{$mhz}_$swing = $&ccal_ff"
    destroy all
  end
end
.endc
.end
