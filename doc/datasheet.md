# oradel-tank datasheet

oradel-tank is a differential two-stage low-noise amplifier for the 26.5 to 29.5 GHz receive channel of a phased-array chip, on IHP SG13G2 at 1.2 V. Both stages are common-emitter npn13G2 pairs, neutralized by a cap_cmim CF from each collector to the opposite base in place of a cascode. The input and output are matched to 100 ohm differential and DC-blocked inside. A PMOS mirror from a 10 uA reference biases both stages through diode-connected replicas, with an enable pin and a 3-bit static trim.

At the typical corner it has 20.3 dB of differential gain and 2.8 dB of noise figure at 28 GHz, an input P1dB of -17.2 dBm and 10.1 mW of supply power. It is unconditionally stable in differential and common mode from 10 MHz to 300 GHz at every corner of the lock, at trim codes 0, 4 and 7, with lumped coil models that carry from half to twice the capacitance of the kit's own inductor cell, and with up to 15 fF of wire at each emitter coil's hot end.

The generated tables and the plots come from `signoff run signoff/lna.toml` and `signoff run signoff/lna_step.toml` in `.ci/run` on a clean clone of revision 5925d33, with stage 2 at 5 mA and the variant's Le1 at 46 pH. That run gave SIGNOFF PASS for lna, lna_core and lna_step. So do the opening figures and every section that names that revision. Sections that name revision 710ea2e come from its clean-clone run, whose lna and lna_core held the same design. A hand-written figure in a section that names no run comes from the clean-clone run of revision 6546573. Since then the amplifier gained the coil form with capacitance, 50 ohm across each Le2, an output R-C and the input match at 183 fF with Le1 at 40 pH. Against revision 1dc5333, which had none of these, S21 at tt reads 19.19 dB in both, S11 -14.54 dB against -15.28 dB and IP1dB -16.79 dBm against -16.51 dBm, so the older hand-written figures may be off by that much. The tables hold the current ones. In these runs the core (`lna_core`, both pairs with their CF, the base resistors and the replica) is Magic's extraction of the drawn cell, capacitance only. The coils, matches, tank and bias block around it are schematic, with estimated wire loads and an estimate of the core's wiring inductance. The coils are lumped models.

## Block diagram

```
            +--------------------------- lna_core ----------------------------+
inp -|Cs|-+-> lna_stage1 --c1--> lna_tank --C1/C2 tap--> lna_stage2 --c2--> lna_match_out -> outp
inn -|Cs|-+   Q1a Q1b, CF x2     Lt, Rt, Rfeed1          Q2a Q2b, CF x2    Lc, Rc, Rfeed2, Co -> outn
   Lsh (centre tap ct1)  Le1                             Rb2 x2  Le2
   lna_match_in    |                                      |
                   +-- Rb1 -- vb1 <--- lna_replica ---> vb2
                                         Nx 1 diodes, scaled rsil
                   lna_bias: PMOS mirror, enable, trim <- iref, en, trim[2:0]
```

| block | contents | netlist in the sign-off run |
|---|---|---|
| `lna_match_in` | series Cs, centre-tapped shunt coil, stage-1 bias at its centre tap | schematic, lumped coil |
| `lna_core` | both stages with their CF, Rb1, both Rb2, the replica and its hold capacitors | extracted layout |
| `lna_tank` | interstage coil Lt, load Rt, feed Rfeed1, capacitive tap C1 and C2 | schematic, lumped coil |
| `lna_match_out` | collector coil Lc, Rc, feed Rfeed2, series and shunt elements into 100 ohm | schematic, lumped coil |
| `lna_bias` | reference diode, mirror legs, enable and trim switches | schematic |
| `lna` | the blocks above, emitter coils Le1 and Le2, twelve wiring inductances of the core | schematic, lumped coils |

The drawn core is shown below (`make layout-png`, from the GDS of `make gds`).

![lna_core layout](lna_core.png)

## Pins

| pin | direction | use |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential source, DC-blocked inside |
| outp, outn | output | RF output, 100 ohm differential load, DC-blocked inside |
| vcc | supply | 1.2 V nominal |
| gnd | supply | ground |
| iref | input | 10 uA reference current, drawn out of the pin |
| en | input | high enables, low turns the mirror and both stages off |
| trim2, trim1, trim0 | input | static bias trim of both stages, binary, code 4 nominal; a step is 1/32 of nominal below code 4 and 1/16 from code 4 up |

## Operating conditions

| item | value |
|---|---|
| supply | 1.14 to 1.26 V, 1.2 V nominal |
| temperature | -20 to 85 C |
| reference | 10 uA drawn out of iref |
| source | 100 ohm differential |
| load | 100 ohm differential |
| en, trim pins | 0 or vcc, static (driven through 1 kohm in the benches) |
| trim code | 0 to 7, 4 nominal |

Each row is taken at the five corners of the lock below. The mismatch rows run 20 fixed seeds at tt.

| corner | MOS | resistors, capacitors, HBT | temperature (C) | supply (V) |
|---|---|---|---|---|
| tt | tt | typical | 27 | 1.2 |
| ss_cold | ss | wcs | -20 | 1.14 |
| ss_hot | ss | wcs | 85 | 1.14 |
| ff_cold | ff | bcs | -20 | 1.26 |
| ff_hot | ff | bcs | 85 | 1.26 |

## Performance

The table holds every row of the sign-off configuration, the specification's and our own, with its minimum, typical (tt) and maximum over the corners. A row taken at tt alone shows its tt value only. A mismatch row shows the spread over its samples and its worst sample. The netlist column names what the row's bench simulates. "extracted lna_core" means the extracted core inside the schematic of the outer blocks, and "schematic" means a bench that does not hold the core (the coil Q, and the bias block with dc stand-ins of both stages). Stretch rows gate nothing.

<!-- datasheet table: generated by scripts/datasheet_table.tcl (make datasheet-table), do not edit -->

### lna

From `signoff run signoff/lna.toml` of 2026-12-25 12:08 UTC, read from `build/signoff/lna/spec/values.csv`.

