noise current across the first divider latch at its balanced operating point, for the benches' excitation
.include ../../ip/cml_div2.sp
.options rshunt=1e12
VDD vdd 0 {vdd}
VCK ck 0 {vdd-0.3}
IB vdd vbn 100u
XD vbn vbn 0 0 sg13_lv_nmos w=5u l=0.26u
Xlatch ck ck outp outn vbn vdd 0 cml_div2 itail={itail} wdata={wdata} whold={whold} wclock={wclock} swing=0.6
INZ xlatch.mp xlatch.mn dc 0 ac 1
.control
noise v(xlatch.mp,xlatch.mn) INZ lin 3 1e9 3e9
setplot noise1
let ipa = inoise_spectrum[1]*1e12
echo "in_pa_rthz = $&ipa"
.endc
.end
