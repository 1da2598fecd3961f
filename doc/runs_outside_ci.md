# Runs outside CI

Each run below was made once, outside CI, on a copy of a deck that `signoff sim` writes, and is recorded with what was and was not run. Each section says which netlist it ran on. All but the last crossing section are on the schematic.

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

These runs are on lna_core extracted by Magic from `make gds`, simulated flat inside `lna` with the wiring inductance estimates of `lna` and the retuned tanks and matches. The script and the crossings are those of the schematic section. For this run it also prints and requires the p1db bench's collector-base voltages (vcb_min1_v, vcb_min2_v up to P1dB, vcb_idle1_v, vcb_idle2_v at the lowest drive), adds a headroom table for finding E1 of the design review, and names the netlist from the decks that `signoff sim` wrote.

- Command `make gds`, then `make crossings`, on revision 392a816 (design as in 66aab16, with the script changes above).
- All 38 crossing runs and the 7 runs of `signoff sim` at ss_cold ran, with exit code 0, every figure present and no error in the logs.
- At ss_cold all 30 figures of the seven benches, the vcb figures among them, agree with `signoff sim` to the printed digits.
- Every bench but `bias` simulates the extracted core. The bias bench holds lna_bias and the replica schematic with dc stand-in stages, so its rows are the schematic's at every crossing.
- The trim extremes ran where code 4 was worst. p1db ran at ff_hot_rc_wcs (highest vce_max) and ss_cold (lowest ip1db), function at ss_cold_rc_bcs (lowest gain) and bias at ss_cold (slowest settling). p1db also ran at ff_cold and ss_cold with codes 0 and 7 (finding E1).
- One more p1db run, `signoff sim signoff/lna.toml p1db --corner ff_cold --samples 0`, gives the code-4 reference at ff_cold, which the script does not run.

### Results

Figures are held against the same limits as in the schematic section, and against the project's rows added since (s21_margin >= 15 dB as a stretch row, supply_off <= 12 uA). Figures are in dB, dBm, V, %, us, mA, uA and mW. gain_ss_db, the vcb figures, p_mw and the stage currents have no row.