| row | limit | min | typ (tt) | max | unit | netlist | met |
|---|---|---|---|---|---|---|---|
| s21 | >= 14 | 16.8 | 20.26 | 22.56 | dB | extracted lna_core | yes |
| s11 | <= -9 | -15.39 | -14.62 | -11.41 | dB | extracted lna_core | yes |
| s12 | <= -25 | -51.98 | -50.91 | -49.32 | dB | extracted lna_core | yes |
| s11_wide (stretch) | <= -10 | -15.15 | -14.24 | -9.64 | dB | extracted lna_core | no |
| k_dm | >= 1 | 14.72 | 16.36 | 18.46 |  | extracted lna_core | yes |
| mu_dm | >= 1 | 1.094 | 1.103 | 1.113 |  | extracted lna_core | yes |
| k_cm | >= 1 | 11.8 | 13.44 | 15.84 |  | extracted lna_core | yes |
| mu_cm | >= 1 | 1.1 | 1.109 | 1.12 |  | extracted lna_core | yes |
| k_dm_mismatch | >= 1 | 12.17 | worst 12.17 of 20 samples | 19.37 |  | extracted lna_core | yes |
| mu_dm_mismatch | >= 1 | 1.102 | worst 1.102 of 20 samples | 1.104 |  | extracted lna_core | yes |
| k_cm_mismatch | >= 1 | 12.08 | worst 12.08 of 20 samples | 14.44 |  | extracted lna_core | yes |
| mu_cm_mismatch | >= 1 | 1.107 | worst 1.107 of 20 samples | 1.11 |  | extracted lna_core | yes |
| neutralization | >= 0 | 18.6 | 29.93 | 42.1 | % | extracted lna_core | yes |
| nf | <= 5.5 | 2.155 | 2.78 | 3.739 | dB | extracted lna_core | yes |
| nf_typical (stretch) | <= 4.0 |  | 2.78 |  | dB | extracted lna_core | yes |
| ip1db | >= -26 | -18.29 | -17.24 | -15.68 | dBm | extracted lna_core | yes |
| vce_max | <= 1.5 | 1.162 | 1.292 | 1.442 | V | extracted lna_core | yes |
| function_tt | >= 14 |  | 20.32 |  | dB | extracted lna_core | yes |
| function | >= 14 | 16.83 | 20.32 | 22.61 | dB | extracted lna_core | yes |
| power | <= 18 |  | 10.07 |  | mW | extracted lna_core | yes |
| model_agreement | <= 1.0 | 0.03375 | 0.04826 | 0.1513 | dB | model, fitted to extracted lna_core | yes |
| vce_max_trim_ends | <= 1.5 | 1.15 | code 0: 1.345, code 7: 1.266 | 1.441 | V | extracted lna_core | yes |
| blocker_recovery | <= 50 | 0.689 | 0.8998 | 0.9919 | ns | extracted lna_core | yes |
| model_ip1db_agreement | -1 to 1 | -0.2675 | -0.1813 | -0.09999 | dB | model, fitted to extracted lna_core | yes |
| model_iip3_estimate | >= -26 | -14.76 | -12.8 | -10.68 | dBm | model, fitted to extracted lna_core | yes |
| s21_margin (stretch) | >= 15 | 16.8 | 20.26 | 22.56 | dB | extracted lna_core | yes |
| k_dm_high | >= 1 | 112 | 273 | 507 |  | extracted lna_core | yes |
| mu_dm_high | >= 1 | 1.084 | 1.094 | 1.105 |  | extracted lna_core | yes |
| k_cm_high | >= 1 | 5.544 | 6.251 | 7.287 |  | extracted lna_core | yes |
| mu_cm_high | >= 1 | 1.175 | 1.195 | 1.22 |  | extracted lna_core | yes |
| k_dm_low | >= 1 | 51849368780000 | 93913141750000 | 185580423100000 |  | extracted lna_core | yes |
| mu_dm_low | >= 1 | 1.096 | 1.106 | 1.118 |  | extracted lna_core | yes |
| k_cm_low | >= 1 | 2829 | 5445 | 11151 |  | extracted lna_core | yes |
| mu_cm_low | >= 1 | 1.096 | 1.106 | 1.118 |  | extracted lna_core | yes |
| k_dm_top | >= 1 | 5.82 | 12.29 | 21.94 |  | extracted lna_core | yes |
| mu_dm_top | >= 1 | 1.015 | 1.022 | 1.031 |  | extracted lna_core | yes |
| k_cm_top | >= 1 | 1.91 | 2.22 | 2.477 |  | extracted lna_core | yes |
| mu_cm_top | >= 1 | 1.062 | 1.088 | 1.11 |  | extracted lna_core | yes |
| mu_dm_top_cap_margin (stretch) | >= 1.02 | 1.015 | 1.023 | 1.032 |  | extracted lna_core | no |
| mu_cm_top_cap_margin (stretch) | >= 1.02 | 1.063 | 1.088 | 1.11 |  | extracted lna_core | yes |
| k_dm_high_mismatch | >= 1 | 186 | worst 186 of 20 samples | 322 |  | extracted lna_core | yes |
| mu_dm_high_mismatch | >= 1 | 1.093 | worst 1.093 of 20 samples | 1.095 |  | extracted lna_core | yes |
| k_cm_high_mismatch | >= 1 | 5.843 | worst 5.843 of 20 samples | 6.48 |  | extracted lna_core | yes |
| mu_cm_high_mismatch | >= 1 | 1.19 | worst 1.19 of 20 samples | 1.196 |  | extracted lna_core | yes |
| k_dm_low_mismatch | >= 1 | 7790099429000 | worst 7790099429000 of 20 samples | 151404423400000 |  | extracted lna_core | yes |
| mu_dm_low_mismatch | >= 1 | 1.104 | worst 1.104 of 20 samples | 1.107 |  | extracted lna_core | yes |
| k_cm_low_mismatch | >= 1 | 4749 | worst 4749 of 20 samples | 6083 |  | extracted lna_core | yes |
| mu_cm_low_mismatch | >= 1 | 1.104 | worst 1.104 of 20 samples | 1.107 |  | extracted lna_core | yes |
| k_dm_top_mismatch | >= 1 | 9.921 | worst 9.921 of 20 samples | 13.53 |  | extracted lna_core | yes |
| mu_dm_top_mismatch | >= 1 | 1.022 | worst 1.022 of 20 samples | 1.023 |  | extracted lna_core | yes |
| k_cm_top_mismatch | >= 1 | 2.136 | worst 2.136 of 20 samples | 2.3 |  | extracted lna_core | yes |
| mu_cm_top_mismatch | >= 1 | 1.086 | worst 1.086 of 20 samples | 1.09 |  | extracted lna_core | yes |
| k_dm_trim_ends | >= 1 | 13.7 | code 0: 17.46, code 7: 15.11 | 19.83 |  | extracted lna_core | yes |
| mu_dm_trim_ends | >= 1 | 1.094 | code 0: 1.103, code 7: 1.103 | 1.113 |  | extracted lna_core | yes |
| k_cm_trim_ends | >= 1 | 10.83 | code 0: 14.57, code 7: 12.2 | 17.34 |  | extracted lna_core | yes |
| mu_cm_trim_ends | >= 1 | 1.099 | code 0: 1.109, code 7: 1.109 | 1.12 |  | extracted lna_core | yes |
| k_dm_high_trim_ends | >= 1 | 87.95 | code 0: 320, code 7: 222 | 606 |  | extracted lna_core | yes |
| mu_dm_high_trim_ends | >= 1 | 1.084 | code 0: 1.094, code 7: 1.094 | 1.105 |  | extracted lna_core | yes |
| k_cm_high_trim_ends | >= 1 | 5.26 | code 0: 6.564, code 7: 5.895 | 7.676 |  | extracted lna_core | yes |
| mu_cm_high_trim_ends | >= 1 | 1.174 | code 0: 1.196, code 7: 1.193 | 1.221 |  | extracted lna_core | yes |
| k_dm_low_trim_ends | >= 1 | 40044598790000 | code 0: 116571689300000, code 7: 71423591100000 | 233020467300000 |  | extracted lna_core | yes |
| mu_dm_low_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | extracted lna_core | yes |
| k_cm_low_trim_ends | >= 1 | 2384 | code 0: 6510, code 7: 4304 | 14154 |  | extracted lna_core | yes |
| mu_cm_low_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | extracted lna_core | yes |
| k_dm_top_trim_ends | >= 1 | 4.939 | code 0: 13.8, code 7: 10.65 | 24 |  | extracted lna_core | yes |
| mu_dm_top_trim_ends | >= 1 | 1.015 | code 0: 1.022, code 7: 1.022 | 1.031 |  | extracted lna_core | yes |
| k_cm_top_trim_ends | >= 1 | 1.838 | code 0: 2.29, code 7: 2.138 | 2.54 |  | extracted lna_core | yes |
| mu_cm_top_trim_ends | >= 1 | 1.06 | code 0: 1.089, code 7: 1.087 | 1.111 |  | extracted lna_core | yes |
| k_dm_low_c15 | >= 1 | 51853812900000 | 93902028800000 | 185581865300000 |  | extracted lna_core | yes |
| mu_dm_low_c15 | >= 1 | 1.096 | 1.106 | 1.118 |  | extracted lna_core | yes |
| k_cm_low_c15 | >= 1 | 2829 | 5445 | 11151 |  | extracted lna_core | yes |
| mu_cm_low_c15 | >= 1 | 1.096 | 1.106 | 1.118 |  | extracted lna_core | yes |
| k_dm_c15 | >= 1 | 14.85 | 16.78 | 19.4 |  | extracted lna_core | yes |
| mu_dm_c15 | >= 1 | 1.096 | 1.104 | 1.115 |  | extracted lna_core | yes |
| k_cm_c15 | >= 1 | 11.54 | 13.13 | 15.48 |  | extracted lna_core | yes |
| mu_cm_c15 | >= 1 | 1.1 | 1.109 | 1.12 |  | extracted lna_core | yes |
| k_dm_high_c15 | >= 1 | 91.78 | 236 | 462 |  | extracted lna_core | yes |
| mu_dm_high_c15 | >= 1 | 1.083 | 1.092 | 1.103 |  | extracted lna_core | yes |
| k_cm_high_c15 | >= 1 | 5.596 | 6.286 | 7.195 |  | extracted lna_core | yes |
| mu_cm_high_c15 | >= 1 | 1.172 | 1.191 | 1.216 |  | extracted lna_core | yes |
| k_dm_top_c15 | >= 1 | 3.718 | 8.42 | 17.75 |  | extracted lna_core | yes |
| mu_dm_top_c15 | >= 1 | 1.017 | 1.025 | 1.033 |  | extracted lna_core | yes |
| k_cm_top_c15 | >= 1 | 1.672 | 1.942 | 2.189 |  | extracted lna_core | yes |
| mu_cm_top_c15 | >= 1 | 1.049 | 1.075 | 1.099 |  | extracted lna_core | yes |
| k_dm_low_c15_trim_ends | >= 1 | 40048026100000 | code 0: 116585762100000, code 7: 71423998520000 | 233019362800000 |  | extracted lna_core | yes |
| mu_dm_low_c15_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | extracted lna_core | yes |
| k_cm_low_c15_trim_ends | >= 1 | 2384 | code 0: 6510, code 7: 4304 | 14154 |  | extracted lna_core | yes |
| mu_cm_low_c15_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | extracted lna_core | yes |
| k_dm_c15_trim_ends | >= 1 | 13.8 | code 0: 17.89, code 7: 15.49 | 20.89 |  | extracted lna_core | yes |
| mu_dm_c15_trim_ends | >= 1 | 1.096 | code 0: 1.104, code 7: 1.104 | 1.115 |  | extracted lna_core | yes |
| k_cm_c15_trim_ends | >= 1 | 10.65 | code 0: 14.18, code 7: 11.99 | 16.88 |  | extracted lna_core | yes |
| mu_cm_c15_trim_ends | >= 1 | 1.099 | code 0: 1.109, code 7: 1.109 | 1.12 |  | extracted lna_core | yes |
| k_dm_high_c15_trim_ends | >= 1 | 70.06 | code 0: 279, code 7: 191 | 551 |  | extracted lna_core | yes |
| mu_dm_high_c15_trim_ends | >= 1 | 1.083 | code 0: 1.092, code 7: 1.092 | 1.103 |  | extracted lna_core | yes |
| k_cm_high_c15_trim_ends | >= 1 | 5.319 | code 0: 6.575, code 7: 5.952 | 7.538 |  | extracted lna_core | yes |
| mu_cm_high_c15_trim_ends | >= 1 | 1.171 | code 0: 1.193, code 7: 1.19 | 1.217 |  | extracted lna_core | yes |
| k_dm_top_c15_trim_ends | >= 1 | 3.029 | code 0: 9.832, code 7: 6.967 | 20.16 |  | extracted lna_core | yes |
| mu_dm_top_c15_trim_ends | >= 1 | 1.017 | code 0: 1.025, code 7: 1.025 | 1.034 |  | extracted lna_core | yes |
| k_cm_top_c15_trim_ends | >= 1 | 1.608 | code 0: 2.007, code 7: 1.869 | 2.249 |  | extracted lna_core | yes |
| mu_cm_top_c15_trim_ends | >= 1 | 1.046 | code 0: 1.077, code 7: 1.073 | 1.101 |  | extracted lna_core | yes |
| kick_decay_trim_ends | <= -10 | -45.26 | code 0: -35.06, code 7: -33.36 | -30.05 | dB | extracted lna_core | yes |
| kick_decay | <= -10 | -44.58 | -34.22 | -30.35 | dB | extracted lna_core | yes |
| kick_aim_decay_trim_ends | <= -10 | -119 | code 0: -116, code 7: -115 | -111 | dB | extracted lna_core | yes |
| kick_aim_decay | <= -10 | -119 | -116 | -112 | dB | extracted lna_core | yes |
| neutralization_under | >= 0 | 57.47 | 71.21 | 88.31 | % | extracted lna_core | yes |
| neutralization_target (stretch) | >= 25 | 18.6 | 29.93 | 42.1 | % | extracted lna_core | no |
| neutralization_under_target (stretch) | >= 25 | 57.47 | 71.21 | 88.31 | % | extracted lna_core | yes |
| coil_q_series | 14.85 to 15.15 |  | 15 |  |  | schematic | yes |
| coil_q_two | 14.85 to 15.15 |  | 14.99 |  |  | schematic | yes |
| coil_q_cap | 14.85 to 15.15 |  | 15 |  |  | schematic | yes |
| bias_settle_stage1 | <= 1 | 0.3872 | 0.4109 | 0.4378 | us | schematic | yes |
| bias_settle_stage2 | <= 1 | 0.3879 | 0.4107 | 0.4369 | us | schematic | yes |
| supply_off | <= 12 | 10.12 | 10.13 | 10.33 | uA | schematic | yes |
| trim_error | <= 2 | 0.1041 | 0.1185 | 0.3238 | % | schematic | yes |
| trim_settle | <= 1 | 0.4614 | 0.4893 | 0.522 | us | schematic | yes |
| s21_trim_ends | >= 14 | 15.91 | code 0: 19.44, code 7: 21.17 | 23.43 | dB | extracted lna_core | yes |
| s11_trim_ends | <= -9 | -15.56 | code 0: -14.15, code 7: -15.06 | -10.39 | dB | extracted lna_core | yes |
| s11_wide_trim_ends (stretch) | <= -10 | -15.48 | code 0: -13.34, code 7: -14.67 | -8.848 | dB | extracted lna_core | no |
| nf_trim_ends | <= 5.5 | 2.075 | code 0: 2.885, code 7: 2.669 | 3.898 | dB | extracted lna_core | yes |
| ip1db_trim_ends | >= -26 | -19.45 | code 0: -15.79, code 7: -18.12 | -14.51 | dBm | extracted lna_core | yes |
| abs_max_input (stretch) | >= -10 | -12.53 | -9.152 | above -1.999 | dBm | extracted lna_core | no |
| abs_max_input_trim_ends (stretch) | >= -10 | -12.65 | code 0: -9.157, code 7: -9.076 | above -1.999 | dBm | extracted lna_core | no |
| abs_max_input_bound | 0 to 1 | 0 | 0 | 1 |  | extracted lna_core | yes |
| abs_max_input_trim_ends_bound | 0 to 1 | 0 | code 0: 0, code 7: 0 | 1 |  | extracted lna_core | yes |
| model_s21 | >= 14 | 16.83 | 20.3 | 22.71 | dB | model, fitted to extracted lna_core | yes |
| model_nf | <= 5.5 | 2.155 | 2.78 | 3.739 | dB | model, fitted to extracted lna_core | yes |
| off_s21 | <= -30 | -48.78 | -47.39 | -46.34 | dB | extracted lna_core | yes |
| off_k_dm | >= 1 | 14457 | 17295 | 20306 |  | extracted lna_core | yes |
| off_k_cm | >= 1 | 134 | 164 | 189 |  | extracted lna_core | yes |
| off_mu_dm | >= 1 | 1.094 | 1.102 | 1.113 |  | extracted lna_core | yes |
| off_mu_cm | >= 1 | 1.101 | 1.11 | 1.121 |  | extracted lna_core | yes |
| off_k_dm_high | >= 1 | 14003 | 20122 | 27561 |  | extracted lna_core | yes |
| off_k_cm_high | >= 1 | 34.2 | 40.08 | 46.98 |  | extracted lna_core | yes |
| off_mu_dm_high | >= 1 | 1.089 | 1.1 | 1.112 |  | extracted lna_core | yes |
| off_mu_cm_high | >= 1 | 1.173 | 1.189 | 1.207 |  | extracted lna_core | yes |
| off_k_dm_low | >= 1 | 297012414000000008192 | 678787538500000022528 | 1724280346000000024576 |  | extracted lna_core | yes |
| off_k_cm_low | >= 1 | 39477110 | 122479932 | 449367816 |  | extracted lna_core | yes |
| off_mu_dm_low | >= 1 | 1.096 | 1.106 | 1.118 |  | extracted lna_core | yes |
| off_mu_cm_low | >= 1 | 1.096 | 1.106 | 1.118 |  | extracted lna_core | yes |
| off_k_dm_top | >= 1 | 102 | 170 | 272 |  | extracted lna_core | yes |
| off_k_cm_top | >= 1 | 3.375 | 4.148 | 4.962 |  | extracted lna_core | yes |
| off_mu_dm_top | >= 1 | 1.021 | 1.026 | 1.033 |  | extracted lna_core | yes |
| off_mu_cm_top | >= 1 | 1.094 | 1.104 | 1.112 |  | extracted lna_core | yes |
| off_abs_max_input (stretch) | >= 0 | 5.001 | 5.003 | 7.504 | dBm | extracted lna_core | yes |

