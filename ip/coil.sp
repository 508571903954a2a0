.subckt coil tp tn ct
* Lumped centre-tapped coil, outside the drawn core. Ideal L, R, C and k stand for
* the inductor, which the kit has no model for: two coupled halves with
* Ldiff = 2 la (1 + kc) and a series R for Q = 12 at 5.5 GHz, so Rp grows as f^2.
.param la=0.5n kc=0.5 q=12 f0=5.5e9
.param rhalf={2*3.14159265*f0*2*la*(1+kc)/q/2}

* HALF WINDINGS
L1 tp p1 {la}
R1 p1 ct {rhalf}
L2 p2 tn {la}
R2 ct p2 {rhalf}
K12 L1 L2 {kc}

* WINDING CAPACITANCE
C1 tp tn 30f
.ends coil
