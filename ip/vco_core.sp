.subckt vco_core tp tn vctrl vbn sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vss
Xcore tp tn tail vbn vss core
Xtuning tp tn vctrl sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vss tuning

* WIRE LOADS
* tank rails across the pair, varactors and bank, about 20 fF a side before layout
XCWP tp vss cparasitic c=20f
XCWN tn vss cparasitic c=20f
XCWV vctrl vss cparasitic c=10f
.ends vco_core
