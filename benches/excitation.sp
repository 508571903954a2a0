* TANK
* The tank's own noise, sized from .noise of the core at code 16 (benches/blocks/core_noise.sp):
* 11 pA/rtHz differential at 5.5 GHz. Gaussian samples held for 20 ps give a one-sided density
* of sigma^2 x 2 x 20 ps (times sinc^2, 0.96 at 5.5 GHz), so sigma = 11 pA/rtHz / sqrt(40 ps)
* = 1.74 uA. trrandom draws from the run's seed (.option seed), so a run repeats exactly;
* trnoise does not.
* The hold is 5 steps of the benches' 4 ps cap. Held for 2.5 steps (10 ps under 4 ps, 20 ps
* under 8 ps) the samples put nothing in (ngspice 45: 3e-9 V rms across an LC where 2 to 5
* ps caps give 1.8e-4 V); tests/test_startup.py checks the density at the 4 ps cap.
.subckt tank_noise p n
I1 p n dc 0 trrandom(2 20p 0 1.74u 0)
.ends tank_noise

* DIVIDER LATCHES
* The masters' own noise, from .noise at their balanced point (benches/blocks/div_noise.sp):
* 10.5 and 6.2 pA/rtHz across the masters of the first and second stage, 1.66 and 0.98 uA
* samples on the tank's 20 ps hold, so that no source adds breakpoints of its own.
.subckt latch_noise_first p n
I1 p n dc 0 trrandom(2 20p 0 1.66u 0)
.ends latch_noise_first

.subckt latch_noise_second p n
I1 p n dc 0 trrandom(2 20p 0 0.98u 0)
.ends latch_noise_second

* KICKS
* A bench that reads the running tank needs the oscillation started, not its start-up: a
* 100 ps, 2 mA pulse puts about 0.2 pC across the tank, some 0.3 V differential, and the
* swing is full within 4 ns (extracted core, tt, code 0). With no noise samples the
* simulator steps at its own pace instead of at every noise sample.
.subckt tank_kick p n
I1 p n pwl(0 0 100p 0 150p 2m 250p 2m 300p 0)
.ends tank_kick

* The divider stage that loads the buffer tips to one side the same way, with 100 uA.
.subckt latch_kick p n
I1 p n pwl(0 0 100p 0 150p 100u 250p 100u 300p 0)
.ends latch_kick
