.subckt lna inp inn outp outn vcc gnd iref en trim0 trim1 trim2 form=1
xmi inp inn b1p b1n ct1 gnd lna_match_in form={form}
xcore b1p b1n ct1 c1p c1n e1p e1n b2p b2n c2p c2n e2p e2n ir1 ir2 gnd lna_core
xtank c1p c1n b2p b2n vcc gnd lna_tank form={form}
xmo c2p c2n outp outn vcc gnd lna_match_out form={form}
xbias vcc gnd iref en trim0 trim1 trim2 ir1 ir2 lna_bias

* EMITTER COILS
xle1p e1p gnd coil_se l=52p form={form}              ; Le1, wT Le1 gives the input its real part
xle1n e1n gnd coil_se l=52p form={form}
xle2p e2p gnd coil_se l=103p form={form}             ; Le2, trades surplus stage-2 gain for linearity
xle2n e2n gnd coil_se l=103p form={form}
.ends lna
