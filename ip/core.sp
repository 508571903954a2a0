* Cross-coupled NMOS pair with one plain NMOS tail; the tank's centre tap is VDD.
.subckt core tp tn tail vbn vss

* PAIR
* gm/Id near 10 at 2.25 mA a side gives about 20 mS, loop gain >= 3 on the
* 345 Ohm worst tank (ss_hot, code 31); 30 fingers of 2.5 um keep the gate
* resistance low and the pair near 0.13 pF of the tank budget
XM1 tp tn tail vss sg13_lv_nmos w=75u l=0.13u ng=30
XM2 tn tp tail vss sg13_lv_nmos w=75u l=0.13u ng=30

* TAIL
* 40 x the bias block's core diode (2.5 um, 0.26 um), 2.0 to 4.5 mA with the code;
* 0.26 um length for output resistance and less flicker noise than minimum length
XMT tail vbn vss vss sg13_lv_nmos w=112u l=0.26u ng=28

* WIRE LOADS
XCW1 tail vss cparasitic c=10f
.ends core
