.subckt vco_core tp tn vctrl vbn vcn sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vss
Xcore tp tn tail vbn vcn vss core
* the bank plates are the core's own nets, so that a bench probes them by one name on the
* schematic and on the extracted layout
Xtuning tp tn vctrl sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vss tuning
.ends vco_core
