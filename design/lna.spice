.subckt lna inp inn outp outn vcc gnd iref en trim0 trim1 trim2 form=1 cscale=1
xmi inp inn mb1p mb1n ct1 gnd lna_match_in form={form} cscale={cscale}
xcore b1p b1n ct1 c1p c1n e1p e1n b2p b2n c2p c2n e2p e2n ir1 ir2 gnd lna_core
xtank mc1p mc1n mb2p mb2n vcc gnd lna_tank form={form} cscale={cscale}
xmo mc2p mc2n outp outn vcc gnd lna_match_out form={form} cscale={cscale}
xbias vcc gnd iref en trim0 trim1 trim2 ir1 ir2 lna_bias

* WIRING INDUCTANCE
* The extraction holds capacitance only. Each RF wire of the drawn core is estimated from its
* port wire plus a third of its trunk inside the array (7.7 um), by scripts/wire_inductance.tcl.
lwb1p mb1p b1p 9.1p                                   ; M5 2.0 um, 14.9 um
lwb1n mb1n b1n 9.1p                                   ; M5 2.0 um, 14.9 um
lwc1p c1p mc1p 12.0p                                  ; M4 1.6 um, 17.8 um
lwc1n c1n mc1n 11.2p                                  ; M4 1.6 um, 16.8 um
lwb2p mb2p b2p 16.2p                                  ; M4 1.4 um, 22.0 um
lwb2n mb2n b2n 15.3p                                  ; M4 1.4 um, 21.0 um
lwc2p c2p mc2p 6.9p                                   ; M5 2.0 um, 12.1 um
lwc2n c2n mc2n 6.9p                                   ; M5 2.0 um, 12.1 um
lwe1p e1p me1p 11.3p                                  ; M4 2.4 um, 18.3 um
lwe1n e1n me1n 12.4p                                  ; M4 2.4 um, 19.6 um
lwe2p e2p me2p 11.3p                                  ; M4 2.4 um, 18.3 um
lwe2n e2n me2n 12.4p                                  ; M4 2.4 um, 19.6 um

* EMITTER COILS
* Coil plus wire keeps the emitter inductance that the match needs. The drawn emitter wiring
* (about 30 fF a side in differential mode) resonates Le1 and its wire near 120 GHz. Above that
* the emitter looks capacitive and the stage-1 input resistance turns negative, up to 160 GHz
* with the series-only coil. A series R-C from each coil end to ground keeps the emitter
* resistive there. Its capacitor raises Le1's reactance at 28 GHz by a fifth, so the coil is
* 42 pH in place of 45 pH, and it forms a tank with Le1 near 90 GHz, which 100 ohm across Le1
* damps. S21 at 28 GHz is 0.2 dB lower and NF 0.08 dB higher than without the R-C.
* Le1 went on to 40 pH with the wider input match (lna_match_in), which would otherwise cost
* 0.1 dB of S21 at ss_hot.
* Stage 2 with Le2 and a reactive base shows a negative resistance at its collectors near
* 169 GHz on coils with capacitance (design review, N1). A resistor across Le2 damps it at its
* source, beside the output R-C in lna_match_out. Capacitance at Le2's hot end tunes Le2 into a
* tank near 170 GHz, and with 200 ohm across it 10 fF more gave mu_dm 0.94 at ff_cold. 50 ohm
* holds mu above 1 from 0 to 15 fF added there (design review, Q1), for 0.09 dB of S21 at tt.
xle1p me1p gnd coil_se l=40p form={form} cscale={cscale}              ; Le1 52 pH with the wire, wT Le1 gives the input its real part
xle1n me1n gnd coil_se l=40p form={form} cscale={cscale}
xrd1p me1p gnd gnd rsil w=0.5e-6 l=6.1e-6 b=0          ; 100 ohm across Le1
xrd1n me1n gnd gnd rsil w=0.5e-6 l=6.1e-6 b=0
xrs1p me1p ms1p gnd rsil w=3e-6 l=3.9e-6 b=0          ; 12 ohm, under the 32 ohm of Le1 at 120 GHz
xcs1p ms1p gnd cap_cmim w=8.9e-6 l=8.9e-6           ; 120 fF, 11 ohm at 120 GHz, 47 ohm at 28 GHz
xrs1n me1n ms1n gnd rsil w=3e-6 l=3.9e-6 b=0
xcs1n ms1n gnd cap_cmim w=8.9e-6 l=8.9e-6
xle2p me2p gnd coil_se l=34p form={form} cscale={cscale}              ; Le2 46 pH with the wire, trades stage-2 gain for linearity
xle2n me2n gnd coil_se l=34p form={form} cscale={cscale}
xrd2p me2p gnd gnd rsil w=1e-6 l=5.92e-6 b=0          ; 50 ohm across Le2, its 36 ohm at 170 GHz
xrd2n me2n gnd gnd rsil w=1e-6 l=5.92e-6 b=0
.ends lna
