.subckt lna_match_in inp inn bp bn ct gnd form=1 cscale=1

* SERIES ARM
* Le1 gives the stage-1 input a real part above 50 ohm, and the high-pass L
* (series Cs, shunt Lsh) takes 50 ohm up to it. The real part moves with the HBT corner, about
* 140 ohm differential at ff, and the match centre moves with it. With 200 fF the match sat near
* 29 GHz at ff_hot, so S11 at 26.5 GHz reached -8.6 dB there with code 0. 137 fF held -10 dB from
* 26.5 to 29.5 GHz at every corner but gave -7.8 dB from 27 to 29 GHz at ss with the passives at
* bcs, a crossing outside the lock. 167 fF holds -9.1 dB there and -9.4 dB over the wide band.
xcsp inp bp cap_cmim w=10.5e-6 l=10.5e-6            ; 167 fF, series C and DC block
xcsn inn bn cap_cmim w=10.5e-6 l=10.5e-6

* SHUNT COIL
* Resonates the rest of the input capacitance. Stage-1 bias enters at the centre tap.
xlsh bp bn ct coil l=87p k=0.5 form={form} cscale={cscale}           ; 261 pH across the bases

* WIRE LOADS
xwip inp gnd cparasitic c=10f
xwin inn gnd cparasitic c=10f
xwbp bp gnd cparasitic c=8f
xwbn bn gnd cparasitic c=8f
xwct ct gnd cparasitic c=5f
.ends lna_match_in