| crossing | bench | code | figures | limits |
|---|---|---|---|---|
| ss_cold | sparam | 4 | s21 19.92, s11 -15.38, s12 -90.86, k_dm 1423, mu_dm 1.093, k_cm 8.843, mu_cm 1.101, k_dm_high 488, mu_dm_high 1.058, k_cm_high 2.732, mu_cm_high 1.138 | met |
| ss_cold | noise | 4 | nf 2.585 | met |
| ss_cold | p1db | 4 | ip1db -22.88, vce_max 1.097, gain_ss_db 19.92, vcb_min1_v -0.0149, vcb_min2_v -0.3688, vcb_idle1_v 0.1222, vcb_idle2_v -0.007651 | met |
| ss_cold | function | 4 | function 19.99, p_mw 8.053 | met |
| ss_cold | neutralization | 4 | neutralization 32.66, neutralization_under 92.83 | met |
| ss_cold | kick | 4 | kick_decay -26.79 | met |
| ss_cold | bias | 4 | bias_settle_stage1 0.3862, bias_settle_stage2 0.3858, supply_off 10.11, i_stage1_ma 2.907, i_stage2_ma 3.967 | met |
| ff_hot_low | sparam | 4 | s21 18.84, s11 -13.66, s12 -88.05, k_dm 1291, mu_dm 1.112, k_cm 13.07, mu_cm 1.119, k_dm_high 198, mu_dm_high 1.072, k_cm_high 3.637, mu_cm_high 1.194 | met |
| ff_hot_low | noise | 4 | nf 3.184 | met |
| ff_hot_low | p1db | 4 | ip1db -17.05, vce_max 1.229, gain_ss_db 18.89, vcb_min1_v -0.08352, vcb_min2_v -0.6386, vcb_idle1_v 0.255, vcb_idle2_v 0.1295 | met |
| ff_hot_low | function | 4 | function 18.9, p_mw 8.478 | met |
| ff_hot_low | neutralization | 4 | neutralization 27.9, neutralization_under 62.36 | met |
| ff_hot_low | kick | 4 | kick_decay -33.35 | met |
| ff_hot_low | bias | 4 | bias_settle_stage1 0.3644, bias_settle_stage2 0.3645, supply_off 10.26, i_stage1_ma 3.058, i_stage2_ma 4.171 | met |
| ff_hot_rc_wcs | sparam | 4 | s21 21.69, s11 -7.348, s12 -51.42, k_dm 10.27, mu_dm 1.091, k_cm 9.302, mu_cm 1.1, k_dm_high 203, mu_dm_high 1.054, k_cm_high 2.723, mu_cm_high 1.139 | missed: s11 -7.348 (<= -9), s11_wide -6.942 (<= -10, stretch) |
| ff_hot_rc_wcs | noise | 4 | nf 2.993 | met |
| ff_hot_rc_wcs | p1db | 4 | ip1db -20.68, vce_max 1.277, gain_ss_db 21.74, vcb_min1_v 0.1055, vcb_min2_v -0.4662, vcb_idle1_v 0.3443, vcb_idle2_v 0.1938 | met |
| ff_hot_rc_wcs | function | 4 | function 21.75, p_mw 9.516 | met |
| ff_hot_rc_wcs | neutralization | 4 | neutralization 35.25, neutralization_under 76.86 | met |
| ff_hot_rc_wcs | kick | 4 | kick_decay -22.77 | met |
| ff_hot_rc_wcs | bias | 4 | bias_settle_stage1 0.3631, bias_settle_stage2 0.3633, supply_off 10.28, i_stage1_ma 3.116, i_stage2_ma 4.273 | met |
| ss_cold_rc_bcs | sparam | 4 | s21 17.33, s11 -11.72, s12 -58.21, k_dm 47.33, mu_dm 1.113, k_cm 12.29, mu_cm 1.12, k_dm_high 103, mu_dm_high 1.075, k_cm_high 3.607, mu_cm_high 1.188 | met |
| ss_cold_rc_bcs | noise | 4 | nf 2.783 | met |
| ss_cold_rc_bcs | p1db | 4 | ip1db -18.71, vce_max 1.16, gain_ss_db 17.34, vcb_min1_v -0.05267, vcb_min2_v -0.4544, vcb_idle1_v 0.1468, vcb_idle2_v 0.03627 | met |
| ss_cold_rc_bcs | function | 4 | function 17.39, p_mw 8.064 | met |
| ss_cold_rc_bcs | neutralization | 4 | neutralization 29.98, neutralization_under 81.79 | met |
| ss_cold_rc_bcs | kick | 4 | kick_decay -39.56 | met |
| ss_cold_rc_bcs | bias | 4 | bias_settle_stage1 0.3854, bias_settle_stage2 0.3851, supply_off 10.11, i_stage1_ma 2.905, i_stage2_ma 3.968 | met |
| ff_hot_rc_wcs | p1db | 0 | ip1db -15.55, vce_max 1.412, gain_ss_db 18.77, vcb_min1_v -0.1165, vcb_min2_v -0.6655, vcb_idle1_v 0.3987, vcb_idle2_v 0.2809 | met |
| ff_hot_rc_wcs | p1db | 7 | ip1db -22.69, vce_max 1.226, gain_ss_db 23.32, vcb_min1_v 0.1148, vcb_min2_v -0.4319, vcb_idle1_v 0.3055, vcb_idle2_v 0.1317 | met |
| ss_cold | p1db | 0 | ip1db -21.42, vce_max 1.143, gain_ss_db 17.69, vcb_min1_v -0.001474, vcb_min2_v -0.3363, vcb_idle1_v 0.1702, vcb_idle2_v 0.06708 | met |
| ss_cold | p1db | 7 | ip1db -23.21, vce_max 1.076, gain_ss_db 21.04, vcb_min1_v -0.05297, vcb_min2_v -0.453, vcb_idle1_v 0.08781, vcb_idle2_v -0.06071 | met |
| ss_cold_rc_bcs | function | 0 | function 15.44, p_mw 6.084 | met |
| ss_cold_rc_bcs | function | 7 | function 18.36, p_mw 9.532 | met |
| ss_cold | bias | 0 | bias_settle_stage1 0.2637, bias_settle_stage2 0.2635, supply_off 10.11, i_stage1_ma 2.178, i_stage2_ma 2.976 | met |
| ss_cold | bias | 7 | bias_settle_stage1 0.451, bias_settle_stage2 0.4504, supply_off 10.11, i_stage1_ma 3.453, i_stage2_ma 4.709 | met |
| ff_cold | p1db | 0 | ip1db -16.08, vce_max 1.386, gain_ss_db 20.06, vcb_min1_v -0.07707, vcb_min2_v -0.7598, vcb_idle1_v 0.3068, vcb_idle2_v 0.2035 | met |
| ff_cold | p1db | 7 | ip1db -21.22, vce_max 1.286, gain_ss_db 23.41, vcb_min1_v -0.005755, vcb_min2_v -0.7043, vcb_idle1_v 0.2301, vcb_idle2_v 0.08074 | met |

