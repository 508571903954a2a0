.subckt tspc_div2 clk out idle vdd vss

* INPUT STAGE, TRANSPARENT WHILE CLK IS LOW
* The data input is the stage's own output, so each rising clock edge toggles it
XM1 upper out vdd vdd sg13_lv_pmos w=1u l=0.13u  ; two PMOS in series against one 0.5 um NMOS
XM2 first clk upper vdd sg13_lv_pmos w=1u l=0.13u
XM3 first out vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRECHARGE STAGE
XM4 second clk vdd vdd sg13_lv_pmos w=1u l=0.13u  ; precharge within half of a 1.8 GHz clock at ss_hot
XM5 second first lower vss sg13_lv_nmos w=1u l=0.13u
XM6 lower clk vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT STAGE
XM7 out second vdd vdd sg13_lv_pmos w=1u l=0.13u  ; drives the next stage's four clock gates and its own input
XM8 out clk bottom vss sg13_lv_nmos w=1u l=0.13u
XM9 bottom second vss vss sg13_lv_nmos w=1u l=0.13u

* IDLE HOLD
* out floats while clk is low; with the bias off it is pulled low so that no
* gate below it sits mid-rail
XM10 out idle vss vss sg13_lv_nmos w=0.3u l=0.13u  ; holds against leakage only

* WIRE LOADS
XCW1 first vss cparasitic c=1f
XCW2 second vss cparasitic c=1f
XCW3 out vss cparasitic c=2f
.ends tspc_div2