### lna_step

From `signoff run signoff/lna_step.toml` of 2026-12-25 12:24 UTC, read from `build/signoff/lna_step/spec/values.csv`.

| row | limit | min | typ (tt) | max | unit | netlist | met |
|---|---|---|---|---|---|---|---|
| step_vce_max_trim_ends | <= 1.5 | 1.184 | code 0: 1.346, code 7: 1.326 | 1.497 | V | schematic | yes |
| step_ip1db | >= -26 | -19.64 | -16.86 | -15.59 | dBm | schematic | yes |
| step_ip1db_trim_ends | >= -26 | -20.45 | code 0: -16.17, code 7: -19.29 | -13.92 | dBm | schematic | yes |
| step_vce_max | <= 1.5 | 1.187 | 1.34 | 1.482 | V | schematic | yes |
| step_range | >= 6 | 6.057 | 7.017 | 7.474 | dB | schematic | yes |
| step_error | <= 0.5 | 0.1133 | 0.3508 | 0.4599 | dB | schematic | yes |
| step_state_error (stretch) | <= 0.5 | 0.09358 | 0.9963 | 1.453 | dB | schematic | no |
| step_phase | <= 5 | 0.5911 | 3.478 | 3.904 | deg | schematic | yes |
| step_s21_full | >= 14 | 16.07 | 20.69 | 23.44 | dB | schematic | yes |
| step_s21_full_trim_ends | >= 14 | 15.12 | code 0: 19.8, code 7: 21.71 | 24.54 | dB | schematic | yes |
| step_s11 | <= -9 | -15.86 | -15.64 | -10.55 | dB | schematic | yes |
| step_s11_trim_ends | <= -9 | -15.77 | code 0: -15.53, code 7: -15.43 | -9.688 | dB | schematic | yes |
| step_k_dm | >= 1 | 10.66 | 13.36 | 16.72 |  | schematic | yes |
| step_mu_dm | >= 1 | 1.094 | 1.102 | 1.113 |  | schematic | yes |
| step_k_cm | >= 1 | 12.31 | 13.93 | 16.97 |  | schematic | yes |
| step_mu_cm | >= 1 | 1.1 | 1.109 | 1.12 |  | schematic | yes |
| step_k_dm_high | >= 1 | 67.59 | 176 | 356 |  | schematic | yes |
| step_mu_dm_high | >= 1 | 1.096 | 1.103 | 1.112 |  | schematic | yes |
| step_k_cm_high | >= 1 | 4.348 | 5.346 | 6.777 |  | schematic | yes |
| step_mu_cm_high | >= 1 | 1.171 | 1.194 | 1.224 |  | schematic | yes |
| step_k_dm_low | >= 1 | 58270692970000 | 103952215500000 | 202070724100000 |  | schematic | yes |
| step_mu_dm_low | >= 1 | 1.096 | 1.106 | 1.118 |  | schematic | yes |
| step_k_cm_low | >= 1 | 1518 | 2850 | 6015 |  | schematic | yes |
| step_mu_cm_low | >= 1 | 1.096 | 1.106 | 1.118 |  | schematic | yes |
| step_k_dm_top | >= 1 | 20.17 | 44.23 | 87.41 |  | schematic | yes |
| step_mu_dm_top | >= 1 | 1.023 | 1.029 | 1.036 |  | schematic | yes |
| step_k_cm_top | >= 1 | 2.093 | 2.779 | 3.541 |  | schematic | yes |
| step_mu_cm_top | >= 1 | 1.083 | 1.114 | 1.122 |  | schematic | yes |
| step_k_dm_trim_ends | >= 1 | 9.749 | code 0: 14.58, code 7: 12.01 | 18.48 |  | schematic | yes |
| step_mu_dm_trim_ends | >= 1 | 1.094 | code 0: 1.102, code 7: 1.102 | 1.113 |  | schematic | yes |
| step_k_cm_trim_ends | >= 1 | 11.24 | code 0: 15.14, code 7: 12.62 | 18.64 |  | schematic | yes |
| step_mu_cm_trim_ends | >= 1 | 1.1 | code 0: 1.109, code 7: 1.109 | 1.12 |  | schematic | yes |
| step_k_dm_high_trim_ends | >= 1 | 51.87 | code 0: 209, code 7: 141 | 417 |  | schematic | yes |
| step_mu_dm_high_trim_ends | >= 1 | 1.095 | code 0: 1.103, code 7: 1.104 | 1.113 |  | schematic | yes |
| step_k_cm_high_trim_ends | >= 1 | 4.012 | code 0: 5.737, code 7: 4.911 | 7.263 |  | schematic | yes |
| step_mu_cm_high_trim_ends | >= 1 | 1.169 | code 0: 1.195, code 7: 1.192 | 1.225 |  | schematic | yes |
| step_k_dm_low_trim_ends | >= 1 | 44857181510000 | code 0: 129045226600000, code 7: 78981415280000 | 253239933300000 |  | schematic | yes |
| step_mu_dm_low_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | schematic | yes |
| step_k_cm_low_trim_ends | >= 1 | 1355 | code 0: 3219, code 7: 2459 | 7021 |  | schematic | yes |
| step_mu_cm_low_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | schematic | yes |
| step_k_dm_top_trim_ends | >= 1 | 17.05 | code 0: 51.55, code 7: 36.54 | 103 |  | schematic | yes |
| step_mu_dm_top_trim_ends | >= 1 | 1.023 | code 0: 1.029, code 7: 1.029 | 1.036 |  | schematic | yes |
| step_k_cm_top_trim_ends | >= 1 | 2.022 | code 0: 2.865, code 7: 2.679 | 3.647 |  | schematic | yes |
| step_mu_cm_top_trim_ends | >= 1 | 1.081 | code 0: 1.115, code 7: 1.113 | 1.125 |  | schematic | yes |
| step_k_dm_wire | >= 1 | 10.77 | 13.78 | 17.89 |  | schematic | yes |
| step_mu_dm_wire | >= 1 | 1.096 | 1.104 | 1.115 |  | schematic | yes |
| step_k_cm_wire | >= 1 | 11.88 | 13.48 | 16.13 |  | schematic | yes |
| step_mu_cm_wire | >= 1 | 1.1 | 1.109 | 1.12 |  | schematic | yes |
| step_k_dm_high_wire | >= 1 | 56.14 | 154 | 325 |  | schematic | yes |
| step_mu_dm_high_wire | >= 1 | 1.091 | 1.099 | 1.109 |  | schematic | yes |
| step_k_cm_high_wire | >= 1 | 4.653 | 5.685 | 7.053 |  | schematic | yes |
| step_mu_cm_high_wire | >= 1 | 1.167 | 1.191 | 1.222 |  | schematic | yes |
| step_k_dm_low_wire | >= 1 | 58270944410000 | 103939192400000 | 202071266200000 |  | schematic | yes |
| step_mu_dm_low_wire | >= 1 | 1.096 | 1.106 | 1.118 |  | schematic | yes |
| step_k_cm_low_wire | >= 1 | 1518 | 2850 | 6015 |  | schematic | yes |
| step_mu_cm_low_wire | >= 1 | 1.096 | 1.106 | 1.118 |  | schematic | yes |
| step_k_dm_top_wire | >= 1 | 5.623 | 17.52 | 39.4 |  | schematic | yes |
| step_mu_dm_top_wire | >= 1 | 1.02 | 1.027 | 1.034 |  | schematic | yes |
| step_k_cm_top_wire | >= 1 | 1.224 | 1.857 | 2.426 |  | schematic | yes |
| step_mu_cm_top_wire | >= 1 | 1.018 | 1.072 | 1.081 |  | schematic | yes |
| step_k_dm_wire_trim_ends | >= 1 | 9.831 | code 0: 15.07, code 7: 12.36 | 19.8 |  | schematic | yes |
| step_mu_dm_wire_trim_ends | >= 1 | 1.096 | code 0: 1.104, code 7: 1.104 | 1.115 |  | schematic | yes |
| step_k_cm_wire_trim_ends | >= 1 | 10.9 | code 0: 14.59, code 7: 12.26 | 17.64 |  | schematic | yes |
| step_mu_cm_wire_trim_ends | >= 1 | 1.1 | code 0: 1.109, code 7: 1.109 | 1.12 |  | schematic | yes |
| step_k_dm_high_wire_trim_ends | >= 1 | 42.11 | code 0: 184, code 7: 122 | 382 |  | schematic | yes |
| step_mu_dm_high_wire_trim_ends | >= 1 | 1.091 | code 0: 1.099, code 7: 1.099 | 1.109 |  | schematic | yes |
| step_k_cm_high_wire_trim_ends | >= 1 | 4.336 | code 0: 6.039, code 7: 5.283 | 7.486 |  | schematic | yes |
| step_mu_cm_high_wire_trim_ends | >= 1 | 1.165 | code 0: 1.193, code 7: 1.19 | 1.223 |  | schematic | yes |
| step_k_dm_low_wire_trim_ends | >= 1 | 44853519180000 | code 0: 129011725700000, code 7: 78971996430000 | 253240711700000 |  | schematic | yes |
| step_mu_dm_low_wire_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | schematic | yes |
| step_k_cm_low_wire_trim_ends | >= 1 | 1355 | code 0: 3219, code 7: 2459 | 7021 |  | schematic | yes |
| step_mu_cm_low_wire_trim_ends | >= 1 | 1.096 | code 0: 1.106, code 7: 1.106 | 1.118 |  | schematic | yes |
| step_k_dm_top_wire_trim_ends | >= 1 | 3.82 | code 0: 21.5, code 7: 13.62 | 48.09 |  | schematic | yes |
| step_mu_dm_top_wire_trim_ends | >= 1 | 1.019 | code 0: 1.027, code 7: 1.026 | 1.034 |  | schematic | yes |
| step_k_cm_top_wire_trim_ends | >= 1 | 1.021 | code 0: 1.957, code 7: 1.741 | 2.536 |  | schematic | yes |
| step_mu_cm_top_wire_trim_ends | >= 1 | 1.002 | code 0: 1.073, code 7: 1.063 | 1.082 |  | schematic | yes |
| step_neutralization1 | >= 0 | 15.39 | 29.07 | 36.08 | % | schematic | yes |
| step_neutralization1_under | >= 0 | 63.4 | 78.77 | 96.34 | % | schematic | yes |
| step_neutralization2 | >= 0 | 38.94 | 47.27 | 60.6 | % | schematic | yes |
| step_neutralization2_under | >= 0 | 48.3 | 54.41 | 66.85 | % | schematic | yes |
| step_nf | <= 5.5 | 2.689 | 3.456 | 4.848 | dB | schematic | yes |
| step_nf_trim_ends | <= 5.5 | 2.571 | code 0: 3.612, code 7: 3.292 | 5.097 | dB | schematic | yes |
| step_kick_aim_dm_decay_trim_ends | <= -10 | -40.4 | code 0: -32.81, code 7: -32.97 | -27.54 | dB | schematic | yes |
| step_kick_aim_dm_decay | <= -10 | -42.46 | -32.97 | -28.71 | dB | schematic | yes |
| step_kick_aim_cm_decay_trim_ends | <= -10 | -71.24 | code 0: -59.27, code 7: -65.58 | -55.59 | dB | schematic | yes |
| step_kick_aim_cm_decay | <= -10 | -70.16 | -66.33 | -56.38 | dB | schematic | yes |

