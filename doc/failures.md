# Design failures

## Bias mirror ratio set by finger width

- What failed: the first sizing that we simulated for the `lna_bias` mirror set each output unit by its width against a single-finger diode. In a mirror test at tt with L = 1.2u, a 20u diode of one finger drove 1.27 times its current into the same 20u drawn as two fingers of 10u, and 1.32 times into five fingers of 4u.
- Cause: the kit's lv PMOS model gives a strong dependence on finger width in moderate inversion, so legs of another finger width do not mirror by their width ratio.
- Fix: every mirror device is built of one 4u by 1.2u finger and the ratios are finger counts (`nd`, `n1`, `n2`). The 4u diode against five 4u fingers mirrors 5.00.

## Stage-2 collector swing above 1.5 V

- What failed: in an early cut, tuned for S-parameters alone, the p1db bench at tt read 1.64 V of collector-emitter voltage on stage 2 at the input 1 dB compression point.
- Cause: the L-section presented near 300 ohm at each stage-2 collector, so the current-limited swing reached 0.6 V on a 1.03 V collector.
- Fix: a loading resistor Rc (rppd, 260 ohm) across each half of the collector coil, and the match retuned round it. The collector swing at compression fell to about 0.3 V and vce_max to 1.28 V at tt.

## Output match lost when the collector load was cut

- What failed: the first retune that limited the collector-to-output voltage ratio left |Sdd22| at -3.5 dB in band.
- Cause: without a resistive collector load, a low collector impedance can only be had by mismatching the output L-section.
- Fix: the Rc loading resistors above, which set the collector resistance, so the L-section matches it to 50 ohm a side (Sdd22 below -13 dB in band at tt).

## mu pinned at 1 far below the band

- What failed: mu_dm and mu_cm read 1.000 at 1 GHz in the first sparam runs.
- Cause: the series capacitors at both ports make |S11| and |S22| nearly 1 far below the band, and with little transmission mu falls to 1/|S22|.
- Fix: a 1 kohm rppd from each output to ground in lna_match_out, which also gives the output pins a DC path. mu now reads 1.10 at its least, at 1 GHz, for 0.2 dB of in-band gain.

## Vce over 1.5 V at ff_cold with trim code 0

- What failed: the p1db bench at ff_cold with trim code 0, run once outside CI, read vce_max 1.506 V.
- Cause: Rfeed2 of 40 ohm dropped only 0.11 V at the 3 mA of code 0 with bcs resistors, leaving Vc2 at 1.15 V before the swing.
- Fix: Rfeed2 raised to 55 ohm. The same run reads 1.35 V, and ss_cold with code 7 still compresses at -23.0 dBm.

## Stage currents off target from the mirror ratios

- What failed: the first mirror ratios (ir1 107 uA, ir2 267 uA at code 4) gave 3.56 and 4.61 mA in the lna_bias bench. A second set (ir1 91 uA, ir2 229 uA) gave 2.83 and 3.57 mA in the whole amplifier at tt, against 3.0 and 4.0 mA.
- Cause: the first ratios carried a 10 % allowance for the stages' base current, about twice what the stages draw at a beta near 800, and the bias bench's stand-in stages and reference are not the amplifier's own.
- Fix: ratios set on the whole amplifier at tt to nd 5, n1 3, n2 8 (ir1 96 uA, ir2 256 uA), which gives 2.96 and 3.98 mA.

## Tanks and matches detuned by the drawn wiring

- What failed: the first sparam run on the extracted core at tt read S21 9.9 dB at 28 GHz, a peak at 22 GHz and S11 of -3.5 dB.
- Cause: the drawn core carries 470 fF of wiring, eight to ten times the estimated wire loads. Each stage-1 base has about 56 fF, each stage-1 collector and emitter about 49 fF, counting the coupling to the other side, which doubles in differential mode.
- Fix: Lsh, Lt, Lc, Cs, C1, Co, Rt, Rc, Le1 and Le2 retuned on the extracted core with the wiring inductance estimates in place. S21 now peaks at 27.5 GHz at tt, with 18.8 and 18.3 dB at the channel edges beside 19.4 dB at 28 GHz.

## Differential input turns negative near 100 GHz

- What failed: during the retune, every point with Le1 above about 47 pH of coil read mu_dm_high of -1.06 with the series-only coil form at tt, and the first retuned design read -1.07 at ff_cold. |Sdd11| crossed 1 at 97 GHz.
- Cause: the drawn emitter wiring (7.6 fF to ground and 12 fF to the other emitter, so about 32 fF a side in differential mode) with Le1 makes the emitter impedance capacitive near 100 GHz, which gives the degenerated pair a negative input resistance. The series-only coil form has almost no loss there.
- Fix: Le1 held at 45 pH of coil (57 pH with the wire) and a 200 ohm rppd across each Le1 coil. In the final sign-off run mu_dm_high is 1.068 at tt and 1.063 at its least (ss_cold). The resistor added 0.03 dB of NF at tt when it went in (2.82 to 2.85 dB).

