.subckt cml_div2 clkp clkn outp outn vbn vdd vss itail=400u wdata=8u whold=6u wclock=8u swing=0.6

* MASTER, TRACKS WHILE CLKP IS HIGH
* Inverted feedback: the master's data input is the slave's output crossed
XM1 mn outn mtrack vss sg13_lv_nmos w={wdata} l=0.13u ng=2  ; minimum length has the highest fT at any density, despite its higher Vth
XM2 mp outp mtrack vss sg13_lv_nmos w={wdata} l=0.13u ng=2
XM3 mp mn mhold vss sg13_lv_nmos w={whold} l=0.13u ng=2  ; narrower than the track pair, less load on the outputs
XM4 mn mp mhold vss sg13_lv_nmos w={whold} l=0.13u ng=2
XM5 mtrack clkp mtail vss sg13_lv_nmos w={wclock} l=0.13u ng=2  ; switch, in triode when on
XM6 mhold clkn mtail vss sg13_lv_nmos w={wclock} l=0.13u ng=2
XM7 mtail vbn vss vss sg13_lv_nmos w={5u*itail/100u} l=0.26u ng={itail/100u}  ; mirror of the bias diode
* rppd 1 um wide: about 70 Ohm of heads and 257 Ohm/um at typical
XR1 vdd mp vss rppd w=1u l={(swing/itail-70)/257*1u}
XR2 vdd mn vss rppd w=1u l={(swing/itail-70)/257*1u}

* A transient has no device noise, so the balanced latch would never leave its
* operating point; benches inject the master's own noise across mp and mn

* SLAVE, TRACKS WHILE CLKN IS HIGH
XM8 outn mp strack vss sg13_lv_nmos w={wdata} l=0.13u ng=2
XM9 outp mn strack vss sg13_lv_nmos w={wdata} l=0.13u ng=2
XM10 outp outn shold vss sg13_lv_nmos w={whold} l=0.13u ng=2
XM11 outn outp shold vss sg13_lv_nmos w={whold} l=0.13u ng=2
XM12 strack clkn stail vss sg13_lv_nmos w={wclock} l=0.13u ng=2
XM13 shold clkp stail vss sg13_lv_nmos w={wclock} l=0.13u ng=2
XM14 stail vbn vss vss sg13_lv_nmos w={5u*itail/100u} l=0.26u ng={itail/100u}
XR3 vdd outp vss rppd w=1u l={(swing/itail-70)/257*1u}
XR4 vdd outn vss rppd w=1u l={(swing/itail-70)/257*1u}

* WIRE LOADS
XCW1 mp vss cparasitic c=3f
XCW2 mn vss cparasitic c=3f
XCW3 outp vss cparasitic c=3f
XCW4 outn vss cparasitic c=3f
XCW5 mtail vss cparasitic c=1f
XCW6 stail vss cparasitic c=1f
.ends cml_div2
