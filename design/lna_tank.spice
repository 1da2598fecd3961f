.subckt lna_tank c1p c1n b2p b2n vcc gnd form=1 cscale=1 lfeed=0.92e-6

* TANK
* Lt resonates the stage-1 collectors with their drawn wiring, the tap and the stage-2
* input at 28 GHz.
xlt c1p c1n ctt coil l=95p k=0.5 form={form} cscale={cscale}         ; 285 pH collector to collector
xrtp c1p ctt gnd rppd w=2e-6 l=2.81e-6 b=0          ; Rt 400 ohm a side, sets stage-1 gain and bandwidth
xrtn c1n ctt gnd rppd w=2e-6 l=2.81e-6 b=0
xrf1 vcc ctt gnd rppd w=6e-6 l={lfeed} b=0          ; Rfeed1 50 ohm, 0.15 V drop, common-mode loss
* lfeed is longer in lna_step only, where it lowers the stage-1 collectors.

* CAPACITIVE TAP
* The neutralized stage-2 input and its drawn wiring (about 90 fF a side) form most of
* the shunt arm, so the tap ratio is near 1.6 and C2 is kept small.
xc1p c1p b2p cap_cmim w=10.4e-6 l=10.4e-6           ; C1 164 fF, series arm and DC block
xc1n c1n b2n cap_cmim w=10.4e-6 l=10.4e-6
xc2p b2p gnd cap_cmim w=2e-6 l=2e-6                 ; C2 6 fF, shunt arm
xc2n b2n gnd cap_cmim w=2e-6 l=2e-6

* WIRE LOADS
xwcp c1p gnd cparasitic c=10f
xwcn c1n gnd cparasitic c=10f
xwbp b2p gnd cparasitic c=6f
xwbn b2n gnd cparasitic c=6f
xwct ctt gnd cparasitic c=5f
.ends lna_tank