## Stage 2 swinging into saturation at ff_cold

- What failed: the first retune with a 60 fF output series capacitor read vce_max 1.487 V at ff_cold, with the stage-2 vce swinging from 0.18 to 1.49 V at P1dB.
- Cause: the L-section stepped 50 ohm up to about 230 ohm at each stage-2 collector, so the output power at P1dB needed a collector swing of about 0.55 V.
- Fix: the series capacitor raised to 110 fF, which steps up to about 100 ohm, and the match retuned round it. vce_max at ff_cold is 1.34 V.

## Circuit fault no longer reached the simulation

- What failed: once lna.toml gave lna_core its layout key, the planted CF fault (a stage-1 CF returned to its own base in the lna_stage1 schematic) was no longer caught by the s21 row.
- Cause: every bench now simulates the core from its Magic extraction, so a patch to the stage schematic changes nothing that is simulated.
- Fix: the same slip is planted in signoff/lna_core.toml, where LVS of the drawn core against the schematic catches it. The circuit fault of lna.toml is now a slip in the interstage tank, which is still schematic, caught by the s21 row.

## S11 missed at the cap-wcs crossing

- What failed: `make crossings` on the extracted core read S11 of -7.35 dB at ff_hot_rc_wcs (mos ff, hbt bcs, res and cap wcs, 85 C, 1.26 V) with CF at the value of least S12.
- Cause: cap_cmim at wcs against Cbc at bcs puts CF/Cbc near 1.2, which over-neutralizes both pairs and moves the stage-1 input conductance. A copy of the deck with the cap section at bcs read -13.2 dB.
- Fix: CF drawn 23 % under least S12, after a first move of 12 % still read -8.57 dB. Lt went from 300 to 285 pH to keep the peak in band. The crossing now reads -10.27 dB, and the opposite crossing (ss_cold_rc_bcs) -10.07 dB.

## Neutralization sweep found no onset for stage 2

- What failed: the first sign-off run with CF under least S12 reported no value for the neutralization rows at ss_hot. The post script found no over-neutralization onset in stage 2 up to +150 % of its CF.
- Cause: the sweep is relative to the nominal CF, which had moved 23 % down, while the stage-2 onset sits about 100 % above least S12 at ss_hot.
- Fix: the sweep runs to +200 % of the nominal CF. The stage-2 onset at ss_hot is found at 103 % above least S12.

## Model bench refused its own two-tone fit

- What failed: the first run of the model bench at tt stopped with the third-order product rising 2.62 dB/dB between the two drives, where the fit asks for 3 within 0.3.
- Cause: the two-tone transient let the amplifier settle for only 0.3 ns before its 1 ns window, and at -45 dBm a tone the products sat near -62 dBc, so what was left of the start-up moved the lower drive's products by up to 5 dB between the two sides.
- Fix: 0.5 ns to settle and drives of -42 and -36 dBm a tone. A copy of the deck with 1.5 and 2.5 ns records agreed within 0.3 dB at -45 dBm, and the slope now reads within 0.3 of 3 at every corner.

## Model bench without the drawn core

- What failed: with lna_core left out of the model bench's `cell` list, to list leaf blocks only, ngspice stopped on an unknown subcircuit lna_core.
- Cause: signoff writes into `$SIGNOFF_NETLIST` only the cells that the bench lists, and the extracted core is one of them.
- Fix: lna_core stays in the list beside the leaf blocks, and the netlist's first cell reads "lna_core, extracted by Magic".

## Model S11 off in its dip

- What failed: the first fit gave the model an S11 up to 1.49 dB from the transistors' between 26.5 and 29.5 GHz at tt, while the fit itself reported 0.27 dB.
- Cause: each port was fitted to the transistors' short-circuit Y11 and Y22. Their S12 of about -50 dB with 19 dB of S21 feeds back about -32 dB into S11, which moves a -16 dB dip by more than a dB. The model has no S12, so its S11 is the port's own reflection.
- Fix: each port is fitted to the admittance seen with the other port terminated in 100 ohm, with the channel weighted ten times. The sign-off run reads S11 within 0.76 dB and S22 within 0.25 dB across the channel at every corner.

## First model fault not caught

- What failed: the first planted fault for the model, both Rt drawn with the 1.3 um length of the Le1 damping resistor (near 200 ohm in place of 370 ohm), left the model's S21 at 14.55 dB at ss_hot, over the 14 dB row.
- Cause: the stage-1 collector also sees the transistors' output and the loaded tap, so halving Rt costs only 1.5 dB.
- Fix: the planted fault is now the shunt tap capacitor C2 drawn at the size of C1, which reads 10.5 dB at ss_hot and 15.0 dB at tt.

## Model compresses earlier than the transistors

