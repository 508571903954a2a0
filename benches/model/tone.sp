model tone: the running core at 0.6 V, codes 0, 16 and 31, at the system's reference current and 10% above it
.include ../../ip/coil.sp
.include ../excitation.sp
.options method=trap reltol=1e-4

* SUPPLY, ENABLE, REFERENCE, CONTROL AND CODE
.param code=0 vctrl=0.6
.param en0=1 fast0=0
.include ../fixture.sp

* CORE, BANK, BIAS AND BUFFER
* as in the kvco bench; the coil's centre tap is fed through VTAP, which reads the tail current
Xcoil tp tn tap coil
VTAP vdd tap 0
Xcore tp tn vctrl vbn_core vcn_core sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 0 vco_core
Xdrv en code0 code1 code2 code3 code4 sw0 sw1 sw2 sw3 sw4 swb0 swb1 swb2 swb3 swb4 vdd 0 bank_drv
Xbias iref en fast swb0 swb1 swb2 swb3 swb4 vbn_core vcn_core vbn_buf vbn_div1 vbn_div2 vbn_c2c vdd 0 bias
Xbuf tp tn outp outn vbn_buf vdd 0 cml_buffer
Xload outp outn half1p half1n vbn_div1 vdd 0 cml_div2 itail=400u wdata=8u whold=6u wclock=8u swing=0.6
CLP outp 0 20f
CLN outn 0 20f

* START
* the running tank is read, not its start-up: a kick starts it (excitation.sp)
Xkick tp tn tank_kick
Xkickl xload.mp xload.mn latch_kick

* RUNS
* Each run starts from its own operating point with en high, so the bias and the bank's
* plates have settled; after the kick the swing is full within 4 ns (extracted core, tt,
* code 0) and the post reads the last 3 ns, after checking that frequency and swing have
* stopped moving. These are the frequencies that the model is judged against: trapezoidal
* steps of at most 2 ps put the tank 0.05% low at 6.1 GHz (against 0.5 ps steps). Read over
* 3 ns, the 60 tone and check runs of the CI run at 7f2c964 give their 5 ns figures within
* 4e-6 in frequency and 3e-5 in swing.
.save v(tp) v(tn) i(VTAP)
.control
set references = ( 5e-05 5.5e-05 )
foreach code 0 16 31
  alterparam code = $code
  foreach reference $references
    alterparam iref_sys = $reference
    reset
    tran 1p 8n 0 2p
    set rawfile = "tone_c{$code}_i{$reference}.raw"
    write $rawfile v(tp) v(tn) i(VTAP)
  end
end
.endc
.end
