.subckt core tp tn tail vbn vss

* PAIR
* gm/Id near 10 at 2.25 mA a side gives about 20 mS, loop gain >= 3 on the
* 345 Ohm worst tank (ss_hot, code 31); 30 fingers of 2.5 um keep the gate
* resistance low and the pair near 0.13 pF of the tank budget
XM1 tp tn tail vss sg13_lv_nmos w=75u l=0.13u ng=30
XM2 tn tp tail vss sg13_lv_nmos w=75u l=0.13u ng=30

* TAIL
* 12 x the bias block's core diode (8 um, 0.26 um), 1.2 to 2.33 mA with the code,
* 0.35 to 0.39 V a side at typical and at most 0.44 V at ff_cold, which keeps the
* varactor under 1.5 V at 0.3 V of control;
* 0.26 um length for output resistance and less flicker noise than minimum length
XMT tail vbn vss vss sg13_lv_nmos w=96u l=0.26u ng=24
.ends core
