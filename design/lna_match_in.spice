.subckt lna_match_in inp inn bp bn ct gnd form=1 cscale=1

* SERIES ARM
* Le1 gives the stage-1 input a real part above 50 ohm, and the high-pass L
* (series Cs, shunt Lsh) takes 50 ohm up to it. The fast corners raise that real part to
* about 140 ohm differential, and with 200 fF the match sat near 29 GHz there, so S11 at
* 26.5 GHz reached -8.6 dB (ff_hot, code 0). A smaller Cs centres it lower at every corner.
xcsp inp bp cap_cmim w=9.5e-6 l=9.5e-6              ; 135 fF, series C and DC block
xcsn inn bn cap_cmim w=9.5e-6 l=9.5e-6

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