<!-- datasheet table end -->

## Curves

Each plot is drawn by `make plots` (`scripts/plots.py`) from the run's folders in `build/signoff/lna/spec/`, one curve a corner, with the limit drawn where one applies. The shaded band is the channel, 26.5 to 29.5 GHz.

![S-parameters](plots/sparam.png)

Differential S21, S11, S22 and S12, two-resistor coil form, extracted lna_core, `signoff run signoff/lna.toml`.

![Noise figure](plots/nf.png)

Noise figure with the source held at 290 K, extracted lna_core, `signoff run signoff/lna.toml` (noise bench swept from 20 to 36 GHz).

![Compression](plots/p1db.png)

Output power and gain against available input power at 28 GHz at the levels that the p1db bench's search read for gain, circles at IP1dB, extracted lna_core, `signoff run signoff/lna.toml`.

![Stability](plots/stability.png)

K and mu in differential and common mode from 1 to 100 GHz, both coil forms, extracted lna_core, `signoff run signoff/lna.toml`. The K axis is cut at 1e4.

![Trim](plots/trim.png)

Supply current at each trim code, and each stage current against its nominal share of its code-4 value, (28 + code)/32 below code 4 and (12 + code)/16 from code 4 up, bias block schematic with dc stand-in stages, `signoff run signoff/lna.toml`.

![Settling](plots/settle.png)

Both stage currents after enable rises at code 4, circles where each stays within 1 % of final, bias block schematic with dc stand-in stages, `signoff run signoff/lna.toml`.

## Trim ends, absolute maximum input and blockers

The figures of this section come from `signoff run signoff/lna.toml` and `signoff run signoff/lna_step.toml` in `.ci/run` on a clean clone of revision 5925d33, extracted lna_core (lna_step schematic), at codes 0, 4 and 7 at every corner of the lock, unless a bullet names another run.

- Every code from 0 to 7 meets the specification at every corner of the lock, judged at its two ends and at code 4. The least S21 at 28 GHz is 15.91 dB (ss_hot, code 0), the worst S11 from 27 to 29 GHz -10.39 dB (ff_hot, code 0), the worst NF 3.90 dB (ss_hot, code 0), the least IP1dB -19.45 dBm (ff_cold, code 7) and the highest vce up to P1dB 1.442 V (ff_hot, code 4). K and mu hold above 1 in both modes from 10 MHz to 300 GHz at both ends, least mu 1.0145 (differential, 100 to 300 GHz, ff_cold, code 7), and 1.0172 with 15 fF at each emitter coil's hot end.
- The gain-step variant `lna_step` meets the specification's 14 dB in its 0 dB state at codes 0, 4 and 7 at every corner, least 15.12 dB at ss_hot with code 0 (row step_s21_full_trim_ends). Its S11 from 27 to 29 GHz is -9.69 dB at worst (ff_hot, code 0), its NF 5.10 dB (ss_hot, code 0, state 4), and its vce up to P1dB 1.497 V (ff_hot, code 0, state 4). Codes 1 to 3 and 5 to 6 were not run.
- At the crossings that the specification's ranges allow, run once outside CI with `make crossings` (note Runs outside CI, Passives against transistors at 85 C), every binding row of lna holds. The least S21 is 14.32 dB, on ss transistors with bcs resistors and capacitors at 85 C and 1.14 V with code 0.

Absolute maximum input: the available power at 28 GHz at which the first collector-emitter voltage of any transistor reaches the specification's 1.5 V, interpolated between 2 dB levels of the p1db bench. Where no vce reaches 1.5 V up to the bench's top level, -2 dBm, the table gives the top as a lower bound ("above").

| corner | code 0 (dBm) | code 4 (dBm) | code 7 (dBm) |
|---|---|---|---|
| tt | -9.16 | -9.15 | -9.08 |
| ss_cold | above -2.00 | above -2.00 | above -2.00 |
| ss_hot | above -2.00 | above -2.00 | above -2.00 |
| ff_cold | -12.65 | -12.53 | -12.27 |
| ff_hot | -11.65 | -11.66 | -11.62 |

- At the fast corners stage 1 reaches 1.5 V first, 1 to 3 dB above its P1dB. Our own target of -10 dBm is missed there (`signoff/pending`).
- The slow rows come from `signoff sim signoff/lna.toml p1db --corner X --samples 0` on revision 68671ba (extracted lna_core), after the grid's top moved from -4 to -2 dBm, and the others from the run named above. At the slow corners no vce reaches 1.5 V up to -2 dBm at any code. Stage 1's vce levels off there at 1.478 to 1.485 V, and one probe outside CI at ss_cold with code 0 read 1.485 V at 0 dBm and 1.471 V at +4 dBm (Runs outside CI, top of the p1db grid).
- Stage 2 clips in saturation at P1dB at every corner (design review, M3): its collector-base junction is 0.49 (ss_hot, code 7) to 0.77 V (ff_cold) forward at the trough up to P1dB.

