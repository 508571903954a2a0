.subckt cml_buffer inp inn outp outn vbn vdd vss

* INPUT PAIR
* Gates sit at VDD with 0.30 to 0.45 V a side, so the pair switches fully and
* runs in triode at the peaks; 8 um loads the tank with about 15 fF a side
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4

* TAIL
* 18 x the bias diode, 1.8 mA at typical and 2.0 mA at the fast corners, where
* its drain sits well above the diode's; the drain follows the higher gate
XM3 tail vbn vss vss sg13_lv_nmos w=90u l=0.26u ng=18

* LOADS
* 340 Ohm: 0.6 V differential peak when fully switched; the high level at VDD
* drives the divider's clock switches into triode
XR1 vdd outp vss rppd w=1u l=1.05u
XR2 vdd outn vss rppd w=1u l=1.05u

* WIRE LOADS
XCW1 outp vss cparasitic c=4f
XCW2 outn vss cparasitic c=4f
XCW3 tail vss cparasitic c=2f
.ends cml_buffer
