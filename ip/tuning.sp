.subckt tuning tp tn vctrl sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vss

* VARACTORS
* S/D on vctrl, gate on the tank, bulk at vss; short slices (halo, higher Vth) put
* the C-V near 0.6 V at ss and keep some tuning below 0.6 V at ff_hot; the long
* slice spreads the C-V upwards so the steepest KVCO step stays low
XVP1 vctrl tp vctrl vss sg13_lv_nmos w=60u l=0.13u ng=24
XVN1 vctrl tn vctrl vss sg13_lv_nmos w=60u l=0.13u ng=24
XVP2 vctrl tp vctrl vss sg13_lv_nmos w=10u l=0.26u ng=4
XVN2 vctrl tn vctrl vss sg13_lv_nmos w=10u l=0.26u ng=4

* FIXED CAPACITANCE
* makes up the top of the tank budget, about 6.3 GHz at code 0 and 0.9 V
XCF tp tn cap_cmim w=11.4u l=11.4u

* BANK
* unit 3.8 um square, about 22 fF a side, 10 fF differential with the switch on;
* 2^k units a side per bit, each its own instance so that mismatch draws apart
* bit 0
XCP0_0 tp bp0 cap_cmim w=3.8u l=3.8u
XCN0_0 tn bn0 cap_cmim w=3.8u l=3.8u
* switch about 70 Ohm per unit pair keeps the bank's Q near 40, width 2^k x 6 um;
* rppd holds the off plates near VDD/2 from a divider on swb, 0 V when on. The plate
* resistors and dividers shrink with the bit so that every bit settles with about
* 8 ns after en or a code change; the off dividers draw about 160 uA at code 0, and
* bit 4's 10k plate resistors cost about 2% of the tank's Q
XS0 bp0 sw0 bn0 vss sg13_lv_nmos w=6u l=0.13u ng=2
XRP0 bp0 mid0 vss rppd w=0.5u l=76u
XRN0 bn0 mid0 vss rppd w=0.5u l=76u
XRA0 swb0 mid0 vss rppd w=0.5u l=119u
XRB0 mid0 vss vss rppd w=0.5u l=119u

* bit 1
XCP1_0 tp bp1 cap_cmim w=3.8u l=3.8u
XCP1_1 tp bp1 cap_cmim w=3.8u l=3.8u
XCN1_0 tn bn1 cap_cmim w=3.8u l=3.8u
XCN1_1 tn bn1 cap_cmim w=3.8u l=3.8u
XS1 bp1 sw1 bn1 vss sg13_lv_nmos w=12u l=0.13u ng=4
XRP1 bp1 mid1 vss rppd w=0.5u l=76u
XRN1 bn1 mid1 vss rppd w=0.5u l=76u
XRA1 swb1 mid1 vss rppd w=0.5u l=60u
XRB1 mid1 vss vss rppd w=0.5u l=60u

* bit 2
XCP2_0 tp bp2 cap_cmim w=3.8u l=3.8u
XCP2_1 tp bp2 cap_cmim w=3.8u l=3.8u
XCP2_2 tp bp2 cap_cmim w=3.8u l=3.8u
XCP2_3 tp bp2 cap_cmim w=3.8u l=3.8u
XCN2_0 tn bn2 cap_cmim w=3.8u l=3.8u
XCN2_1 tn bn2 cap_cmim w=3.8u l=3.8u
XCN2_2 tn bn2 cap_cmim w=3.8u l=3.8u
XCN2_3 tn bn2 cap_cmim w=3.8u l=3.8u
XS2 bp2 sw2 bn2 vss sg13_lv_nmos w=24u l=0.13u ng=8
XRP2 bp2 mid2 vss rppd w=0.5u l=76u
XRN2 bn2 mid2 vss rppd w=0.5u l=76u
XRA2 swb2 mid2 vss rppd w=0.5u l=60u
XRB2 mid2 vss vss rppd w=0.5u l=60u

* bit 3
XCP3_0 tp bp3 cap_cmim w=3.8u l=3.8u
XCP3_1 tp bp3 cap_cmim w=3.8u l=3.8u
XCP3_2 tp bp3 cap_cmim w=3.8u l=3.8u
XCP3_3 tp bp3 cap_cmim w=3.8u l=3.8u
XCP3_4 tp bp3 cap_cmim w=3.8u l=3.8u
XCP3_5 tp bp3 cap_cmim w=3.8u l=3.8u
XCP3_6 tp bp3 cap_cmim w=3.8u l=3.8u
XCP3_7 tp bp3 cap_cmim w=3.8u l=3.8u
XCN3_0 tn bn3 cap_cmim w=3.8u l=3.8u
XCN3_1 tn bn3 cap_cmim w=3.8u l=3.8u
XCN3_2 tn bn3 cap_cmim w=3.8u l=3.8u
XCN3_3 tn bn3 cap_cmim w=3.8u l=3.8u
XCN3_4 tn bn3 cap_cmim w=3.8u l=3.8u
XCN3_5 tn bn3 cap_cmim w=3.8u l=3.8u
XCN3_6 tn bn3 cap_cmim w=3.8u l=3.8u
XCN3_7 tn bn3 cap_cmim w=3.8u l=3.8u
XS3 bp3 sw3 bn3 vss sg13_lv_nmos w=48u l=0.13u ng=16
XRP3 bp3 mid3 vss rppd w=0.5u l=38u
XRN3 bn3 mid3 vss rppd w=0.5u l=38u
XRA3 swb3 mid3 vss rppd w=0.5u l=30u
XRB3 mid3 vss vss rppd w=0.5u l=30u

* bit 4
XCP4_0 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_1 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_2 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_3 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_4 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_5 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_6 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_7 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_8 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_9 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_10 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_11 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_12 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_13 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_14 tp bp4 cap_cmim w=3.8u l=3.8u
XCP4_15 tp bp4 cap_cmim w=3.8u l=3.8u
XCN4_0 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_1 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_2 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_3 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_4 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_5 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_6 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_7 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_8 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_9 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_10 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_11 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_12 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_13 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_14 tn bn4 cap_cmim w=3.8u l=3.8u
XCN4_15 tn bn4 cap_cmim w=3.8u l=3.8u
XS4 bp4 sw4 bn4 vss sg13_lv_nmos w=96u l=0.13u ng=32
XRP4 bp4 mid4 vss rppd w=0.5u l=19u
XRN4 bn4 mid4 vss rppd w=0.5u l=19u
XRA4 swb4 mid4 vss rppd w=1u l=30u
XRB4 mid4 vss vss rppd w=1u l=30u

.ends tuning