Blocker: a -40 dBm probe at 27 GHz through a 20 ns burst of -10 dBm at 28 GHz, both available from the 100 ohm source, with raised-cosine edges of 1 ns (`blocker` bench).

| corner | probe gain before (dB) | probe gain in the burst (dB) | recovery to within 0.5 dB (ns) | highest vce from the burst on (V) |
|---|---|---|---|---|
| tt | 19.13 | 5.00 | 1.18 | 1.439 |
| ss_cold | 19.35 | 5.47 | 1.19 | 1.310 |
| ss_hot | 16.24 | 6.99 | 1.01 | 1.284 |
| ff_cold | 20.83 | 3.09 | 1.22 | 1.570 |
| ff_hot | 17.91 | 3.29 | 1.22 | 1.549 |

- The gain is back within 0.5 dB of its value before the burst in 1.0 to 1.2 ns at every corner (row blocker_recovery, at most 50 ns), and within 0.006 dB 55 ns after the burst.
- A -10 dBm burst lies over the absolute maximum input at the fast corners, and vce reaches 1.57 V there in the burst. The bench runs at reltol 1e-3, where vce reads up to 34 mV low at tt, so its vce is an indication and the p1db bench's is the figure.

## Stability above 100 GHz

The sparam bench sweeps from 10 MHz to 303 GHz, 100 points a decade, with the 1 to 100 GHz grid of 0.5 GHz merged in. Above 100 GHz the log points are 2.3 % apart, wider than a dip near 165 GHz, so the deck sweeps again at 0.2 GHz over 5 GHz either side of every local least of mu in either mode and every local most of abs(Sdd11) and abs(Sdd22), and the rows read the fine sweeps. The rows hold K and mu above 1 in both modes below 1 GHz, from 1 to 60, 60 to 100 and 100 to 300 GHz. The post script refuses a band whose least value sits on a sweep end inside it, and a local least of mu above 100 GHz that no fine sweep resolved.

The coils are lumped models in three forms, each with a differential Q of 15 at 28 GHz.

| form | loss | capacitance |
|---|---|---|
| series-only | series R, Q rising with frequency | none |
| two-resistor | series and shunt R, half the loss each | none |
| capacitive | series R | the kit inductor cell's, at 0.5, 1 and 2 times |

The capacitive form carries the capacitance of the kit's own inductor cell drawn at each coil's inductance, from winding to substrate at each end and between turns. Its series resistor and inductance are resized so that the impedance at 28 GHz is that of the series-only form. We drew the kit's KLayout PCells (inductor3 for the centre-tapped coils, inductor2 for the emitter coils, w 2 um, s 2.1 um) at each inductance and took their TopMetal2 and TopMetal1 area, perimeter and facing edges with the coefficients of the kit's Magic extraction tech (`scripts/coil_caps.py`, `make coil-caps`). Inductance is the current-sheet expression for an octagon, scaled to the kit's own estimate at the cell's default size. Magic's extraction of the cell was not tried, since it reads the winding as one net and shows no capacitance between turns.

| coil | inductance end to end | cell, inner diameter | to substrate, total | between turns | self-resonance at 0.5, 1, 2 times |
|---|---|---|---|---|---|
| Lsh | 261 pH | inductor3, 29.9 um | 18.3 fF | 6.8 fF | 223, 159, 114 GHz |
| Lt | 285 pH | inductor3, 32.2 um | 19.4 fF | 7.2 fF | 207, 148, 106 GHz |
| Lc | 420 pH | inductor3, 44.9 um | 25.2 fF | 9.6 fF | 150, 108, 79 GHz |
| Le1 | 40 pH | inductor2, 18.1 um | 4.6 fF | 0.1 fF | 729, 516, 365 GHz |
| Le1 of lna_step | 46 pH | inductor2, 20.3 um | 5.1 fF | 0.1 fF | 644, 456, 323 GHz |
| Le2 | 34 pH | inductor2, 15.8 um | 4.0 fF | 0.1 fF | 840, 595, 421 GHz |
| section coil of lna_step | 100 pH | inductor2, 38.9 um | 9.3 fF | 0.1 fF | 325, 230, 164 GHz |
| fixed-section coil of lna_step | 25 pH | under inductor2's least | 3.1 fF (law) | 0.1 fF | 1100, 778, 550 GHz |

The substrate share goes half to each end of a two-terminal coil, and a quarter to each end and half to the tap of a centre-tapped one. A quarter of the capacitance between turns lies across the ends, since neighbouring turns sit at about half the end-to-end voltage. The models carry power laws in L fitted on the coils of revision 5b5a53c, within 0.15 fF of the drawn figures above. The self-resonance is that of the lumped form in differential mode, from the laws, as `make coil-caps` prints it. A 25 pH coil is under the least that inductor2 draws at w 2 um, so the fixed section's coil needs a wider or shorter turn when the macro is drawn.

Stability is shown for coils whose capacitance lies from half to twice these figures, so a drawn coil with self-resonances inside the range of the last column is covered. It is also shown with 0 to 15 fF of wire added from each emitter coil's hot end to ground, on top of the coil's own capacitance. The rows run 15 fF on the series-only form and on the capacitive form at twice its figures, so the node carries up to 19.2 fF at each Le2 hot end, 19.8 fF at each Le1 hot end and 24.7 fF at each section coil of lna_step, and the note Runs outside CI gives 0, 5 and 10 fF beside them.

| amplifier | least mu_dm, 100 to 300 GHz | least mu_cm, 100 to 300 GHz | where |
|---|---|---|---|
| lna, coil forms at cemit 0 | 1.0150 | 1.0613 | ff_cold, code 7, near 274 and 158 GHz |
| lna, 15 fF at each emitter coil | 1.0175 | 1.0478 | ff_cold, code 7, near 272 and 160 GHz |
| lna_step, coil forms at cemit 0, every state | 1.0228 | 1.0794 | ff_cold, code 7 |
| lna_step, 15 fF at each emitter and section coil, every state | 1.0197 | 1.0204 | ff_cold, code 7, near 268 and 151 GHz |

These come from `signoff sim` at every corner with codes 0, 4 and 7 on revision 5c6996b (lna extracted, lna_step schematic, input match at 137 fF), recorded in the note Runs outside CI; the clean-clone figures of each row are in the tables above. Below 100 GHz every mu is 1.08 or more in both amplifiers. We aimed at 1.02 for mu_dm from 100 to 300 GHz on the capacitive form and miss it at the fast corners (1.016 at ff_cold, 1.019 at ff_hot with code 7, on the form at half its figures), a listed stretch miss. The least sits near 260 to 274 GHz, where both ports reflect 0.96 to 0.985 and abs(Sdd21) is -46 dB or less, so it rests on the ports' loss.

The input turned negative from 112 to 158 GHz before a series 12 ohm and 120 fF from each Le1 end to ground was added (design review, M2). With coil capacitance the output port turned nearly lossless from 150 to 170 GHz at ff_cold (design review, N1) before a resistor across each Le2 and a series 50 ohm and 15 fF from each output pin to ground were added. The resistor is 50 ohm since 10 fF more at each Le2 hot end brought the dip back with 200 ohm (design review, Q1). The kick bench's aimed run ends both ports in the reactances that make the output reflection largest, and it grew by 6.6 dB at ff_cold on the earlier network (design failure notes). The kick bench also kicks the stage-1 bases with each input resonated near 120 GHz by 13 pH, where the earlier network grew by 14 dB at tt.

The variant's sections once turned negative near 155 GHz in both modes on the capacitive form (design review, Q2). Its kick bench runs an aimed differential and an aimed common-mode kick in the 0 dB state at codes 0, 4 and 7, which grew by 37 and 35 dB on that circuit and decay by 25.8 dB or more now.

## Enable and trim

The three trim pins form a binary code. Code 4 is nominal. Below it each step moves both stage currents by 1/32 of nominal, and from it up by 1/16, so code 0 gives 87.5 % and code 7 gives 118.75 %. The down steps are halved because a slow part at 85 C had only 2 dB of S21 over the limit at code 4 with stage 2 at 4 mA, and the full step of an earlier revision took S21 at ss_hot with code 0 to 13.75 dB (design review, M1). The trim legs switch at the mirror gates, so the pins carry no current and should be held static while enabled.

The figures below come from the `trim` bench (`benches/trim.sp`) of `signoff run signoff/lna.toml` in `.ci/run` on a clean clone of revision 710ea2e, with stage 2 at 5 mA, and the en-low figures from the `bias` bench of the clean-clone run of revision 6546573. Both hold `lna_bias` and `lna_replica` as schematic, with dc stand-ins of both stages built of the same Nx 1 units and base resistors. At code 4 and tt the stand-ins read the supply current 2.5 % above the whole amplifier, which draws 8.39 mA (10.07 mW, `function` bench, extracted lna_core).

Supply current at each code (mA), `trim` bench:

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 7.52 | 7.25 | 7.15 | 7.78 | 7.78 |
| 1 | 7.79 | 7.51 | 7.40 | 8.06 | 8.06 |
| 2 | 8.06 | 7.77 | 7.66 | 8.35 | 8.34 |
| 3 | 8.33 | 8.03 | 7.91 | 8.63 | 8.62 |
| 4 | 8.60 | 8.28 | 8.16 | 8.91 | 8.90 |
| 5 | 9.14 | 8.80 | 8.67 | 9.48 | 9.47 |
| 6 | 9.68 | 9.32 | 9.18 | 10.04 | 10.03 |
| 7 | 10.22 | 9.83 | 9.68 | 10.61 | 10.59 |

Stage currents at each code (mA), `trim` bench:

| code | stage 1, tt | stage 1, ss_hot | stage 1, ff_cold | stage 2, tt | stage 2, ss_hot | stage 2, ff_cold |
|---|---|---|---|---|---|---|
| 0 | 2.63 | 2.47 | 2.73 | 4.51 | 4.31 | 4.67 |
| 1 | 2.73 | 2.56 | 2.83 | 4.68 | 4.46 | 4.84 |
| 2 | 2.82 | 2.65 | 2.93 | 4.84 | 4.61 | 5.01 |
| 3 | 2.92 | 2.73 | 3.03 | 5.00 | 4.76 | 5.18 |
| 4 | 3.01 | 2.82 | 3.13 | 5.16 | 4.92 | 5.35 |
| 5 | 3.20 | 3.00 | 3.32 | 5.49 | 5.22 | 5.70 |
| 6 | 3.39 | 3.18 | 3.52 | 5.81 | 5.53 | 6.04 |
| 7 | 3.58 | 3.35 | 3.72 | 6.13 | 5.83 | 6.38 |

