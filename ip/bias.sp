.subckt bias iref_in en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd vss

* ENABLE
XIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* The reference input passes through a PMOS switch that opens with en low, so that
* the power-down pull-down on vbr can't sink the reference current through XRC.
* 20 um drops about 15 mV at 50 uA. Opened, the pin rises to the source's own
* ceiling, VDD for a PMOS mirror output, and draws only leakage.
XPASS iref_in enb iref vdd sg13_lv_pmos w=20u l=0.13u ng=4

* SELF-BIASED CASCODE REFERENCE
* 50 uA x 4 kOhm puts the cascode gate 0.2 V above the mirror gate, so the
* mirror keeps about 0.2 V of Vds at 1.08 V and iref needs under 0.8 V
XRC iref vbr vss rppd w=1u l=15u
XMC0 vbr iref nr0 vss sg13_lv_nmos w=4u l=0.5u
XMN0 nr0 vbr vss vss sg13_lv_nmos w=4u l=1u

* PMOS REFERENCE LEG
* twice iref; the PMOS gate line carries every leg, about 0.4 pF, so 100 uA
* and 0.5 um lengths keep its C x V / I near 2 ns after enable
XMC1 vbp iref nr1 vss sg13_lv_nmos w=8u l=0.5u ng=2
XMN1 nr1 vbr vss vss sg13_lv_nmos w=8u l=1u ng=2
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2

* CORE LEG
* the core diode is 1/14 of the tail; 100 uA plus 3.03 uA a code step gives
* 1.40 to 2.72 mA of tail, a steadier swing over the band (Rp falls with f)
XMPB pcore vbp vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2
XMP1 pb0 vbp vdd vdd sg13_lv_pmos w=0.44u l=0.5u
XMP2 pb1 vbp vdd vdd sg13_lv_pmos w=0.88u l=0.5u
XMP3 pb2 vbp vdd vdd sg13_lv_pmos w=1.76u l=0.5u
XMP4 pb3 vbp vdd vdd sg13_lv_pmos w=3.52u l=0.5u
XMP5 pb4 vbp vdd vdd sg13_lv_pmos w=7.04u l=0.5u
XSW0 pb0 swb0 pcore vdd sg13_lv_pmos w=2u l=0.13u
XSW1 pb1 swb1 pcore vdd sg13_lv_pmos w=2u l=0.13u
XSW2 pb2 swb2 pcore vdd sg13_lv_pmos w=2u l=0.13u
XSW3 pb3 swb3 pcore vdd sg13_lv_pmos w=4u l=0.13u
XSW4 pb4 swb4 pcore vdd sg13_lv_pmos w=4u l=0.13u
XRCORE pcore vbn_diode vss rppd w=1u l=2u
* the core diode is 1/14 of the tail, under a 1/14 copy of the tail's cascode, so
* that both drains sit at vcn less one cascode Vgs
XCCORE vbn_diode vcn_diode ncore vss sg13_lv_nmos w=16u l=0.13u ng=4
XDCORE ncore vbn_ref vss vss sg13_lv_nmos w=16u l=0.52u ng=4

