.subckt div32 inp inn divout vbn1 vbn2 vbnc vdd vss

* CML STAGES
X1 inp inn half1p half1n vbn1 vdd vss cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6  ; 50 uA/um in the track pair for speed at 7.2 GHz
X2 half1p half1n half2p half2n vbn2 vdd vss cml_div2 itail=200u wdata=8u whold=6u wclock=4u swing=0.6  ; half the rate: 25 uA/um in the track pair for gain, light clock load on X1

* CONVERTER
X3 half2p half2n clock1 idle vbnc vdd vss cml2cmos

* TSPC STAGES
X4 clock1 clock2 idle vdd vss tspc_div2
X5 clock2 clock3 idle vdd vss tspc_div2
X6 clock3 last idle vdd vss tspc_div2

* OUTPUT DRIVER
XM1 drive last vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2 drive last vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3 divout drive vss vss sg13_lv_nmos w=1u l=0.13u  ; 10 fF pin and one gate
XM4 divout drive vdd vdd sg13_lv_pmos w=2u l=0.13u

* WIRE LOADS
XCW1 drive vss cparasitic c=1f
XCW2 divout vss cparasitic c=3f
.ends div32
