* COIL
* Centre-tapped differential coil, halves a-ct and ct-b, each of inductance l, coupled by k.
* Both loss resistors are sized on the differential inductance l(1+k) so that the differential
* Q is q at f0. form=0 keeps the series resistor alone (Q q at f0, rising with frequency),
* form=1 splits the loss into a series and a shunt resistor (Q q at f0, each half of it).
.subckt coil a b ct l=200p k=0.5 q=15 f0=28e9 form=1
.param leff={l*(1+k)}
.param xeff={6.283185307*f0*leff}
.param rser={form > 0.5 ? xeff/(2*q) : xeff/q}
.param rshunt={2*q*xeff}
.param rshunt_eff={form > 0.5 ? rshunt : 1e12}

* HALVES
l1 a a1 {l}
r1 a1 ct {rser}
l2 ct b1 {l}
r2 b1 b {rser}
k12 l1 l2 {k}

* SHUNT LOSS
rp1 a ct {rshunt_eff}
rp2 ct b {rshunt_eff}
.ends coil
