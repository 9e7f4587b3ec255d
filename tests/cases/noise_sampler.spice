* Sampling switch into a capacitor

.subckt sampler drive isl
R1 drive isl {rswitch}
C1 isl 0 1p
.ends sampler
