.subckt core tp tn tail vbn vcn vss

* PAIR
* the tail's 1.4 to 2.7 mA (code 0 to 31) splits over the pair; 75 um starts the
* weakest tank (ss_hot, code 31, 0.3 V) well within 50 ns (wc bench); 30 fingers of
* 2.5 um keep the gate resistance low and the pair near 0.13 pF of the tank budget
XM1 tp tn tail vss sg13_lv_nmos w=75u l=0.13u ng=30
XM2 tn tp tail vss sg13_lv_nmos w=75u l=0.13u ng=30

* TAIL
* A low-voltage cascode: the bias block holds the tail device's drain (cas) and
* its 1/14 diode's drain at the same 0.2 to 0.26 V, so the 14:1 ratio holds within
* 4% over the 0.35 to 0.95 V that the pair's source sweeps with code and corner.
* Without it the tail ran 13 to 20% above its design (weak inversion and DIBL).
* 14:1 of the 100 uA core leg sets ff_cold just under the 1.5 V stress limit;
* 0.52 um for output resistance and less flicker noise; 4 um fingers as the diode
XMT cas vbn vss vss sg13_lv_nmos w=224u l=0.52u ng=56
* cascode: minimum length, 1/14 of it is the bias block's reference cascode; it needs
* about 0.1 V, so the pair's source keeps working down to 0.35 V
XMC tail vcn cas vss sg13_lv_nmos w=224u l=0.13u ng=56

* DECOUPLING
* the 2f ripple on the tail couples through the gate-drain overlap into vbn and vcn;
* 0.5 pF each holds it off the lines, and the legs charge them within 10 ns of enable
XCDB vbn vss cap_cmim w=18u l=18u
XCDC vcn vss cap_cmim w=18u l=18u
.ends core
