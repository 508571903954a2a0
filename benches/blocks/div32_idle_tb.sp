div32 and cml_buffer with the bias lines pulled to 0 and the tank stopped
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
VLOAD vddload 0 {vdd}

* BIAS LINES, PULLED TO 0 THROUGH 1 KOHM
VOFF off 0 0
RB0 off vbnb 1k
RB1 off vbn1 1k
RB2 off vbn2 1k
RB3 off vbnc 1k

* TANK AT REST
VTP sourcep 0 {vdd}
VTN sourcen 0 {vdd}
RTP sourcep tp 100
RTN sourcen tn 100

* BUFFER, DIVIDER AND LOADS
Xbuffer tp tn outp outn vbnb vddbuf 0 cml_buffer
CPINP outp 0 20f
CPINN outn 0 20f
Xdivider outp outn divout vbn1 vbn2 vbnc vdddiv 0 div32
CPIN divout 0 10f
XL1 gate divout 0 0 sg13_lv_nmos w=0.5u l=0.13u
XL2 gate divout vddload vddload sg13_lv_pmos w=1u l=0.13u

* CONVERTER AND TSPC STAGES ON THEIR OWN SUPPLY
* Their inputs sit at VDD, where the CML stages leave them with no tail current
VREST vddrest 0 {vdd}
RB4 off vbnrest 1k
Xconverter vddload vddload restclock1 restidle vbnrest vddrest 0 cml2cmos
Xstage1 restclock1 restclock2 restidle vddrest 0 tspc_div2
Xstage2 restclock2 restclock3 restidle vddrest 0 tspc_div2
Xstage3 restclock3 restlast restidle vddrest 0 tspc_div2

.control
tran 1n 1u 0 10n
let idivider = 1
let ibuffer = 1
meas tran idivider avg vdiv#branch from=0.5u to=1u > /dev/null
meas tran ibuffer avg vbuf#branch from=0.5u to=1u > /dev/null
let irest = 1
meas tran irest avg vrest#branch from=0.5u to=1u > /dev/null
let irest_ua = -irest*1e6
let idivider_ua = -idivider*1e6
let ibuffer_ua = -ibuffer*1e6
let idle = v(xdivider.idle)[length(time)-1]
let clock1 = v(xdivider.clock1)[length(time)-1]
let divout = v(divout)[length(time)-1]
echo "idle_divider_ua = $&idivider_ua"
echo "idle_buffer_ua = $&ibuffer_ua"
echo "idle_converter_tspc_ua = $&irest_ua"
echo "idle_v = $&idle"
echo "clock1_v = $&clock1"
echo "divout_v = $&divout"
.endc
.end
