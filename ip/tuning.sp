* BANK CELLS
* One weight of the bank: a MIM on each side and a slice of switch between the
* bottom plates. Every bit is 2^b cells, so its switch junctions scale with it. The
* first cell of each bit (bank_head<b>) carries the bit's plate bias resistors; every
* other cell (bank_unit<b>) carries a shorted rppd of the same plate area, so that
* every cell loads its plates alike.
* MIM SIZES BY BIT
* The drawn plate tracks that join a bit's cells to its head add capacitance to the
* off plates that does not scale with the bit, and tracks of adjacent bits couple, so
* with one 4.4 um MIM everywhere the extracted bits weighed 1.06, 1.00, 0.96, 0.98 and
* 1.00 of the average step a cell (typical) and the 15-to-16 step was 1.32 steps. Each
* bit's MIM is trimmed against that: 4.31, 4.43, 4.48, 4.43 and 4.40 um for bits 0 to
* 4 (largest step error 0.058 to 0.084 of a step over the five corners and ten
* mismatch samples each, bank bench on the extracted core, CI run at bf26fd3).
* 4.4 um is 29.7 fF a side (typical), about 12 fF differential step with the switch on;
* the switch is about 70 Ohm on, the bank's Q near 40.
.subckt bank_head0 tp tn bp bn sw mid vss
XCP tp bp cap_cmim w=4.31u l=4.31u  ; bit 0's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.31u l=4.31u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XRP bp mid vss rppd w=0.5u l=38.2u  ; 20 kOhm to the divider, about 1% of the Q a bit at code 0
XRN bn mid vss rppd w=0.5u l=38.2u
.ends bank_head0

.subckt bank_head1 tp tn bp bn sw mid vss
XCP tp bp cap_cmim w=4.43u l=4.43u  ; bit 1's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.43u l=4.43u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XRP bp mid vss rppd w=0.5u l=38.2u  ; 20 kOhm to the divider, about 1% of the Q a bit at code 0
XRN bn mid vss rppd w=0.5u l=38.2u
.ends bank_head1

.subckt bank_unit1 tp tn bp bn sw vss
XCP tp bp cap_cmim w=4.43u l=4.43u  ; bit 1's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.43u l=4.43u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XDP bp bp vss rppd w=0.5u l=18.5u  ; shorted: the plate end of a bias resistor, 1.9 fF
XDN bn bn vss rppd w=0.5u l=18.5u
.ends bank_unit1

.subckt bank_head2 tp tn bp bn sw mid vss
XCP tp bp cap_cmim w=4.48u l=4.48u  ; bit 2's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.48u l=4.48u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XRP bp mid vss rppd w=0.5u l=38.2u  ; 20 kOhm to the divider, about 1% of the Q a bit at code 0
XRN bn mid vss rppd w=0.5u l=38.2u
.ends bank_head2

.subckt bank_unit2 tp tn bp bn sw vss
XCP tp bp cap_cmim w=4.48u l=4.48u  ; bit 2's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.48u l=4.48u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XDP bp bp vss rppd w=0.5u l=18.5u  ; shorted: the plate end of a bias resistor, 1.9 fF
XDN bn bn vss rppd w=0.5u l=18.5u
.ends bank_unit2

.subckt bank_head3 tp tn bp bn sw mid vss
XCP tp bp cap_cmim w=4.43u l=4.43u  ; bit 3's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.43u l=4.43u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XRP bp mid vss rppd w=0.5u l=38.2u  ; 20 kOhm to the divider, about 1% of the Q a bit at code 0
XRN bn mid vss rppd w=0.5u l=38.2u
.ends bank_head3

.subckt bank_unit3 tp tn bp bn sw vss
XCP tp bp cap_cmim w=4.43u l=4.43u  ; bit 3's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.43u l=4.43u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XDP bp bp vss rppd w=0.5u l=18.5u  ; shorted: the plate end of a bias resistor, 1.9 fF
XDN bn bn vss rppd w=0.5u l=18.5u
.ends bank_unit3

.subckt bank_head4 tp tn bp bn sw mid vss
XCP tp bp cap_cmim w=4.40u l=4.40u  ; bit 4's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.40u l=4.40u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XRP bp mid vss rppd w=0.5u l=38.2u  ; 20 kOhm to the divider, about 1% of the Q a bit at code 0
XRN bn mid vss rppd w=0.5u l=38.2u
.ends bank_head4

.subckt bank_unit4 tp tn bp bn sw vss
XCP tp bp cap_cmim w=4.40u l=4.40u  ; bit 4's trim (MIM SIZES BY BIT)
XCN tn bn cap_cmim w=4.40u l=4.40u
XS bp sw bn vss sg13_lv_nmos w=6u l=0.13u ng=2
XDP bp bp vss rppd w=0.5u l=18.5u  ; shorted: the plate end of a bias resistor, 1.9 fF
XDN bn bn vss rppd w=0.5u l=18.5u
.ends bank_unit4

