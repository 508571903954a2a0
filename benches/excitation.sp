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
