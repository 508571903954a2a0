* TANK
* The tank's own noise, sized from .noise of the core at code 16 (benches/blocks/core_noise.sp):
* 11 pA/rtHz differential at 5.5 GHz. White samples every 10 ps give a one-sided density
* of sigma x sqrt(2 x 10 ps), so sigma = 11 pA/rtHz / sqrt(20 ps) = 2.5 uA. Seeded by the run.
* trnoise, not trrandom: with steps of at most 4 ps, trrandom's held samples put nothing
* into the circuit (ngspice 45; 4e-8 V rms across an LC where 1 and 2 ps steps give 3.5e-4),
* while trnoise gives the same noise at 1, 2, 4 and 8 ps.
.subckt tank_noise p n
I1 p n dc 0 trnoise(2.5u 10p 0 0)
.ends tank_noise

* DIVIDER LATCHES
* The masters' own noise, from .noise at their balanced point (benches/blocks/div_noise.sp):
* 10.5 and 6.2 pA/rtHz across the masters of the first and second stage, 2.3 and 1.4 uA samples.
.subckt latch_noise_first p n
I1 p n dc 0 trnoise(2.3u 10p 0 0)
.ends latch_noise_first

.subckt latch_noise_second p n
I1 p n dc 0 trnoise(1.4u 10p 0 0)
.ends latch_noise_second

* KICKS
* A bench that reads the running tank needs the oscillation started, not its start-up: a
* 100 ps, 2 mA pulse puts about 0.2 pC across the tank, some 0.3 V differential, and the
* swing is full within 4 ns (extracted core, tt, code 0). With no noise samples the
* simulator steps at its own pace instead of at every 10 ps sample.
.subckt tank_kick p n
I1 p n pwl(0 0 100p 0 150p 2m 250p 2m 300p 0)
.ends tank_kick

* The divider stage that loads the buffer tips to one side the same way, with 100 uA.
.subckt latch_kick p n
I1 p n pwl(0 0 100p 0 150p 100u 250p 100u 300p 0)
.ends latch_kick
