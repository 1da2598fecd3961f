# Runs outside CI

Each run below was made once, outside CI, on a copy of a deck that `signoff sim` writes, or on the Verilog-A model, and is recorded with what was and was not run. Each section says which netlist or model it ran on. The trim extremes and the first crossing section are on the schematic, the rest on the extracted core.

## Trim extremes of the whole amplifier

The p1db deck of the sign-off configuration, with the trim pins tied for code 0 or 7 instead of 4, on the schematic before lna_core was drawn (Rfeed2 55 ohm).

| corner | code | ip1db (dBm) | small-signal gain (dB) | vce_max (V) |
|---|---|---|---|---|
| ff_cold | 0 | -18.9 | 20.1 | 1.35 |
| ff_cold | 7 | -22.1 | 22.7 | 1.29 |
| ss_cold | 7 | -23.0 | 20.2 | 1.07 |

With Rfeed2 at 40 ohm the ff_cold code-0 run read 1.506 V, which is why Rfeed2 was raised (see the design failure notes). Trim extremes of the other benches were not run.

## Crossings on the schematic

These runs are on the schematic, before lna_core was drawn. `make crossings` runs every bench of the sign-off configuration except `coil`, whose lumped coil has no corner dependence, at four crossings of the specification's ranges and then at the trim extremes. `scripts/crossings.tcl` takes each bench's deck at tt from `signoff sim`, rewrites the kit's corner sections, the temperature, vdd and tcorner (and the trim pins for a trim run), and runs ngspice and the bench's post script in a folder of its own, `build/crossings/CROSSING/BENCH.codeN`, with at most three ngspice processes at once. Each folder keeps its deck and `run.cmd`, the commands that made it. A run counts only with exit code 0, every figure of its rows present and no error in its logs. The script writes `build/crossings/table.md`.

The figures below come from one `make crossings` on revision ce9380c, on the schematic in Nx 1 units with estimated wire loads. All 38 crossing runs and the 7 runs of `signoff sim` at ss_cold ran.

| crossing | mos | res | cap | hbt | temp (C) | vdd (V) |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | wcs | -20 | 1.14 |
| ff_hot_low | ff | bcs | bcs | bcs | 85 | 1.14 |
| ff_hot_rc_wcs | ff | wcs | wcs | bcs | 85 | 1.26 |
| ss_cold_rc_bcs | ss | bcs | bcs | wcs | -20 | 1.14 |
| ff_cold | ff | bcs | bcs | bcs | -20 | 1.26 |

- ss_cold is slow and cold, and ff_hot_low is fast and hot at low supply. ff_hot_rc_wcs and ss_cold_rc_bcs set the passives against the transistors.
- ss_cold and ff_cold are also corners of the lock. ff_cold is used for the p1db trim runs alone.
- At ss_cold the script also runs `signoff sim` on each bench. All 21 figures of the rows agree with it to the printed digits, since the decks differ only in their title line.
- Trim code 4 is the decks' own. For codes 0 and 7 the whole-amplifier decks tie the three trim pins through their 1 kohm to ground or to vdd, and the bias deck sets `code`.
- The trim extremes run where code 4 was worst: p1db at ff_hot_rc_wcs (highest vce_max and lowest ip1db), function at ss_cold_rc_bcs (lowest gain) and bias at ss_cold (slowest settling). p1db also runs at ff_cold and ss_cold with codes 0 and 7 (design review finding E1). ff_cold with code 0 is the case that once read 1.506 V.

### Results

Each figure is held against the specification's limit and the project's own rows in the sign-off configuration: s21 >= 14 dB, s11 <= -9 dB, s12 <= -25 dB, K and mu >= 1 in both modes from 1 to 60 GHz and from 60 to 100 GHz, nf <= 5.5 dB, ip1db >= -26 dBm, vce_max <= 1.5 V, function >= 14 dB, both neutralization margins >= 0 %, kick_decay <= -10 dB and bias settling <= 1 us. The stretch rows s11_wide (<= -10 dB) and the 25 % neutralization targets are printed beside them. Figures are in dB, dBm, V, %, us, mA and mW. gain_ss_db, p_mw and the stage currents have no row at these crossings.

| crossing | bench | code | figures | limits |
|---|---|---|---|---|
| ss_cold | sparam | 4 | s21 18.84, s11 -13.81, s12 -71.99, k_dm 190, mu_dm 1.097, k_cm 8.538, mu_cm 1.099, k_dm_high 2428, mu_dm_high 1.119, k_cm_high 5.905, mu_cm_high 1.203 | met |
| ss_cold | noise | 4 | nf 2.407 | met |
| ss_cold | p1db | 4 | ip1db -23.24, vce_max 1.087, gain_ss_db 18.9 | met |
| ss_cold | function | 4 | function 18.95, p_mw 7.95 | met |
| ss_cold | neutralization | 4 | neutralization 33.07, neutralization_under 55.56 | met |
| ss_cold | kick | 4 | kick_decay -26.28 | met |
| ss_cold | bias | 4 | bias_settle_stage1 0.3862, bias_settle_stage2 0.3858, i_stage1_ma 2.907, i_stage2_ma 3.967 | met |
| ff_hot_low | sparam | 4 | s21 18.72, s11 -16.82, s12 -68.28, k_dm 152, mu_dm 1.116, k_cm 10.51, mu_cm 1.118, k_dm_high 2032, mu_dm_high 1.158, k_cm_high 7.143, mu_cm_high 1.274 | met |
| ff_hot_low | noise | 4 | nf 3.023 | met |
| ff_hot_low | p1db | 4 | ip1db -19.82, vce_max 1.206, gain_ss_db 18.81 | met |
| ff_hot_low | function | 4 | function 18.84, p_mw 8.378 | met |
| ff_hot_low | neutralization | 4 | neutralization 29.58, neutralization_under 37.04 | met |
| ff_hot_low | kick | 4 | kick_decay -32.79 | met |
| ff_hot_low | bias | 4 | bias_settle_stage1 0.3644, bias_settle_stage2 0.3645, i_stage1_ma 3.058, i_stage2_ma 4.171 | met |
| ff_hot_rc_wcs | sparam | 4 | s21 21.98, s11 -8.792, s12 -54.08, k_dm 16.59, mu_dm 1.095, k_cm 8.362, mu_cm 1.098, k_dm_high 438, mu_dm_high 1.114, k_cm_high 5.869, mu_cm_high 1.206 | missed: s11 -8.792 (<= -9), s11_wide -8.155 (<= -10, stretch) |
| ff_hot_rc_wcs | noise | 4 | nf 2.737 | met |
| ff_hot_rc_wcs | p1db | 4 | ip1db -24.01, vce_max 1.213, gain_ss_db 22.08 | met |
| ff_hot_rc_wcs | function | 4 | function 22.11, p_mw 9.404 | met |
| ff_hot_rc_wcs | neutralization | 4 | neutralization 26.01, neutralization_under 44.54 | met |
| ff_hot_rc_wcs | kick | 4 | kick_decay -21.67 | met |
| ff_hot_rc_wcs | bias | 4 | bias_settle_stage1 0.3631, bias_settle_stage2 0.3633, i_stage1_ma 3.116, i_stage2_ma 4.273 | met |
| ss_cold_rc_bcs | sparam | 4 | s21 16.08, s11 -9.078, s12 -52.67, k_dm 25.95, mu_dm 1.117, k_cm 10.75, mu_cm 1.119, k_dm_high 293, mu_dm_high 1.162, k_cm_high 7.189, mu_cm_high 1.267 | missed: s11_wide -8.833 (<= -10, stretch) |
| ss_cold_rc_bcs | noise | 4 | nf 2.685 | met |
| ss_cold_rc_bcs | p1db | 4 | ip1db -19.29, vce_max 1.168, gain_ss_db 16.15 | met |
| ss_cold_rc_bcs | function | 4 | function 16.17, p_mw 7.957 | met |
| ss_cold_rc_bcs | neutralization | 4 | neutralization 29.84, neutralization_under 48.86 | met |
| ss_cold_rc_bcs | kick | 4 | kick_decay -39.83 | met |
| ss_cold_rc_bcs | bias | 4 | bias_settle_stage1 0.3854, bias_settle_stage2 0.3851, i_stage1_ma 2.905, i_stage2_ma 3.968 | met |
| ff_hot_rc_wcs | p1db | 0 | ip1db -21.48, vce_max 1.286, gain_ss_db 19.46 | met |
| ff_hot_rc_wcs | p1db | 7 | ip1db -24.71, vce_max 1.195, gain_ss_db 23.42 | met |
| ss_cold_rc_bcs | function | 0 | function 14.61, p_mw 6.017 | met |
| ss_cold_rc_bcs | function | 7 | function 16.93, p_mw 9.393 | met |
| ss_cold | bias | 0 | bias_settle_stage1 0.2638, bias_settle_stage2 0.2635, i_stage1_ma 2.178, i_stage2_ma 2.976 | met |
| ss_cold | bias | 7 | bias_settle_stage1 0.451, bias_settle_stage2 0.4504, i_stage1_ma 3.453, i_stage2_ma 4.709 | met |
| ff_cold | p1db | 0 | ip1db -18.7, vce_max 1.359, gain_ss_db 20.05 | met |
| ff_cold | p1db | 7 | ip1db -22.31, vce_max 1.296, gain_ss_db 22.63 | met |
| ss_cold | p1db | 0 | ip1db -23.11, vce_max 1.111, gain_ss_db 17.02 | met |
| ss_cold | p1db | 7 | ip1db -23.03, vce_max 1.069, gain_ss_db 19.83 | met |

### Worst case of each row

| row | limit | worst | run | met |
|---|---|---|---|---|
| s21 | >= 14 dB | 16.08 | ss_cold_rc_bcs code 4 | met |
| s11 | <= -9 dB | -8.792 | ff_hot_rc_wcs code 4 | missed |
| s12 | <= -25 dB | -52.67 | ss_cold_rc_bcs code 4 | met |
| s11_wide (stretch) | <= -10 dB | -8.155 | ff_hot_rc_wcs code 4 | missed |
| k_dm | >= 1  | 16.59 | ff_hot_rc_wcs code 4 | met |
| mu_dm | >= 1  | 1.095 | ff_hot_rc_wcs code 4 | met |
| k_cm | >= 1  | 8.362 | ff_hot_rc_wcs code 4 | met |
| mu_cm | >= 1  | 1.098 | ff_hot_rc_wcs code 4 | met |
| k_dm_high | >= 1  | 293 | ss_cold_rc_bcs code 4 | met |
| mu_dm_high | >= 1  | 1.114 | ff_hot_rc_wcs code 4 | met |
| k_cm_high | >= 1  | 5.869 | ff_hot_rc_wcs code 4 | met |
| mu_cm_high | >= 1  | 1.203 | ss_cold code 4 | met |
| nf | <= 5.5 dB | 3.023 | ff_hot_low code 4 | met |
| ip1db | >= -26 dBm | -24.71 | ff_hot_rc_wcs code 7 | met |
| vce_max | <= 1.5 V | 1.359 | ff_cold code 0 | met |
| function | >= 14 dB | 14.61 | ss_cold_rc_bcs code 0 | met |
| neutralization | >= 0 % | 26.01 | ff_hot_rc_wcs code 4 | met |
| neutralization_under | >= 0 % | 37.04 | ff_hot_low code 4 | met |
| neutralization_target (stretch) | >= 25 % | 26.01 | ff_hot_rc_wcs code 4 | met |
| neutralization_under_target (stretch) | >= 25 % | 37.04 | ff_hot_low code 4 | met |
| kick_decay | <= -10 dB | -21.67 | ff_hot_rc_wcs code 4 | met |
| bias_settle_stage1 | <= 1 us | 0.451 | ss_cold code 7 | met |
| bias_settle_stage2 | <= 1 us | 0.4504 | ss_cold code 7 | met |

### Reading

- s11 misses the specification's -9 dB at ff_hot_rc_wcs, with -8.79 dB at 27 GHz, and stays above -10 dB across the band. We read it as over-neutralization. CF is cap_cmim at wcs (10 % up) while Cbc is at bcs, and the same crossing reads s12 of -54 dB against -68 to -72 dB at ss_cold and ff_hot_low, and the highest s21 of all runs (22.0 dB). Four copies of that sparam deck, each changed in one way and run once with ngspice and the sparam post script, agree. With the cap section at bcs s11 read -16.6 dB, and with only both pairs' CF brought to their bcs value (area down 18 %) it read -16.5 dB. With only the input series caps brought down it read -8.3 dB, and with only the res section at bcs -9.03 dB. The design is unchanged, and the miss is listed in `signoff/pending`.
- At ss_cold_rc_bcs, where CF is under Cbc, s11 holds the row by 0.08 dB (-9.08 dB) and s21 falls to 16.1 dB.
- s11_wide, a stretch row, misses at both passives crossings (-8.16 and -8.83 dB).
- The neutralization rows hold, but they measure from the CF of least S12 at that crossing. The post script puts the nominal stage-1 CF 14.1 % above that CF at ff_hot_rc_wcs and 20.1 % below it at ss_cold_rc_bcs, close to the 1.21 and 0.83 of finding R6 of the design review. In the post script's terms the nominal CF at ff_hot_rc_wcs is therefore about 10 % from the over-neutralization onset, not the row's 26 %.
- K in differential mode falls from about 190 at ss_cold to 16.6 and 26 at the passives crossings, and mu stays at 1.095 or more everywhere.
- vce_max is highest at ff_cold with code 0 (1.359 V), and code 7 there reads 1.296 V. ip1db is lowest at ff_hot_rc_wcs with code 7 (-24.71 dBm). At ss_cold code 7 compresses at -23.03 dBm against -23.24 dBm at code 4, so stage 2 shows no saturation at that end of the trim range (finding E1).
- The function gain is lowest at ss_cold_rc_bcs with code 0 (14.61 dB), 0.6 dB over the row.
- Bias settling is slowest at ss_cold with code 7 (0.451 us). The mirror ratios are the present ones (nd 5, n1 3, n2 8).
- The p1db runs at ff_cold and ss_cold repeat those of the section above in Nx 1 units and agree within 0.4 dB and 0.01 V.

