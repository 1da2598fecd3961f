* One half of the coil model with no coupling, for the emitter coils. form=2 carries the
* capacitance of the kit's two-terminal inductor cell (inductor2, one turn, w 2 um), times cscale,
* and is resized as coil is, with b taken as the grounded end.
.subckt coil_se a b l=100p q=15 f0=28e9 form=1 cscale=1
.param w0={6.283185307*f0}
.param xeff={w0*l}
.param rshunt={form > 0.5 && form < 1.5 ? 2*q*xeff : 1e12}

* WINDING CAPACITANCE
* Fitted by scripts/coil_caps.py as for coil. One turn has no neighbour, and its two ends face
* each other only across the feed gap.
.param l_ph={l/1e-12}
.param csub={form > 1.5 ? cscale*0.2395e-15*pwr(l_ph, 0.7981) : 0}
.param cturn={form > 1.5 ? cscale*0.1139e-15 : 0}
.param bend={w0*(csub/2 + cturn)}
.param r0={xeff/q}
.param g0={r0/(r0*r0 + xeff*xeff)}
.param b0={xeff/(r0*r0 + xeff*xeff)}
.param bt={b0 + bend}
.param rser={form > 1.5 ? g0/(g0*g0 + bt*bt) : (form > 0.5 ? xeff/(2*q) : xeff/q)}
.param lser={form > 1.5 ? bt/(g0*g0 + bt*bt)/w0 : l}
l1 a a1 {lser}
r1 a1 b {rser}
rp1 a b {rshunt}
ca a 0 {csub/2}
cb b 0 {csub/2}
cab a b {cturn}
.ends coil_se
