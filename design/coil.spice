* COIL
* Centre-tapped differential coil, halves a-ct and ct-b, each of inductance l, coupled by k.
* The loss resistors are sized on the differential inductance l(1+k) so that the differential
* Q is q at f0. form=0 keeps the series resistor alone (Q q at f0, rising with frequency),
* form=1 splits the loss into a series and a shunt resistor (Q q at f0, each half of it).
* form=2 is the series-only form with the capacitance of the kit's centre-tapped inductor cell
* (inductor3, 2 turns, w 2 um, s 2.1 um) drawn at this coil's inductance, times cscale. Its series
* resistor and its inductance are resized so that the differential impedance at f0 is that of the
* series-only form, Q q included, as a coil drawn to its inductance at f0 would be.
.subckt coil a b ct l=200p k=0.5 q=15 f0=28e9 form=1 cscale=1
.param leff={l*(1+k)}
.param w0={6.283185307*f0}
.param xeff={w0*leff}
.param rshunt={2*q*xeff}
.param rshunt_eff={form > 0.5 && form < 1.5 ? rshunt : 1e12}

* WINDING CAPACITANCE
* Laws in the end-to-end inductance 2l(1+k), fitted by scripts/coil_caps.py to the cell drawn by
* the kit's PCell, with Magic's TopMetal2 and TopMetal1 coefficients from the kit's extraction tech.
* The substrate share goes a quarter to each end and half to the tap. Neighbouring turns sit at
* about half the end-to-end voltage, so a quarter of their capacitance lies across a-b.
.param lab_ph={2*l*(1+k)/1e-12}
.param csub={form > 1.5 ? cscale*0.4394e-15*pwr(lab_ph, 0.6700) : 0}
.param cturn={form > 1.5 ? cscale*0.1092e-15*pwr(lab_ph, 0.7411) : 0}

* RESIZED HALF
* A half to the differential virtual ground is R + jwL' in parallel with bhalf. It must equal
* xeff/q + j xeff, so R + jwL' = 1/(1/(xeff/q + j xeff) - j bhalf).
.param bhalf={w0*(csub/4 + cturn/2)}
.param r0={xeff/q}
.param g0={r0/(r0*r0 + xeff*xeff)}
.param b0={xeff/(r0*r0 + xeff*xeff)}
.param bt={b0 + bhalf}
.param rser={form > 1.5 ? g0/(g0*g0 + bt*bt) : (form > 0.5 ? xeff/(2*q) : xeff/q)}
.param lhalf={form > 1.5 ? bt/(g0*g0 + bt*bt)/(w0*(1+k)) : l}

* HALVES
l1 a a1 {lhalf}
r1 a1 ct {rser}
l2 ct b1 {lhalf}
r2 b1 b {rser}
k12 l1 l2 {k}

* SHUNT LOSS
rp1 a ct {rshunt_eff}
rp2 ct b {rshunt_eff}

* CAPACITANCE
ca a 0 {csub/4}
cb b 0 {csub/4}
cct ct 0 {csub/2}
cab a b {cturn/4}
.ends coil