* TAIL FILTERS
* The 14:1 mirror carries the core leg's noise, and the reference's, into the tail, and the
* tail's low-frequency noise moves the frequency through pushing (about 60 MHz/mA at code
* 0, model bench). The tail gate (vbn_core) and its cascode gate (vcn_core, which moves the
* tail's drain) each get an RC of rhigh and 2.5 pF, with the core's own 0.5 pF and gate load
* beside it: 6.5 MOhm on vbn puts the corner near 6 kHz and leaves the resistor's own noise
* near 2 nV/rtHz at 1 MHz on the tail gate; 3.3 MOhm serves vcn, whose path into the tail
* current is weaker. A transmission gate shorts each resistor while fast is high (from
* enable until the band search is done) and for a fixed time after en rises (below), so
* both lines follow enable and code changes as fast as before, whatever fast is; the PMOS
* carries it at ss_cold, where the lines sit too near VDD for the NMOS alone. No device
* with a drain-source voltage sits on vbn_core or vcn_core (a power-down pull there leaked
* through the resistor and set the tail 5% low at ff_hot); the bypass stays closed while en
* is low, so power-down reaches both lines through it from the diode side.
XRF vbn_diode vbn_core vss rhigh w=0.5u l=2200u  ; 4700 squares of rhigh, 6.5 MOhm typical
XCF1 vbn_core vss cap_cmim w=29u l=29u  ; 2 x 1.26 pF: 2.5 pF more charge keeps start-up near 31 ns (ss_cold)
XCF2 vbn_core vss cap_cmim w=29u l=29u
XFN vbn_diode byp vbn_core vss sg13_lv_nmos w=10u l=0.13u ng=2  ; a few hundred Ohm where vbn is low (ff)
XFP vbn_diode bypb vbn_core vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; 20 um: under 1 kOhm with 0.1 V overdrive (ss_cold)
XRG vcn_diode vcn_core vss rhigh w=0.5u l=1100u  ; half of XRF: the cascode gate moves the tail less
XCG1 vcn_core vss cap_cmim w=29u l=29u
XCG2 vcn_core vss cap_cmim w=29u l=29u
XGN vcn_diode byp vcn_core vss sg13_lv_nmos w=10u l=0.13u ng=2
XGP vcn_diode bypb vcn_core vdd sg13_lv_pmos w=20u l=0.13u ng=4

* GATE-LEAK REPLICA
* The tail's gate draws 0.2 nA (tt) to 0.5 nA (ff) by tunnelling, which drops up to 3 mV
* across XRF once the bypass opens: the tail ran 2.6% under its bypassed current at ff_cold,
* code 31. The diode's gate (vbn_ref) sits behind a copy of the filter with its own bypass
* and carries the same leakage, so both gates drop alike and the mirror keeps its ratio in
* both bypass states. At zero drain voltage a finger draws 2.1 to 2.3 times the leakage of a
* tail finger in saturation, so 24 dummy fingers stand for the tail's other 52. XCX keeps
* the diode's loop one-pole (vbn_ref follows vbn_diode above 10 kHz) and gives the replica
* about the tail side's time constant, so the two drops also grow alike after fast falls.
XRD vbn_diode vbn_ref vss rhigh w=0.5u l=2200u  ; as XRF
XCX1 vbn_diode vbn_ref cap_cmim w=29u l=29u  ; 3 x 1.26 pF: the tail side's 2.5 pF, 0.5 pF and gate
XCX2 vbn_diode vbn_ref cap_cmim w=29u l=29u
XCX3 vbn_diode vbn_ref cap_cmim w=29u l=29u
XDN vbn_diode byp vbn_ref vss sg13_lv_nmos w=10u l=0.13u ng=2  ; as XFN and XFP, for their junctions
XDP vbn_diode bypb vbn_ref vdd sg13_lv_pmos w=20u l=0.13u ng=4
XLK vss vbn_ref vss vss sg13_lv_nmos w=96u l=0.52u ng=24  ; dummy: gate leakage only

* ENABLE ONE-SHOT
* The gates above close while byp = fast OR osq is high. osq is high while en is low and
* from en rising until osd, charged through XOSR into XOSC, crosses XOSI's threshold (about
* 0.45 VDD): 0.6 RC. Start-up
* takes at most about 32 ns and the band search waits 256 ns before its first window, so
* RC = 130 kOhm x 1.26 pF puts the pulse near 100 ns: over twice the slowest start-up
* where it is shortest, half the wait where it is longest; rppd (+-10%) rather than rhigh
* (+-25%) holds that spread. Measured: 99 ns at tt, 77 (ff_cold) to 127 ns (ss_cold)
* (benches/blocks/bias_tb.sp, schematic). With en low XOSN holds osd at ground (1.26 pF
* through about 2 kOhm, 3 ns), so a quick re-enable gets a full pulse, and every gate sits
* at a rail: it draws leakage only.
XOSP osr enb vdd vdd sg13_lv_pmos w=1u l=0.13u
XOSR osr osd vss rppd w=0.5u l=250u  ; 500 squares, 130 kOhm typical
XOSC osd vss cap_cmim w=29u l=29u  ; 1.26 pF
XOSN osd enb vss vss sg13_lv_nmos w=2u l=0.13u
* long devices: osd ramps slowly, so the crossing current stays small
XOSIP osq osd vdd vdd sg13_lv_pmos w=1u l=0.5u
XOSIN osq osd vss vss sg13_lv_nmos w=0.5u l=0.5u
* pulseb = NOT osq
XOSBP pulseb osq vdd vdd sg13_lv_pmos w=1u l=0.13u
XOSBN pulseb osq vss vss sg13_lv_nmos w=0.5u l=0.13u
* byp = NAND(fastb, pulseb) = fast OR osq, into 20 um of NMOS gates
XFI fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u
XFJ fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XBYAP byp fastb vdd vdd sg13_lv_pmos w=2u l=0.13u
XBYBP byp pulseb vdd vdd sg13_lv_pmos w=2u l=0.13u
XBYAN byp fastb bym vss sg13_lv_nmos w=2u l=0.13u
XBYBN bym pulseb vss vss sg13_lv_nmos w=2u l=0.13u
* bypb into 40 um of PMOS gates
XBYIP bypb byp vdd vdd sg13_lv_pmos w=4u l=0.13u
XBYIN bypb byp vss vss sg13_lv_nmos w=2u l=0.13u

