differential sine of known frequency and phase for the raw reader
* SOURCES
Vtp tp 0 sin(1.2 0.3 5.4321e9 37p)
Vtn tn 0 sin(1.2 -0.3 5.4321e9 37p)
Rtp tp 0 10k
Rtn tn 0 10k
.tran 1p 25n 0 1p
.control
set num_threads=1
run
let differential = v(tp) - v(tn)
let itp = -i(vtp)
write sine.raw v(tp) tn differential itp
.endc
.end
