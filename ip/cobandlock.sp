.subckt cobandlock vdd vss en fast iref vctrl code0 code1 code2 code3 code4 outp outn divout
Xcoil tp tn vdd coil
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vss vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd vss bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd vss bias
Xbuf tp tn outp outn vbn_buf vdd vss cml_buffer
Xdiv outp outn divout vbn_div1 vbn_div2 vbn_c2c vdd vss div32

* WIRE LOADS
* tank to buffer, buffer to pins and divider
XCW1 outp vss cparasitic c=10f
XCW2 outn vss cparasitic c=10f
XCW3 divout vss cparasitic c=5f
.ends cobandlock
