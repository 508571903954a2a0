.subckt vco_core tp tn vctrl vbn sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vss
Xcore tp tn tail vbn vss core
Xtuning tp tn vctrl sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vss tuning
.ends vco_core