* CORE CASCODE LEG
* 200 uA into a cascode copy at the reference cascode's current density (6.25 uA/um
* at code 0) over 4 um by 20 um of rppd: vcn is one cascode Vgs above 0.2 to 0.26 V, which
* keeps the tail out of triode and the reference cascode 0.1 V clear of it at every
* corner; at ss_cold vcn reaches 0.88 V, leaving the PMOS 0.2 V. vcn must rise
* before vbn after enable, or vbn_core charges with the reference cascode still off
* and the tail starts 66% above its current (ff_cold): 200 uA charges vcn's 3 pF (its
* filter and the core's decoupling) in about 11 ns, before the core leg's 100 uA has
* charged vbn's 4 pF (about 22 ns)
XMPCN vcn_diode vbp vdd vdd sg13_lv_pmos w=29u l=0.5u ng=4
XDCN vcn_diode vcn_diode rcn vss sg13_lv_nmos w=32u l=0.13u ng=8
XRCN rcn vss vss rppd w=4u l=20u

* BUFFER AND DIVIDER LEGS
* 100 uA into a 5 um / 0.26 um diode each, the tails' reference
XMPBUF vbn_buf vbp vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2
XDBUF vbn_buf vbn_buf vss vss sg13_lv_nmos w=5u l=0.26u
XMPD1 vbn_div1 vbp vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2
XDD1 vbn_div1 vbn_div1 vss vss sg13_lv_nmos w=5u l=0.26u
XMPD2 vbn_div2 vbp vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2
XDD2 vbn_div2 vbn_div2 vss vss sg13_lv_nmos w=5u l=0.26u
XMPC vbn_c2c vbp vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2
XDC vbn_c2c vbn_c2c vss vss sg13_lv_nmos w=5u l=0.26u

* POWER-DOWN
* en low: reference input open, mirror and cascode gates to ground, PMOS gate
* to VDD, every line to ground; vbn_core and vcn_core follow their diodes through the
* closed bypass
XOFF0 vbr enb vss vss sg13_lv_nmos w=1u l=0.13u
XOFF1 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u
XOFF8 vbn_diode enb vss vss sg13_lv_nmos w=1u l=0.13u
XOFF9 vcn_diode enb vss vss sg13_lv_nmos w=1u l=0.13u
XOFF3 vbn_buf enb vss vss sg13_lv_nmos w=1u l=0.13u
XOFF4 vbn_div1 enb vss vss sg13_lv_nmos w=1u l=0.13u
XOFF5 vbn_div2 enb vss vss sg13_lv_nmos w=1u l=0.13u
XOFF6 vbn_c2c enb vss vss sg13_lv_nmos w=1u l=0.13u

* WIRE LOADS
* vbn lines run across the IP to their blocks
XCW1 vbn_core vss cparasitic c=15f
XCW7 vcn_core vss cparasitic c=15f
XCW14 vbn_ref vss cparasitic c=5f
XCW2 vbn_buf vss cparasitic c=15f
XCW3 vbn_div1 vss cparasitic c=20f
XCW4 vbn_div2 vss cparasitic c=20f
XCW5 vbn_c2c vss cparasitic c=25f
XCW6 vbp vss cparasitic c=20f
* the one-shot's nets, local, and the bypass lines to the four gates
XCW8 osd vss cparasitic c=5f
XCW9 osq vss cparasitic c=2f
XCW10 pulseb vss cparasitic c=3f
XCW11 byp vss cparasitic c=20f
XCW12 bypb vss cparasitic c=20f
XCW13 fastb vss cparasitic c=3f
.ends bias
