* TANK
* The tank's own noise, sized from .noise of the core at code 16 (benches/blocks/core_noise.sp):
* 11 pA/rtHz differential at 5.5 GHz. Held samples every 10 ps give a one-sided density
* of sigma x sqrt(2 x 10 ps), so sigma = 11 pA/rtHz / sqrt(20 ps) = 2.5 uA. Seeded by the run.
.subckt tank_noise p n
I1 p n dc 0 trrandom(2 10p 0 2.5u 0)
.ends tank_noise

* DIVIDER LATCHES
* The masters' own noise, from .noise at their balanced point (benches/blocks/div_noise.sp):
* 10.5 and 6.2 pA/rtHz across the masters of the first and second stage, 2.3 and 1.4 uA samples.
.subckt latch_noise_first p n
I1 p n dc 0 trrandom(2 10p 0 2.3u 0)
.ends latch_noise_first

.subckt latch_noise_second p n
I1 p n dc 0 trrandom(2 10p 0 1.4u 0)
.ends latch_noise_second