## Crossings on the extracted core

These runs are on lna_core extracted by Magic from `make gds`, simulated flat inside `lna` with the wiring inductance estimates and the retuned tanks and matches. The script and the crossings are those of the schematic section. For the extracted core it also requires the p1db bench's collector-base voltages (vcb_min1_v and vcb_min2_v up to P1dB, vcb_idle1_v and vcb_idle2_v at the lowest drive) and checks them against `signoff sim` at ss_cold.

- Command `make gds`, then `make crossings`, on revision 6eca07a, the design of this revision.
- All 38 crossing runs and the 7 runs of `signoff sim` at ss_cold ran with exit code 0, every figure present and no error in the logs. At ss_cold all 30 figures agree with `signoff sim` to the printed digits.
- Every bench but `bias` simulates the extracted core. The bias bench holds lna_bias and the replica schematic with dc stand-in stages.
- The trim extremes ran where code 4 was worst: p1db at ff_hot_rc_wcs (highest vce_max) and ss_cold (lowest ip1db), function at ss_cold_rc_bcs (lowest gain), bias at ss_cold (slowest settling), and p1db at ff_cold with codes 0 and 7 (finding E1).

### Results at code 4

| crossing | s21 (dB) | s11 (dB) | s12 (dB) | k_dm, mu_dm | k_cm, mu_cm | 60 to 100 GHz: k_dm, mu_dm, k_cm, mu_cm | nf (dB) | ip1db (dBm) | vce_max (V) | function (dB) | neutralization over, under (%) | kick (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 19.15 | -15.07 | -51.3 | 17.5, 1.093 | 10.3, 1.101 | 42.6, 1.063, 3.22, 1.154 | 2.51 | -20.69 | 1.127 | 19.20 | 30.2, 88.5 | -28.6 |
| ff_hot_low | 18.61 | -11.28 | -50.8 | 18.6, 1.112 | 15.1, 1.120 | 39.0, 1.076, 4.30, 1.213 | 3.06 | -16.45 | 1.242 | 18.67 | 23.8, 62.7 | -35.3 |
| ff_hot_rc_wcs | 20.79 | -10.27 | -68.1 | 100, 1.092 | 10.9, 1.100 | 82.2, 1.058, 3.25, 1.156 | 2.94 | -18.79 | 1.315 | 20.84 | 28.1, 72.8 | -24.5 |
| ss_cold_rc_bcs | 17.18 | -10.07 | -45.6 | 11.2, 1.113 | 14.1, 1.120 | 25.6, 1.080, 4.23, 1.205 | 2.64 | -17.20 | 1.211 | 17.23 | 28.9, 81.9 | -41.9 |

The bias bench settled within 0.39 us at every crossing, with 10.11 to 10.28 uA from the supply with en low.

### Trim extremes

| run | code 0 | code 7 |
|---|---|---|
| p1db at ff_hot_rc_wcs: ip1db, vce_max | -14.91 dBm, 1.422 V | -20.72 dBm, 1.254 V |
| p1db at ss_cold: ip1db, vce_max | -18.32 dBm, 1.184 V | -21.12 dBm, 1.105 V |
| p1db at ff_cold: ip1db, vce_max | -15.68 dBm, 1.449 V | -19.82 dBm, 1.329 V |
| function at ss_cold_rc_bcs: gain | 15.54 dB | 18.07 dB |
| bias at ss_cold: settling | 0.264 us | 0.451 us |

### Headroom (finding E1)

| run | vcb_idle1 (V) | vcb_idle2 (V) | vcb_min1 (V) | vcb_min2 (V) |
|---|---|---|---|---|
| ff_cold code 0 | 0.307 | 0.206 | -0.183 | -0.788 |
| ff_cold code 7 | 0.231 | 0.087 | -0.062 | -0.750 |
| ss_cold code 0 | 0.170 | 0.068 | -0.042 | -0.457 |
| ss_cold code 4 | 0.123 | -0.004 | -0.043 | -0.451 |
| ss_cold code 7 | 0.089 | -0.056 | -0.079 | -0.526 |

- vcb is positive when the junction is reverse-biased. The stage-2 collector-base junction sits 4 mV forward at idle at ss_cold with code 4 and 56 mV forward with code 7. The architecture's headroom budget asks for reverse bias there, so that budget is not met.
- We read no saturation from it. At ss_cold, code 7 compresses 0.43 dB lower at the input than code 4 (-21.12 against -20.69 dBm) with 0.9 dB more gain, so its output compression point is higher. At its trough up to P1dB the stage-2 junction is forward by at most 0.53 V at ss_cold and 0.79 V at ff_cold, code 0, where P1dB is -15.7 dBm.
- vce_max stays under 1.5 V in every run, highest at ff_cold with code 0 (1.449 V).

### Worst case of each row

Every binding row holds at every crossing and trim extreme. The least margins are s11 at ss_cold_rc_bcs (-10.07 dB) and ff_hot_rc_wcs (-10.27 dB), vce_max at ff_cold with code 0 (1.449 V) and the function gain at ss_cold_rc_bcs with code 0 (15.54 dB). Two stretch rows miss: s11_wide at ff_hot_rc_wcs (-9.05 dB) and ff_hot_low (-9.80 dB), and neutralization_target at ff_hot_low (23.8 %).

### The s11 miss at ff_hot_rc_wcs, three attempts

At this crossing cap_cmim is at wcs and the transistors' Cbc at bcs, so CF/Cbc is near 1.2 (finding R6 of the design review), which over-neutralizes a CF set at least S12.

| attempt | revision | design | s11 at ff_hot_rc_wcs | s11 at ss_cold_rc_bcs |
|---|---|---|---|---|
| 1 | 66aab16 | CF at least S12 of the extracted sweep (26.7 and 13.8 fF) | -7.35 dB, missed | -11.72 dB |
| 2 | 670fb87 | CF 12 % under least S12, Rt raised to 370 ohm to restore the gain | -8.57 dB, missed | -12.90 dB |
| 3 | 6eca07a | CF 23 % under least S12 (20.5 and 10.6 fF), Lt 285 pH to keep the peak in band | -10.27 dB, met | -10.07 dB |

A copy of the attempt-1 deck with the cap section at bcs read -13.2 dB, and with the res section at bcs -7.65 dB, which placed the cause on the capacitors. Scans of CF alone on copies of the crossing decks between attempts put the balance between the two crossings near 23 % under least S12.

### Not run

- `coil` at the crossings, mismatch samples at the crossings, and the trim extremes of sparam, noise, neutralization and kick.
- The bias bench on the extracted core, which it does not hold.
- ss_hot and ff_hot, which are corners of the lock and run in CI.

## Wiring inductance estimates

`make wiring` (scripts/wiring_compare.tcl) runs the sparam and noise decks of the sign-off configuration at tt as they stand and with the twelve wiring inductances of `lna` shorted by 0 V sources, on revision 6eca07a with the extracted core.

| figure at tt | with the estimates | shorted |
|---|---|---|
| S21 at 28 GHz | 19.37 dB | 19.90 dB |
| S21 at 26.5 and 29.5 GHz | 18.77, 18.27 dB | 18.75, 19.06 dB |
| S21 peak | 27.54 GHz | 27.91 GHz |
| S11, 27 to 29 GHz | -14.32 dB | -11.22 dB |
| S22 at 28 GHz | -13.50 dB | -13.03 dB |
| S12 | -51.5 dB | -50.9 dB |
| least K and mu, differential, 1 to 60 GHz | 18.8, 1.102 | 16.3, 1.102 |
| least K and mu, common mode, 1 to 60 GHz | 12.2, 1.110 | 20.4, 1.110 |
| least K and mu, differential, 60 to 100 GHz | 40.1, 1.068 | 351, 1.093 |
| least K and mu, common mode, 60 to 100 GHz | 3.64, 1.179 | 11.1, 1.310 |
| NF | 2.70 dB | 2.84 dB |

The match is tuned with the estimates in place, so shorting them moves S11 most. The estimates are a wire's partial self-inductance by Grover's formula from its drawn length and width, with a third of its trunk inside the array added. They leave out the coupling between the two sides.

## Resistor noise

A `.noise` run at 28 GHz on one rppd of 200 ohm (w 2 um, l 1.3 um) into an open circuit gave 1.83 nV/sqrt(Hz), against 1.82 nV/sqrt(Hz) for 4kTR at 27 C, so the kit's r3_cmc poly resistors make thermal noise in ngspice.

## Noise sweep widened for the datasheet

The noise bench swept 27 to 29 GHz in 5 points until revision a6def9f, which sweeps 20 to 36 GHz in 33 points so that the datasheet can plot NF across the band. 28 GHz stays on the grid. We ran `signoff sim signoff/lna.toml noise --corner tt --samples 0` on the extracted core after the change and read nf_db = 2.704168196 dB, the figure of the sign-off run before it to all ten digits. The next `signoff run signoff/lna.toml` (revision 5c38447) read the same nf at all five corners as the run before the change.

## Model gain and compression across the channel

`make model-sweep` (`scripts/model_records.py sweep`, deck `benches/model_sweep.sp`) runs the compiled Verilog-A model alone, with the parameters that the model bench fitted in the `make test` run on revision 84f2165 (`build/signoff/lna/spec/model/CORNER/model.inc`, two-tanh nonlinearity with vsat2 fitted to the transistors' IP1dB on settled records). It drives single tones from -40 dBm and from -36 to -4 dBm available, 1 dB apart, at seven frequencies from 26.5 to 29.5 GHz. The runs are in `build/records/sweep_CORNER`. Every figure here comes from the model, not from the transistors.

| frequency (GHz) | tt: gain at -40 dBm (dB) | tt: IP1dB (dBm) | tt: gain at -10 dBm (dB) | ff_cold: gain at -40 dBm (dB) | ff_cold: IP1dB (dBm) | ff_cold: gain at -10 dBm (dB) |
|---|---|---|---|---|---|---|
| 26.5 | 19.04 | -16.30 | 16.66 | 20.04 | -16.24 | 17.74 |
| 27.0 | 19.49 | -16.49 | 17.03 | 20.87 | -16.85 | 18.33 |
| 27.5 | 19.56 | -16.54 | 17.09 | 21.41 | -17.24 | 18.72 |
| 28.0 | 19.36 | -16.51 | 16.90 | 21.62 | -17.46 | 18.84 |
| 28.5 | 18.98 | -16.43 | 16.55 | 21.55 | -17.55 | 18.72 |
| 29.0 | 18.52 | -16.32 | 16.12 | 21.27 | -17.55 | 18.45 |
| 29.5 | 18.01 | -16.22 | 15.65 | 20.88 | -17.49 | 18.08 |

- The gain at -40 dBm in these transients reads 0.06 to 0.09 dB under the model's S21 at 28 GHz, as the transistors' transient does against their S-parameters. Compression is read against the -40 dBm gain of the same run.
- At 28 GHz the model's IP1dB reads -16.51 dBm (tt) and -17.46 dBm (ff_cold), against the transistors' -16.74 and -17.83 dBm in the model bench of the same run. Across the channel it stays within 0.3 dB (tt) and 1.3 dB (ff_cold) of its 28 GHz figure. The transistors were not run for compression away from 28 GHz, so the model's spread across the channel is its own.
- At -10 dBm the model is 2.5 dB (tt) and 2.8 dB (ff_cold) compressed at 28 GHz. Its output power at 28 GHz rises at every step up to -4 dBm, where it is 9.6 dBm (tt) and 11.2 dBm (ff_cold), read from the run files with the script's own `gain_at`, so the curve does not fold over.
- A one-tanh model of the same a3, in an earlier revision on the 1.2 ns records, read IP1dB of -23.50 dBm (tt) and -25.94 dBm (ff_cold) at 28 GHz.
- Not run: the other three corners, and any frequency outside the channel.

## Model two-tone at 27.8 and 28.2 GHz

`make model-twotone` (`scripts/model_records.py twotone`, deck `benches/model_twotone.sp`) runs the same model with the same cards, two tones at 27.8 and 28.2 GHz from -40 to -10 dBm a tone, 2 dB apart, each read over 5 ns after 0.5 ns of settling. The runs are in `build/records/twotone_CORNER`. The IIP3 column extrapolates each drive's IM3 at 3 dB/dB, an estimate from the model.

| tone (dBm) | tt: gain (dB) | tt: IM3 (dBc) | tt: IIP3 estimate (dBm) | ff_cold: gain (dB) | ff_cold: IM3 (dBc) | ff_cold: IIP3 estimate (dBm) |
|---|---|---|---|---|---|---|
| -40 | 19.42 | -52.37 | -13.81 | 21.51 | -48.53 | -15.73 |
| -36 | 19.35 | -46.30 | -12.85 | 21.40 | -43.62 | -14.19 |
| -32 | 19.21 | -41.79 | -11.11 | 21.24 | -40.51 | -11.75 |
| -28 | 19.03 | -38.68 | -8.66 | 21.05 | -38.32 | -8.84 |
| -24 | 18.76 | -35.53 | -6.24 | 20.77 | -35.09 | -6.46 |
| -20 | 18.31 | -30.85 | -4.57 | 20.27 | -29.94 | -5.03 |
| -16 | 17.46 | -25.06 | -3.47 | 19.30 | -23.97 | -4.02 |
| -12 | 15.88 | -19.53 | -2.23 | 17.54 | -18.59 | -2.70 |

- Every other drive of the run is left out of the table. The full table is printed by the make target.
- At -40 dBm the estimate agrees within 0.2 dB with the model bench's, which uses tones at 27 and 28 GHz (-13.96 dBm at tt, -15.68 dBm at ff_cold). The transistors' low-drive two-tone IIP3 of that bench is -14.65 dBm (tt) and -17.08 dBm (ff_cold), from -42 dBm a tone.
- The model's IM3 relative to the tones rises 1.5 dB/dB (tt) and 1.2 dB/dB (ff_cold) from -40 to -36 dBm, because the early tanh is already leaving its cubic range. The transistors' products rise within 0.3 of 3 dB/dB between -42 and -36 dBm. Above -40 dBm a tone the model's IM3 is the two-tanh's own and has not been set against the transistors, so only the low-drive figure is an IIP3 estimate.
- Not run: the transistors at these tones, and the other three corners.

## Record length of the compression transients

A first look on copies of the model bench's transistor deck (`fit_p1db_0.sp` of `signoff sim signoff/lna.toml model --corner tt`, extracted core) read IP1dB -20.02, -18.21 and -16.86 dBm at tt with records of 0.95, 1.2 and 2 ns, while the gain at -40 dBm stayed at 19.38 to 19.39 dB. We then ran the p1db bench itself with longer records.

- Command `make gds`, then `make p1db-settle` (`scripts/p1db_settle.tcl`), on revision a10a0e1, where the p1db bench read every level from a 1.2 ns record. The script's own table names 83cef06, the revision checked out when it ended. It now takes the revision when it starts.
- The netlist is lna_core extracted by Magic, with the wiring inductance estimates of `lna`.
- The script runs `signoff sim` for p1db at tt, ff_hot, ff_cold and ss_cold, and copies each deck with every record set to 1.2, 2, 4 or 8 ns. Each copy also writes the emitter current of each stage and the mean base, emitter and replica node voltages, and the bench's post script prints their means over the last 20 periods at the lowest and highest drive (`--dc`), and the highest vce over the whole sweep (`--sweep-vce`). Three ngspice runs at once, one thread each.
- All 4 signoff runs and 16 copies ran with exit code 0 and every figure present. The 1.2 ns copies agree with `signoff sim` in ip1db and vce_max to the printed digits at all four corners.

| corner | record (ns) | ip1db (dBm) | vce_max up to IP1dB (V) | vce_max whole sweep (V) | stage 1 at -10 dBm (mA) | stage 2 at -10 dBm (mA) | stage-2 base at -10 dBm (V) | stage-2 replica at -10 dBm (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | -18.19 | 1.245 | 1.464 | 5.480 | 9.029 | 0.7122 | 0.7887 |
| tt | 2 | -16.87 | 1.289 | 1.464 | 5.629 | 9.074 | 0.7112 | 0.7924 |
| tt | 4 | -16.75 | 1.289 | 1.464 | 5.685 | 9.076 | 0.7103 | 0.7918 |
| tt | 8 | -16.74 | 1.289 | 1.464 | 5.686 | 9.076 | 0.7104 | 0.7919 |
| ff_hot | 1.2 | -15.66 | 1.416 | 1.554 | 6.109 | 9.797 | 0.6565 | 0.7280 |
| ff_hot | 2 | -15.16 | 1.416 | 1.554 | 6.288 | 9.855 | 0.6551 | 0.7313 |
| ff_hot | 4 | -15.13 | 1.416 | 1.554 | 6.360 | 9.855 | 0.6538 | 0.7305 |
| ff_hot | 8 | -15.13 | 1.416 | 1.554 | 6.364 | 9.855 | 0.6539 | 0.7307 |
| ff_cold | 1.2 | -18.37 | 1.342 | 1.569 | 7.181 | 10.528 | 0.7387 | 0.8151 |
| ff_cold | 2 | -17.84 | 1.392 | 1.569 | 7.428 | 10.586 | 0.7369 | 0.8158 |
| ff_cold | 4 | -17.83 | 1.392 | 1.569 | 7.491 | 10.593 | 0.7364 | 0.8155 |
| ff_cold | 8 | -17.83 | 1.392 | 1.569 | 7.493 | 10.594 | 0.7365 | 0.8157 |
| ss_cold | 1.2 | -20.69 | 1.127 | 1.349 | 4.979 | 8.332 | 0.7705 | 0.8418 |
| ss_cold | 2 | -18.38 | 1.163 | 1.349 | 5.111 | 8.370 | 0.7697 | 0.8449 |
| ss_cold | 4 | -17.86 | 1.204 | 1.349 | 5.162 | 8.372 | 0.7690 | 0.8444 |
| ss_cold | 8 | -17.85 | 1.204 | 1.349 | 5.163 | 8.372 | 0.7691 | 0.8446 |

At the lowest drive the stages draw 2.86 to 3.06 mA and 3.89 to 4.18 mA at every record. From 4 to 8 ns, IP1dB moves by at most 0.013 dB (ss_cold), vce_max not at all, the stage currents by at most 5 uA and the base and replica nodes by at most 0.2 mV. We take the 8 ns records as settled at all four corners.

- The 1.2 ns records read IP1dB low at every corner, by 0.53 dB (ff_hot) to 2.84 dB (ss_cold). That side is safe for the ip1db row.
- They read vce_max low at tt (44 mV), ff_cold (50 mV) and ss_cold (77 mV). The settled IP1dB lies past another drive level, and the swing of that level then counts. At ff_hot the settled IP1dB stays between the same two levels and vce_max does not move. That side is not safe for the vce_max row, so the bench changed (below, and the design failure notes).
- The highest vce of each level comes in the first periods, before the bias has moved, so vce_max over the whole sweep does not depend on the record. Past IP1dB it reaches 1.569 V (ff_cold) and 1.554 V (ff_hot), which the row does not cover.
- Under drive the stage currents roughly double and the stage-2 base falls by about 0.1 V. The stage-2 base feed (1 kohm at each base) and the replica hold capacitors take 2 to 4 ns to follow, slowest at ss_cold, where 2 ns still reads IP1dB 0.52 dB low.

### The p1db bench after the change

From -28 dBm up each level is now a 4 ns record, and below that 1.2 ns, where the bias does not move. Every level still starts from idle, so the turn-on swing stays in vce_max. An IP1dB under -28 dBm would come from short records and read low, and it fails the ip1db row before its vce_max counts.

We ran `signoff sim signoff/lna.toml p1db --corner X --samples 0` at each corner of the lock on revision 03f9f12, on the same extracted core. The figures before are those of the sign-off run of the previous revision (README), which the 1.2 ns runs above repeat.

| corner | ip1db before (dBm) | ip1db after (dBm) | vce_max before (V) | vce_max after (V) | bench time after (s) |
|---|---|---|---|---|---|
| tt | -18.19 | -16.73 | 1.245 | 1.289 | 413 |
| ss_cold | -20.69 | -17.84 | 1.127 | 1.204 | 333 |
| ss_hot | -17.94 | -15.63 | 1.171 | 1.213 | 307 |
| ff_cold | -18.37 | -17.82 | 1.342 | 1.392 | 388 |
| ff_hot | -15.66 | -15.13 | 1.416 | 1.416 | 530 |

- Both rows hold at every corner. vce_max is highest at ff_hot (1.416 V, unchanged), and the least ip1db is now -17.84 dBm (ss_cold).
- At tt, ff_hot, ff_cold and ss_cold the bench reads within 0.02 dB and 1 mV of the 8 ns records above.
- The bench simulates 47.2 ns a corner in place of 19.2 ns. At tt it took 147 s with 1.2 ns records and 413 s after, each wall clock with the other workers' runs on the machine, two or three at once. A trial with 3 ns records at tt read -16.75 dBm and 1.289 V, but ss_cold still moved 0.52 dB from 2 to 4 ns, so we kept 4 ns.
- The least collector-base voltages up to IP1dB fall with it, since IP1dB is now read a level higher. vcb_min2 reads -0.68 V at tt and -0.78 V at ff_cold, against -0.53 V at tt before.

- E1's worst vce came from 1.2 ns records at ff_cold with code 0. One copy of the new ff_cold deck with the trim pins tied for code 0 reads ip1db -15.45 dBm (-15.68 before) and vce_max 1.449 V, as before.
- Not run: ss_hot in the record sweep, records between 2 and 4 ns at other corners than tt, the other crossings and trim extremes with the new bench, and the model bench's transistor deck with longer records.

## Step P1dB on settled records

After finding L4 the step P1dB bench reads each level from -21 dBm up on a 4 ns record, as the lna bench does from -28 dBm up. We ran `signoff sim signoff/lna_step.toml step_p1db --corner X --samples 0` once at tt, ff_hot and ff_cold with the deck of revision e21ccfd (schematic of `lna_step`), three runs at once, before the `make test` run of the same revision, which read the same figures.

| corner | IP1dB, least state (dBm) | vce_max, worst state (V) | vce_max on 1.2 ns records, revision db30cd3 (V) |
|---|---|---|---|
| tt | -16.25 (state 0) | 1.326 (state 2) | 1.17 |
| ff_hot | -14.65 (state 0) | 1.434 (state 4) | 1.39 (state 3) |
| ff_cold | -16.84 (state 0) | 1.411 (state 3) | 1.27 |

- vce_max rose by 44 to 160 mV on settled records, as L4 found on the lna bench, and holds 1.5 V with 66 mV to spare at ff_hot.
- Not run: records of 8 ns on the variant, to check that 4 ns has settled there too.

## Not run yet

- `coil` at the crossings, since the lumped coil has no corner dependence.
- Mismatch samples at the crossings. Every run is the nominal sample.
- On the schematic, the least collector-base voltage of each stage up to P1dB (Architecture, section Headroom). The p1db bench did not print it then, so E1 was read there from ip1db alone. The extracted core's crossing section has it.
- Trim extremes of sparam, noise, neutralization and kick, on either netlist.
- The crossings and trim extremes with the p1db bench's settled records were run later (Crossings on settled records, with the trim ends).

## Gain-step stage 2 without its input hold

These runs are on the schematic of `lna_step`. They take the `step_sparam` deck and cells that `signoff run signoff/lna_step.toml` wrote for revision 0cdc5bd at tt, ss_hot and ff_cold, delete the 24 lines of the input hold (the pmos, its 4 fF and its bleed, for each section and side) from the cells, and run each deck once with ngspice and `scripts/sparam_post.py --units 8,7,6,5,4`, in `build/outside/nohold/CORNER`. All three runs ended with exit code 0 and no error or failed operating point in their logs. Nothing else of the design changed, so the fixed section keeps its 3 ohm.

| corner | range, no hold (dB) | range, with hold (dB) | step error, no hold (dB) | state error, no hold (dB) | phase, no hold (deg) | phase, with hold (deg) |
|---|---|---|---|---|---|---|
| tt | 5.46 | 6.97 | 0.19 | 0.56 | 3.45 | 0.93 |
| ss_hot | 5.02 | 6.22 | 0.29 | 1.00 | 1.00 | 1.48 |
| ff_cold | 5.84 | 7.21 | 0.09 | 0.21 | 4.53 | 1.38 |

- Without the hold the range misses 6 dB at all three corners, and the phase error reaches 4.5 degrees at ff_cold.
- The hold adds 1.2 to 1.5 dB of range and brings the phase error under 1.5 degrees. It also lowers S21 of state 0 at ss_hot by 0.5 dB (14.50 against 15.00 dB without it), through the off capacitance of its pmos.
- Not run: the other two corners, and the other benches without the hold.

## Gain-step vce attempts

These runs are on the schematic of `lna_step`, one bench at one corner without mismatch, each with `--out build/<name>`. Every run ended without an ngspice error. A run that read a row as missed exits 1, and we name those rows.

| run | design | command | result |
|---|---|---|---|
| base_ff_hot, base_ff_cold | revision c15db02 | `signoff sim signoff/lna_step.toml step_p1db --corner X --samples 0` | vce_max 1.652 V (ff_hot, state 4) and 1.565 V (ff_cold, state 4), as the sign-off run of 1bd2223 |
| sp_a1_tt, overwritten | attempt 1, shunts across the stage-2 bases | `signoff sim signoff/lna_step.toml step_sparam --corner tt --samples 0` | range 0.42 dB, phase 7.8 deg, S21 of state 0 17.88 dB |
| sp_a1_tt, sp_a1b_tt | attempt 2, shunts across the stage-1 collectors, then five times larger | the same | range 1.61 and 3.56 dB, phase 9.1 and 25.5 deg, S21 of state 0 18.38 and 15.49 dB |
| sp_a2_tt | attempt 3, lfeed 1.55 um | the same | range 6.97 dB, step error 0.31 dB, phase 1.00 deg, S21 of state 0 18.35 dB |
| p1_a2_ff_hot, p1_a2_ff_cold | attempt 3 | `signoff sim signoff/lna_step.toml step_p1db --corner X --samples 0` | vce_max 1.395 V (ff_hot, state 3) and 1.274 V (ff_cold, state 0) |

Attempts 1 and 2 missed the step rows at tt, so we did not run their P1dB benches. The design files of both stay in the build folder only and are not committed. The first run of attempt 2 took the folder name of attempt 1 and overwrote it, so the figures of attempt 1 stand as the run printed them.

We wrote a parameter lfeed into lna_tank, which lna uses, with the drawn value as default. `signoff sim signoff/lna.toml sparam` and `p1db` at tt before and after the change gave identical `values.csv` (S21 19.369 dB, S11 -14.321 dB, IP1dB -18.189 dBm, vce_max 1.245 V).

## Step P1dB run time

The step P1dB deck now ends a state at its first drive level 1.05 dB or more under the gain of the lowest level, read in the deck from the fundamental of the last 20 periods. `p1db_post.py` uses no level past that one, so the figures can't change. We ran the deck of revision c15db02 and the new deck on the design of attempt 3, each once with `signoff sim signoff/lna_step.toml step_p1db --corner X --samples 0`, two runs at a time, on this machine's 8 cores shared with two other workers.

| corner | old deck (s) | new deck (s) | IP1dB and vce_max of every state |
|---|---|---|---|
| tt | 86.4 | 41.9 | identical to all printed digits |
| ff_hot | 109.7 | 68.2 | identical to all printed digits |

- At tt every state ends after three levels. At ff_hot the low states still need up to the fifth level, so the gain there is smaller.
- Not tried: a drive that steps up inside one transient, and a search of fixed count round the 1 dB point. Both would move the figures, which the early end does not.

## Level search of the p1db bench

The p1db bench no longer runs all 16 levels from -40 to -10 dBm. Its levels sit on the same 2 dB grid, now up to 0 dBm, with the same records (1.2 ns below -28 dBm, 4 ns from there up). The deck runs the lowest level, then levels 4 dB apart from -18 dBm up or down until two of them bracket a 0.97 dB drop, then the level between, and the level above where its drop is under 1.03 dB (since revision 1ac0571 it steps 2 dB from -16 dBm, see Cheaper transient runs for CI time). It then goes on up to the first level where any vce passes 1.5 V, for the absolute maximum input. `p1db_post.py --bracket-db 2` refuses a bracket wider than 2 dB, for the 1 dB point and for the vce limit.

- Command `make gds model`, then `JOBS=2 make p1db-settle SETTLE=--search` on revision c21dd1b, trim law of that revision (code 4, whose currents the later trim change left alone).
- The netlist is lna_core extracted by Magic, with the wiring inductance estimates of `lna`.
- For each of tt, ff_hot, ff_cold and ss_cold the script runs `signoff sim` for p1db (the search) and a copy of its deck with `set fullgrid = 1`, which runs all 21 levels of the grid. Both copies are read by the bench's own post script. All 8 runs ran with exit code 0 and every figure present.

| corner | ip1db search (dBm) | ip1db grid (dBm) | vce_max search (V) | vce_max grid (V) | abs max input search (dBm) | abs max input grid (dBm) | levels search / grid |
|---|---|---|---|---|---|---|---|
| tt | -16.73 | -16.73 | 1.2893 | 1.2893 | -9.027 | -9.027 | 7 / 21 |
| ff_hot | -15.125 | -15.125 | 1.4164 | 1.4164 | -11.425 | -11.425 | 6 / 21 |
| ff_cold | -17.82 | -17.82 | 1.392 | 1.392 | -12.128 | -12.128 | 6 / 21 |
| ss_cold | -17.844 | -17.844 | 1.2038 | 1.2038 | -4.218 | -4.218 | 8 / 21 |

- The search and the grid agree to every printed digit at all four corners, against the 0.1 dB and 5 mV that we allowed. The figures are also those of the 16-level bench in the sign-off run of revision 84f2165 (README).
- `signoff sim` of the search took 191 s at tt and 281 s at ff_hot, and 161 s at ff_hot with code 0, against 307 to 530 s for the 16 levels (The p1db bench after the change), each with other workers' runs on the machine.
- `tests/test_p1db.py` runs the bench's own sources, load and control section on a tanh stand-in, once with the search and once over the grid, and requires the same figures.
- The step P1dB deck now starts each state after the first at the highest level that read under 0.97 dB in the state before. At ff_hot with code 0 (`signoff sim signoff/lna_step.toml step_p1db --corner ff_hot --samples 0 --at code=0`, revision e31ada9) it printed the same IP1dB and vce_max of every state as the deck before, in 164 s against 229 s.
- Not run: the search against the grid at ss_hot and at codes 0 and 7.

## Levels of the vce search on 2 ns records

After the 1 dB bracket is found, the p1db bench goes on up for the absolute maximum input. Those levels are read for their vce alone, and their highest vce comes in the first periods, before the bias moves. On the 4 ns records of `signoff sim signoff/lna.toml p1db --corner tt --samples 0` (revision 7bba44b, codes 0, 4 and 7) the highest vce of each of the 21 records came at 0.24 to 1.20 ns, with one at 3.67 ns (code 0, -8 dBm) that stood 0.2 mV over the first 2 ns. Every level of the vce search is now a 2 ns record, written with a constant column vceonly, and `p1db_post.py` reads no gain from it. Each record also carries its intended stop, tstop, and the post script refuses one that ends before it (design review, M5; `tests/cases/p1db_cut_record.cir`).

- Command `make gds model`, then `JOBS=4 make p1db-settle SETTLE=--search` on the tree of revision f41c448, whose p1db deck and post script it ran.
- The netlist is lna_core extracted by Magic, with the wiring inductance estimates of `lna`.
- The grid copy runs every level with `set fullgrid = 1`, so every level from -28 dBm up is a 4 ns record there. All 8 runs ran with exit code 0 and every figure present.

| corner | ip1db search (dBm) | ip1db grid (dBm) | vce_max search (V) | vce_max grid (V) | abs max input search (dBm) | abs max input grid (dBm) | levels search / grid |
|---|---|---|---|---|---|---|---|
| tt | -16.506 | -16.506 | 1.2859 | 1.2859 | -9.0402 | -9.0402 | 7 / 19 |
| ff_hot | -14.926 | -14.926 | 1.4153 | 1.4153 | -11.479 | -11.481 | 6 / 19 |
| ff_cold | -17.651 | -17.651 | 1.3909 | 1.3909 | -12.286 | -12.286 | 6 / 19 |
| ss_cold | -17.789 | -17.789 | 1.1984 | 1.1984 | -3.9984 | -3.9984 | 7 / 19 |

- IP1dB and vce_max agree to every printed digit, and the absolute maximum input within 0.002 dB, against the 0.1 dB and 5 mV that we allowed.
- At tt, codes 0, 4 and 7 read the same figures as the 4 ns records of revision 7bba44b but for the absolute maximum input at code 0 (-9.0535 against -9.0553 dBm).
- Of the seven levels at tt, three are now 2 ns records, so a p1db run simulates 18.8 ns in place of 24.8 ns.
- Not run: the search against the grid at ss_hot and at codes 0 and 7.

## Blocker record after the burst

The blocker bench's record now ends 55 ns after the burst in place of 80 ns, so the post script can still read a recovery up to the row's 50 ns, and a later one reads as never recovered and fails the row. `signoff sim signoff/lna.toml blocker --corner tt --samples 0` on revision f41c448 read the same recovery (1.1769 ns), gain before (19.129 dB), gain in the burst and vce_max as on revision 7bba44b. The gain at the record's end moved from 19.127 to 19.124 dB. The run took 265 s of CPU time against 379 s.

## Crossings on settled records, with the trim ends

`make crossings` again, after the settled p1db records (finding L4), the trim law with half steps below code 4, the stage-1 emitter R-C and the level search. Every binding row holds at every crossing and trim extreme.

- Command `make gds`, then `JOBS=6 make crossings` on revision f41c448. It took 16.6 minutes on this machine's 8 cores.
- The netlist is lna_core extracted by Magic, with the wiring inductance estimates of `lna`. The bias bench holds lna_bias and the replica with dc stand-in stages.
- All 38 crossing runs and the 7 runs of `signoff sim` at ss_cold ran with exit code 0, every figure present and no error in the logs. At ss_cold all 39 figures agree with `signoff sim` to the printed digits.
- The crossings run sparam, noise, neutralization and kick at code 4 only. The rows named `_trim_ends` in the script's table are read there from the code-4 runs. Those benches run at codes 0 and 7 in CI, at the lock's corners.

### Results at code 4

| crossing | s21 (dB) | s11 (dB) | s12 (dB) | mu_dm, mu_cm | 100 to 300 GHz: mu_dm, mu_cm | nf (dB) | ip1db (dBm) | vce_max (V) | function (dB) | neutralization over, under (%) | kick (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 18.96 | -16.57 | -50.8 | 1.093, 1.101 | 1.017, 1.070 | 2.61 | -17.79 | 1.198 | 19.01 | 29.3, 87.9 | -28.6 |
| ff_hot_low | 18.42 | -10.84 | -50.4 | 1.112, 1.120 | 1.011, 1.053 | 3.15 | -15.69 | 1.294 | 18.47 | 23.5, 62.8 | -35.3 |
| ff_hot_rc_wcs | 20.51 | -9.64 | -67.4 | 1.092, 1.100 | 1.008, 1.047 | 3.06 | -17.12 | 1.358 | 20.55 | 27.6, 73.5 | -24.5 |
| ss_cold_rc_bcs | 17.10 | -10.74 | -45.1 | 1.113, 1.120 | 1.020, 1.078 | 2.72 | -15.53 | 1.256 | 17.15 | 27.4, 79.2 | -41.9 |

### Trim extremes

| run | code 0 | code 7 |
|---|---|---|
| p1db at ff_hot_rc_wcs (highest vce_max): ip1db, vce_max | -15.67 dBm, 1.418 V | -18.93 dBm, 1.293 V |
| p1db at ss_cold (lowest ip1db): ip1db, vce_max | -16.13 dBm, 1.208 V | -19.20 dBm, 1.138 V |
| p1db at ff_cold: ip1db, vce_max | -16.64 dBm, 1.394 V | -19.15 dBm, 1.326 V |
| function at ss_cold_rc_bcs: gain | 16.40 dB | 17.99 dB |
| bias at ff_hot_low (slowest): settling | 0.311 us | 0.422 us |

- The highest vce is now 1.418 V at ff_hot_rc_wcs with code 0, against 1.449 V at ff_cold with code 0 on the 1.2 ns records of revision 6eca07a, when code 0 ran stages at 75 % of nominal in place of 87.5 %.
- The least margins of binding rows are s11 at ff_hot_rc_wcs (-9.64 dB against -10.27 dB before the emitter R-C), mu_dm from 100 to 300 GHz at the same crossing (1.008) and the function gain at ss_cold_rc_bcs with code 0 (16.40 dB).
- Stretch rows missed: s11_wide at ff_hot_rc_wcs (-8.52 dB), the neutralization target at ff_hot_low (23.5 %), and the absolute maximum input at ff_hot_rc_wcs (-11.57 dBm) and ff_cold (-12.39 dBm at code 0). The slow crossings stay under 1.5 V of vce up to the grid's top, -4 dBm.
- Headroom: the stage-2 collector-base junction sits 3 mV forward at idle at ss_cold with code 4 and 55 mV forward with code 7 (`signoff/pending`). Every other idle junction is reverse-biased, stage 2 by 32 mV at least (ss_cold, code 0) and stage 1 by 89 mV (ss_cold, code 7).

## p1db records at 1 ps steps

To cut CI time we tried the p1db deck with a 1 ps step ceiling in place of 0.5 ps, reltol 1e-4 as before. `signoff sim signoff/lna.toml p1db --corner X --samples 0 --out build/try1p/X` at tt, ff_hot, ff_cold and ss_cold, on the tree of revision 6546573 with that one line changed, ran with exit code 0.

| corner | ip1db at 0.5 ps (dBm) | ip1db at 1 ps (dBm) | vce_max at 0.5 ps (V) | vce_max at 1 ps (V) |
|---|---|---|---|---|
| tt | -16.506 | -15.918 | 1.2859 | 1.3383 |
| ff_hot | -14.926 | -14.779 | 1.4153 | 1.4152 |
| ff_cold | -17.651 | -17.516 | 1.3909 | 1.3909 |
| ss_cold | -17.789 | -16.947 | 1.1984 | 1.1978 |

IP1dB moved by up to 0.84 dB and the small-signal gain by up to 0.29 dB, and at tt the 1 dB point moved past another level, so vce_max rose by 52 mV. The runs were not timed against the 0.5 ps deck under the same load. We kept 0.5 ps.

## CPU time per bench at tt

`signoff sim signoff/lna.toml BENCH --corner tt --samples 0` (and `signoff/lna_step.toml` for the step benches), extracted core, each timed by `/usr/bin/time`. The first table came from revision 660d5be, with runs of several benches at once (6 to 20 ngspice processes on the 8 cores), so each figure there is CPU time under load, as CI has it. The second holds the benches that the work on real coils changed or added, each run on its own unless a line says otherwise. A CI run repeats each bench at five corners. The default solver ran everywhere but the blocker, which used KLU already.

| bench | runs at tt | CPU time at tt (s) | runs in CI |
|---|---|---|---|
| step_p1db | 3 | 545 | 15 |
| blocker | 1 | 239 | 5 |
| model (command bench) | 1 | 148 | 5, and 5 more for the planted C2 slip |
| step_neut2 | 1 | 63 | 5 |
| neutralization | 1 | 47 | 5 |
| step_neut1 | 1 | 47 | 5 |
| function | 1 | 26 | 5 |
| trim | 1 | 12 | 5 |
| noise | 3 | 5 | 15 |
| bias | 1 | 4 | 5 |
| step_noise | 1 | 4 | 5 |

| bench | runs at tt | CPU time at tt (s) | revision | runs in CI |
|---|---|---|---|---|
| p1db | 3 (codes 0, 4, 7) | 490 (two ngspice at a time, see Top of the p1db grid) | 68671ba | 15 |
| kick | 3 | 314, against 225 before the aimed run (39 s of it) | 55d45d6 | 15 |
| step_sparam | 3 | 110, against 30 before the fine sweeps | 9b0a4e9 | 15 |
| sparam | 3 | 45, against 8 with two coil forms and no fine sweeps (85 on acb78af, before the window search lost its loop over every point) | 819263d | 15, and 20 seeds |
| off_input | 1 | 42 to 51 | 8188dc0 | 5 |
| sparam_off | 1 | 18 to 20 | 8188dc0 | 5 |
| coil | 1 | 1 | 1dc5333 | 1 |
| sparam_cemit | 1 (code 4, 15 fF) | 5 | 5c6996b | 15 |
| step_sparam, cemit 0 | 1 (code 4) | 18 | 5c6996b | 15 |
| step_sparam, 15 fF | 1 (code 4) | 12 | 5c6996b | 15 |
| step_kick | 1 (code 4) | 56 | 5c6996b | 15 |
| step_p1db | 1 (code 4) | 198 | 5c6996b | 15 |
| step_neut1 | 1 | 57 | 5c6996b | 5 |
| step_neut2 | 1 | 77 | 5c6996b | 5 |
| step_noise | 1 | 3 | 5c6996b | 5 |

- The sparam bench runs five coil forms with their fine sweeps, about 3300 frequency points a run against 1300 before. Each sweep has its own operating point, which takes about 0.4 s with gmin stepping, so the 30 sweeps of a run cost as much as their points. The deck's first window search looped over every log point in nutmeg, 1.8 s a form, and now compares whole vectors. KLU made the bench slower, 136 s against 63 s for the three runs at ff_cold, so it keeps the default solver.
- The clean-clone run of caf1384 took 1946 s and about 15500 s of CPU time (with some 800 s of our own runs beside it), over the 30 minutes. It lost two operating points (the model bench at ss_hot, the step P1dB at ff_cold with code 7), which `benches/lna_nodeset.inc` now starts near the bias, and the en-low sparam refused a least on 100 GHz that the deck had not swept. The fine step went from 0.1 to 0.2 GHz and the window search lost its loop for the next run.
- The kick bench's mode kicks run the capacitive form in place of the series-only one, and its aimed run adds an AC search and a 1.6 ns record at 0.1 ps.
- Over CI the changes add some 1900 s of CPU time: about 670 s in sparam with its seeds and the planted fault on s21, 400 s in step_sparam, 450 to 600 s in kick, 330 s in the two off-state benches and 10 s in p1db.
- The rows of the work on margins (design review, S4) were timed one run at a time with `/usr/bin/time -v signoff sim ... --corner tt --at code=4 -j 1` on a machine shared with other runs (load 3 to 7 on 8 cores), so each figure may be 10 to 30 % high. Over CI they add about 75 s in sparam_cemit, 180 s in step_sparam for the 15 fF sets and 840 s in step_kick, about 1100 s in all, while the cemit 0 set of step_sparam fell from about 37 s a run to 18 s, against the 2900 s that the review of the plan left.

`make pytest` alone took 346 s of CPU time in 183 s on revision 660d5be and 361 s in 167 s on revision 9b0a4e9 (339 cases). The compression runs (p1db, step_p1db and the model bench's run B), the blocker and the kick take most of the whole.

## Cheaper transient runs for CI time

Where the time goes, from `rusage all` on one 4 ns level of the p1db deck at -16 dBm, tt, extracted core: 38.8 s of analysis, of which 27.0 s load the devices, 7.3 s factor the matrix and 1.9 s solve it, over 13214 time points (3193 of them rejected) at 3.2 iterations each. The load is 98 npn13G2 units (VBIC with self-heating), the bias generator's 59 PSP devices and 45 r3_cmc resistors. With KLU the factor took 4.3 s and the solve 1.3 s, and the load the same.

- KLU. The p1db deck as it was and a copy with `klu` in its options ran side by side at tt (six ngspice at once): 534 s of CPU time against 599 s for the three runs, IP1dB -16.5066 against -16.5062 dBm, vce_max the same to 0.1 uV and the absolute maximum input within 0.002 dB. KLU now solves p1db, step_p1db, kick and the model bench's run B (it breaks `.noise`, so not run A).
- Level search from -16 dBm. The p1db deck now starts its search at -16 dBm and steps 2 dB up or down until two neighbours bracket the 0.97 dB drop, in place of 4 dB steps from -18 dBm and the level between. `signoff sim signoff/lna.toml p1db --samples 0 -j 8` at all five corners and codes 0, 4 and 7, on the tree of the commit that made this change, with KLU, read every figure as the clean-clone runs of 6546573 and 2e2c23d: IP1dB within 0.0009 dB, vce_max within 0.5 uV, the absolute maximum input within 0.0041 dB. Twelve of the 15 runs need one level fewer, two the same and ff_hot with code 0 one more. The 15 runs took 2660 s of CPU time in 402 s, eight at a time.
- step_p1db with KLU, `signoff sim signoff/lna_step.toml step_p1db --samples 0 -j 4` beside eight p1db runs: every state's IP1dB within 0.0002 dB and every vce_max the same, against the clean-clone runs. The 15 runs took 3398 s of CPU time.
- kick with KLU at tt and ff_cold, codes 0, 4 and 7: kick_decay within 0.006 dB.
- Run B of the model bench now runs its drive levels as one ngspice process each, side by side, since each starts from idle. With KLU, tt and ss_cold read every figure within 1e-5 dB of the clean-clone runs, and the two corners took 80 s of wall time at once against 149 s for tt alone before.
- Tried and not taken: vce search levels on 1.2 ns records in place of 2 ns. At every corner and code the absolute maximum input moved by 0.0021 dB at most, but the deck's own test on a behavioural stand-in (`tests/test_p1db.py`, search against grid) asks the search to match the grid to 1e-9, and the shorter records sample the stand-in's crests elsewhere (5e-6 dB). We kept 2 ns rather than loosen that test.
- Not changed: the blocker's record, which must run 50 ns past the burst to read the row's limit, and every step ceiling (1 ps moved IP1dB by up to 0.84 dB, p1db records at 1 ps steps).

`make test` now runs `signoff/lna.toml` at full priority and `lna_core`, `lna_step` and pytest under `nice -n 10`, so that lna reaches its planted faults early and the others fill the cores that those leave.

The clean-clone `.ci/run` of revision 1ac0571 then took 1615 s and 12092 s of CPU time, against 2238 s and 15460 s on revision 2e2c23d, with every figure of lna and lna_step within 0.006 dB and 1.2 uV of that run (README, CI time).

## Top of the p1db grid

At the slow corners no vce reached 1.5 V up to -4 dBm, the top of the p1db grid then, so the absolute maximum input read -3.998 dBm there at every code, a bound printed as a figure. The grid now tops at -2 dBm. A 4 dB step of the vce search that would land one level under the top goes to the top instead. Where no vce reaches 1.5 V by the top, `p1db_post.py` prints the top as pin_vce_limit_dbm with pin_vce_limit_bound = 1. spec/values.csv holds row figures only, so the rows abs_max_input_bound and abs_max_input_trim_ends_bound carry the flag, and `make results`, `make datasheet-table` and `make p1db-settle` print a bound as "above" its level.

- Command `signoff sim signoff/lna.toml p1db --corner X --samples 0 --out /tmp/... -j 2`, one corner at a time: ss_cold on revision 1dc5333 (before), and ss_cold, ss_hot and tt on the tree of revision 68671ba (after). The ss_cold run after started before the flag rows went into `lna.toml`, so it printed the flag only in its post logs.
- The netlist is lna_core extracted by Magic, with the wiring inductance estimates of `lna`.
- Every run ended with exit code 0 and every figure present.

| corner | code | levels after (k, at -40 + 2k dBm) | highest vce at -4 dBm (V) | highest vce at -2 dBm (V) | absolute maximum input before (dBm) | after (dBm) |
|---|---|---|---|---|---|---|
| ss_cold | 4 | 0, 11, 12, 14, 16, 19 | 1.4747 | 1.4823 | -3.998, bound | above -1.999 |
| ss_cold | 0 | 0, 11, 12, 13, 15, 17, 19 | 1.4790 | 1.4854 | -3.998, bound | above -1.999 |
| ss_cold | 7 | 0, 10, 11, 12, 14, 16, 19 | 1.4694 | 1.4782 | -3.999, bound | above -1.999 |
| ss_hot | 4 | 0, 12, 13, 15, 17, 19 | not run | 1.4838 | not run | above -1.998 |
| ss_hot | 0 | 0, 12, 13, 14, 16, 19 | not run | 1.4851 | not run | above -1.998 |
| ss_hot | 7 | 0, 11, 12, 14, 16, 19 | not run | 1.4815 | not run | above -1.998 |

- Every slow run is still a bound. The highest vce is stage 1's, and it levels off under 1.5 V: it rose 6 to 9 mV from -4 to -2 dBm at ss_cold. It came at 0.99 to 1.17 ns in the 2 ns records at -2 dBm.
- Two more levels ran once at ss_cold with code 0, each as a one-level copy of that run's deck: 1.4851 V at 0 dBm and 1.4713 V at +4 dBm, stage 1 again. A higher top would add levels and still end in a bound.
- At ss_cold every other figure (IP1dB, gain, vce_max, the collector-base voltages) is the same as before to every printed digit at all three codes. The level at -2 dBm replaced the one at -4 dBm, so no slow run needs more levels than before. At ss_hot, which had no run before, IP1dB and vce_max at every code agree with the README's results table to its printed digits.
- At tt the search ran the same levels as before at every code, since the new step applies only to a run whose vce stays under 1.5 V up to -8 dBm. It read IP1dB -16.506, -15.247 and -17.816 dBm, vce_max 1.2859, 1.3429 and 1.2718 V, and the absolute maximum input -9.0408, -9.0535 and -8.9553 dBm at codes 4, 0 and 7, each a measurement (flag 0). These agree with the README's results table to its printed digits. The fast corners cross 1.5 V below -11 dBm at every code (README's results table), so the new step does not apply there either. They were not run.

CPU time of each run, `/usr/bin/time`, three ngspice runs a corner, two at a time:

| run | CPU time (s) | wall time (s) |
|---|---|---|
| ss_cold before | 548 | 356 |
| ss_cold after | 639 | 401 |
| ss_hot after | 399 | 266 |
| tt after | 490 | 310 |
| ss_cold, code 4, the level at -4 dBm alone | 26.7 | 26.8 |
| ss_cold, code 4, the level at -2 dBm alone | 28.4 | 28.5 |
| ss_cold, code 0, the level at 0 dBm alone | 33.2 | 33.2 |
| ss_cold, code 0, the level at +4 dBm alone | 35.9 | 35.9 |

- The two ss_cold totals ran the same number of levels. Other workers loaded the machine more during the run after, and at code 4 each level that both runs share took 11 to 53 % longer in it (time between the records' files), so their difference is load, not the change.
- Each one-level copy is a whole ngspice run, deck load and operating point included. The copies at -4 and -2 dBm ran side by side. The level at -2 dBm costs 1.7 s more than the one at -4 dBm that it replaces, so the change adds about 10 s over the six slow runs and nothing at tt or the fast corners.

## Model check on a held-out coil form

After the model bench was split into `model` (small signal, judged on the series-only coil form that the fit never sees) and `model_large` (nonlinearity), we ran `signoff sim signoff/lna.toml model model_large --samples 0` on revision 4efac4e, every corner at once, extracted core. The README and the datasheet give its figures. Besides that run:

- The same command for `model` on a copy of the tree with the planted fault fit_centres_swapped applied read model_agreement 3.98 dB at ff_hot and over 1 dB at one more corner, so the row fails. The other three corners stayed under 1 dB.
- On a copy with the planted C2 slip (tap_c2_size), `model` read model_s21 10.19 dB at ss_hot and under 14 dB at one more corner, so the row fails.
- On the same C2 copy, `signoff sim signoff/lna.toml model_large --corner ss_hot --samples 0` stopped with "IM3 stands 8.9 dB over the record's residue with -42 and -36 dBm a tone, under 20 dB". Stepping the pair down would not help there, since the residue of a record falls with the drive as well.
- On the design as it is, the two-tone pair stayed at -42 and -36 dBm at every corner, with IM3 35 to 48 dB over the residue. On the clean-clone records of revision 1ac0571 the residue stood 96 dB under the output tone at tt at -42 dBm a tone and 85 dB under it at -36 dBm, so it rises about 3 dB/dB with the drive.
- `model` took 7 to 22 s of wall time a corner and `model_large` 124 to 159 s, ten runs at once on the 8 cores.

## First use from a fresh clone

On a fresh clone of revision bcba867 (with the shared folder beside it), as a new user would:

- `make tt` took 313 s of wall time and 1477 s of CPU time. It printed a line as each of the 12 benches started and ended, all 12 passed, and it closed with a table of 180 figures at tt and codes 0 and 7 with their rows, naming the extracted core. The blocker bench, one ngspice run of about 300 s, sets its time.
- With a bench broken on purpose in the clone, `make tt` printed "FAIL coil after 1 s" with the missed row, then the table, and exited 1.
- `make corners` with an empty CORNERS, a corner named bogus, a bench named nobench or an empty bench list each printed one line naming the problem and the valid names, made no run folder, and exited 2.
- `make results` with no run, with an empty values file and with one of the wrong columns, and `layout/png.py` with a missing GDS and with a cut GDS, each printed one line.
- `make plots PLOTS_FROM=build/tt` drew the six plots of that run into `build/tt/plots`. `make setup` printed nothing.
- Not run from the clone: a full `make corners`.

On a fresh clone of revision 5e5ad8d, where `make tt` builds the GDS and the model quietly into `build/tt_build.log`, `make tt` printed one line for that build, then the bench lines, passed all 12 benches and closed with its table, in 276 s of wall time and 1233 s of CPU time. In the same clone `make results` with no run, `make corners CORNERS="tt bogus"` and `layout/png.py` with a missing GDS each printed one line. `make corners` then still printed the layout script's report before its line, so it now builds quietly too, into `build/corners_build.log`.

The clean-clone `.ci/run` of revision 52eeb44, after the model bench was split and the step P1dB rows moved first, took 1399 s and 10746 s of CPU time, with the cores idle for 4 % of it. lna, lna_core and lna_step ended in SIGNOFF PASS, all three planted faults of lna caught in 10 s.

## Aimed kick near 169 GHz

The kick bench's aimed run was shaped at ff_cold with code 4 on the capacitive coil form at twice the kit cell's capacitance, on revision 1dc5333 (design files of 7bba44b), extracted core. The runs below used copies of the bench outside the project (the header and cells of a `signoff sim` run with the bench's body, changed as each line says), and rational fits (AAA) in numpy to the AC response of the ended circuit for its poles. A growth rate is the slope of the ring's envelope in vd_out from 0.6 ns to the record's end.

| ends | poles of the AC response | transient |
|---|---|---|
| outputs in 11.7 pH from each side to ground (Gamma_L Sdd22 on the positive real axis at the most of abs(Sdd22), 168.7 GHz), inputs in 50 ohm a side | -20.5 dB/ns at 168.70 GHz | -20.1 dB/ns at 167.70 GHz, trapezoids at 0.25 ps |
| inputs in 0.36 pH and outputs in 10.8 pH from each side to ground, the largest output reflection with a lossless source | -22.8 dB/ns at 169.35 GHz | -21.9 dB/ns at 169.32 GHz, 0.05 ps |
| the same ends on the differential two-port alone (the 4-port made symmetric) | +3.7 dB/ns at 168.81 GHz | not run |
| 0.83 ohm across the inputs and 22.9 ohm across the outputs, common mode open (the bench) | +9.6 dB/ns at 168.89 GHz | as below |

- With the inputs in 50 ohm no load grows the ring, since abs(Sdd22) stays at 0.997. Ends from each side to ground also end the common mode, and the p/n asymmetry of the drawn wiring passes the ring into it, so the bench puts its reactances across the ports.
- The ends across the ports grew by 9.1, 8.3, 6.7 and 4.2 dB/ns with trapezoids at 0.05, 0.075, 0.1 and 0.125 ps, and fell by 27.7 dB/ns at 0.25 ps, where the ring sat at 165.3 GHz. The bench uses 0.1 ps.
- At the kit cell's own capacitance (cscale 1) the largest output reflection is 0.9990 at code 4 and 0.9996 at code 7, and the run at 0.1 ps decayed by 4.0 and 2.7 dB/ns (kick_aim_growth_db -7.7 and -6.1 dB). At twice it with code 7 it grew by 6.4 dB/ns. The bench keeps cscale 2.
- Kicked at the stage-2 collectors in place of the outputs, the same run grew by 6.7 dB/ns and read kick_aim_growth_db 6.05 dB against 6.57 dB. The bench kicks the outputs.

`signoff sim signoff/lna.toml kick --corner CORNER --samples 0 -j 2` at every corner, extracted core. ff_cold ran on revision 55d45d6, the other corners on a tree that differs from it in comments alone. The aimed frequency is that of the largest output reflection that a lossless source gives from 100 to 300 GHz, and the reactances are across the ports (positive inductive).

| corner | code | kick_aim_growth_db | aimed frequency (GHz) | output reflection | across the inputs (ohm) | across the outputs (ohm) |
|---|---|---|---|---|---|---|
| tt | 0 | -101.5 | 197.88 | 0.9865 | -8.71 | 16.92 |
| tt | 4 | -98.0 | 198.55 | 0.9867 | -8.31 | 16.78 |
| tt | 7 | -95.2 | 199.38 | 0.9869 | -7.94 | 16.60 |
| ff_cold | 0 | +5.95 | 168.66 | 1.0078 | 0.61 | 23.33 |
| ff_cold | 4 | +6.57 | 168.87 | 1.0108 | 0.83 | 22.94 |
| ff_cold | 7 | +5.89 | 169.06 | 1.0155 | 1.13 | 22.32 |
| ff_hot | 0 | -19.04 | 166.77 | 0.9958 | -0.10 | 24.53 |
| ff_hot | 4 | -11.03 | 167.24 | 0.9978 | 0.17 | 24.15 |
| ff_hot | 7 | -4.10 | 167.69 | 1.0007 | 0.55 | 23.64 |
| ss_cold | 0 | -136.5 | 185.61 | 0.9839 | -9.62 | 17.71 |
| ss_cold | 4 | -136.5 | 186.13 | 0.9840 | -8.82 | 17.60 |
| ss_cold | 7 | -136.4 | 186.73 | 0.9841 | -8.03 | 17.46 |
| ss_hot | 0 | -136.8 | 179.84 | 0.9811 | -43.22 | 18.88 |
| ss_hot | 4 | -136.7 | 180.10 | 0.9812 | -28.88 | 18.81 |
| ss_hot | 7 | -136.7 | 180.35 | 0.9812 | -20.25 | 18.74 |

- kick_aim_decay misses at ff_cold, and kick_aim_decay_trim_ends at ff_cold with both codes and at ff_hot with code 7. At the slow corners the ring falls to the post script's round-off floor.
- At ff_hot with code 7 the reflection passes 1 by 0.0007 and the run still decays. Trapezoids at 0.1 ps take about 3 dB/ns from a ring near 169 GHz (6.7 against 9.6 dB/ns at ff_cold), so a reflection this close to 1 reads as a slow decay.
- The mode kicks on the capacitive form at cscale 1 read within 0.5 dB of the two-resistor form at every corner and code (for example -49.52 and -41.42 dB in differential and common mode at ff_cold, against -49.61 and -41.19 dB).

CPU time of `signoff sim signoff/lna.toml kick --corner tt --samples 0 -j 2` (codes 0, 4 and 7), timed by `/usr/bin/time`, with other work on the machine: 225 s on revision 1dc5333 and 314 s with the aimed run, on the tree of revision 55d45d6 before a change of comments. The aimed run alone, a copy of the deck at tt with code 4 holding only that run, took 39 s, of which the four AC sweeps and their operating points take about 6 s. The kick bench at ff_cold took 327 s.

## Emitter capacitance on lna

The rows with 15 fF at each emitter coil's hot end (design review, Q1) are one value of the wire an integrator adds, so we ran 0, 5 and 10 fF beside them. `signoff sim signoff/lna.toml sparam_cemit --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at code=0,4,7 --at cemit=5f,10f,15f` on revision 5c6996b (137 fF input match, 50 ohm across each Le2), extracted core, 45 runs. At cemit 0 the sparam bench's own runs (`--samples 0`) were read with the sparam_cemit post pointed at its series-only and twice-capacitive files. The frequency of each least was read from the bench's files by a script that agrees with every printed figure.

Least over the five corners and codes 0, 4 and 7, from 100 to 300 GHz:

| cemit | mu_dm series-only | mu_dm capacitive at twice | mu_cm series-only | mu_cm capacitive at twice |
|---|---|---|---|---|
| 0 | 1.0150 (ff_cold, 7, 273.8 GHz) | 1.0176 (ff_cold, 7, 262.5 GHz) | 1.0613 (ff_cold, 7, 158.3 GHz) | 1.0690 (ff_cold, 7, 158.9 GHz) |
| 5 fF | 1.0157 (273.2 GHz) | 1.0185 (261.6 GHz) | 1.0573 (158.9 GHz) | 1.0652 (159.1 GHz) |
| 10 fF | 1.0166 (272.6 GHz) | 1.0196 (260.2 GHz) | 1.0528 (159.3 GHz) | 1.0609 (159.3 GHz) |
| 15 fF | 1.0175 (271.6 GHz) | 1.0208 (258.8 GHz) | 1.0478 (159.5 GHz) | 1.0561 (159.3 GHz) |

- Below 100 GHz every least is 1.083 or more in both modes at every cemit. K falls under 10 only from 60 GHz up in common mode and from 100 GHz up in differential mode, least K_cm 1.66 (series-only, ff_cold, code 7, 175 GHz, 15 fF).
- With 50 ohm across Le2 the least mu_dm above 100 GHz sits near 260 to 274 GHz, where both ports reflect 0.96 to 0.985 and abs(Sdd21) is 0.002 to 0.005, so mu rests on the ports' loss. The stage-2 dip near 162 GHz reads 1.031 (series-only) and 1.028 (capacitive at twice) with 15 fF.
- mu_cm near 159 GHz is the figure that falls with cemit.

## Stage-2 emitter damping attempts

Each attempt edits `design/lna.spice` and the neutralization bench's copy of it on revision 5c6996b. `signoff sim signoff/lna.toml p1db noise sparam` at tt with code 4 and at ss_hot with code 0 (`--samples 0`), `sparam_cemit` at ff_cold with code 7 and 15 fF, and `neutralization` at ff_cold, extracted core. S21 is the least over the sparam bench's five forms.

| attempt | S21 tt (dB) | S21 ss_hot, 0 (dB) | NF tt (dB) | NF ss_hot, 0 (dB) | IP1dB tt (dBm) | IP1dB ss_hot, 0 (dBm) | mu_dm 100 to 300 GHz, 15 fF | mu_cm 100 to 300 GHz, 15 fF | neutralization at ff_cold, over (%) |
|---|---|---|---|---|---|---|---|---|---|
| 200 ohm across Le2 (before) | 19.205 | 14.760 | 2.864 | 3.985 | -16.82 | -13.75 | -0.867 (166.4 GHz) | 1.0391 | 19.1 |
| 100 ohm | 19.173 | 14.739 | 2.865 | 3.987 | -16.79 | -13.75 | 0.9886 (165.4 GHz) | 1.0460 | 18.4 |
| 50 ohm (kept) | 19.115 | 14.699 | 2.868 | 3.990 | -16.71 | -13.74 | 1.0175 (271.6 GHz) | 1.0478 | 17.7 |
| 200 ohm and 30 ohm with 50 fF from each Le2 end to ground | 19.106 | 14.686 | 2.865 | 3.987 | -16.84 | -13.88 | 1.0170 (160.5 GHz) | 1.0179 | 19.4 |

- The last attempt's p1db run at ss_hot with code 0 lost its operating point in signoff. The figure comes from its deck rerun with a nodeset on the new node, which moves the kept circuit's figure by under 0.001 dB.
- The under-neutralization margin stays at 61.9 % in all four.
- The stretch row mu_dm_top_cap_margin (1.02) is still missed: on the sparam bench's runs at cemit 0 the capacitive form at half its figures reads 1.0157 at ff_cold with code 7 (270.6 GHz) and 1.0189 at ff_hot with code 7, the form at twice 1.0176 and 1.0212. The least sits near 258 to 271 GHz on the ports' loss, not at the 169 GHz dip.

## Emitter capacitance on lna_step

`signoff sim signoff/lna_step.toml step_sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at code=0,4,7`, and the same with `--at cemit=5f`, `10f` and `15f`, on revision 5c6996b, schematic. With cemit 0 state 0 runs on all five forms and states 1 to 4 on the two-resistor form; with cemit above 0 state 0 runs on the series-only form and the capacitive form at twice, states 1 to 4 on the latter. Least over corners, codes and states:

| cemit | band | mu_dm | where | mu_cm | where |
|---|---|---|---|---|---|
| 0 | 10 MHz to 1 GHz | 1.0956 | ss_hot, 0, state 4 | 1.0957 | ss_hot, 0, state 4 |
| 0 | 1 to 60 GHz | 1.0932 | ss_cold, 0, state 4, 9 GHz | 1.1004 | ss_hot, 7, state 0 |
| 0 | 60 to 100 GHz | 1.0960 | ss_cold, 0, state 0 | 1.1524 | ss_cold, 7, state 0 |
| 0 | 100 to 300 GHz | 1.0228 | ff_cold, 7, capacitive at half, state 0, 282 GHz | 1.0794 | ff_cold, 7, two-resistor, state 0, 141 GHz |
| 5 fF | 100 to 300 GHz | 1.0205 | ff_cold, 7, state 4, 273 GHz | 1.0576 | ff_cold, 7, state 0, 155 GHz |
| 10 fF | 100 to 300 GHz | 1.0195 | ff_cold, 7, state 4, 271 GHz | 1.0316 | ff_cold, 7, state 0, 153 GHz |
| 15 fF | 100 to 300 GHz | 1.0197 | ff_cold, 7, state 4, 268 GHz | 1.0204 | ff_cold, 7, state 0, 151 GHz |

- Below 100 GHz the least at 5, 10 and 15 fF is 1.092 or more in both modes, as at 0.
- mu_cm of the 0 dB state near 151 to 155 GHz falls by less with each 5 fF (1.0934, 1.0576, 1.0316, 1.0204 at ff_cold with code 7 on the capacitive form at twice). It is the variant's thinnest margin.

## Aimed kicks on lna_step

`signoff sim signoff/lna_step.toml step_kick --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at code=0,4,7` on revision 5c6996b, schematic, capacitive form at twice its figures, 0 dB state.

| corner | dm growth (dB) at codes 0, 4, 7 | dm aim (GHz) | cm growth (dB) at codes 0, 4, 7 | cm aim (GHz) |
|---|---|---|---|---|
| tt | -33.6, -29.5, -29.4 | 249 to 250 | -56.8, -62.6, -62.5 | 300, 148, 148 |
| ss_cold | -26.9, -26.2, -27.2 | 236 to 237 | -54.3, -53.0, -61.6 | 300, 300, 138 |
| ss_hot | -26.0, -25.9, -25.8 | 231 to 232 | -54.6, -55.5, -54.3 | 300 |
| ff_cold | -38.4, -38.0, -37.0 | 267 to 268 | -67.4, -66.5, -65.2 | 154 to 155 |
| ff_hot | -33.7, -33.7, -33.5 | 265 to 266 | -66.1, -65.5, -64.9 | 156 |

- At 6 of the 15 points the common-mode aim sits on 300 GHz, the top of the search, since the largest output reflection is there. Those runs are not aimed at the least mu_cm near 140 to 157 GHz. At the fast corners, where mu_cm is least, the aim sits on the dip.
- On revision 5b5a53c (design files of that revision, bench of 3b9a14b) at ff_cold with code 7 the same runs grew by 37.3 dB (dm, 156.4 GHz) and 34.9 dB (cm, 153.5 GHz).

## Gain of the variant's 0 dB state

`signoff sim signoff/lna_step.toml step_sparam --corner ss_hot --at code=0,4,7` on each revision, schematic, two-resistor form for range.

| revision | change | S21 code 0 (dB) | code 4 | code 7 | step_range (dB) |
|---|---|---|---|---|---|
| 5b5a53c | 364 pH sections | 13.237 | 14.197 | 15.294 | 6.140 |
| 0c2f283 | 120 pH sections, 5 ohm fixed | 13.837 | 14.866 | 16.054 | 6.246 |
| 1863705 | 100 pH, 400 um switches, 3.6 ohm | 14.065 | 15.106 | 16.309 | 6.019 |
| 91c637f | wider input match at 137 fF, Le1 40 pH | 13.981 | | 16.187 | 6.006 |
| 5c6996b | Le1 38 pH in the variant | 14.044 | 15.07 | 16.259 | 6.003 |
| bbb961b | input match at 167 fF | 14.152 | | 16.394 | 6.008 |
| 2e2918f | input match at 183 fF | 14.187 | | | 6.009 |

step_vce_max_trim_ends at ff_hot with code 0: 1.487 V on 0c2f283, 1.485 V on 1863705, 1.470 V on 5c6996b (`step_p1db --corner ff_hot --at code=0`).

## Crossings of the gain-step variant

`make crossings-step` (`scripts/crossings.tcl build/crossings_step lna_step`) runs step_sparam, step_noise, step_p1db, step_neut1 and step_neut2 at the four crossings with code 4, and step_p1db at codes 0 and 7 at the crossing of highest vce, of lowest IP1dB, at ff_cold and at ss_cold. Every state runs in each deck. `JOBS=4 make crossings-step` on revision 2e2918f, schematic, about 18 minutes. All 26 crossing runs and the 5 runs of `signoff sim` at ss_cold ended with exit code 0, and all 34 figures at ss_cold agree with `signoff sim` to the printed digits. The first run of the script stopped on the trim runs, since the step decks set `.param code=4 enable=1` on one line; the code edit now keeps the rest of the line.

| crossing | S21 state 0 (dB) | S11 (dB) | range (dB) | step error (dB) | mu_dm, mu_cm 100 to 300 GHz | NF (dB) | IP1dB (dBm) | vce max (V) | neutralization over, stage 1 and 2 (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 18.95 | -14.88 | 6.644 | 0.224 | 1.032, 1.113 | 3.28 | -16.92 | 1.173 | 27.7, 56.0 |
| ff_hot_low | 18.96 | -9.59 | 7.406 | 0.418 | 1.028, 1.108 | 3.85 | -16.23 | 1.284 | 20.9, 48.0 |
| ff_hot_rc_wcs | 21.21 | -11.73 | 7.868 | 0.543 | 1.021, 1.096 | 3.57 | -17.77 | 1.351 | 27.6, 54.4 |
| ss_cold_rc_bcs | 17.92 | -9.32 | 6.541 | 0.187 | 1.039, 1.122 | 3.44 | -16.39 | 1.263 | 23.5, 51.0 |

| crossing | code | IP1dB (dBm) | vce max (V) | stage-1 vcb at idle (V) | stage-2 vcb at idle (V) |
|---|---|---|---|---|---|
| ff_hot_rc_wcs | 0 | -16.04 | 1.378 | | |
| ff_hot_rc_wcs | 7 | -19.77 | 1.317 | | |
| ff_cold | 0 | -17.97 | 1.428 | 0.217 | 0.169 |
| ff_cold | 7 | -20.35 | 1.360 | 0.141 | 0.085 |
| ss_cold | 0 | -16.33 | 1.182 | 0.073 | 0.038 |
| ss_cold | 4 | -16.92 | 1.173 | 0.039 | 0.003 |
| ss_cold | 7 | -19.39 | 1.131 | -0.010 | -0.047 |

- step_error misses at ff_hot_rc_wcs, 0.543 dB against 0.5 dB. There the fixed section's rsil sits at wcs, which weakens the fixed section further and makes the steps larger than nominal. At the lock's corners the worst is 0.48 dB (ff_cold, code 7). No attempt has been made yet; it is listed in `signoff/pending`.
- S11 holds -9 dB at every crossing with the match at 183 fF (-8.66 dB at ss_cold_rc_bcs with 167 fF, on revision bbb961b).
- The stage-1 and stage-2 collector-base junctions sit 10 and 47 mV forward at idle at ss_cold with code 7, against the architecture's budget of reverse bias. Stage 1 keeps 0.039 V reverse with code 4. Listed in `signoff/pending`.
- The sparam, noise and neutralization benches ran at code 4 only, and the rows named `_trim_ends` read the code-4 runs there.

## CI time with two configurations sharing the cores

The clean-clone `.ci/run` of revision 9c308f2 ended in SIGNOFF FAIL for lna (design failure notes) after lna took 1389 s and lna_step 2022 s. The run of bf5d101 passed in 1992 s, with lna ending after 1250 s and lna_step after 1989 s. By the kernel's counters it took 15595 s of CPU time, and the cores stood idle for 2 % of it, so no order of the runs could bring it under 30 minutes with the same CPU time. In both, lna ran 8 runs at full priority, and lna_step 8 under nice beside pytest and lna_core, so lna_step's ten step P1dB runs at the trim ends, which start first, took some 1450 s each against about 220 s alone.

To see what sharing a core costs, we ran the `function` deck at tt, as `signoff run` wrote it in the run of bf5d101 (extracted core), with ngspice and signoff's start-up file, many copies at once, each timed by `/usr/bin/time`:

| copies at once | CPU time a copy (s) | wall time of the set (s) |
|---|---|---|
| 1 | 44.2 | 44 |
| 4 | 43.7 | 46 |
| 8 | 41.0 | 48 |
| 16 | 54.7 | 116 |
| 16, SCHED_BATCH | 51.8 | 106 |
| 8, and 8 more under nice 10 | 47.5, and 42.4 under nice | 92 |

Each copy read the same supply power, 8.80 mW. A copy cost a third more CPU time when two shared a core, so we tried lna and then lna_step, each alone on the 8 cores at full priority, with lna_core and pytest beside them under nice (revision 78c5636). Its clean-clone run took 2196 s and 16678 s of CPU time, with the cores idle for 5 %: lna took 1313 s alone and lna_step 880 s after it. The long runs did not get cheaper alone, and each configuration's last runs left cores idle, so `make test` went back to running both at once.

The clean-clone run of 5ef3a08, with both at once again, passed in 2108 s and 16481 s of CPU time, with the cores idle for 2 %: lna took 1376 s and lna_step 2104 s. Its figures are those of the run of 78c5636 in every row of lna and lna_step to the digits of `spec/values.csv`, and it took 6 % more CPU time than the run of bf5d101 for the same benches, so the machine's speed moved by that much within the session.

- The same machine ran `make pytest` alone in 243 s and 479 s of CPU time (352 cases, revision bf5d101). The tree of revision 9b0a4e9 took 404 s of CPU time there, with its two first-use cases failing as on any fresh clone of it, against 361 s when it was new.
- The `function` deck at tt took 41 to 44 s of CPU time here, against 26 s on revision 660d5be (first table of CPU time per bench), whose circuit had no damping resistors and a smaller input match.
- step_p1db at tt, codes 0, 4 and 7 one after another (`signoff sim signoff/lna_step.toml step_p1db --corner tt --samples 0 -j 1`), took 663 s of CPU time with rshunt at 1e11 and at 1e12, with the same IP1dB to 2e-4 dB.

## Passives against transistors at 85 C

`make crossings` now sets passives against transistors at both ends of the temperature range, ss devices with bcs resistors and capacitors at 85 C (ss_hot_rc_bcs) and ff devices with wcs passives at -20 C (ff_cold_rc_wcs), and runs sparam at codes 0 and 7 at the crossing of least S21. `BENCHES=sparam make crossings` runs sparam alone.

Before the mend, `BENCHES=sparam make crossings` on a worktree of revision 4eddbbe with this script (extracted core, worst coil form) read S21 under the specification's 14 dB at ss_hot_rc_bcs:

| amplifier | code 0 (dB) | code 4 (dB) | code 7 (dB) |
|---|---|---|---|
| lna | 13.13 | 14.04 | 15.08 |
| lna_step, state 0 | 13.57 | 14.56 | 15.69 |

The levers and the mend are in the design failure notes. After it, `JOBS=4 make crossings` on revision ba432ec, extracted core, ran all 56 crossing runs and the 14 runs of `signoff sim` with exit code 0, every figure present and no error in the logs, and all 43 figures at ss_cold agree with `signoff sim` to the printed digits (the table names revision c4d4320, committed while the script ran, which changed no file that lna's benches read but a comment). Revision 710ea2e changed only the variant after it. It took 55 minutes on 8 cores shared with `make crossings-step` and probe runs.

| crossing | s21 (dB) | s11 (dB) | s12 (dB) | mu_dm, mu_cm | 100 to 300 GHz: mu_dm, mu_cm | nf (dB) | ip1db (dBm) | vce_max (V) | function (dB) | neutralization over, under (%) | kick (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 19.83 | -15.39 | -50.5 | 1.094, 1.100 | 1.027, 1.095 | 2.59 | -18.16 | 1.162 | 19.89 | 29.2, 82.9 | -31.8 |
| ff_hot_low | 19.75 | -11.54 | -50.2 | 1.113, 1.119 | 1.018, 1.082 | 3.13 | -16.65 | 1.280 | 19.80 | 23.3, 56.2 | -37.4 |
| ff_hot_rc_wcs | 21.86 | -10.03 | -67.2 | 1.094, 1.099 | 1.015, 1.079 | 3.03 | -17.77 | 1.362 | 21.91 | 27.5, 65.6 | -26.8 |
| ss_cold_rc_bcs | 17.91 | -10.02 | -44.9 | 1.114, 1.120 | 1.029, 1.094 | 2.71 | -15.83 | 1.273 | 17.96 | 27.0, 75.1 | -46.0 |
| ss_hot_rc_bcs | 15.15 | -10.06 | -43.9 | 1.113, 1.119 | 1.034, 1.112 | 3.88 | -13.85 | 1.273 | 15.18 | 38.0, 79.2 | -42.2 |
| ff_cold_rc_wcs | 24.64 | -9.84 | -68.8 | 1.094, 1.100 | 1.011, 1.064 | 2.08 | -20.59 | 1.308 | 24.69 | 19.1, 70.2 | -29.9 |

| run | code 0 | code 7 |
|---|---|---|
| sparam at ss_hot_rc_bcs (least S21): s21, s11 | 14.32 dB, -10.07 dB | 16.10 dB, -9.99 dB |
| function at ss_hot_rc_bcs: gain, power | 14.35 dB, 8.04 mW | 16.11 dB, 10.84 mW |
| p1db at ff_hot_rc_wcs (highest vce_max): ip1db, vce_max | -16.56 dBm, 1.368 V | -19.50 dBm, 1.304 V |
| p1db at ff_cold_rc_wcs (lowest ip1db): ip1db, vce_max | -19.39 dBm, 1.353 V | -21.65 dBm, 1.307 V |
| p1db at ff_cold: ip1db, vce_max | -17.29 dBm, 1.441 V | -19.45 dBm, 1.417 V |
| p1db at ss_cold: ip1db, vce_max | -17.25 dBm, 1.208 V | -19.06 dBm, 1.159 V |
| bias at ss_hot_rc_bcs (slowest): settling | 0.380 us | 0.521 us |

- Every binding row holds at every crossing and trim extreme. The least margins are S21 at ss_hot_rc_bcs with code 0 (14.32 dB), s11 at ff_cold_rc_wcs (-9.84 dB) and vce_max at ff_cold with code 0 (1.441 V).
- Stretch rows missed: s11_wide at ff_cold_rc_wcs (-8.55 dB), mu_dm_top_cap_margin at the same crossing (1.012), the neutralization target there (19.1 %), s21_margin at ss_hot_rc_bcs (14.32 dB against 15 dB) and the absolute maximum input at ff_cold with code 0 (-12.65 dBm).
- Headroom: the stage-2 collector-base junction sits 4 mV forward at idle at ss_cold with code 4 and 54 mV forward with code 7 (`signoff/pending`), as before the mend.
- sparam, noise, neutralization and kick ran at code 4 only, but sparam at ss_hot_rc_bcs, and the rows named `_trim_ends` read the code-4 runs there.

The variant, `JOBS=4 make crossings-step` on revision ba432ec (schematic), beside the run above. 45 of its 46 crossing runs and its 10 runs of `signoff sim` ended with exit code 0, and the figures at ss_cold agree with `signoff sim`. step_p1db at ff_cold_rc_wcs gave no figure, since state 0 compressed under the grid's first level, -21 dBm. The grid starts at -25 dBm from revision c4d4320, and the script was not run again.

| crossing | code | S21 state 0 (dB) | S11 (dB) | range (dB) | step error (dB) | phase (deg) |
|---|---|---|---|---|---|---|
| ss_cold | 4 | 19.97 | -15.04 | 6.586 | 0.227 | 4.30 |
| ff_hot_low | 4 | 20.67 | -9.71 | 7.414 | 0.453 | 1.87 |
| ff_hot_rc_wcs | 4 | 22.68 | -11.81 | 7.905 | 0.588 | 1.47 |
| ss_cold_rc_bcs | 4 | 19.14 | -9.47 | 6.420 | 0.174 | 5.06 |
| ss_hot_rc_bcs | 0 | 15.03 | -9.99 | 6.080 | 0.095 | 4.06 |
| ss_hot_rc_bcs | 4 | 15.93 | -9.81 | 6.020 | 0.090 | 4.56 |
| ss_hot_rc_bcs | 7 | 16.96 | -9.51 | 5.936 | 0.091 | 5.16 |
| ff_cold_rc_wcs | 4 | 26.30 | -12.02 | 8.166 | 0.632 | 0.52 |

- S21 of the 0 dB state holds 14 dB at every crossing, least 15.03 dB at ss_hot_rc_bcs with code 0 (13.57 dB before the mend).
- The insertion phase passed 5 deg at ss_cold_rc_bcs and at ss_hot_rc_bcs with code 7. Revision 710ea2e puts the input hold at 2.6 fF in place of 4 fF, and copies of those decks then read 4.79 and 4.97 deg. Heavier holds (5 and 6 fF) read 5.24 and 5.42 deg at ss_cold_rc_bcs.
- step_range misses at ss_hot_rc_bcs with code 7 (5.936 dB) and step_error at both crossings with wcs passives (0.588 and 0.632 dB), listed in `signoff/pending`. A hold with a 5 um pmos restored the range (6.16 dB) but took step_error at the lock's ff_cold to 0.52 dB.
- The highest vce is 1.486 V (ff_cold, code 0), and the stage-1 and stage-2 collector-base junctions sit 10 and 43 mV forward at idle at ss_cold with code 7 (`signoff/pending`).

## Variant's S11 at the trim ends

S11 of lna_step read -8.68 dB at ff_hot with code 0 (`signoff sim signoff/lna_step.toml step_sparam --corner ff_hot --at code=0` on revision 3ceea48, schematic), against the specification's -9 dB. The levers and the attempts are in the design failure notes. Revision 5d85049 gives the variant Le1 at 46 pH and the series Cs at 170 fF, and adds step_s11_trim_ends, step_nf_trim_ends and step_ip1db_trim_ends. lna's rows at the trim ends on S21, S11, NF and IP1dB were stretch rows and now bind.

`signoff sim` of step_sparam, step_noise and step_p1db on the worktree of 5d85049 (schematic):

| corner | S11 code 0 (dB) | S11 code 7 (dB) | S21 code 0 (dB) | NF code 0 (dB) | vce max code 0 (V) |
|---|---|---|---|---|---|
| tt | -15.53 | -15.43 | | 3.61 | |
| ss_cold | -15.77 | -15.30 | | 3.49 | |
| ss_hot | -13.93 | -14.82 | 15.12 | 5.10 | |
| ff_cold | -10.15 | -11.76 | | 2.80 | 1.482 |
| ff_hot | -9.69 | -11.83 | 19.05 | 4.11 | 1.497 |

- The S11 rows hold with 0.69 dB to spare at ff_hot with code 0. The same step_sparam run on revision 3ceea48 read -8.68 dB there.
- The larger Le1 costs S21 and NF. At ss_hot with code 0 S21 of state 0 reads 15.12 dB, and NF of state 4 5.10 dB against 4.96 dB on 3ceea48. At code 4 NF reads 4.85 dB and step_range 6.057 dB there.
- vce up to P1dB reads 1.497 V at ff_hot with code 0 (state 4, stage 1, at the first 4 dB level past P1dB), 1.485 V on 3ceea48, and 1.492 V with Le1 at 44 pH. The bench reads vce at that level, so the figure moves with where the grid falls. This is now the variant's least margin.
- step_range at ss_hot with code 7 reads 5.979 dB (5.970 dB on 3ceea48). No row runs it at the trim ends, and it is listed in `signoff/pending`.

### Margin over the input parasitics

The S11 margin depends on the parasitics at the stage-1 input that the schematic estimates: the emitter wires to Le1 (11.3 and 12.4 pH), the input wires (10 fF a side) and any wire at Le1's hot end (0 in the rows). We ran a probe deck of each amplifier with the bench's pins (two-resistor and series-only forms, the worse shown) with one of them changed at a time, at ff_hot with code 0 and at the slow crossing with bcs passives at -20 C with code 7, the two ends of the match. lna has the extracted core and is unchanged by the mend.

| parasitic | lna, ff_hot, code 0 | lna, ss_cold_rc_bcs, code 7 | lna_step before, ff_hot, code 0 | lna_step before, ss_cold_rc_bcs, code 7 | lna_step after, ff_hot, code 0 | lna_step after, ss_cold_rc_bcs, code 7 |
|---|---|---|---|---|---|---|
| emitter wires half | -9.55 | -9.35 | -7.92 | -8.62 | -9.17 | -9.22 |
| as estimated | -10.39 | -9.94 | -8.68 | -9.17 | -9.69 | -9.65 |
| emitter wires 1.5 times | -11.08 | -10.52 | -9.32 | -9.65 | -10.04 | -10.05 |
| input wires 5 fF | -9.90 | -10.46 | -8.31 | -9.63 | -9.29 | -10.15 |
| input wires 15 fF | -10.90 | -9.46 | -9.08 | -8.74 | -10.11 | -9.18 |
| input wires 20 fF | -11.45 | -9.00 | -9.51 | -8.33 | -10.55 | -8.75 |
| 7.5 fF at Le1's hot end | -10.41 | -10.00 | -8.71 | -9.22 | -9.69 | -9.71 |
| 15 fF at Le1's hot end | -10.44 | -10.06 | -8.73 | -9.26 | -9.69 | -9.78 |

- After the mend the variant holds -9 dB at ff_hot with code 0 over every value, and at the slow crossing for input wires up to 15 fF. At 20 fF it reads -8.75 dB there, and lna -9.00 dB.
- Over the whole grid of the three (27 points), the variant's worst at ff_hot with code 0 is -8.79 dB, with both the emitter wires halved and the input wires at 5 fF (lna -9.12 dB there).
- ff_cold with code 0 and ss_hot_rc_bcs with code 7 ran on the same grid. The variant holds -9 dB at ff_cold over the whole grid (worst -9.44 dB) and at ss_hot_rc_bcs over each single change but 20 fF of input wire (-8.92 dB).

### Crossings of the variant

`JOBS=4 make crossings-step` on revision 5d85049 (schematic; the table names uncommitted changes, which were documents, `signoff/pending` and the coil list of `scripts/coil_caps.py`). All 40 crossing runs and the 10 runs of `signoff sim` (five benches at tt and ss_cold) ended with exit code 0, and the figures at ss_cold agree with `signoff sim` to the printed digits.

| crossing | code | S21 state 0 (dB) | S11 (dB) | range (dB) | step error (dB) | phase (deg) |
|---|---|---|---|---|---|---|
| ss_cold | 4 | 19.57 | -15.86 | 6.597 | 0.229 | 3.90 |
| ff_hot_low | 4 | 20.03 | -10.85 | 7.348 | 0.438 | 1.41 |
| ff_hot_rc_wcs | 4 | 22.21 | -12.17 | 7.852 | 0.577 | 0.67 |
| ss_cold_rc_bcs | 4 | 18.67 | -9.93 | 6.428 | 0.176 | 4.73 |
| ss_hot_rc_bcs | 0 | 14.63 | -10.33 | 6.089 | 0.097 | 3.81 |
| ss_hot_rc_bcs | 4 | 15.52 | -10.14 | 6.032 | 0.093 | 4.33 |
| ss_hot_rc_bcs | 7 | 16.54 | -9.85 | 5.951 | 0.087 | 4.95 |
| ff_cold_rc_wcs | 4 | 25.70 | -11.55 | 8.069 | 0.612 | 1.34 |

- S11 holds -9 dB at every crossing, least -9.85 dB at ss_hot_rc_bcs with code 7 (-9.51 dB on ba432ec), and -9.93 dB at ss_cold_rc_bcs with code 4 (-9.47 dB).
- S21 of state 0 holds 14 dB, least 14.63 dB at ss_hot_rc_bcs with code 0 (15.03 dB on ba432ec). That is the cost of the larger Le1.
- NF of the worst state reads 4.98 dB at ss_hot_rc_bcs with code 4, and 5.21 dB with code 0 on a copy of that deck with the code changed.
- step_p1db now runs at ff_cold_rc_wcs from -25 dBm: IP1dB -20.04, -20.90 and -23.45 dBm and vce max 1.367, 1.357 and 1.351 V at codes 0, 4 and 7. The highest vce of the crossings is 1.482 V at ff_cold with code 0.
- The insertion phase reads 4.95 deg at ss_hot_rc_bcs with code 7, under 5 deg by 0.05 deg.
- step_range at ss_hot_rc_bcs with code 7 (5.951 dB) and step_error at both crossings with wcs passives (0.577 and 0.612 dB) stay listed in `signoff/pending`. The stage-1 and stage-2 collector-base junctions sit 8 and 40 mV forward at idle at ss_cold with code 7.