- What failed: with a3 from the two-tone run, the one-parameter tanh model u = vsat tanh(v/vsat) put its input 1 dB compression point 2.8 to 7.7 dB under the transistors' at every corner (-23.5 against -18.2 dBm at tt). Compression records made on the model were 3 to 8 dB pessimistic.
- Cause: the transistors' low-drive IIP3 lies only 1.2 to 6.2 dB over their P1dB, where a cubic, and a tanh with its cubic, put 9.6 dB. Their third-order products at low drive are stronger than their compression implies, and a tanh has no parameter left to follow both once a3 is fixed.
- Fix: the nonlinearity is now two tanh in parallel, u = alpha vsat1 tanh(v/vsat1) + (1 - alpha) vsat2 tanh(v/vsat2) with alpha 0.08. A small early share carries most of a3 and levels off 0.72 dB down, and the late share sets P1dB. a3 still comes from the low-drive two-tone run (design review, E5), and vsat2 is fitted to the transistors' IP1dB of the bench's own compression run by a describing-function calculation on the model's static curve. The row model_ip1db_agreement now holds the two within 1 dB either way.

## Gain steps shrunk by the interstage load

- What failed: the first lna_stage2_step, with its units switched off at their emitters and nothing else, gave about 5.2 dB from state 0 to state 4 at tt and 4.7 dB at ss_hot, against 6.0 dB from the unit count, in `signoff sim signoff/lna_step.toml step_sparam` during design. The final design without its hold gives 5.46 and 5.02 dB (note Runs outside CI).
- Cause: an off unit no longer loads the stage-2 base with its input conductance and diffusion capacitance, so the interstage tank rises in Q and moves up in frequency as units go off, and stage 1 gains what stage 2 loses. At ss corners 28 GHz sits above the tank peak, where the lost capacitance raises the gain most.
- Fix: an input hold of each switched section, a pmos referred to vb in series with 4 fF to gnd on each base, on while its section is off. The fixed section carries 3 ohm of rsil, which raises the switched share of Gm so that the range holds 6 dB at ss_hot.

## Operating point of the off sections

- What failed: with a section off, its emitter and coil and the hold nodes had no dc path, the operating point failed through gmin and source stepping at most states, and ngspice fell back to a transient operating point. The figures of a state then hung on the state run before it.
- Cause: floating nodes behind an off switch and an off pmos.
- Fix: 50 kohm of rppd from the cold end of each switched coil to its return and from each hold node to vb. Every state now converges at the first try.

## Hold pmos wired with gate and source swapped

- What failed: the first hold netlist gave the same S21 in every state with any hold size, and a hold of any size moved the 0 dB state by up to 1.5 dB.
- Cause: the pmos was written as drain, source, gate instead of the kit's drain, gate, source, so its gate hung on the RC and its source on the gain pin.
- Fix: terminal order corrected, then checked with a one-device deck (1.76 mS on, 0.26 uS off at 28 GHz for 8 um).

## Switch gates not held at RF

- What failed: the steps and the 0 dB gain moved with the hold width by more than the hold itself could explain.
- Cause: the gain pins were driven through 1 kohm only, so the gate capacitance of the switches and holds coupled the emitters and bases to a floating gate line.
- Fix: 0.6 pF of cap_cmim from each gain pin to gnd inside the block.

## MOS-capacitor hold

- What failed: a hold made of a pmos capacitor alone (gate on the gain pin, source and drain on the base) held the range at every corner, 5.98 to 6.26 dB, but put 11 to 12 degrees of insertion phase on state 4.
- Cause: the unit that goes off takes about 0.45 mS and only 1.8 fF per side away from the base (read by a current probe at the stage-2 bases), so a capacitive hold overcorrects the tuning and leaves the Q change.
- Fix: the pmos in series with a small cap_cmim, whose on resistance gives the conductance.

## Stage-1 vce past 1.5 V in the low gain states

- What failed: `signoff run signoff/lna_step.toml` on revision 1bd2223 reads vce_max 1.65 V at ff_hot and 1.56 V at ff_cold, in states 2 to 4, against 1.5 V.
- Cause: with units off, stage 2 compresses later, so the input 1 dB point rises by up to 7 dB (to -8.5 dBm at ff_hot in state 4) and the stage-1 collector swings further before the amplifier compresses. Stage 2 stays under 1.37 V over the whole drive sweep. The stage-1 vce at a given drive is the same in every state within 0.02 V, so only an earlier compression or a lower collector helps.
- Fix: the third of three attempts below. Rfeed1 of the variant is 77 ohm in place of 50 ohm, which lowers the stage-1 collectors by 0.08 V, and stage 1 now clips softly before 1.5 V. The runs are in the note Runs outside CI, section Gain-step vce attempts.

We made three attempts, each first run with `step_sparam` at tt:

