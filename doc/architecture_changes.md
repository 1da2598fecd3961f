# Changes from the architecture

The ports of every block are those of the architecture's table. The contents differ from it in the places below, each found while sizing the first cut.

- The single-ended coil (Le1, Le2) is its own subcircuit, `coil_se`, in its own file. The sign-off tool copies one subcircuit for each listed cell, so a second subcircuit in `coil.spice` was dropped from the decks. Its loss is sized the same way, on L with k = 0.
- `lna_match_out` carries two elements that the architecture does not list. Rc (260 ohm of rppd across each half of the collector coil) sets the stage-2 collector load and lets the output L-section still match. It was meant to make stage 2 compress by current with a swing near 0.3 V. It does not: at P1dB the stage-2 collector-base junction is 0.56 to 0.78 V forward at the trough at every corner, so stage 2 clips in saturation (design review, M3). A 1 kohm rppd from each output to ground gives the output pins a DC path and keeps mu above 1 far below the band.
- Le2 is 103 pH, not about 0.2 nH. Rc takes the part of the surplus gain that a larger Le2 would have taken. The sizing runs, which held Le2 between 0.1 and 0.3 nH, pushed it to the low end for flatness and output match.
- The capacitive tap has a ratio near 1.3. The neutralized stage-2 input (about 60 fF a side) forms most of the shunt arm, so C2 is only 6 fF.
- The bias branch draws 0.43 mA (96 and 320 uA into the replicas and the 10 uA reference). Each replica's collector is tied to its bias line by a short wide rsil, so that the port list keeps ir and vb apart.
- Stage 2 runs 5 mA at code 4, not about 4 mA. A slow part at 85 C with fast resistors and capacitors had S21 under 14 dB with 4 mA, and stage-2 current buys the most gain there for the least vce at the fast corners. Rfeed2 falls with it to 42 ohm, so that the stage-2 collectors sit where they did.
- Stage 1's CF sits 6 % under the value of least S12, to split the room to negative input conductance between the two sides of the sweep.

## Drawn core

- The stages are built of the kit's fixed Nx 1 npn13G2 cell, sixteen a side in stage 1 and eight a side in stage 2, since the Nx 4 PCell fails LVS. At tt the schematic figures moved by at most 0.3 dB (S21 19.48 to 19.24 dB, NF 2.64 to 2.62 dB).
- lna_stage1, lna_stage2 and lna_replica lost their wire loads. lna_core is simulated in every bench from its Magic extraction.
- lna carries twelve named wiring inductances between the core ports and the blocks outside it, estimated from the drawn wires. Le1 and Le2 are the coil plus the wire.
- Each Le1 coil is 40 pH (38 pH in lna_step), with 100 ohm of rsil across it and a series R-C (12 ohm of rsil, 120 fF of cap_cmim) from its end to ground. The drawn emitter wiring resonates Le1 and its wire near 120 GHz, and above that the stage-1 input resistance turns negative; the R-C keeps the emitter resistive there, and the 100 ohm damps the tank that its capacitor forms with Le1 near 90 GHz. The first cut had a 200 ohm rppd across a 45 pH coil (see the design failure notes).
- The output series capacitor is 110 fF, not about 75 fF, so that the stage-2 collector sees about 100 ohm and vce stays under 1.5 V at ff_cold.
- C2 of the tap stays at 6 fF. The stage-2 input and its drawn wiring form nearly all of the shunt arm.
- CF is set from the neutralization sweep on the extracted core, 23 % under the value of least S12 (26.7 fF in stage 1, 13.8 fF in stage 2), so 20.5 and 10.6 fF. At least S12 the passives-against-transistors crossing with cap wcs missed S11 (see the design failure notes).

## Gain-step variant and model