- Every code lies within 0.33 % of its nominal share of the code-4 current, at every corner (row trim_error, bound 2 %, 0.32 % at most).
- With en low the supply draws 10.11 to 10.30 uA over the corners (row supply_off, `bias` bench). Nearly all of it is the 10 uA reference, which the bench keeps drawing from iref. Each stage then carries under 0.2 nA.
- After en rises, both stage currents come within 1 % of final in 0.39 to 0.44 us at code 4 (trim bench). Code 7 is the slowest, 0.46 to 0.52 us, and code 0 the fastest, 0.34 to 0.38 us (row trim_settle, limit 1 us).

| settling after enable (us) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code 0 | 0.359 | 0.352 | 0.381 | 0.340 | 0.364 |
| code 4 | 0.411 | 0.411 | 0.438 | 0.388 | 0.416 |
| code 7 | 0.489 | 0.490 | 0.522 | 0.461 | 0.495 |

Each time is the slower of the two stages, from a supply that ramps up with en low and en rising 150 ns after the ramp ends.

## Off state

In a time-division array the amplifier is off while the transmitter is on, and its input then takes the transmitter's leakage through the T/R switch. With en low the mirror and both stages are off and every npn13G2 sits at nearly zero current, so the amplifier is a passive network between its ports.

The figures of this section come from `signoff sim signoff/lna.toml sparam_off --corner CORNER --samples 0` and `signoff sim signoff/lna.toml off_input --corner CORNER --samples 0` on revision 8188dc0, at each corner of the lock with trim code 4. In these runs lna_core is Magic's extraction of the drawn cell, and the other blocks are schematic with lumped coils.

S-parameters with en low (`sparam_off` bench). Each figure is the worst of three coil forms: two-resistor, series-only, and the form with the kit inductor cell's capacitance at once its figures. K and mu are the least from 10 MHz to 300 GHz.

| corner | S21, highest from 26.5 to 29.5 GHz (dB) | S21 at 28 GHz (dB) | S11, 27 to 29 GHz (dB) | S11, 26.5 to 29.5 GHz (dB) | S22 at 28 GHz (dB) | K dm, K cm | mu dm, mu cm |
|---|---|---|---|---|---|---|---|
| tt | -48.04 | -50.02 | -4.50 | -4.21 | -8.88 | 15.6, 2.00 | 1.019, 1.059 |
| ss_cold | -48.11 | -48.52 | -4.79 | -4.47 | -8.83 | 21.5, 2.14 | 1.021, 1.062 |
| ss_hot | -46.99 | -47.33 | -4.87 | -4.52 | -8.91 | 16.3, 1.93 | 1.022, 1.066 |
| ff_cold | -49.51 | -53.29 | -3.82 | -3.52 | -8.46 | 15.0, 2.05 | 1.015, 1.054 |
| ff_hot | -48.47 | -52.26 | -3.88 | -3.57 | -8.54 | 11.4, 1.85 | 1.016, 1.056 |

- The clean-clone run of 38aa8d1, after the resistor across Le2 and the output R-C of the mend near 169 GHz, reads the highest S21, S11 and the input impedance below to within 0.1 dB and 0.1 ohm, and S22 at 28 GHz of -9.58, -10.21, -10.30, -8.50 and -8.58 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot. Its least mu is 1.019, differential, from 100 to 300 GHz at ff_cold, and its absolute maximum inputs while disabled are those of the table further below.
- The row off_s21 (at most -30 dB) holds with 17 dB to spare, and the sixteen rows of K and mu with en low hold in both modes and every band. The least mu is 1.015, differential, from 100 to 300 GHz at ff_cold.
- The highest S12 over the channel equals the highest S21 to every printed digit at every corner, as it must in a passive network. The rows therefore check that en low turns every device off, not a stability margin.
- The half and twice scales of the capacitive coil form are not run with en low, since a network without gain can't turn a port negative.

Differential input impedance with en low, R + jX in ohm, from Sdd11 of the two-resistor coil form with the output in 100 ohm differential (figures zin_re_lo_ohm to zin_im_hi_ohm of the `sparam_off` bench):

| corner | 26.5 GHz | 28 GHz | 29.5 GHz |
|---|---|---|---|
| tt | 35.6 + j67.4 | 73.6 + j116.4 | 189.2 + j176.4 |
| ss_cold | 53.7 + j90.0 | 127.6 + j143.9 | 337.6 + j113.4 |
| ss_hot | 55.6 + j90.5 | 132.0 + j142.8 | 341.0 + j102.5 |
| ff_cold | 24.3 + j45.6 | 43.8 + j84.3 | 94.6 + j143.2 |
| ff_hot | 24.8 + j46.2 | 44.9 + j85.3 | 97.8 + j144.3 |

- The input is inductive across the channel at every corner, and its resistance rises from 26.5 to 29.5 GHz. The slow corners read two to four times the resistance of the fast ones.
- At tt the series-only and capacitive coil forms read 75.6 + j118.5 ohm at 28 GHz.

Absolute maximum input while disabled: the highest available power at 28 GHz from the 100 ohm differential source at which every collector-emitter voltage stays at or under the specification's 1.5 V, and every abs(vbe) and abs(vbc) under 1.6 and 5.1 V, the safe-operating-area limits vbe_max and vbc_max of the kit's npn13G2 model card (`off_input` bench). The bench reads both pairs and both replicas on 1.5 ns records and bisects from 0 dBm between -10 and +10 dBm, so each figure lies up to 2.5 dB under the true limit.

| corner | highest level within the limits (dBm) | first level over (dBm) | limited by | vce, abs(vbe), abs(vbc) at the highest level within (V) |
|---|---|---|---|---|
| tt | +5.0 | +7.5 | vce of stage 1, 1.604 V | 1.276, 0.879, 2.081 |
| ss_cold | +7.5 | +10.0 | abs(vbe) of stage 1, 1.732 V | 1.419, 1.165, 2.548 |
| ss_hot | +5.0 | +7.5 | vce of stage 1, 1.512 V | 1.223, 0.860, 1.989 |
| ff_cold | +5.0 | +7.5 | vce of stage 1, 1.757 V | 1.324, 0.879, 2.130 |
| ff_hot | +5.0 | +7.5 | vce of stage 1, 1.769 V | 1.364, 0.896, 2.218 |

- The absolute maximum input with en low is +5 dBm available at 28 GHz, at every corner of the lock. The stretch row off_abs_max_input (at least 0 dBm) holds with 5 dB to spare.
- Stage 1 sets the limit everywhere. Its base-emitter junction conducts on the drive's peaks and its collector swings past 1.5 V, and at ss_cold the reverse base-emitter peak passes 1.6 V first. At +7.5 dBm at tt stage 2 reads 1.28 V of vce and the replicas' junctions stay under 0.04 V.
- The records include the first 0.5 ns, where the drive starts at full swing and vce overshoots its settled peak by about 35 mV at +10 dBm at tt.
- Once, outside CI, a copy of the tt deck ran 4 ns records: every junction read within 1 mV of the 1.5 ns records at +5 and +7.5 dBm, +6.25 dBm was within the limits (vce 1.397 V) and +7.19 dBm over them (vce 1.584 V). At tt the true limit therefore lies between +6.25 and +7.19 dBm.
- Every record and sweep of both benches ran to its end at all five corners, ss_cold and ff_cold included. At every corner but ss_cold the operating point with en low needs ngspice's gmin stepping, and ngspice notes once a run that the HBT model's temperature limit received NaN, as it also does at tt with en high.

## Behavioural model

`model/lna.va` is a Verilog-A model of the whole amplifier for OpenVAF, differential in and out. It carries the port admittances, the forward gain, the noise and the compression of the amplifier at one corner, and nothing of its bias. A card of fitted parameters is written at each corner by the `model_large` bench of `signoff run signoff/lna.toml`, and a card of the small-signal parameters alone by the `model` bench.

Unless a line says otherwise, the figures of this section come from `signoff sim signoff/lna.toml model model_large --samples 0` on revision 4efac4e, every corner at once. "model" is the compiled Verilog-A model with the card of that corner. "transistors" is the amplifier with Magic's extraction of lna_core and the blocks around it as schematic, in the benches' own runs. The small-signal run of `model` holds the S-parameters and `.noise` of the two-resistor coil form, which the fit uses, and the S-parameters of the series-only form, which it holds out. In `model_large`, run A holds the S-parameters, `.noise` and the low-drive two-tone transients, and run B the single-tone compression transients, all with the two-resistor form.

### Ports

| port | use |
|---|---|
| inp, inn | differential input |
| outp, outn | differential output |
| gnd | reference of the internal nodes, and 1 Mohm (rcm) from each pin to it |

The model has no vcc, iref, en or trim pins. It is unilateral (no S12) and has no common mode. Temperature, supply, process and trim code enter only through the card, one card a corner at trim code 4.

### Equations and parameters

| parameters | equation | fitted from |
|---|---|---|
| gin, cin, ri1, li1, ci1v, ri2, li2, ci2v | Yin = gin + s cin + two series R-L-C branches | transistors' S11 with the output terminated in 100 ohm, 20 to 36 GHz, two-resistor coil form |
| gout, cout, ro1, lo1, co1v, ro2, lo2, co2v | Yout of the same form | transistors' S22 with the input terminated |
| gm, f1, q1, f2, q2, f3, q3, tap | Y21 = -gm H1 H2 H3 (1 - s tap)/(1 + s tap), each Hk a unit-peak band-pass | transistors' S21, with gm by least squares of the S21 error in dB from 26.5 to 29.5 GHz |
| vn2 | white input noise voltage density, V^2/Hz | transistors' NF at 28 GHz |
| a3 | u = v + a3 v^3 + ... of the nonlinearity | transistors' third-order products at 27 and 28 GHz, from -42 and -36 dBm a tone, stepped down 6 dB until they rise 3 dB/dB, run A |
| alpha | early share of the nonlinearity, 0.08 | fixed, not fitted |
| vsat2 | late saturation voltage | transistors' IP1dB at 28 GHz, run B |
| rcm | pin to gnd, 1 Mohm | fixed |