1. Step at the tap, with all eight stage-2 units on and switched pmos shunts across the stage-2 bases. Stage 2 would then compress at the same stage-1 swing in every state. It failed at tt. The base is the low side of the capacitive tap, tens of ohms differential, so 300 ohm of shunt gave 0.42 dB of range, and the off shunts took 0.56 dB from state 0 and put 7.8 degrees on state 4. We stopped before the P1dB runs.
2. The same shunts across the stage-1 collectors. 500 ohm differential gave 1.6 dB of range with 9.1 degrees of phase, and shunts five times larger gave 3.6 dB with 25.5 degrees, while their off pmos took S21 of state 0 from 18.4 to 15.5 dB. The collector node is about 100 ohm differential near the tank peak and the shunt moves its Q, so a resistive step there rotates the phase. Stopped before the P1dB runs.
3. Lower stage-1 collector dc in the variant only, by a parameter lfeed of lna_tank (lna keeps 0.92 um). With lfeed 1.55 um the worst vce_max is 1.39 V at ff_hot and 1.27 V at ff_cold, IP1dB of state 0 falls by 0.85 dB at ff_cold (to -19.38 dBm) and the step rows at tt hold. The final run of all rows at every corner is in the README section Gain-step variant.

## Compiled two-tanh model passed no signal

- What failed: the first build of the two-tanh model gave zero forward transmission in ngspice, in the S-parameter run and in every transient, with the parameters printed correct by a $strobe.
- Cause: not found. Each tanh term alone passed the signal, and so did the sum with one of its factors changed, which points at OpenVAF's build of the sum when V(x, gnd) stands in both terms.
- Fix: the model reads V(x, gnd) once into a variable v and writes the sum on v. `tests/test_model.py` checks the compiled model's S21, IM3 and IP1dB against the fit's own equations, which would catch a return of the fault.

## p1db bench read compression before the bias settled

- What failed: the p1db bench read each drive level from a 1.2 ns record, and its vce_max came out 44 to 77 mV under the settled figure at tt, ff_cold and ss_cold on the extracted core (`make p1db-settle`). Its IP1dB read 0.5 to 2.8 dB low.
- Cause: under drive the stage currents roughly double, and the stage-2 base feed and the replica hold capacitors take 2 to 4 ns to follow. The unsettled gain puts IP1dB a level too low, and vce_max is read only up to IP1dB, so the swing of the next level was left out.
- Fix: from -28 dBm up each level is a 4 ns record, within 0.013 dB of 8 ns at the four corners run. Each level still starts from idle, so the turn-on swing stays in vce_max.

## S21 under 14 dB at ss_hot with trim code 0

- What failed: with the trim pins tied for code 0, S21 at 28 GHz read 13.75 dB at ss_hot on the extracted core (11.9 dB at 29.5 GHz), under the specification's 14 dB. The trim was only run at code 4 in CI.
- Cause: code 0 took both stage currents to 12/16 of nominal, which cost 2.2 dB of S21, against 1.96 dB of margin at ss_hot with code 4.
- Fix: the trim steps below code 4 are halved, so code 0 keeps 28/32 of nominal and codes 4 to 7 are unchanged. `lna_bias` adds two legs, each switched by a NAND of two trim bits. S21 at ss_hot with code 0 reads 14.99 dB (`signoff sim`, before the emitter damping below) and vce_max at ff_hot with code 0 1.478 V. Two other attempts were not kept: Rc at 400 ohm a side (14.06 dB, and vce_max 1.450 V at ff_cold with code 0), and a uniform step of 1/32 (14.99 dB, but code 7 only 109 % of nominal, half the up-trim a slow part needs).

## Negative stage-1 input from 112 to 158 GHz

- What failed: with the S-parameter sweep taken to 300 GHz, abs(Sdd11) passed 1 from 112 to 158 GHz at tt with the series-only coil (mu_dm -1.035, K_dm -11), and mu_dm read -1.054 at ff_cold with code 7. The rows stopped at 100 GHz, so CI did not see it.
- Cause: the drawn emitter wiring (about 30 fF a side in differential mode) resonates with Le1 and its wire near 120 GHz. Above that the emitter looks capacitive, which turns the stage-1 input resistance negative, the mechanism of L1 one octave up.
- Fix: a series 12 ohm rsil and 120 fF cap_cmim from each Le1 end to ground keeps the emitter resistive there. Its capacitor forms a tank with Le1 near 90 GHz, so the 200 ohm across Le1 became 100 ohm of rsil, and Le1 went from 45 to 42 pH to keep the match. A first cut with 10 ohm and 100 fF held with ideal elements but gave mu_dm_hi -1.13 at ff_cold with the kit's devices, whose bcs resistance left that tank underdamped. Damping at the stage-1 base with 1 to 2 ohm also worked but cost 0.4 to 0.8 dB of S21. The fix costs 0.18 dB of S21 and 0.10 dB of NF at tt, and s11_wide at ff_cold moves from -10.8 to -9.8 dB.

## Kick bench blind to a slow ring near 120 GHz

- What failed: the kick bench read the old emitter network as decaying, although the input was negative near 120 GHz.
- Cause: its kicks went into the stage-1 collectors and stage-2 bases, and gear integration at 0.5 ps damps a 120 GHz ring by about 10 % a period, which hid a growth of a few percent a period.
- Fix: two more runs kick the stage-1 bases with each input ended in 13 pH, which resonates it near 120 GHz, with trapezoidal integration at 0.25 ps. On the old network they grow by 14.1 dB at tt and 40.3 dB at ff_cold, and with the fix they fall by more than 100 dB.