- `lna_stage2_step` holds the emitter coils of its five sections (`coil_se`), since each section needs an emitter node of its own while the block keeps the ports of `lna_stage2`. Its ep and en are the coils' return to gnd.
- Each switched section has a pmos-switched RC on its base that stands in for the unit's input load while the unit is off. The architecture names only the emitter switch with the base held at vb2, which left the range 0.5 to 1 dB short.
- `lna_step` uses `lna_tank` with Rfeed1 of 77 ohm (parameter lfeed) in place of 50 ohm, so that stage 1 stays under 1.5 V of vce in the low states. `lna` keeps 50 ohm.
- The model's nonlinearity is two tanh in parallel, not one, so that a3 from the low-drive two-tone run and the transistors' IP1dB both hold (design review, E5).

## Real coils

- The coil models have a third form (`form=2`) with the capacitance of the kit's own inductor cell drawn at each coil's inductance, times a scale `cscale` that `lna` passes down. Its loss is a series resistor alone, the form least damped above the band. Its series resistor and inductance are resized so that the impedance at 28 GHz is that of the series-only form, Q 15 included, as a coil drawn to its inductance at 28 GHz would be. S21 at 28 GHz is then the same on every form.
- The capacitance comes from the kit's KLayout PCells inductor3 (centre-tapped, two turns) and inductor2 (one turn), w 2 um and s 2.1 um, drawn at each coil's inductance, with the TopMetal2 and TopMetal1 area, perimeter and sidewall coefficients of the kit's Magic extraction tech (TopMetal2 to substrate 3.233 aF/um2 and 31.175 aF/um, sidewall 227.323 aF/um over the spacing plus 1.893 um). The inductance of a drawn cell is the current-sheet expression for an octagon (Mohan and others, 1999), scaled to the kit's own estimate at the cell's default size (221.5 pH for inductor3, 33.3 pH for inductor2). `scripts/coil_caps.py` prints the table below and fits a power law in L for each cell, which the coil models carry (worst miss 0.16 fF, on Le1).

| coil | L end to end | cell | inner diameter | to substrate | between turns |
|---|---|---|---|---|---|
| Lsh | 261 pH | inductor3 | 29.9 um | 18.3 fF | 6.8 fF |
| Lt | 285 pH | inductor3 | 32.2 um | 19.4 fF | 7.2 fF |
| Lc | 420 pH | inductor3 | 44.9 um | 25.2 fF | 9.6 fF |
| Le1 | 40 pH | inductor2 | 18.1 um | 4.6 fF | 0.1 fF |
| Le1 of lna_step | 38 pH | inductor2 | 17.3 um | 4.4 fF | 0.1 fF |
| Le2 | 34 pH | inductor2 | 15.8 um | 4.0 fF | 0.1 fF |
| gain-step section, a quarter | 25 pH | under inductor2's least (33.3 pH), the law's figures | | 3.1 fF | 0.1 fF |
| gain-step section | 100 pH | inductor2 | 38.9 um | 9.3 fF | 0.1 fF |

- The laws are fitted on the coils of revision 5b5a53c (Lsh 264 pH, Le1 42 pH, sections of 91 and 364 pH), which span the design's range, so that a retune moves no coil model. The table gives the drawn figures at today's sizes, within 0.15 fF of the laws.
- The sparam bench runs all three forms, the capacitive one at 0.5, 1 and 2 times, and the kick bench runs the capacitive form in place of the series-only one.
- `lna_match_out` carries a series R-C from each output pin to ground, 50 ohm of rsil and 15 fF of cap_cmim, and `lna` 50 ohm of rsil across each Le2 (200 ohm before the work on margins), which the architecture does not list. Stage 2 shows a negative differential resistance of about 0.8 ohm at its collectors from 150 to 170 GHz, and with coil capacitance the output port turned nearly lossless there (design review, N1). The resistor damps the source and the R-C loads the port. With 200 ohm they cost 0.05 dB of S21 at 28 GHz at tt. 50 ohm holds the rows with up to 15 fF of wire at each Le2 hot end (design review, Q1).
