.subckt bank_drv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd vss
* sw follows the code and swb is its complement; power-down forces every switch on,
* so that the bank's bias dividers draw nothing

* ENABLE
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* COMPLEMENT
* swb = NOR(code, enb); swb also feeds the bank's bias dividers, from 10 uA
* (bit 0) to 77 uA (bit 4) when off, so bit 4's gate is wider
XPA0 na0 enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XPB0 swb0 code0 na0 vdd sg13_lv_pmos w=4u l=0.13u
XNA0 swb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u
XNB0 swb0 enb vss vss sg13_lv_nmos w=1u l=0.13u
XPA1 na1 enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XPB1 swb1 code1 na1 vdd sg13_lv_pmos w=4u l=0.13u
XNA1 swb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u
XNB1 swb1 enb vss vss sg13_lv_nmos w=1u l=0.13u
XPA2 na2 enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XPB2 swb2 code2 na2 vdd sg13_lv_pmos w=4u l=0.13u
XNA2 swb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u
XNB2 swb2 enb vss vss sg13_lv_nmos w=1u l=0.13u
XPA3 na3 enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XPB3 swb3 code3 na3 vdd sg13_lv_pmos w=4u l=0.13u
XNA3 swb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u
XNB3 swb3 enb vss vss sg13_lv_nmos w=1u l=0.13u
XPA4 na4 enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XPB4 swb4 code4 na4 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNA4 swb4 code4 vss vss sg13_lv_nmos w=1u l=0.13u
XNB4 swb4 enb vss vss sg13_lv_nmos w=1u l=0.13u

* SWITCH GATES
* the bit-4 switch is 96 um wide, about 0.2 pF of gate; the code moves rarely,
* so 1 ns edges are enough and the drivers stay small
XP5 sw0 swb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XN5 sw0 swb0 vss vss sg13_lv_nmos w=1u l=0.13u
XP6 sw1 swb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XN6 sw1 swb1 vss vss sg13_lv_nmos w=1u l=0.13u
XP7 sw2 swb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XN7 sw2 swb2 vss vss sg13_lv_nmos w=1u l=0.13u
XP8 sw3 swb3 vdd vdd sg13_lv_pmos w=4u l=0.13u
XN8 sw3 swb3 vss vss sg13_lv_nmos w=2u l=0.13u
XP9 sw4 swb4 vdd vdd sg13_lv_pmos w=4u l=0.13u
XN9 sw4 swb4 vss vss sg13_lv_nmos w=2u l=0.13u

* WIRE LOADS
XCW0 sw4 vss cparasitic c=10f
XCW1 swb4 vss cparasitic c=10f
.ends bank_drv