## Stage 1 past 1.5 V of vce under a -10 dBm blocker

- What failed: a 20 ns burst of -10 dBm at 28 GHz drives the stage-1 vce to 1.55 V at ff_cold and 1.54 V at ff_hot (blocker bench, code 4). The p1db bench, taken on past P1dB, puts the drive at which any vce reaches 1.5 V at -11.4 dBm at ff_hot and -12.1 dBm at ff_cold.
- Cause: stage 1 idles near 1.11 V of collector at the fast corners, and 1 to 3 dB past P1dB its swing takes the peak over 1.5 V. The locked vce row is read only up to P1dB.
- Fix: none yet. The absolute maximum input is given in the datasheet for each corner and code, and the stretch row of -10 dBm stays listed as missed in `signoff/pending`. Lower stage-1 collectors would cost collector-base reverse bias at ss_cold (the gain-step variant's Rfeed1 of 77 ohm left 0.04 V).

## Ring near 169 GHz into reactive ends on the capacitive coil form

- What failed: with the coil capacitance at twice the kit cell's figures, the amplifier rings near 169 GHz at ff_cold into lossless ends. The kick bench's aimed run, a 1 mA differential kick at the outputs with both ports ended in the reactances that the deck's own AC reading gives, reads the table below (`signoff sim signoff/lna.toml kick --corner ff_cold --samples 0` on revision 55d45d6, design files of 7bba44b, extracted core), against the row kick_aim_decay of -10 dB.
- Cause: as far as we can tell, the output port turning negative once the input is nearly shorted. With the inputs in 50 ohm a side abs(Sdd22) peaks at 0.997 near 168.7 GHz, so no load alone grows a ring (such a run decayed by about 20 dB/ns). With 0.83 ohm across the inputs the output reflection reaches 1.011, the point where mu_dm is 0.9893, and a rational fit to the AC response of the same ended circuit has a pole at 168.9 GHz that grows by 9.6 dB/ns. At the kit cell's own capacitance the largest output reflection that lossless ends give is 0.999 at codes 4 and 7 at ff_cold, and the same run decays (-7.7 and -6.1 dB).
- Fix: 200 ohm across each Le2 and a series R-C at each output pin (next note). The aimed run then aims near 260 GHz at ff_cold and decays by 112.5 dB (`signoff sim signoff/lna.toml kick --corner ff_cold --samples 0` on revision 9b0a4e9, extracted core).

| code | kick_aim_growth_db | aimed frequency (GHz) | output reflection | reactance across the inputs (ohm) | reactance across the outputs (ohm) |
|---|---|---|---|---|---|
| 0 | +5.95 | 168.66 | 1.0078 | 0.61 | 23.3 |
| 4 | +6.57 | 168.87 | 1.0108 | 0.83 | 22.9 |
| 7 | +5.89 | 169.06 | 1.0155 | 1.13 | 22.3 |

## Output port near lossless from 150 to 170 GHz on coils with capacitance

- What failed: on the coil form with the kit inductor cell's capacitance (issue on real coils), the sparam bench at ff_cold on the extracted core read mu_dm from 100 to 300 GHz of 0.9893 at twice the cell's capacitance with code 4 and 0.9847 with code 7, both near 169 GHz, and 1.0010 at once the cell's figures (`signoff sim signoff/lna.toml sparam --corner ff_cold --samples 0` on revision 1dc5333). abs(Sdd22) read 0.996 and abs(Sdd11) 0.989 there. S21 at 28 GHz showed nothing of it.
- Cause: stage 2. With the output network taken off and the collectors fed through ideal chokes, the differential resistance into the stage-2 collectors is negative from 150 to 170 GHz, least -0.8 ohm at 169 GHz (ff_cold, code 7, capacitive form at twice its figures). It needs both the emitter inductance (emitters shorted, it is gone) and a reactive base (50 ohm at each stage-2 base, it is gone). Above their self-resonance Lc and the series C pass it to the pins, so the output port turns nearly lossless. An R-C at the tank's tap changed nothing. An R-C at each stage-2 emitter or a resistor across Le2 moved the dip (to 154 and 159 to 165 GHz) and cost 0.2 to 0.4 dB of S21.
- Fix: 200 ohm of rsil across each Le2 damps the source, and a series R-C at each output pin in lna_match_out, 50 ohm of rsil and 15 fF of cap_cmim, loads the pins from 150 GHz up and barely at 28 GHz. The R-C alone lifted mu_dm to 1.0117, but the aimed kick then decayed by only 10.5 dB at ff_cold with code 7; with the resistor too it decays by 112 dB. 100 ohm across Le2 did as well on both and cost the stage-1 neutralization margin 4 points at ff_cold (19.7 %), 200 ohm costs 2 (21.6 %). mu_dm from 100 to 300 GHz now reads at least 1.013 on every coil form, corner and trim end (ff_cold, code 7). At 28 GHz S21 fell from 19.19 to 19.14 dB at tt and from 15.80 to 15.75 dB at ss_hot, S11 moved from -15.28 to -15.24 dB at tt, NF stayed at 2.80 dB at tt and moved from 3.784 to 3.787 dB at ss_hot, and IP1dB at tt moved from -16.51 to -16.73 dBm, of which the R-C takes 0.27 dB (-16.46 dBm without it, `signoff sim signoff/lna.toml p1db --corner tt --at code=4` on acb78af and on a copy without the R-C). Before from the clean-clone CI run of 52eeb44, after from `signoff sim signoff/lna.toml sparam`, `noise`, `kick` and `neutralization` on revision 9b0a4e9, extracted core.

## S11 at the channel's edges missed at the fast corners

- What failed: S11 from 26.5 to 29.5 GHz, the specification's stretch limit of -10 dB, read -9.26 dB at ff_hot and -9.76 dB at ff_cold with code 4 in the clean-clone run of 5b5a53c, and -8.53 dB at ff_hot with code 0. The locked row from 27 to 29 GHz held.
- Cause: the fast HBT corner raises the stage-1 input's real part to about 140 ohm differential, and the high-pass L with 200 fF of series C centres its match near 29 GHz there, so the low edge goes first. The stage-1 emitter R-C had already cost 1 dB there.
- Fix, in part: a smaller Cs centres the match lower, but then the slow HBT corner with bcs passives, a crossing outside the lock, falls off the locked band, in lna_step first. 137 fF with Lsh 261 pH and Le1 40 pH held -10.95 dB over the wide band at every corner and trim end of lna but gave -7.62 dB from 27 to 29 GHz at ss_cold_rc_bcs with code 7; 152 fF with 267 pH gave -11.04 and -8.26 dB; 167 fF gave -9.43 and -9.11 dB in lna, but -8.66 dB in lna_step at that crossing. We kept 183 fF with 261 pH and Le1 40 pH: -8.78 dB over the wide band (ff_hot, code 0), -9.47 dB at the crossings in lna and -9.06 dB in lna_step, and 0.08 dB more S21 at ss_hot with code 0 than 200 fF gave. The stretch rows stay listed as missed. Figures of lna from one sweep of the tt sparam deck of revision eb04f95 rewritten for each corner and crossing, of lna_step from its crossing deck (design review, S11 over the whole channel).

## Stage-2 emitter node negative with 10 fF of wire

- What failed: with capacitance added at each Le2 hot end on the capacitance-free coil forms, least mu_dm from 100 to 300 GHz at ff_cold with code 7 read 1.014 at 4 fF, 1.002 at 7 fF and 0.940 at 10 fF, near 166 to 170 GHz with abs(Sdd22) 0.995, and 0.978 at ff_hot (design review, Q1, revision 5b5a53c, extracted core). The wire from the core's emitter port to a coil outside the core adds that much.
- Cause: the capacitance tunes Le2 into a tank near 170 GHz, where the stage-2 collectors show the negative resistance of the ring near 169 GHz below. 200 ohm across Le2 was sized for 4 fF at the node.
- Fix: 50 ohm of rsil across each Le2. The sparam bench's parameter cemit puts a capacitance at every emitter coil's hot end, and the sparam_cemit bench holds K and mu in every band with 15 fF there, on the series-only form and the capacitive form at twice its figures, at every corner and trim end. Its price and the other attempts are in the design review (Q1) and the note Runs outside CI.

## Gain-step variant negative near 155 GHz on coils with capacitance

- What failed: with the capacitive coil form at twice its figures at ff_cold, the 0 dB state of lna_step turned negative in both modes, mu_dm 0.965 at 156 GHz and mu_cm 0.959 at 153.5 GHz with code 7 (design review, Q2, revision 5b5a53c). Its aimed kicks, one a mode with both ports ended in the reactances of largest output reflection, grew on that circuit.
- Cause: each one-unit section had 364 pH of emitter coil outside the core, with its winding capacitance and its wire at the hot end. That node resonates near 50 to 70 GHz, and above it the emitter looks capacitive and the base negative, in both modes, since the sections have no common emitter node to cancel the common mode.
- Fix: lighter section coils, 100 pH a unit and 25 pH for the four-unit fixed section, whose winding capacitance is about a third, with the switches widened to 400 um and the fixed section's resistor at 3.6 ohm so that range and gain hold (next note). No damping resistor is needed, and the variant's K and mu rows hold in every band and state with 15 fF at each section coil. 120 pH sections were stable too. A 100 ohm rsil in each section's base held the 364 pH sections but cost 0.8 dB of S21 at ss_hot.

| run | revision | corner, code | kick_aim_dm_growth_db | kick_aim_cm_growth_db |
|---|---|---|---|---|
| before | 3b9a14b, design files of 5b5a53c | ff_cold, 7 | +37.3 (156.4 GHz) | +34.9 (153.5 GHz) |
| after | 91c637f | ff_cold, 7 | -37.0 | -65.2 |

Both from `signoff sim signoff/lna_step.toml step_kick --corner ff_cold --at code=7`, schematic. The after run has the wider input match and Le1 at 40 pH, before the variant's Le1 went to 38 pH.

## Variant's 0 dB state under 14 dB at ss_hot with code 0

- What failed: lna_step in its 0 dB state read 13.24 dB of S21 at 28 GHz at ss_hot with code 0, 14.20 dB with code 4, against the specification's 14 dB (design review, N4 and S1).
- Cause: the sections carried lna's full stage-2 degeneration, eight times Le2 a unit, on top of the switch resistance, and the fixed section's resistor, which holds the range at ss_hot, costs gain in the full state.
- Fix: the degeneration itself is the lever, since the sections had to be lighter for stability too. Three recorded attempts, `signoff sim signoff/lna_step.toml step_sparam --corner ss_hot --at code=0,4,7`, schematic:

| attempt | revision | S21 code 0 (dB) | S21 code 4 (dB) | S21 code 7 (dB) | step_range (dB) |
|---|---|---|---|---|---|
| none, 364 pH sections | 5b5a53c | 13.24 | 14.20 | 15.29 | 6.14 |
| 120 pH sections, 5 ohm fixed resistor | 0c2f283 | 13.84 | 14.87 | 16.05 | 6.25 |
| 100 pH sections, 400 um switches, 3.6 ohm | 1863705 | 14.06 | 15.11 | 16.31 | 6.02 |
| the same with the wider input match (Le1 40 pH) | 91c637f | 13.98 | | 16.19 | 6.01 |
| the same with Le1 38 pH in the variant | 5c6996b | 14.04 | | 16.26 | 6.00 |

The wider input match took back 0.08 dB, and Le1 at 38 pH in the variant alone returns 0.06 dB with NF 0.03 dB lower at ss_hot (5.15 dB, worst state). step_vce_max_trim_ends at ff_hot with code 0 reads 1.47 V. The range at ss_hot is now the binding figure, 6.00 dB against 6 dB.

## Clean-clone run of 9c308f2: a repeated time stamp and a lost en-low operating point

- What failed: `signoff run signoff/lna.toml` ended in SIGNOFF FAIL. The function bench at ss_cold gave no figure, since its post script refused `function.txt` with "time not increasing" at the record's last line. The stretch row off_abs_max_input read "not measured" at ss_hot, where the en-low operating point failed.
- Cause: the transient's last step before its stop time was about 4 fs long, and eight printed digits wrote both time points as 1.10200000e-06. The off_input deck solved with KLU, which lost the operating point at ss_hot with rshunt at 1e11, while 1e12 had lost the p1db operating point at ss_hot with code 7 in the run before.
- Fix: the transient decks print twelve digits, and off_input uses the default solver. At ss_cold the function bench then read 18.99 dB, and off_input read every corner within 3e-5 dB of the KLU figures where those had converged (`signoff sim`, clean clone of 9c308f2 with the change, extracted core).

## S21 under 14 dB where slow transistors meet fast passives at 85 C

- What failed: at the crossing of ss MOS and wcs HBT with bcs resistors and capacitors at 85 C and 1.14 V, S21 at 28 GHz read 13.13 dB with code 0, 14.04 dB with code 4 and 15.08 dB with code 7, worst coil form, against the specification's 14 dB. lna_step in its 0 dB state read 13.57 dB with code 0.
- Cause: at ss_hot the gain had 0.8 dB over the limit with code 0, and fast passives take 1.7 dB more at the same supply current. bcs capacitors put CF further under the slow HBT's Cbc and detune the tank and matches, and bcs resistors lower the tank and output loads. `make crossings` set passives against transistors only at 27 C and below or on fast transistors, so the case was never run.
- Fix: `make crossings` runs both passives crossings at both temperatures, and sparam at codes 0 and 7 where S21 is least. Stage 2 runs 5 mA in place of 4 mA, with Rfeed2 at 42 ohm so that its collectors sit where they did, Lc goes to 420 pH and Rt to 400 ohm.

Levers priced on copies of the crossing's sparam deck with code 0, series-only form, one at a time (S21 before 13.13 dB):

| change | S21 (dB) | S11, 27 to 29 GHz (dB) |
|---|---|---|
| none | 13.13 | -9.99 |
| Rt 450 ohm | 13.50 | -9.75 |
| Rc 380 ohm | 13.42 | -10.02 |
| Le2 28 pH | 13.32 | -10.01 |
| Lt 88 pH | 13.02 | -8.53 |
| stage 1 at 4 mA | 13.87 | -9.64 |
| stage 2 at 4.5 mA | 13.60 | -10.08 |
| stage 2 at 5 mA, Rfeed2 44 ohm | 14.02 | -10.15 |
| stage 2 at 5 mA, Rfeed2 42 ohm, Lc 420 pH, Rt 400 ohm (kept) | 14.32 | -10.09 |

Stage-2 current buys the most gain and improves S11, and it lowers vce at P1dB at ff_hot with code 0, since the input compresses earlier. Le2 at 30 pH in place of Rt 400 ohm gave 14.31 dB but is under the least that inductor2 draws at w 2 um, so it was left out. Rfeed2 at 44 ohm left the stage-2 collector-base junction 67 mV forward at idle at ss_cold with code 7 (a listed miss at 55 mV), and 42 ohm holds it at 54 mV.

On the way the kick bench lost its operating point at ss_hot with codes 0 and 7 under KLU, and the step P1dB bench that of states 2 and 3 at ss_hot with code 7. Both now use the default solver, which reads the same figures within 2e-5 dB where KLU converges. The variant's step_range fell to 5.992 dB at ss_hot with the stronger stage 2, so its fixed-section rsil went from 3.6 to 3.8 ohm.

Two benches of the variant followed. Stage 2 at 5 mA put the insertion phase of the low states over 5 deg at the slow crossings with bcs passives (5.06 and 5.16 deg), so the input hold went from 4 to 2.6 fF (4.79 and 4.97 deg). In the clean-clone run of 710ea2e eight step P1dB runs at the trim ends had not ended after signoff's 30 minutes, under nice beside lna, which ran 2135 s; the bench may now take 60 minutes.

## Variant's S11 over -9 dB at ff_hot with trim code 0

- What failed: lna_step read -8.68 dB of S11 from 27 to 29 GHz at ff_hot with code 0, state 0 on the two-resistor coil form, against the specification's -9 dB (-8.88 and -9.06 dB in states 1 and 2). No row ran S11 of the variant at the trim ends, and lna's row there was a stretch row.
- Cause: at code 0 stage 1 runs 12.5 % under code 4, and the input's real part, which wT Le1 sets, falls with it. At ff the match is centred high and leaves about +j58 ohm at 27 GHz, so the input read 69 + j58 ohm there (differential), against 76 + j56 ohm with code 4. The variant's Le1 of 38 pH, under lna's 40 pH, lowered the real part further. The same bench read -10.39 dB for lna.
- Fix: the variant's Le1 goes to 46 pH and its series Cs to 170 fF (lna_match_in takes the side of Cs as a parameter, and lna keeps 183 fF). The larger Le1 raises the real part at every corner, which holds the slow HBT with bcs passives at 29 GHz, and the smaller Cs spends that margin on the +j58 ohm at 27 GHz. The S11, S21, NF and IP1dB rows at codes 0 and 7 now bind in both amplifiers.

Attempts and levers on a probe deck of the variant with the bench's pins (schematic, two-resistor and series-only forms), design files of revision 3ceea48 changed one at a time. S11 is the worse of the two forms and S21 that of the two-resistor form.

| change | S11 ff_hot, code 0 (dB) | S11 ss_cold_rc_bcs, code 7 (dB) | S11 ff_cold_rc_wcs, code 7 (dB) | S21 ss_hot_rc_bcs, code 0 (dB) |
|---|---|---|---|---|
| none (Le1 38 pH, Cs 183 fF) | -8.68 | -9.17 | -12.94 | 15.08 |
| Le1 40 pH | -8.85 | -9.44 | -12.57 | 14.99 |
| attempt 1, Le1 44 pH | -9.09 | -9.99 | -11.83 | 14.82 |
| Le1 50 pH | -9.20 | -10.86 | -10.76 | 14.55 |
| 150 ohm across Le1 | -8.83 | -9.13 | -13.15 | 15.07 |
| attempt 2, Le1 44 pH, 200 ohm across Le1 | -9.40 | -9.88 | -12.12 | 14.80 |
| CF 23.4 fF in lna_stage1 | -9.03 | -11.23 | | 15.43 |
| Le1 40 pH, CF 22.3 fF | -9.05 | -10.63 | -9.68 | 15.20 |
| Le1 44 pH, Cs 170 fF | -9.63 | -9.39 | -12.48 | 14.77 |
| attempt 3, Le1 46 pH, Cs 170 fF (kept) | -9.69 | -9.65 | -12.06 | 14.68 |
| Le1 48 pH, Cs 164 fF | -9.99 | -9.58 | -11.96 | 14.57 |

- Le1 alone levels off near -9.2 dB and costs 0.08 dB of S21 a pH.
- More resistance across Le1 helps at ff, but 200 ohm turned the common mode negative from 100 to 300 GHz with 15 fF at each emitter coil's hot end (mu_cm 0.998 at ff_cold with code 7, `signoff sim` of step_sparam). That row had 0.0013 to spare before.
- More CF helps S11 at the slow crossings most, but it sits in lna_stage1, which lna shares, and it moves CF toward the over-neutralization onset, where the crossing with wcs passives loses S11.