The nonlinearity acts on the input voltage v ahead of the band-passes:

u = alpha vsat1 tanh(v/vsat1) + (1 - alpha) vsat2 tanh(v/vsat2), with a3 = -(alpha/vsat1^2 + (1 - alpha)/vsat2^2)/3

The early share carries most of a3 and levels off 0.72 dB down, and the late share sets the 1 dB point. The curve rises for every input and is bounded by alpha vsat1 + (1 - alpha) vsat2. The bench checks it up to +10 dBm available. The model has no memory in its nonlinearity, so it makes no AM-to-PM conversion.

### Fit

- The ports and the band-passes are fitted to the S-parameters from 20 to 36 GHz, with the channel weighted, and gm by least squares of the S21 error in dB over the channel, so S21 at 28 GHz is not forced onto the transistors'. The fit fails if the model misses the transistors' S21 by more than 1 dB in the channel.
- The row model_agreement compares the model's S21 at 28 GHz with the transistors' S21 of the series-only coil form, which the fit never sees. Both forms hold a Q of 15 at 28 GHz, and the two amplifiers differ there by 0.05 to 0.09 dB. A slip in the fit, such as two band-pass centres swapped in the card (planted fault fit_centres_swapped), moves it by 3.98 dB at ff_hot.
- a3 is taken from the third-order products of run A, referred to the input through the transistors' own vout/vin. The pair starts at -42 and -36 dBm a tone and steps down 6 dB, three times at most, until both products rise 3 dB/dB within 0.3. The bench stops where IM3 stands under 20 dB over the record's residue, read in the bins from 17 to 20 GHz, which only products of order 15 and more reach, and it prints the pair used. The fit refuses a phase that leaves the sign undecided, or an expansive a3.
- Run B reads the transistors' IP1dB as the p1db bench does, from -40 dBm and four levels 2 dB apart round -17 dBm, widened until the 1 dB point is inside. Its levels are fixed, so they run beside run A.
- vsat2 is fitted by a describing-function calculation on the static curve, at the amplitude that the model's own input port puts on the nonlinearity at the transistors' IP1dB. No transistor run is added for it. The fit fails if no vsat2 of its search can place the 1 dB point there.

### Valid range

- Frequency: 20 to 36 GHz for gain, ports and noise. Compression is matched at 28 GHz. Outside 20 to 36 GHz the equations mean nothing.
- Input: the small-signal figures hold below compression. Compression at 28 GHz is set against the transistors up to the highest drive of run B, -14 dBm, which lies 0.9 (ff_hot) to 3.8 dB (ss_cold) over their P1dB. Third-order products are set against the transistors at the pair printed, -42 and -36 dBm a tone at every corner of this run.
- Tone spacing: a3 is fitted to tones 1 GHz apart, the only spacing checked. The nonlinearity has no memory, and under about 0.5 GHz the beat is as slow as the amplifier's bias (2 to 4 ns), so there the transistors' IM3 may differ from the model's.
- Envelope rate: vsat2 is fitted to drives held 4 ns, after the bias has followed them, so the model's compression is the settled figure. In the first nanoseconds of a burst the transistors compress up to 2.8 dB earlier (Runs outside CI, record length of the compression transients).
- Above those drives the model stays rising and bounded, but its figures are its own.

### Model against transistors

Each table is one corner. A figure of a model bench is named by the figure it prints.

tt

| figure | model | transistors | run |
|---|---|---|---|
| S21 at 28 GHz (dB) | 19.27 | 19.26 fitted form, 19.19 held-out form | model, small-signal run |
| S11 at 28 GHz (dB) | -16.36 | -16.19 | model, small-signal run |
| S22 at 28 GHz (dB) | -13.57 | -13.55 | model, small-signal run |
| NF at 28 GHz (dB) | 2.80 | 2.80 | model, small-signal run |
| IP1dB at 28 GHz (dBm) | -16.28 | -16.50 | model_large, model sweep and run B |
| IIP3 (dBm) | -13.81, estimate | -14.45 at low drive | model_large, model two-tone and run A |
| s21_error_db (dB) | 0.086 | | model, against the held-out form |

ss_cold

| figure | model | transistors | run |
|---|---|---|---|
| S21 at 28 GHz (dB) | 19.01 | 19.05 fitted form, 18.96 held-out form | model, small-signal run |
| S11 at 28 GHz (dB) | -17.50 | -17.50 | model, small-signal run |
| S22 at 28 GHz (dB) | -14.48 | -14.45 | model, small-signal run |
| NF at 28 GHz (dB) | 2.61 | 2.61 | model, small-signal run |
| IP1dB at 28 GHz (dBm) | -17.56 | -17.79 | model_large, model sweep and run B |
| IIP3 (dBm) | -14.15, estimate | -14.78 at low drive | model_large, model two-tone and run A |
| s21_error_db (dB) | 0.048 | | model, against the held-out form |

ss_hot

| figure | model | transistors | run |
|---|---|---|---|
| S21 at 28 GHz (dB) | 15.82 | 15.89 fitted form, 15.80 held-out form | model, small-signal run |
| S11 at 28 GHz (dB) | -15.68 | -15.78 | model, small-signal run |
| S22 at 28 GHz (dB) | -14.22 | -14.20 | model, small-signal run |
| NF at 28 GHz (dB) | 3.78 | 3.78 | model, small-signal run |
| IP1dB at 28 GHz (dBm) | -15.39 | -15.52 | model_large, model sweep and run B |
| IIP3 (dBm) | -11.21, estimate | -11.63 at low drive | model_large, model two-tone and run A |
| s21_error_db (dB) | 0.015 | | model, against the held-out form |

ff_cold

| figure | model | transistors | run |
|---|---|---|---|
| S21 at 28 GHz (dB) | 21.59 | 21.48 fitted form, 21.41 held-out form | model, small-signal run |
| S11 at 28 GHz (dB) | -15.19 | -15.01 | model, small-signal run |
| S22 at 28 GHz (dB) | -11.76 | -11.78 | model, small-signal run |
| NF at 28 GHz (dB) | 2.16 | 2.16 | model, small-signal run |
| IP1dB at 28 GHz (dBm) | -17.30 | -17.65 | model_large, model sweep and run B |
| IIP3 (dBm) | -15.52, estimate | -16.86 at low drive | model_large, model two-tone and run A |
| s21_error_db (dB) | 0.174 | | model, against the held-out form |

ff_hot

| figure | model | transistors | run |
|---|---|---|---|
| S21 at 28 GHz (dB) | 18.77 | 18.64 fitted form, 18.59 held-out form | model, small-signal run |
| S11 at 28 GHz (dB) | -13.26 | -13.07 | model, small-signal run |
| S22 at 28 GHz (dB) | -11.76 | -11.78 | model, small-signal run |
| NF at 28 GHz (dB) | 3.14 | 3.14 | model, small-signal run |
| IP1dB at 28 GHz (dBm) | -14.76 | -14.92 | model_large, model sweep and run B |
| IIP3 (dBm) | -12.32, estimate | -13.46 at low drive | model_large, model two-tone and run A |
| s21_error_db (dB) | 0.183 | | model, against the held-out form |

- The model figures of S11 and S22 at 28 GHz and all the other model figures are printed by the benches (s11_model_db, s22_model_db and so on). The transistors' S11 and S22 at 28 GHz are not printed. We read them from the small-signal run's `fit_sp.txt` of each corner with the bench's own functions.
- Across the channel the model reads within 0.20 dB of the transistors' fitted form in S21, 0.72 dB in S11 and 0.25 dB in S22 at every corner (s21_channel_error_db, s11_channel_error_db, s22_channel_error_db).
- The model's IP1dB lies 0.12 to 0.35 dB over the transistors' (row model_ip1db_agreement, within 1 dB either way).
- The IIP3 estimate comes from the model's two-tone run at 27 and 28 GHz, -42 dBm a tone, extrapolated at 3 dB/dB. It lies 0.43 to 1.34 dB over the transistors' figure from the same tones and drive, because the early tanh adds fifth-order products of opposite sign. The row model_iip3_estimate holds it at least at the specification's IP1dB limit.
- The transistors' IP1dB comes from the records of the p1db bench, 1.2 ns below -28 dBm and 4 ns from -28 dBm up, which have settled (Runs outside CI, Record length of the compression transients). Its levels now sit on the p1db bench's 2 dB grid, and it reads within 0.005 dB of that bench's figure in the clean-clone CI run of revision 1ac0571 at every corner.

### Build and use

- `make model` compiles `model/lna.va` with OpenVAF to `build/model/lna.osdi`. Load it in ngspice with `osdi build/model/lna.osdi` in the start-up file.
- The card of each corner is `build/signoff/lna/spec/model_large/CORNER/model.inc` after `signoff run signoff/lna.toml`, or `build/signoff/lna.sim.model_large/spec/model_large/CORNER/model.inc` after `signoff sim signoff/lna.toml model_large --corner CORNER`. It holds `.model lnafit lna` and one parameter a line.
- Include the card and place the model as `ndut inp inn outp outn 0 lnafit`, as `benches/model_run.sp` does. The deck needs no kit.
- `make model-sweep` and `make model-twotone` (CORNER=tt by default) run the model alone from the newest card of that corner, for gain and compression across the channel and for two tones at 27.8 and 28.2 GHz.

## Gain steps

`lna_step` is `lna` with a gain step of four switched stage-2 units a side, for the amplitude taper of an array. It has the pins of `lna` and four more.

| pin | direction | use |
|---|---|---|
| gain3..gain0 | input, static | each pin high keeps one stage-2 unit a side on; all high is the 0 dB state |

| state | gain pins low | units on a side | nominal (dB) |
|---|---|---|---|
| 0 | none | 8 | 0 |
| 1 | gain0 | 7 | -1.16 |
| 2 | gain0, gain1 | 6 | -2.50 |
| 3 | gain0 to gain2 | 5 | -4.08 |
| 4 | gain0 to gain3 | 4 | -6.02 |