### Worst case of each row

| row | limit | worst | run | met |
|---|---|---|---|---|
| s21 | >= 14 dB | 17.33 | ss_cold_rc_bcs code 4 | met |
| s11 | <= -9 dB | -7.348 | ff_hot_rc_wcs code 4 | missed |
| s12 | <= -25 dB | -51.42 | ff_hot_rc_wcs code 4 | met |
| s11_wide (stretch) | <= -10 dB | -6.942 | ff_hot_rc_wcs code 4 | missed |
| k_dm | >= 1  | 10.27 | ff_hot_rc_wcs code 4 | met |
| mu_dm | >= 1  | 1.091 | ff_hot_rc_wcs code 4 | met |
| k_cm | >= 1  | 8.843 | ss_cold code 4 | met |
| mu_cm | >= 1  | 1.1 | ff_hot_rc_wcs code 4 | met |
| s21_margin (stretch) | >= 15 dB | 17.33 | ss_cold_rc_bcs code 4 | met |
| k_dm_high | >= 1  | 103 | ss_cold_rc_bcs code 4 | met |
| mu_dm_high | >= 1  | 1.054 | ff_hot_rc_wcs code 4 | met |
| k_cm_high | >= 1  | 2.723 | ff_hot_rc_wcs code 4 | met |
| mu_cm_high | >= 1  | 1.138 | ss_cold code 4 | met |
| nf | <= 5.5 dB | 3.184 | ff_hot_low code 4 | met |
| ip1db | >= -26 dBm | -23.21 | ss_cold code 7 | met |
| vce_max | <= 1.5 V | 1.412 | ff_hot_rc_wcs code 0 | met |
| function | >= 14 dB | 15.44 | ss_cold_rc_bcs code 0 | met |
| neutralization | >= 0 % | 27.9 | ff_hot_low code 4 | met |
| neutralization_under | >= 0 % | 62.36 | ff_hot_low code 4 | met |
| neutralization_target (stretch) | >= 25 % | 27.9 | ff_hot_low code 4 | met |
| neutralization_under_target (stretch) | >= 25 % | 62.36 | ff_hot_low code 4 | met |
| kick_decay | <= -10 dB | -22.77 | ff_hot_rc_wcs code 4 | met |
| bias_settle_stage1 | <= 1 us | 0.451 | ss_cold code 7 | met |
| bias_settle_stage2 | <= 1 us | 0.4504 | ss_cold code 7 | met |
| supply_off | <= 12 uA | 10.28 | ff_hot_rc_wcs code 4 | met |

### Headroom at the trim extremes (finding E1)

vcb is the collector-base voltage, positive when reverse-biased. The architecture (section Headroom) wants the junction reverse-biased at ss_cold with code 7. No row judges it.

| crossing | code | ip1db (dBm) | gain_ss_db (dB) | vce_max (V) | vcb_min1_v | vcb_min2_v | vcb_idle1_v | vcb_idle2_v | run |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0 | -16.08 | 20.06 | 1.386 | -0.077 | -0.760 | 0.307 | 0.204 | `make crossings` |
| ff_cold | 4 | -19.51 | 22.29 | 1.339 | -0.043 | -0.746 | 0.262 | 0.131 | `signoff sim`, ff_cold |
| ff_cold | 7 | -21.22 | 23.41 | 1.286 | -0.006 | -0.704 | 0.230 | 0.081 | `make crossings` |
| ss_cold | 0 | -21.42 | 17.69 | 1.143 | -0.001 | -0.336 | 0.170 | 0.067 | `make crossings` |
| ss_cold | 4 | -22.88 | 19.92 | 1.097 | -0.015 | -0.369 | 0.122 | -0.008 | `make crossings` |
| ss_cold | 7 | -23.21 | 21.04 | 1.076 | -0.053 | -0.453 | 0.088 | -0.061 | `make crossings` |

