.subckt cml2cmos inp inn out idle vbn vdd vss

* INPUT PAIR AND MIRROR
XM1 mirror inp common vss sg13_lv_nmos w=2u l=0.13u ng=2  ; 0.6 V input swing steers the whole tail
XM2 swing inn common vss sg13_lv_nmos w=2u l=0.13u ng=2
XM3 mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  ; Vsg near 0.6 V at 200 uA keeps M1 saturated
XM4 swing mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM5 common vbn vss vss sg13_lv_nmos w=10u l=0.26u ng=2  ; 2 x the bias diode, 200 uA

* OUTPUT INVERTER
XM6 out swing vss vss sg13_lv_nmos w=1u l=0.13u  ; the low level of swing is the pair's source, near 0.35 V
XM7 out swing vdd vdd sg13_lv_pmos w=2u l=0.13u

* IDLE DETECT
* A mirror of the bias line against a 4 um long PMOS: idle is low while the
* line carries its 20 uA/um and rises to VDD once the bias block pulls it to 0
XM8 idle vbn vss vss sg13_lv_nmos w=1u l=0.26u
XM9 idle vss vdd vdd sg13_lv_pmos w=0.15u l=4u
XM10 ready idle vss vss sg13_lv_nmos w=0.3u l=0.13u
XM11 ready idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* IDLE HOLD
* With the bias off the divider's outputs rise to VDD and both input devices
* conduct, so swing is pulled high, never low: held low, it would draw current
* through M3, M1 and M2. The output, and every divider clock below it, stops low.
XM12 swing ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* WIRE LOADS
XCW1 swing vss cparasitic c=2f
XCW2 out vss cparasitic c=2f
.ends cml2cmos
