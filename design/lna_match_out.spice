.subckt lna_match_out c2p c2n outp outn vcc gnd form=1 cscale=1

* COLLECTOR COIL
* Lc is the shunt arm of the L-section. The series arm of 110 fF steps 50 ohm up only to
* about 100 ohm at each collector, and Rc loads it further, so the stage-2 collector swing
* at P1dB keeps vce under 1.5 V at ff_cold.
xlc c2p c2n ctc coil l=140p k=0.5 form={form} cscale={cscale}        ; 420 pH collector to collector
xrcp c2p ctc gnd rppd w=2e-6 l=2.21e-6 b=0          ; Rc 320 ohm a side
xrcn c2n ctc gnd rppd w=2e-6 l=2.21e-6 b=0
xrf2 vcc ctc gnd rppd w=8e-6 l=1.04e-6 b=0          ; Rfeed2 42 ohm, Vc2 near 1.1 V at ff_cold with trim code 0

* SERIES ARM
xcop c2p outp cap_cmim w=8.5e-6 l=8.5e-6            ; 110 fF into 50 ohm a side, DC block
xcon c2n outn cap_cmim w=8.5e-6 l=8.5e-6

* OUTPUT SHUNT
* Gives the output a DC path and some loss far below the band, where the
* series C leaves |S22| near 1 and mu would sit on 1.
xrop outp gnd gnd rppd w=1e-6 l=3.6e-6 b=0          ; 1 kohm
xron outn gnd gnd rppd w=1e-6 l=3.6e-6 b=0

* OUTPUT DAMPING
* With its emitter coil and a reactive base, stage 2 shows a negative differential resistance of
* about 0.8 ohm at its collectors from 150 to 170 GHz, and above their self-resonance Lc and the
* series C pass it to the pins, so the output port is near lossless there on coils that carry
* capacitance (design review, N1). A series R-C at each pin loads it from 150 GHz up (45-j63 ohm at
* 169 GHz) and barely at 28 GHz (50-j380 ohm). 50 ohm across each Le2 in lna damps the source.
xrdop outp xdop gnd rsil w=1e-6 l=6.1e-6 b=0         ; 50 ohm
xcdop xdop gnd cap_cmim w=3.1e-6 l=3.1e-6            ; 15 fF
xrdon outn xdon gnd rsil w=1e-6 l=6.1e-6 b=0
xcdon xdon gnd cap_cmim w=3.1e-6 l=3.1e-6

* WIRE LOADS
xwcp c2p gnd cparasitic c=10f
xwcn c2n gnd cparasitic c=10f
xwop outp gnd cparasitic c=10f
xwon outn gnd cparasitic c=10f
xwct ctc gnd cparasitic c=5f
.ends lna_match_out
