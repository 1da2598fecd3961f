.subckt lna_match_in inp inn bp bn ct gnd form=1 cscale=1 cside=11e-6

* SERIES ARM
* Le1 gives the stage-1 input a real part above 50 ohm, and the high-pass L
* (series Cs, shunt Lsh) takes 50 ohm up to it. The real part follows the HBT corner, about
* 140 ohm differential at ff, and the match centre follows it. A smaller Cs holds S11 at 26.5 GHz
* at ff_hot, but loses 27 to 29 GHz where ss devices meet bcs passives, a crossing outside the
* lock, first in lna_step. 137 fF gave -10.9 dB from 26.5 to 29.5 GHz at every corner and -7.6 dB
* at that crossing. 183 fF keeps -9.47 dB there in lna. lna_step passes cside 10.6 um (170 fF),
* since its larger Le1 holds that crossing.
xcsp inp bp cap_cmim w={cside} l={cside}            ; 183 fF, series C and DC block
xcsn inn bn cap_cmim w={cside} l={cside}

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
