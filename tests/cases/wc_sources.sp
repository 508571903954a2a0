whole-circuit vectors from sources, written as the wc bench writes them
.param tank=5.5e9 divout_period={32/tank}
* TANK, RUNNING FROM 3 NS
Vtp xdut.tp 0 sin(1.2 0.35 {tank} 3n)
Vtn xdut.tn 0 sin(1.2 -0.35 {tank} 3n)
* DIVIDED OUTPUT, 20 PS EDGES
Vdiv xdut.divout 0 pulse(0 1.2 2n 20p 20p {divout_period/2-20p} {divout_period})
* ENABLE AND BIAS
Ven en 0 pulse(0 1.2 1n 50p 50p 1 2)
Vbias xdut.vbn_core 0 exp(0 0.62 1.025n 2n 1 1n)
* SUPPLY, 10 MA LOAD
Vvdd vdd 0 1.2
Rload vdd 0 120
* STRESS NODES
Vctrl xdut.vctrl_int 0 0.6
Vtail xdut.tail 0 0.25
Vbufs xdut.bufs 0 0.3
Vbufop xdut.bufop 0 0.9
Vbufon xdut.bufon 0 0.9
Vsw xdut.sw 0 1.2
Vbank xdut.bank 0 0.6
.tran 2p 135n 0 2p
.control
set num_threads=1
run
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let divout = v(xdut.divout)
let vbn_core = v(xdut.vbn_core)
let ivdd = -i(vvdd)
let vctrl_int = v(xdut.vctrl_int)
let tail = v(xdut.tail)
let bufs = v(xdut.bufs)
let bufop = v(xdut.bufop)
let bufon = v(xdut.bufon)
let sw0 = v(xdut.sw)
let sw1 = v(xdut.sw)
let sw2 = v(xdut.sw)
let sw3 = v(xdut.sw)
let sw4 = v(xdut.sw)
let bp0 = v(xdut.bank)
let bp1 = v(xdut.bank)
let bp2 = v(xdut.bank)
let bp3 = v(xdut.bank)
let bp4 = v(xdut.bank)
let bn0 = v(xdut.bank)
let bn1 = v(xdut.bank)
let bn2 = v(xdut.bank)
let bn3 = v(xdut.bank)
let bn4 = v(xdut.bank)
write wc.raw tp tn divout en vbn_core ivdd vdd vctrl_int tail sw0 sw1 sw2 sw3 sw4 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 bufs bufop bufon
.endc
.end
