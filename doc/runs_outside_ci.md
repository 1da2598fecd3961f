# Runs outside CI

These runs were made once, by hand, on copies of the decks that `signoff sim` writes, and are recorded here with what was and was not run. All are on the schematic.

## Trim extremes of the whole amplifier

The p1db deck of the sign-off configuration, with the trim pins tied for code 0 or 7 instead of 4. Design as in this revision (Rfeed2 55 ohm).

| corner | code | ip1db (dBm) | small-signal gain (dB) | vce_max (V) |
|---|---|---|---|---|
| ff_cold | 0 | -18.9 | 20.1 | 1.35 |
| ff_cold | 7 | -22.1 | 22.7 | 1.29 |
| ss_cold | 7 | -23.0 | 20.2 | 1.07 |

With Rfeed2 at 40 ohm the ff_cold code-0 run read 1.506 V, which is why Rfeed2 was raised (see the design failure notes). Trim extremes of the other benches were not run.

## Bias block at crossings

The `bias` deck, run by a script that swaps the kit's corner sections, with the first mirror ratios (nd 3, n1 2, n2 5), not the present ones (nd 5, n1 3, n2 8). Codes 0 and 7 at ff_hot with 1.14 V, ss_cold with 1.26 V, ss_cold with bcs passives, ff_hot with wcs passives, ss_hot with bcs HBT and ff_cold with wcs HBT: all twelve runs settled within 0.36 us of enable. These have not been repeated with the present ratios. The present ratios are covered at the five corners of the lock by the `bias` rows of the sign-off run.

## Resistor noise

A `.noise` run at 28 GHz on one rppd of 200 ohm (w 2 um, l 1.3 um) into an open circuit gave 1.83 nV/sqrt(Hz), against 1.82 nV/sqrt(Hz) for 4kTR at 27 C, so the kit's r3_cmc poly resistors make thermal noise in ngspice.

## Not run yet

The crossings of the whole amplifier (slow and cold, fast and hot at low supply, passives against transistors) are listed in `signoff/pending`.
