* One half of the coil model with no coupling, for the emitter coils.
.subckt coil_se a b l=100p q=15 f0=28e9 form=1
.param xeff={6.283185307*f0*l}
.param rser={form > 0.5 ? xeff/(2*q) : xeff/q}
.param rshunt={form > 0.5 ? 2*q*xeff : 1e12}
l1 a a1 {l}
r1 a1 b {rser}
rp1 a b {rshunt}
.ends coil_se