- vce_max holds at both ends. It is highest at ff_hot_rc_wcs with code 0 (1.412 V, 0.09 V under the row), and at ff_cold code 0 reads 1.386 V against 1.359 V on the schematic.
- Stage 2 reaches forward bias at idle at ss_cold. At the lowest drive its least collector-base voltage is -0.061 V with code 7 and -0.008 V with code 4. The mean over that record is -0.013 V with code 7 and +0.035 V with code 4, so the dc point itself sits at the junction's edge with code 7. That budget is not met there on the extracted core.
- We see no stage-2 saturation in compression at ss_cold. Code 7 compresses 0.33 dB lower at the input than code 4 with 1.12 dB more gain, so its output compression point is 0.8 dB higher.
- Up to P1dB both stages swing into forward bias at their troughs, stage 2 by 0.34 to 0.76 V and stage 1 by up to 0.12 V (ff_hot_rc_wcs code 0). The deepest troughs come with the highest drive (ff_cold code 0, P1dB at -16.1 dBm).
- Stage 1 stays reverse-biased at idle everywhere, by 0.088 V or more (ss_cold code 7).

### Reading

- s11 misses the specification's -9 dB at ff_hot_rc_wcs, with -7.35 dB against -8.79 dB on the schematic. The match is poor over the whole band there. S11 is at best -7.8 dB (28 GHz) between 27 and 29 GHz, in both coil forms. s11_wide, a stretch row, reads -6.94 dB.
- Two copies of that sparam deck, each with one corner section changed and run once with ngspice and the sparam post script, point at the capacitors. With the cap section at bcs s11 read -13.2 dB and s12 -92.9 dB. With the res section at bcs s11 read -7.65 dB. We did not separate CF from the other cap_cmim of the match, tank and output on the extracted core.
- The same crossing has s12 of -51.4 dB against -88 to -91 dB at ss_cold and ff_hot_low, and the neutralization post script puts the drawn stage-1 CF 22.6 % above the CF of least S12 there (14.1 % on the schematic). The over-neutralization onset is 35.2 % above that CF, so the drawn CF is about 10 % from it, as on the schematic.
- At ss_cold_rc_bcs s11 now holds with -11.72 dB (-9.08 dB on the schematic), and s21 is 17.33 dB, the lowest of all runs and 2.3 dB over the s21_margin stretch row (finding D2).
- K in differential mode stays at 10 or more from 1 to 60 GHz and 103 or more from 60 to 100 GHz. mu is 1.054 or more in both modes and bands, lowest from 60 to 100 GHz at ff_hot_rc_wcs. k_cm_high falls from 5.9 to 7.2 on the schematic to 2.7 to 3.6.
- The function gain is lowest at ss_cold_rc_bcs with code 0 (15.44 dB), 1.4 dB over the row.
- Bias settling and the stage currents repeat the schematic section to the printed digits, since the bias bench does not hold the core.
- The kit's r3_cmc resistors print range warnings (vmax, and jmax on Rb1 and the replica resistors), mostly in the 85 C runs and most at ff_hot_low. They are not errors and void no run, and we have not looked into them.

### Not run

- `coil` at the crossings, and mismatch samples at the crossings.
- Trim extremes of sparam, noise, neutralization and kick.
- The bias bench on the extracted core, which it does not hold.
- A run with CF alone brought to its bcs value at ff_hot_rc_wcs on the extracted core.
- ss_hot and ff_hot, which are corners of the lock and not crossings here.

## Resistor noise

A `.noise` run at 28 GHz on one rppd of 200 ohm (w 2 um, l 1.3 um) into an open circuit gave 1.83 nV/sqrt(Hz), against 1.82 nV/sqrt(Hz) for 4kTR at 27 C, so the kit's r3_cmc poly resistors make thermal noise in ngspice.

## Not run yet

- `coil` at the crossings, since the lumped coil has no corner dependence.
- Mismatch samples at the crossings. Every run is the nominal sample.
- On the schematic, the least collector-base voltage of each stage up to P1dB (Architecture, section Headroom). The p1db bench did not print it then, so E1 was read there from ip1db alone. The extracted core's crossing section has it.
- Trim extremes of sparam, noise, neutralization and kick, on either netlist.
- p1db at ff_cold with code 4 on the schematic (the sign-off run covers that corner).
