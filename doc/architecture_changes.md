# Changes from the architecture

The ports of every block are those of the architecture's table. The contents differ from it in the places below, each found while sizing the first cut.

- The single-ended coil (Le1, Le2) is its own subcircuit, `coil_se`, in its own file. The sign-off tool copies one subcircuit for each listed cell, so a second subcircuit in `coil.spice` was dropped from the decks. Its loss is sized the same way, on L with k = 0.
- `lna_match_out` carries two elements that the architecture does not list. Rc (260 ohm of rppd across each half of the collector coil) sets the stage-2 collector load, so that stage 2 compresses by current with a swing near 0.3 V and the output L-section still matches. A 1 kohm rppd from each output to ground gives the output pins a DC path and keeps mu above 1 far below the band.
- Le2 is 103 pH, not about 0.2 nH. Rc takes the part of the surplus gain that a larger Le2 would have taken. The sizing runs, which held Le2 between 0.1 and 0.3 nH, pushed it to the low end for flatness and output match.
- The capacitive tap has a ratio near 1.3. The neutralized stage-2 input (about 60 fF a side) forms most of the shunt arm, so C2 is only 6 fF.
- The bias branch draws 0.36 mA (96 and 256 uA into the replicas and the 10 uA reference). Each replica's collector is tied to its bias line by a short wide rsil, so that the port list keeps ir and vb apart.
- Stage 1's CF sits 6 % under the value of least S12, to split the room to negative input conductance between the two sides of the sweep.