.subckt tuning tp tn vctrl sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4
+ vss

* VARACTORS
* Inversion-mode NMOS: S/D on vctrl, gate on the tank, bulk at vss. The C-V sits at VDD
* less a threshold, its midpoint near 0.48 V (ss_cold), 0.63 V (tt) and 0.75 V (ff_hot)
* at 0.13 um and 0.10 to 0.15 V higher at longer gates, so the shortest gate keeps the
* most tuning between 0.35 and 0.85 V (the band check's first levels) at ff_hot, where the
* splits are least. 156 um puts the steepest 0.05 V step of KVCO at code 0 at 373 MHz/V (ff_hot),
* under 400, for a worst split of 3.86 counts (bands 30 and 31, ff_hot); 52 fingers of 3 um
XVP1 vctrl tp vctrl vss sg13_lv_nmos w=156u l=0.13u ng=52
XVN1 vctrl tn vctrl vss sg13_lv_nmos w=156u l=0.13u ng=52
* FIXED CAPACITANCE
* trims the top of the range: code 0 at 0.9 V 6.14 GHz at ff_hot, against 6.05; the
* varactor's fixed part (the bottom of its C-V is 0.6 of the top) took the rest of its share
XCF tp tn cap_cmim w=2.0u l=2.0u

* BANK
* 2^b cells a bit, each its own instance so that mismatch draws apart
X0_0 tp tn bp0 bn0 sw0 mid0 vss bank_head0
X1_0 tp tn bp1 bn1 sw1 mid1 vss bank_head1
X1_1 tp tn bp1 bn1 sw1 vss bank_unit1
X2_0 tp tn bp2 bn2 sw2 mid2 vss bank_head2
X2_1 tp tn bp2 bn2 sw2 vss bank_unit2
X2_2 tp tn bp2 bn2 sw2 vss bank_unit2
X2_3 tp tn bp2 bn2 sw2 vss bank_unit2
X3_0 tp tn bp3 bn3 sw3 mid3 vss bank_head3
X3_1 tp tn bp3 bn3 sw3 vss bank_unit3
X3_2 tp tn bp3 bn3 sw3 vss bank_unit3
X3_3 tp tn bp3 bn3 sw3 vss bank_unit3
X3_4 tp tn bp3 bn3 sw3 vss bank_unit3
X3_5 tp tn bp3 bn3 sw3 vss bank_unit3
X3_6 tp tn bp3 bn3 sw3 vss bank_unit3
X3_7 tp tn bp3 bn3 sw3 vss bank_unit3
X4_0 tp tn bp4 bn4 sw4 mid4 vss bank_head4
X4_1 tp tn bp4 bn4 sw4 vss bank_unit4
X4_2 tp tn bp4 bn4 sw4 vss bank_unit4
X4_3 tp tn bp4 bn4 sw4 vss bank_unit4
X4_4 tp tn bp4 bn4 sw4 vss bank_unit4
X4_5 tp tn bp4 bn4 sw4 vss bank_unit4
X4_6 tp tn bp4 bn4 sw4 vss bank_unit4
X4_7 tp tn bp4 bn4 sw4 vss bank_unit4
X4_8 tp tn bp4 bn4 sw4 vss bank_unit4
X4_9 tp tn bp4 bn4 sw4 vss bank_unit4
X4_10 tp tn bp4 bn4 sw4 vss bank_unit4
X4_11 tp tn bp4 bn4 sw4 vss bank_unit4
X4_12 tp tn bp4 bn4 sw4 vss bank_unit4
X4_13 tp tn bp4 bn4 sw4 vss bank_unit4
X4_14 tp tn bp4 bn4 sw4 vss bank_unit4
X4_15 tp tn bp4 bn4 sw4 vss bank_unit4

* PLATE DIVIDERS
* rppd holds the off plates near VDD/2 from a divider on swb, 0 V when on; the large
* bits' dividers are stiffer, so that bit 4 settles with about 11 ns
XRA0 swb0 mid0 vss rppd w=0.5u l=60u
XRB0 mid0 vss vss rppd w=0.5u l=60u
XRA1 swb1 mid1 vss rppd w=0.5u l=60u
XRB1 mid1 vss vss rppd w=0.5u l=60u
XRA2 swb2 mid2 vss rppd w=0.5u l=60u
XRB2 mid2 vss vss rppd w=0.5u l=60u
XRA3 swb3 mid3 vss rppd w=1u l=30u
XRB3 mid3 vss vss rppd w=1u l=30u
XRA4 swb4 mid4 vss rppd w=1u l=15u
XRB4 mid4 vss vss rppd w=1u l=15u

.ends tuning