- A unit is switched off by an nmos at the cold end of its own emitter coil, so its Cbc and the CF stay in every state. A pmos RC on its base stands in for its input load while it is off.
- Rfeed1 is 77 ohm against 50 ohm in `lna`, which keeps stage 1 under 1.5 V of vce in the low states.
- Le1 is 46 pH and the series Cs of the input match 170 fF, against 40 pH and 183 fF in `lna`. At trim code 0 the input's real part falls with the stage-1 current, and with lna's values the variant read -8.68 dB of S11 at ff_hot (design review, X2).
- Every block is a schematic (`lna_match_in`, `lna_stage1`, `lna_stage2_step`, `lna_replica`, `lna_tank`, `lna_match_out`, `lna_bias` and the coils). The drawn core holds `lna_stage2`, so the wiring of `lna_core` is added as capacitance read from its extraction and as the inductance estimates of `lna`.

The table comes from the schematic, in the run `signoff run signoff/lna_step.toml` of `.ci/run` on a clean clone of revision 5925d33, through `make step-table`. That run gave SIGNOFF PASS. S21 is that of the worse coil form, step and phase are against state 0, the step error is each step against its nominal step, K and mu are the least from 1 to 100 GHz in each mode, the neutralization margins (over and under) are the worse of the two stages, and vce max is the highest up to the state's 1 dB point.

| corner | state | S21 (dB) | step (dB) | step error (dB) | phase (deg) | IP1dB (dBm) | NF (dB) | S11 (dB) | K dm | mu dm | K cm | mu cm | over (%) | under (%) | vce max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 20.69 | 0 | - | 0 | -16.86 | 2.88 | -15.64 | 13.36 | 1.103 | 5.35 | 1.109 | 29.1 | 54.4 | 1.34 |
| tt | 1 | 19.42 | -1.34 | 0.18 | 0.86 | -16.30 | 2.97 | -15.99 | 16.01 | 1.103 | 5.96 | 1.109 | 29.3 | 79.3 | 1.33 |
| tt | 2 | 17.88 | -2.89 | 0.21 | 1.72 | -15.40 | 3.09 | -16.23 | 19.63 | 1.103 | 6.50 | 1.109 | 29.4 | 80.4 | 1.32 |
| tt | 3 | 16.03 | -4.73 | 0.26 | 2.59 | -12.73 | 3.24 | -16.46 | 24.85 | 1.103 | 7.20 | 1.109 | 29.4 | 81.9 | 1.34 |
| tt | 4 | 13.74 | -7.02 | 0.35 | 3.48 | -11.84 | 3.46 | -16.70 | 33.09 | 1.102 | 8.14 | 1.109 | 29.5 | 85.1 | 1.32 |
| ss_cold | 0 | 19.57 | 0 | - | 0 | -17.70 | 2.68 | -15.86 | 13.21 | 1.094 | 4.94 | 1.100 | 27.8 | 60.2 | 1.18 |
| ss_cold | 1 | 18.43 | -1.24 | 0.08 | 0.97 | -16.96 | 2.79 | -15.99 | 15.68 | 1.094 | 5.45 | 1.101 | 27.9 | 89.2 | 1.21 |
| ss_cold | 2 | 16.98 | -2.69 | 0.11 | 1.94 | -16.56 | 2.92 | -16.13 | 19.02 | 1.094 | 5.91 | 1.101 | 28.1 | 94.9 | 1.20 |
| ss_cold | 3 | 15.24 | -4.43 | 0.15 | 2.91 | -15.60 | 3.10 | -16.24 | 23.82 | 1.094 | 6.49 | 1.101 | 28.4 | 95.6 | 1.19 |
| ss_cold | 4 | 13.08 | -6.60 | 0.23 | 3.90 | -15.22 | 3.35 | -16.33 | 31.32 | 1.094 | 7.26 | 1.101 | 28.9 | 96.7 | 1.18 |
| ss_hot | 0 | 16.07 | 0 | - | 0 | -15.59 | 3.89 | -14.44 | 16.72 | 1.094 | 6.78 | 1.100 | 36.1 | 66.8 | 1.19 |
| ss_hot | 1 | 15.07 | -1.10 | 0.06 | 0.92 | -14.85 | 4.05 | -14.57 | 19.48 | 1.094 | 7.42 | 1.100 | 36.5 | 97.6 | 1.18 |
| ss_hot | 2 | 13.76 | -2.41 | 0.03 | 1.86 | -14.02 | 4.24 | -14.55 | 23.20 | 1.094 | 7.96 | 1.100 | 37.3 | 100.0 | 1.17 |
| ss_hot | 3 | 12.16 | -4.01 | 0.02 | 2.82 | -13.12 | 4.49 | -14.53 | 28.52 | 1.094 | 8.65 | 1.100 | 39.0 | 100.0 | 1.17 |
| ss_hot | 4 | 10.11 | -6.06 | 0.11 | 3.79 | -12.74 | 4.85 | -14.51 | 36.91 | 1.094 | 9.56 | 1.100 | 42.1 | 100.0 | 1.18 |
| ff_cold | 0 | 23.44 | 0 | - | 0 | -19.64 | 2.33 | -10.82 | 10.66 | 1.097 | 4.35 | 1.120 | 15.4 | 48.3 | 1.46 |
| ff_cold | 1 | 22.01 | -1.46 | 0.30 | 0.07 | -18.06 | 2.38 | -11.08 | 13.49 | 1.113 | 4.93 | 1.120 | 15.6 | 65.9 | 1.45 |
| ff_cold | 2 | 20.34 | -3.12 | 0.32 | 0.18 | -16.12 | 2.45 | -11.28 | 16.88 | 1.113 | 5.45 | 1.120 | 16.1 | 69.9 | 1.47 |
| ff_cold | 3 | 18.39 | -5.08 | 0.37 | 0.35 | -14.92 | 2.55 | -11.47 | 21.81 | 1.113 | 6.13 | 1.120 | 17.8 | 70.0 | 1.45 |
| ff_cold | 4 | 15.99 | -7.47 | 0.46 | 0.59 | -12.27 | 2.69 | -11.66 | 29.58 | 1.113 | 7.07 | 1.120 | 22.7 | 70.1 | 1.46 |
| ff_hot | 0 | 20.20 | 0 | - | 0 | -15.95 | 3.33 | -10.55 | 13.27 | 1.112 | 5.97 | 1.119 | 22.8 | 49.0 | 1.47 |
| ff_hot | 1 | 18.80 | -1.42 | 0.26 | 0.24 | -14.93 | 3.42 | -10.73 | 16.74 | 1.113 | 6.72 | 1.119 | 22.8 | 64.3 | 1.46 |
| ff_hot | 2 | 17.17 | -3.05 | 0.29 | 0.49 | -12.78 | 3.53 | -10.89 | 20.85 | 1.113 | 7.39 | 1.119 | 23.0 | 67.1 | 1.48 |
| ff_hot | 3 | 15.24 | -4.98 | 0.34 | 0.77 | -11.34 | 3.68 | -11.05 | 26.84 | 1.113 | 8.27 | 1.119 | 23.1 | 70.1 | 1.47 |
| ff_hot | 4 | 12.86 | -7.36 | 0.45 | 1.09 | -9.02 | 3.90 | -11.20 | 36.32 | 1.113 | 9.46 | 1.119 | 23.5 | 70.4 | 1.45 |

- The range is 6.06 dB at ss_hot and 7.47 dB at most (ff_cold). Each step lies within 0.46 dB of its nominal, and the insertion phase within 3.90 degrees of state 0.
- A state's gain from state 0 is up to 1.45 dB off its nominal at ff_cold, which misses the project's stretch row of 0.5 dB.
- IP1dB is -19.64 dBm at least (ff_cold), -20.45 dBm with code 7, and vce_max 1.482 V at most (ff_hot), 1.497 V at ff_hot with trim code 0 in state 4. Like the lna bench, the step P1dB bench reads each level from -25 dBm up on a 4 ns record, where the bias has settled (design review, L4).
- S11 from 27 to 29 GHz is -10.55 dB at worst at code 4 (ff_hot) and -9.69 dB at the trim ends (ff_hot, code 0).
- The crossings of the specification's ranges ran with `make crossings-step` on revision 5d85049, which holds the design of this run (note Runs outside CI, Variant's S11 at the trim ends).
- Not run on the variant: mismatch samples, the function, kick and bias benches, and any extraction of `lna_stage2_step`.

![Gain steps](plots/gain_steps.png)

S21 and insertion phase of every state at tt, two-resistor coil form, from the `step_sparam` bench of the same run (`make plots-step`).

## Not simulated

We did not simulate the following, and the figures above hold none of it.

- Electromagnetic behaviour of the coils. They are lumped models with a Q of exactly 15 at 28 GHz, with no substrate loss of their own and no coupling between coils. The capacitive form's capacitance is a geometry estimate from the kit cell (section Stability above 100 GHz), not a field solution.
- Electromagnetic behaviour of the wiring. Magic's extraction of the core gives capacitance only. The inductance of each RF wire from the array to a core port is an estimate from its length and width (Grover's formula), without the coupling between the two sides, and the wires outside the core are estimated loads.
- Resistance of the drawn wiring, and substrate coupling between the stages and the coils.
- Layout of everything outside the core. The matches, tank, coils and bias block are not drawn.
- Pads, bond wires and ESD protection on any pin.
- Supply and ground bounce. vcc and gnd are ideal, with no package, supply network or on-chip decoupling.
- Long-term ageing of the HBT and MOS devices, and electromigration.
- Thermal coupling between devices.
- Mismatch other than in the `sparam` bench, which runs 20 fixed seeds at tt. Every other bench runs the nominal sample.
- Trim codes 1, 2, 3, 5 and 6 on the RF benches. CI runs sparam, noise, p1db and kick at codes 0, 4 and 7, and the trim bench at every code. neutralization, function, blocker and the model run at code 4 only.
- Two-tone intermodulation on the transistors other than the model bench's low-drive run (tones at 27 and 28 GHz, -42 and -36 dBm a tone). The IIP3 figures are extrapolations from that drive, and the model's is an estimate. Harmonic levels were not simulated. IP1dB and the absolute maximum input are from single-tone transients on a 2 dB grid up to -2 dBm available, and the blocker bench holds one burst of -10 dBm.
- Noise at large signal. NF comes from `.noise` at the operating point.
- Toggling en or the trim pins while RF is present, and supply ramps other than the 50 ns of the bias benches.
- Source and load impedances other than 100 ohm differential, apart from what K and mu say about unconditional stability in small signal.
