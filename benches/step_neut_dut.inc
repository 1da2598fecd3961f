* LNA_STEP WITH BASE PROBES
* lna_step assembled as in its file, with current probes between the stages' base pins and the
* wires that drive them, and added capacitance from each collector to the opposite base, so that
* the pairs' own input admittance can be read while CF is swept. Every line of lna_step stands
* here with the base nets of both stages renamed to their probe side.
.param form=1 cscale=1 dcf1=0 dcf2=0
xmi inp inn mb1p mb1n ct1 gnd lna_match_in form={form} cscale={cscale} cside=10.6e-6
xs1 pb1p pb1n c1p c1n e1p e1n ct1 vb1 gnd lna_stage1
xs2 pb2p pb2n c2p c2n gnd gnd vb2 gnd gain0 gain1 gain2 gain3 lna_stage2_step form={form} cscale={cscale}
xrep ir1 ir2 vb1 vb2 gnd lna_replica
xtank mc1p mc1n mb2p mb2n vcc gnd lna_tank form={form} cscale={cscale} lfeed=1.55e-6 ; Rfeed1 77 ohm
xmo mc2p mc2n outp outn vcc gnd lna_match_out form={form} cscale={cscale}
xbias vcc gnd iref en trim0 trim1 trim2 ir1 ir2 lna_bias

* WIRING INDUCTANCE
* As in lna. The stage-2 emitter wires are part of the section coils in lna_stage2_step.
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

* STAGE-1 COIL
xle1p me1p gnd coil_se l=46p form={form} cscale={cscale}
xle1n me1n gnd coil_se l=46p form={form} cscale={cscale}
xrd1p me1p gnd gnd rsil w=0.5e-6 l=6.1e-6 b=0
xrd1n me1n gnd gnd rsil w=0.5e-6 l=6.1e-6 b=0
xrs1p me1p ms1p gnd rsil w=3e-6 l=3.9e-6 b=0
xcs1p ms1p gnd cap_cmim w=8.9e-6 l=8.9e-6
xrs1n me1n ms1n gnd rsil w=3e-6 l=3.9e-6 b=0
xcs1n ms1n gnd cap_cmim w=8.9e-6 l=8.9e-6

* CORE WIRE LOADS
* Stage 1 and the replica come without their drawn wiring, so it is added here as read from
* the extraction of lna_core (Magic, capacitance only, rounded to 0.5 fF).
xwbb1 pb1p pb1n cparasitic c=20.5f
xwb1p pb1p gnd cparasitic c=18.5f
xwb1n pb1n gnd cparasitic c=18.5f
xwcc1 c1p c1n cparasitic c=15f
xwc1p c1p gnd cparasitic c=16.5f
xwc1n c1n gnd cparasitic c=16.5f
xwce1p c1p e1p cparasitic c=13.5f
xwce1n c1n e1n cparasitic c=13.5f
xwbe1p pb1p e1p cparasitic c=13.5f
xwbe1n pb1n e1n cparasitic c=13.5f
xwee1 e1p e1n cparasitic c=12f
xwe1p e1p gnd cparasitic c=7.5f
xwe1n e1n gnd cparasitic c=7.5f
xwx1p c1p pb1n cparasitic c=1.5f
xwx1n c1n pb1p cparasitic c=1.5f
xws1p c1p pb1p cparasitic c=1f
xws1n c1n pb1n cparasitic c=1f
xwv1 vb1 gnd cparasitic c=15f
xwv2 vb2 gnd cparasitic c=8f
xwir1 ir1 gnd cparasitic c=2f
xwir2 ir2 gnd cparasitic c=2f

* PROBES
vpb1p b1p pb1p 0
vpb1n b1n pb1n 0
vpb2p b2p pb2p 0
vpb2n b2n pb2n 0

* CF SWEEP
cd1p c1p pb1n {dcf1}
cd1n c1n pb1p {dcf1}
cd2p c2p pb2n {dcf2}
cd2n c2n pb2p {dcf2}

.include lna_pins.inc
.include step_pins.inc

* SOURCE, LOAD AND INJECTION
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50
ii1p 0 c1p dc 0 ac 0
ii1n 0 c1n dc 0 ac 0 180
ii2p 0 c2p dc 0 ac 0
ii2n 0 c2n dc 0 ac 0 180
