tank noise current density at the balanced operating point, for the start-up excitation
.include ../../ip/coil.sp
.include ../../ip/core.sp
.include ../../ip/tuning.sp
.include ../../ip/vco_core.sp

* SUPPLY, CONTROL AND BIAS AT CODE 16
VDD vdd 0 {vdd}
VCT vctrl 0 0.6
VS sw4 0 {vdd}
VSB swb4 0 0
VZ z 0 0
VZB zb 0 {vdd}
IB vdd vbn 155u
XC vbn vcn nd 0 sg13_lv_nmos w=16u l=0.13u ng=4
XD nd vbn 0 0 sg13_lv_nmos w=16u l=0.52u ng=4
IC vdd vcn 50u
XDC vcn vcn rc 0 sg13_lv_nmos w=8u l=0.13u ng=2
XRC rc 0 0 rppd w=1u l=20u

Xcoil tp tn vdd coil
Xdut tp tn vctrl vbn vcn z z z z sw4 zb zb zb zb swb4 0 vco_core
INZ tp tn dc 0 ac 1

.control
noise v(tp,tn) INZ lin 3 5e9 6e9
setplot noise1
let ipa = inoise_spectrum[1]*1e12
echo "in_pa_rthz = $&ipa"
.endc
.end
