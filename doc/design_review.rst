Design review
=============

Two reviews of the plan came before design work, each working from the requirements and the plan alone. The first (R1 to R8) worked hand calculations from the kit's model cards. The second (C1 to C3) worked concrete cases through the stability and neutralization checks. Neither simulated anything. The fixes below are in the first-cut schematic, and each finding has the bench, row or test that covers it.

Every figure in the last column of this first table comes from the schematic, from the sign-off run ``signoff run signoff/lna.toml`` of the first cut (revision 3fd0d74, Nx 4 devices, no layout), worst over the five corners of the lock unless a corner is named. Figures marked "outside CI" come from single runs of edited copies of the same decks, recorded in the note Runs outside CI. The second table below holds the findings on the first circuit and on the drawn core, with figures from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 16 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure
   * - R1
     - One Nx 8 a side at 1.5 mA has about 60 fF of input capacitance, so stage 1 compresses by 1 dB near -26 dBm at ff_cold.
     - misses ip1db
     - Four Nx 4 a side at the same 3 mA, about 115 fF of neutralized input capacitance.
     - ``p1db`` bench, row ip1db
     - -23.2 dBm worst (ss_cold), -19.5 dBm best
   * - R2
     - About 20 dB of surplus gain with natural tanks; a heavy tap ahead of an undegenerated stage 2 adds its noise at ss_hot and swings the stage-1 collector to 2.3 V.
     - misses nf or vce_max
     - Tank loaded to 200 ohm a side by Rt, tap ratio near 1.3, Le2 of 103 pH, and a 260 ohm Rc across each half of the output coil, so S21 is 19.5 dB at tt.
     - ``noise`` at ss_hot, ``p1db`` vce_max_v
     - NF 3.60 dB at ss_hot; vce_max 1.33 V (ff_cold)
   * - R3
     - A base-feed resistor that is quiet enough drops too much at beta 475, and it loads both modes alike.
     - misses nf_typical, margin on s21 and k_cm
     - Stage 1 fed at the centre tap of the input shunt coil through 100 ohm of rsil, which is common-mode only. Stage 2 fed through 1 kohm of rsil at each base, copied in the replica by 8 kohm of the same width.
     - ``noise`` at tt and ss_hot, ``function`` at ss_hot, ``sparam`` k_cm
     - NF 2.64 dB at tt; function gain 15.9 dB at ss_hot; k_cm 7.9 (ss_cold)
   * - R4
     - Loss resistors sized on the half's L give a differential Q of 13 to 14, which flatters the common-mode stability rows.
     - margin on every stability row
     - Both resistors sized on L(1+k); the ``sparam`` bench runs the series-only and the two-resistor forms and reports the worse.
     - ``coil`` bench rows coil_q_series and coil_q_two, ``tests/test_coil.py`` (``make coil``), ``sparam``
     - differential Q 15.00 (series) and 14.99 (two-resistor) at 28 GHz
   * - R5
     - With the noise source at the corner's 358 K, a true 5.5 dB reads 4.9 dB.
     - nf measures the wrong thing
     - Source resistors held at 290 K by ``dtemp={16.85-tcorner}``, loads noiseless.
     - ``tests/test_noise.py``, matched 3 dB pad at 85 C run in ngspice
     - 3.49 dB (and 3.93 dB with the source left at 85 C)
   * - R6
     - The corners move cap_cmim and Cbc together, so the margin row passes even with CF 21 % over.
     - margin on k_dm and mu_dm
     - The neutralization bench sweeps CF from -100 % to +150 % on both pairs and reports the margins on each side of the least S12; every side is built of repeated instances; the mismatch rows run 20 seeds.
     - ``neutralization``, ``sparam`` mismatch rows; crossing runs are listed in ``signoff/pending``
     - over 22.5 % (ff_cold, stage 1), under 35.9 %; k_dm 54.8 in 20 samples
   * - R7
     - A replica is at least one Nx 1 at its stage's density, and the mirror gates take 0.3 to 0.8 us to slew, so a short function bench reads no gain.
     - power margin, function bench
     - Bias branch of 0.36 mA; mirror of equal 4 um fingers; the function bench settles 1 us after enable and fails if vb1 or vb2 still move.
     - ``bias`` bench rows bias_settle_stage1 and 2, ``function``
     - settles in 0.39 us (ss_hot); 8.74 mW at tt
   * - R8
     - bcs rppd and trim code 0 leave Vc2 at 1.04 to 1.09 V at ff_cold, and a 0.5 V swing reaches 1.59 V.
     - misses vce_max
     - Rc sets the stage-2 collector load, meant to hold the swing at compression near 0.3 V; Rfeed2 raised to 55 ohm after the code-0 run below. Stage 2 was later found to clip in saturation at P1dB, not by current (M3).
     - ``p1db`` vce_max_v at ff_cold; trim extremes outside CI
     - 1.33 V at ff_cold code 4; outside CI 1.35 V (code 0) and 1.29 V (code 7) at ff_cold, ip1db -23.0 dBm at ss_cold code 7
   * - C1
     - K and mu can exceed 1 at the ports while the interstage node oscillates in common mode near 50 GHz, and the function bench reads only the differential tone.
     - unstable amplifier passes every row
     - A ``kick`` bench: a 4 ps, 1 mA current kick into the stage-1 collectors and stage-2 bases, in differential and common mode, both coil forms, 0.5 ps steps; the ring must fall by 10 dB between the first 200 ps and the last 200 ps of a 2 ns record.
     - ``kick`` bench, project row kick_decay
     - -23.7 dB worst (ss_hot), -37.9 dB best
   * - C2
     - Once lna_core is extracted as one cell, a bench that swaps CF in a schematic pair misses routing capacitance from a collector to the opposite base.
     - margin row measures the wrong circuit
     - The bench sweeps CF by a capacitor, positive or negative, added from each collector to the opposite base at the lna_core ports, and reads the base admittance through probes at those ports, so it runs unchanged on the extracted core.
     - ``neutralization`` bench on both pairs; extraction listed in ``signoff/pending``
     - schematic only until lna_core is drawn
   * - C3
     - The common-mode resonance can sit above 60 GHz, where the locked stability rows no longer look.
     - unstable in common mode with a passive load
     - Project rows for K and mu in both modes from 60 to 100 GHz at every corner, both coil forms; the ``sparam`` sweep runs to 100 GHz.
     - rows k_dm_high, mu_dm_high, k_cm_high, mu_cm_high
     - mu_cm 1.22, mu_dm 1.12, k_cm 5.3 (ss_cold)

Checked and found sound in the first review, and not reworked here: the power over trim codes, the trim step, S11 over the corners, the differential cancellation of Cbc, CF tracking Cbc over corners, the enable-low state and the CI time on eight cores.

Review of the first circuit and the drawn core
----------------------------------------------

The findings D1 to D6 come from a review of the first landed circuit, E1 to E5 from a review of the revised plan, L1 to L3 were met while the core was drawn and the amplifier retuned on its extraction, and L4 in a check of the p1db bench's record length. Every figure in the last column, E2 and E3 aside, comes from the extracted core, from the sign-off run ``signoff run signoff/lna.toml`` in the ``make test`` run on revision 84f2165, worst over the five corners of the lock unless a corner is named. Figures marked "crossings" come from ``make crossings`` on revision 6eca07a, before the p1db bench read settled records (L4), "wiring" from ``make wiring`` and "settle" from ``make p1db-settle``, all recorded in the note Runs outside CI. The figures of E5 come from the Verilog-A model and the ``model`` bench of the same sign-off run, beside the extracted core. E2 and E3 concern the gain-step variant, and their figures come from the schematic of ``lna_step``, from the run ``signoff run signoff/lna_step.toml`` of ``make test`` on revision e21ccfd, worst over the five corners and the five gain states.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 16 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure
   * - D1
     - The kit's npn13G2 PCell at Nx 4 fails LVS with its emitter left open, so the first cut's devices can't be drawn.
     - blocks the drawn core
     - Both stages in the fixed Nx 1 cell at the same emitter area, sixteen a side in stage 1 and eight in stage 2, checked on the schematic at every corner before drawing.
     - ``signoff/lna_core.toml`` lvs; every row of ``lna.toml``
     - LVS matches 63 devices and 16 ports; on the schematic at tt S21 moved from 19.48 to 19.24 dB and NF from 2.64 to 2.62 dB
   * - D2
     - S21 at ss_hot was 15.8 dB on the schematic, and extraction takes more.
     - margin on s21
     - The tanks retuned on the extracted core with the peak in band, which moves gain to the hot corner. No temperature-dependent bias share was needed.
     - own stretch row s21_margin (15 dB at every corner)
     - S21 15.96 dB at ss_hot, 17.18 dB at the crossings
   * - D3
     - The extraction holds no inductance, and the emitter wires are a fifth of Le1.
     - every RF row optimistic
     - Twelve named wiring inductances in ``lna``, estimated from the drawn lengths and widths (6.9 to 16.2 pH); Le1 and Le2 are the coil less the wire.
     - ``make wiring``
     - wiring at tt: S21 19.37 against 19.90 dB, NF 2.70 against 2.84 dB, S11 -14.3 against -11.2 dB with the estimates shorted
   * - D4
     - S21 peaked at 26.5 GHz at tt on the schematic, and the extracted capacitance pulled it to 22 GHz.
     - margin on s21 at the channel edges
     - Lsh, Lt, Lc, Cs, C1, Co, Rt, Rc, Le1 and Le2 retuned on the extracted core; ``sparam`` prints S21 at 26.5 and 29.5 GHz and the peak frequency.
     - ``sparam`` figures s21_lo_db, s21_hi_db, s21_peak_ghz
     - peak at 27.54 GHz at tt; 18.77, 19.37 and 18.27 dB at 26.5, 28 and 29.5 GHz
   * - D5
     - The supply current with en low had no row, so a leak would pass.
     - power-down unverified
     - Own row supply_off at most 12 uA. The bench keeps drawing the 10 uA reference through the gate pull-up with en low, and 2 uA covers leakage, which reads at most 0.28 uA above the reference.
     - ``bias`` row supply_off at every corner
     - 10.11 to 10.28 uA (ff_hot)
   * - D6
     - CF was set on the schematic, while the routing adds coupling from each collector to both bases.
     - margin on k_dm, mu_dm and neutralization
     - The sweep on the extracted core puts least S12 at 26.7 fF in stage 1 and 13.8 fF in stage 2. The extracted routing adds 0.95 fF along each stage-1 side and 1.53 fF across, and 0.77 to 0.82 fF along and 1.04 to 1.22 fF across in stage 2, so the extracted Cbc plus routing is 28.2 fF (stage 1) and 14.9 fF (stage 2). CF is drawn 23 % under least S12 after L2.
     - ``neutralization`` on the extracted core
     - over-neutralization margin 24.5 % (ff_cold), under 62.5 % (ff_hot); the drawn CF sits 21 to 26 % under least S12 at every corner
   * - E1
     - Rfeed2 must hold vce at ff_cold with code 0 and keep the stage-2 collector-base junction reverse-biased at ss_cold with code 7.
     - vce_max, or stage 2 saturating
     - Rfeed2 kept at 55 ohm and the stage-2 collector load cut (L3). The p1db bench prints each stage's least collector-base voltage. At ss_cold with code 7 the junction sits 56 mV forward at idle, so that budget is missed. The input compression point moves by only 0.43 dB from code 4 while the gain rises 0.9 dB, which was read as stage 2 not saturating there. It was a wrong reading: at P1dB the stage-2 collector-base junction is 0.56 to 0.78 V forward at the trough at every corner, so stage 2 clips in saturation at every code (M3). No margin is left to raise Vc2 without passing 1.5 V at ff_cold with code 0.
     - ``p1db`` figures vcb_min and vcb_idle; crossings
     - crossings: vce_max 1.449 V at ff_cold code 0; vcb_idle2 -0.056 V at ss_cold code 7
   * - E2
     - With the stage-2 degeneration above 1 at 28 GHz, switching units of one shared-emitter pair steps the gain by far less than the unit count and turns its phase by tens of degrees, and output compression falls with the units that are off.
     - the variant misses its purpose; margin on ip1db
     - Each section of ``lna_stage2_step`` has its own emitter coil with n.Le 364 pH for all (a fixed section of four units, four switched sections of one), switched by an nmos at the cold end of its coil. While a section is off, a pmos-switched RC on each base stands in for its input load, which would otherwise unload and detune the interstage tank (without it the range is 5.46 dB at tt and 5.02 dB at ss_hot, in the note Runs outside CI). The fixed section's 3 ohm raises the switched share of Gm so that ss_hot keeps 6 dB. IP1dB is a figure of every state. As units go off the amplifier compresses later, so the variant's Rfeed1 is 77 ohm and its stage-1 collectors sit 0.08 V lower than in lna (doc/failures.md, three attempts).
     - ``lna_step.toml`` rows step_range, step_error, step_phase, step_ip1db, step_vce_max at every state and corner
     - range 6.22 dB (ss_hot) to 7.23 dB; each step within 0.37 dB of its nominal (ff_hot); phase 1.51 deg at most (ss_hot); IP1dB -17.52 dBm at least (ss_cold, state 0); vce_max 1.43 V (ff_hot, state 4), with Rfeed1 of the variant at 77 ohm so that stage 1 clips softly before 1.5 V
   * - E3
     - An off section keeps most of its Cbc, so taking its CF away leaves Cbc uncancelled, and pulling its base to ground leaves CF over Cbc.
     - margin on neutralization, s12 and k_dm in the low states
     - A section is switched at its emitter, with its base on vb2 through Rb2 and its collector on the stage's collector, so its Cbc keeps its bias and the CF stays in every state. Both pairs' margins are swept in every state.
     - benches ``step_neut1`` and ``step_neut2``, rows step_neutralization1, step_neutralization2 and their _under rows
     - stage 1 over 23.1 % (ff_cold), under 62.7 % (ff_hot); stage 2 over 67.9 % (ff_cold, state 0), rising as units go off, and past the sweep's +400 % in state 4 at every corner, where the sweep's top is printed as a bound; stage 2 under 100 % in every state
   * - E4
     - A mirrored ABBA row swaps nothing, so the CF routes can't be mirror images.
     - margin on k_dm and mu_dm
     - ABAB over BABA in four rows, a ring of dummy units, both CF on the row-2/3 boundary with mirrored routes of the same layers and lengths.
     - ``layout/lna_core.py``; ``signoff/lna_core.toml``
     - extracted p and n wiring agree within 1 to 5 %; stage-2 cross coupling differs by 0.18 fF between sides. The neutralization bench drives both sides together and does not report them apart
   * - E5
     - A bare cubic fitted to P1dB puts IIP3 at P1dB + 9.6 dB by construction, turns over 3.6 dB above P1dB and inverts 9.6 dB above it, and the small-signal S21 comparison sees none of it.
     - the model's IIP3 says nothing, long linearity records wrong
     - a3 fitted at each corner from a two-tone run on the transistors at 27 and 28 GHz, -42 and -36 dBm a tone, with the third-order products held to 3 dB/dB within 0.3 and their phase deciding the sign. The nonlinearity is two tanh in parallel, alpha vsat1 tanh(v/vsat1) + (1 - alpha) vsat2 tanh(v/vsat2) with alpha 0.08, which keeps that cubic, rises for every input and stays bounded. vsat2 is fitted so that the model's IP1dB at 28 GHz is the transistors' from the bench's own compression run, by a describing-function calculation with no further transistor run. The bench prints the transistors' IP1dB and low-drive two-tone IIP3 beside the model's, names the model's IIP3 an estimate, and the docs state the valid input range.
     - ``model`` bench, rows model_ip1db_agreement (within 1 dB either way) and model_iip3_estimate, ``tests/test_model.py``
     - model IP1dB 0.13 to 0.37 dB (ff_cold) over the transistors'. IIP3 estimate -15.7 (ff_cold) to -11.3 dBm (ss_hot), 0.43 to 1.40 dB (ff_cold) over the transistors' low-drive IIP3. The one-tanh model before it compressed 2.8 to 7.7 dB early
   * - L1
     - The drawn emitter wiring (about 32 fF a side in differential mode) resonates Le1 near 100 GHz, where the series-only coil gives the input a negative resistance; mu_dm_high read -1.07 at ff_cold.
     - misses mu_dm_high
     - Le1 held at 45 pH of coil and a 200 ohm rppd across each Le1 coil, for 0.03 dB of NF.
     - rows mu_dm_high and k_dm_high
     - mu_dm_high 1.063 (ss_cold), 1.058 at the crossings
   * - L2
     - With CF at least S12, cap wcs against hbt bcs over-neutralizes and S11 reads -7.35 dB at that crossing.
     - misses s11 at a crossing
     - CF drawn 23 % under least S12, in three recorded attempts (-7.35, -8.57 and -10.27 dB).
     - crossings
     - crossings: s11 -10.27 dB at ff_hot_rc_wcs and -10.07 dB at ss_cold_rc_bcs
   * - L3
     - A 60 fF output series capacitor stepped 50 ohm up to about 230 ohm at each stage-2 collector, so vce reached 1.49 V at ff_cold.
     - misses vce_max
     - Series capacitor 110 fF, which steps up to about 100 ohm, and the match retuned.
     - ``p1db`` row vce_max
     - 1.416 V (ff_hot); crossings 1.449 V at ff_cold code 0
   * - L4
     - The p1db bench read each drive from a 1.2 ns record, while under drive the stage currents double and the stage-2 base feed and replica take 2 to 4 ns to follow. IP1dB read 0.5 to 2.8 dB low, and vce_max, read only up to it, 44 to 77 mV low at tt, ff_cold and ss_cold.
     - vce_max read at an unsettled bias
     - From -28 dBm up each level is a 4 ns record, each still from idle so that the turn-on swing counts. The model bench's transistor deck and the gain-step P1dB bench read the same records.
     - ``p1db`` rows ip1db and vce_max; ``make p1db-settle``
     - vce_max 1.416 V (ff_hot), ip1db -17.84 dBm (ss_cold), the same in the sign-off run; settle: 4 ns within 0.013 dB and 0 mV of 8 ns at tt, ff_hot, ff_cold and ss_cold; ff_cold code 0 with the new bench 1.449 V

Review of the signed-off amplifier
----------------------------------

The findings M1 to M3 come from the review of the signed-off amplifier. M4 to M6 belong to the issue on the model check. M5 came with the cheaper p1db records. Figures come from ``.ci/run`` on a clean clone on revision 6546573 (extracted core, worst over the five corners unless one is named), which ended SIGNOFF OPEN for lna, with all 75 rows met and the planted fault tap_c2_size not caught (listed in ``signoff/pending``), and SIGNOFF PASS for lna_core and lna_step.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 16 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure
   * - M1
     - Only trim code 4 ran in CI. At ss_hot with code 0 S21 read 13.75 dB, and vce_max at ff_hot with code 0 1.474 V.
     - misses S21 at a pin state
     - Trim steps of 1/32 below code 4 (code 0 at 87.5 %), two more legs in ``lna_bias``; rows at ``code = [0, 7]`` for K, mu, kick_decay and vce_max (binding) and S21, S11, NF, IP1dB and the absolute maximum input (stretch), and the same binding rows on ``lna_step``.
     - rows ``*_trim_ends``, trim_error with the new law
     - S21 14.83 dB at ss_hot code 0; vce_max 1.479 V at ff_hot code 0; IP1dB -19.20 dBm at ss_cold code 7
   * - M2
     - With the sweep taken to 300 GHz the differential input turned negative from 112 to 158 GHz (mu_dm -1.035 at tt, series-only coil).
     - oscillation out of band
     - A series 12 ohm and 120 fF from each Le1 end to ground, 100 ohm across Le1, Le1 42 pH; the sweep runs from 10 MHz to 303 GHz and the post script refuses a least on a sweep end inside its band; the kick bench kicks the stage-1 bases with the input resonated near 120 GHz.
     - rows ``*_low``, ``*_top`` and their ``_mismatch`` and ``_trim_ends`` rows; kick_decay; ``tests/cases/sparam_sweep_end.cir``
     - mu_dm_top 1.007 (ff_cold code 7), mu_cm_top 1.046; kick_decay -26.4 dB (ss_hot code 7)
   * - M3
     - Stage 2 clips in saturation at P1dB (collector-base 0.56 to 0.78 V forward at the trough), not by current as the documents said.
     - recovery and overload unknown
     - A ``blocker`` bench (-40 dBm probe at 27 GHz, 20 ns burst of -10 dBm at 28 GHz); the p1db bench goes on to the drive at which any vce reaches 1.5 V. Stage 1 passes 1.5 V first at the fast corners; no design fix yet (``signoff/pending``).
     - rows blocker_recovery, abs_max_input and abs_max_input_trim_ends
     - recovery 1.22 ns at most (ff_cold); absolute maximum input -12.39 dBm at ff_cold code 0, -11.48 dBm at ff_hot, -9.05 dBm at tt, over -4 dBm at ss
   * - M4
     - gm was set so that the model's S21 at 28 GHz was the transistors', and model_agreement compared the same two numbers, so it read 0.0004 dB whatever the fit did.
     - a model check that can't fail
     - A short ``model`` bench: gm by least squares of the S21 error in dB over the channel, and model_agreement against the S21 at 28 GHz of the series-only coil form, which the fit never sees. The nonlinearity moved to ``model_large``. The model's valid range names the tone spacing (1 GHz, the only one checked) and the envelope rate (slower than the bias, 2 to 4 ns). A planted slip in the card, two band-pass centres swapped, must fail model_agreement.
     - row model_agreement; fault fit_centres_swapped; ``tests/test_model.py`` (gm least squares, the small-signal card compiled)
     - model_agreement 0.015 to 0.183 dB (ff_hot); with the slip 3.98 dB at ff_hot (``signoff sim`` on revision 4efac4e and a patched copy)
   * - M5
     - The post scripts read the last 20 periods of whatever a compression record holds, so a level that stopped early would be measured at an unsettled bias.
     - IP1dB read 0.5 to 2.8 dB off would pass (L4)
     - Every compression record (p1db, step P1dB, the model bench's run B and the model's own sweep) carries its intended stop as a constant column tstop, and the readers refuse a shorter record.
     - ``tests/cases/p1db_cut_record.cir`` (a 4 ns level cut at 2 ns must fail), ``tests/test_p1db.py``
     - the cut record fails with "record stops at 2.000 ns, intended 4.000 ns"
   * - M6
     - The two set-up commands sat near the end of the README; ``make tt`` ran nine minutes with no progress line and no summary; ``make corners`` without a GDS printed the same error 16 times, passed an empty CORNERS and caught a bad corner name only after the corners before it ran; ``make results`` and ``layout/png.py`` ended in tracebacks; ``build_gds.log`` was committed.
     - first use
     - The README's first paragraph gives the four headline figures and the two commands, and a Quick start follows the results. ``scripts/bench_runs.tcl`` runs ``make tt`` and ``make corners`` side by side on JOBS cores with a line as each bench starts and ends and a closing table that names the extracted core; ``corners`` builds the GDS and the model first and checks every corner and bench name before any run. ``make results`` and ``layout/png.py`` stop with one line on a missing or broken input. ``make plots PLOTS_FROM=build/tt`` draws a ``make tt`` run. ``build_gds.log`` left the repository and pip's root warning is off.
     - ``tests/test_first_use.py`` (27 cases); ``make tt`` from a fresh clone
     - ``make tt`` 313 s from a fresh clone of revision bcba867 and 276 s from one of 5e5ad8d, 12 benches passed

Review of the pin states and blockers
-------------------------------------

This review found N1 to N6 on revision 7bba44b. N5 and N6 belong to the work on pin states and blockers and are below. N1 to N3 belong to the work on real coils, and N4 waits for the gain-step core. N2 sits in the model benches, so it was built with the model check and is below too. Figures come from two runs of ``.ci/run`` on a clean clone with an empty HOME, on revisions 6546573 and 2e2c23d, which gave the same figures in every row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 16 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure
   * - N2
     - The planted C2 slip was not caught: the model bench refused its own two-tone fit on the slipped tank at ss_hot (IM3 rose 3.32 dB/dB between -42 and -36 dBm a tone), so model_s21 gave no value there.
     - a planted fault not caught
     - model_s21 now comes from the short ``model`` bench, which has no two-tone run. In ``model_large`` the two-tone pair starts at -42 and -36 dBm and steps down 6 dB until IM3 rises 3 dB/dB within 0.3, stops with an error where IM3 stands under 20 dB over the record's residue, and prints the pair used. Run B starts from fixed levels round -17 dBm. On the slipped tank at ss_hot IM3 stands 8.9 dB over the residue at the first pair, so ``model_large`` stops there, as it should.
     - fault tap_c2_size on row model_s21; ``tests/test_model.py`` (a synthetic fifth-order record steps down once, a weak cubic under the residue fails, steps that run out fail)
     - with the slip, model_s21 10.19 dB at ss_hot and under 14 dB at one more corner (``signoff sim`` on a patched copy of revision 4efac4e)
   * - N5
     - CI took 1963 s on a clean clone of revision 7bba44b, lna alone 1946 s, against the 30 minutes aimed at.
     - CI over its time
     - Levels of the p1db vce search on 2 ns records that the post script reads for vce alone, the search against every level of the grid at four corners agreeing within 0.002 dB and 0 mV; the blocker record ends 55 ns after the burst; the rows of the longest runs come first in ``lna.toml``. Then KLU in the compression and kick decks, the p1db search in 2 dB steps from -16 dBm, the model bench's compression levels side by side, and lna at full priority with the other configurations and pytest under nice. Every figure moved by 0.006 dB or less. A 1 ps step ceiling in the p1db deck moved IP1dB by up to 0.84 dB and was not taken.
     - the clean-clone runs; ``make p1db-settle SETTLE=--search``; Runs outside CI, cheaper transient runs for CI time
     - 2318 s (6546573) and 2238 s (2e2c23d), missed; 1615 s and 12092 s of CPU time (1ac0571), met; 1399 s and 10746 s (52eeb44, with the split model bench)
   * - N6
     - The README's results and block tables came from revision 84f2165, before the emitter R-C and the half trim steps.
     - a reader takes figures for a design that no longer exists
     - The results, block, model and gain-step tables of the README and the datasheet's tables and plots regenerated from the clean-clone run of revision 6546573.
     - ``make results``, ``make step-table``, ``make datasheet-table``, ``make plots``
     - S21 19.19 dB at tt, 15.80 dB at ss_hot; 14.83 dB at ss_hot with code 0

Review of the plan for real coils
---------------------------------

N1, N3 and N4 come from the review of the pin states and blockers, P1 to P5 from the review of the plan for real coils, which shaped the work. The coil form with capacitance, the mend near 169 GHz and the fine sweeps were built on revisions 1dc5333 to 9b0a4e9; the aimed kick, the bound on the absolute maximum input and the off state came in beside them and were merged. Figures come from ``signoff sim signoff/lna.toml BENCH --samples 0`` at every corner on the revision named, extracted core, unless the clean-clone run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 16 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure
   * - N1
     - Stability above 100 GHz held only for coils with no capacitance. With the kit inductor cell's capacitance at twice its figures, mu_dm from 100 to 300 GHz read 0.9893 at ff_cold with code 4 and 0.9847 with code 7, near 169 GHz, and 1.0010 at once its figures (revision 1dc5333). Stage 2 is the source: with the output network off, its collectors show a negative differential resistance from 150 to 170 GHz (least -0.8 ohm at 169 GHz), which needs both its emitter inductance and a reactive base, and above their self-resonance Lc and the series C pass it to the pins.
     - the amplifier may oscillate near 169 GHz with drawn coils at the fast cold corner
     - A third coil form carries the capacitance of the kit's inductor3 and inductor2 cells drawn at each coil's inductance (TopMetal2 and TopMetal1 area, perimeter and facing edges with the kit's Magic coefficients, ``scripts/coil_caps.py``), resized to the series-only form's impedance at 28 GHz. 200 ohm of rsil across each Le2 damps the source, and a series 50 ohm and 15 fF at each output pin loads the port from 150 GHz up. Cost at 28 GHz, from the clean-clone run of 52eeb44 to 9b0a4e9: S21 19.19 to 19.14 dB at tt and 15.80 to 15.75 dB at ss_hot, S11 -15.28 to -15.24 dB at tt, NF 2.80 dB at tt as before and 3.78 to 3.79 dB at ss_hot, IP1dB -16.51 to -16.73 dBm at tt, stage-1 neutralization margin at ff_cold 23.7 to 21.6 % (a listed stretch miss either way).
     - every K and mu row from 10 MHz to 300 GHz on the five forms; rows mu_dm_top_cap_margin and mu_cm_top_cap_margin (stretch); kick_aim_decay; ``tests/test_coil.py`` (Q of each form, the laws the models carry)
     - least mu_dm from 100 to 300 GHz 1.013 (ff_cold, code 7, revision 9b0a4e9), 1.014 at code 4 in the clean-clone run of 38aa8d1; the 1.02 stretch missed at the fast corners (listed)
   * - N3
     - abs_max_input read -3.998 dBm at ss_cold and ss_hot at every code, the top of the p1db grid with every vce still under 1.5 V.
     - a bound printed as a measurement
     - The grid tops at -2 dBm, where stage 1's vce flattens out at 1.478 to 1.485 V (1.471 V at +4 dBm in one probe at ss_cold), and a search that reaches the top with no vce at 1.5 V prints the top with the flag pin_vce_limit_bound. The results and datasheet tables print such a figure as "above".
     - rows abs_max_input_bound and abs_max_input_trim_ends_bound; ``tests/test_p1db.py``, ``tests/test_first_use.py``, ``tests/test_datasheet_table.py``
     - above -2.00 dBm at ss_cold and ss_hot at codes 0, 4 and 7 (revision 68671ba); about 10 s more CPU time over the five corners
   * - N4
     - lna_step misses the specification's gain at ss_hot with code 0 (13.24 dB).
     - a legal pin state below the limit
     - Waits for the gain-step core to be drawn, as the review placed it. Listed in ``signoff/pending`` (step_s21_trim_ends).
     - not yet
     - 13.24 dB (``signoff/pending``)
   * - P1
     - The log sweep's points above 100 GHz are 2.3 % apart, wider than the dip.
     - a negative port passes the row
     - ``benches/sparam_sweeps.inc`` sweeps again at 0.2 GHz over 5 GHz (the review suggested 0.1 GHz; 0.2 GHz halves the fine points and still puts three points or more inside the narrowest dip tested) either side (or out to the log neighbours) of every local least of mu in either mode and every local most of abs(Sdd11) and abs(Sdd22), and the rows read the merged sweep. The post script refuses a least of mu on the log sweep that no fine sweep covers. K has no windows of its own, since mu above 1 holds exactly where K is above 1 with abs(delta) under 1.
     - ``tests/cases/sparam_narrow_dip.cir`` runs the bench's sweeps on a pad whose output turns negative over a fraction of a GHz between two log points; ``tests/test_sparam.py``
     - the case reads mu_dm_vhi -0.138 with the fine sweeps and 1.656 on the log sweep alone, which the post script refuses
   * - P2
     - A kick into 50 ohm can't show a port near abs(S) of 1.
     - the aimed kick passes on the unmended circuit
     - The kick bench finds, from its own AC run at each corner and code, the frequency of the largest output reflection that a lossless source gives, ends both ports in the reactances across them that put it on the real axis, and kicks the outputs. Three points differ from the plan and are recorded in Runs outside CI: the input must be ended too (an output reactance with 50 ohm inputs never grew, abs(Sdd22) 0.997), trapezoids at 0.1 ps (0.25 ps damped the ring by 28 dB/ns), and the capacitive form at twice its figures (at once, the reflection stays at 0.999).
     - rows kick_aim_decay and kick_aim_decay_trim_ends; ``tests/cases/kick_aim_tank.cir``, ``tests/test_kick.py``; Design failures, ring near 169 GHz
     - +5.95, +6.57 and +5.89 dB at ff_cold with codes 0, 4 and 7 on revision 1dc5333 (the circuit of 7bba44b); -112.5 dB at ff_cold after the mend (revision 9b0a4e9)
   * - P3
     - One capacitance value does not cover the coils an integrator draws.
     - a mend aimed at one band fails on the drawn coil
     - The sparam bench runs the capacitive form at 0.5, 1 and 2 times the cell's figures, and the datasheet states that range with each coil's self-resonance (Lc 78 to 156 GHz, Lt 103 to 205 GHz).
     - every K and mu row; datasheet, Stability above 100 GHz
     - least mu_dm 1.013 on the range (ff_cold, code 7)
   * - P4
     - A two-tone drive taken from the compression point rises on the slipped tank.
     - tap_c2_size stays uncaught
     - Built with the model check (N2 above): the pair starts at -42 dBm a tone and steps down.
     - fault tap_c2_size
     - see N2
   * - P5
     - The added runs put CI near 42 minutes.
     - "Done when" can't be met
     - The aimed kick runs on the capacitive form alone, which replaced the series-only form in the mode kicks; the en-low input search is a bisection of three levels on 1.5 ns records; the p1db grid's new top replaces a level rather than adding one; the fine sweeps have windows round mu and abs(S) alone. The CPU table per bench is in Runs outside CI.
     - the clean-clone run
     - 1946 s on caf1384 (over), 1616 s and 12926 s of CPU time on 38aa8d1, SIGNOFF PASS for lna, lna_core and lna_step, all three faults caught

Review of the amplifier on real coils and the plan for margins
--------------------------------------------------------------

Q1 to Q3 come from the review of the amplifier on real coils (revision 5b5a53c), S1 to S5 from the review of the plan for margins, which shaped the work, and N4 closes here. Figures of lna come from the extracted core, those of lna_step from its schematic. The emitter capacitance tables and the damping attempts ran on revision 5c6996b, with the input match at 137 fF, before the last steps of the match (S11 over the channel, below); the variant's gain figures ran on revision 2e2918f (183 fF). Every run is ``signoff sim`` of the named bench at the corners and codes named, recorded in the note Runs outside CI, unless the clean-clone run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 16 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure
   * - Q1
     - With capacitance added at each Le2 hot end on the capacitance-free forms at ff_cold with code 7, least mu_dm from 100 to 300 GHz read 1.014 at 4 fF, 1.002 at 7 fF and 0.940 at 10 fF, near 166 to 170 GHz, and 0.978 at ff_hot (revision 5b5a53c).
     - the drawn macro can oscillate near 168 GHz at the fast corners
     - The sparam bench's parameter cemit puts a capacitance from each emitter coil's hot end to ground. 50 ohm of rsil across each Le2 in place of 200 ohm. Four attempts priced on the current circuit (S21 at tt with code 4 and at ss_hot with code 0, least mu_dm from 100 to 300 GHz at ff_cold with code 7 and 15 fF): 200 ohm 19.205 and 14.760 dB, -0.867; 100 ohm 19.173 and 14.739 dB, 0.989; 50 ohm 19.115 and 14.699 dB, 1.0175; 200 ohm with 30 ohm and 50 fF from each Le2 end to ground 19.106 and 14.686 dB, 1.0170, but mu_cm 1.018 and an operating point lost at ss_hot. NF moves by under 0.005 dB, IP1dB at tt by +0.1 dB. The stage-1 neutralization margin at ff_cold falls from 19.1 to 17.7 %.
     - bench ``sparam_cemit``, rows ``{k,mu}_{dm,cm}{_low,,_high,_top}_c15`` and their ``_trim_ends``, 15 fF on the series-only form and the capacitive form at twice its figures
     - least mu_dm from 100 to 300 GHz 1.0150 at 0 fF, 1.0157 at 5, 1.0166 at 10, 1.0175 at 15 (series-only, ff_cold, code 7, 272 to 274 GHz), least mu_cm 1.048 at 15 fF (159.5 GHz); every K and mu above 1 in every band at 0, 5, 10 and 15 fF, every corner, codes 0, 4 and 7
   * - Q2
     - The variant's 0 dB state turned negative in both modes on the capacitive form at twice its figures at ff_cold: mu_dm 0.965 at 156 GHz and mu_cm 0.959 at 153.5 GHz with code 7.
     - the variant oscillates near 155 GHz with the coils that it will be drawn with
     - Section coils of 100 pH a unit (25 pH for the fixed section) in place of 364 pH, whose winding capacitance is about a third, so the node with 15 fF resonates above 100 GHz and needs no resistor. step_sparam runs state 0 on every form and with 15 fF on two, states 1 to 4 on two forms. A 100 ohm rsil in each section's base held the 364 pH sections but cost 0.8 dB of S21 at ss_hot.
     - ``step_sparam`` rows on every form, rows ``step_*_wire`` and their ``_trim_ends`` with 15 fF
     - least over every state, corner and code 0, 4, 7 from 100 to 300 GHz: mu_dm 1.0228 at 0 fF and 1.0197 at 15 fF (ff_cold, code 7, 268 to 282 GHz), mu_cm 1.0794 at 0 fF and 1.0204 at 15 fF (ff_cold, code 7, 151 GHz); below 100 GHz at least 1.092 in both modes at every cemit (revision 5c6996b)
   * - Q3
     - On a checkout with no ``build/``, two first-use tests failed, since ``make corners`` built before it checked the names.
     - order-dependent tests, and a slow answer to a typing slip
     - ``scripts/bench_runs.tcl --names-only`` checks corners and benches before the GDS and model build in ``make tt`` and ``make corners`` (revision a77742a). The test runs a real ``make corners`` with a bad name.
     - ``tests/test_first_use.py``
     - 340 passed from a fresh copy with no ``build/`` on a77742a; 352 on bbb961b
   * - S1
     - The variant's 0 dB state read 13.24 dB at ss_hot with code 0 and 14.20 dB with code 4, with 0.2 dB to spend on damping.
     - a binding gain row with no way out
     - The lever is the sections' degeneration, which stability asked to lighten as well. Three recorded attempts at ss_hot with code 0 (design failure notes): 120 pH sections 13.84 dB, 100 pH sections with 400 um switches and 3.6 ohm 14.06 dB, then with the wider match and Le1 at 38 pH in the variant alone. The row S21 at codes 0 and 7 at every corner is a row of lna_step.
     - rows ``step_s21_full`` and ``step_s21_full_trim_ends``
     - 14.19 dB at ss_hot with code 0, step_range 6.009 dB at ss_hot with code 7 (2e2918f); step_vce_max_trim_ends 1.47 V at ff_hot with code 0 (5c6996b)
   * - S2
     - A one-unit section of 364 pH with 15 fF resonated near 50 to 70 GHz, below the band that the rows above 100 GHz read.
     - an instability from 47 to 100 GHz would pass
     - The 15 fF runs are read in every band from 10 MHz to 300 GHz. At 100 pH the node sits above 100 GHz with 15 fF.
     - rows ``step_*_wire`` in all four bands
     - least mu below 100 GHz 1.092 (dm) and 1.100 (cm) at 15 fF
   * - S3
     - The aimed search was differential only, so the variant's common-mode dip grew no ring.
     - the variant's kick passes on a circuit known to fail
     - ``benches/step_kick.sp`` runs an aimed differential run and an aimed common-mode run, in which each side is ended to ground in half the branch that ``kick_aim.inc`` finds for that mode and both sides are kicked alike. On revision 5b5a53c at ff_cold with code 7 they grew by 37.3 dB (dm, 156.4 GHz) and 34.9 dB (cm, 153.5 GHz). At the slow corners the largest common-mode reflection, and so the aim, sits on 300 GHz, the top of the search, away from the least mu_cm near 140 to 157 GHz.
     - rows ``step_kick_aim_dm_decay``, ``step_kick_aim_cm_decay`` and their ``_trim_ends``; ``tests/cases/kick_aim_tank_cm.cir``; design failure notes
     - worst over every corner and code 0, 4, 7: dm -25.8 dB (ss_hot, code 7), cm -53.0 dB (ss_cold, code 4) (5c6996b)
   * - S4
     - Every form in every state and a full kick bench on the variant would add about 2800 s of CPU time.
     - CI past 30 minutes
     - State 0 on every form, states 1 to 4 on two forms, the variant's kick as aimed runs only, its P1dB runs started first. CPU time at tt with code 4: step_sparam 18 s with cemit 0 and 12 s with 15 fF, step_kick 56 s, sparam_cemit 5 s.
     - the clean-clone run
     - the clean-clone run of 5ef3a08 took 2108 s and 16481 s of CPU time, over the 30 minutes on this session's machine, whose cores were 98 % busy (README, CI time; note Runs outside CI, CPU time per bench and CI time with two configurations sharing the cores)
   * - S5
     - The worst coil form changes with corner and mode, and the capacitive form already carries capacitance at the emitter nodes.
     - a row on one form passes while another misses
     - The 15 fF rows read the series-only form and the capacitive form at twice its figures. On the latter the node carries 19.2 fF at each Le2 hot end and 19.8 fF at each Le1 hot end in all, and 24.7 fF at each section coil of 100 pH (datasheet, Stability above 100 GHz).
     - rows ``*_c15`` and ``step_*_wire``
     - see Q1 and Q2
   * - N4
     - lna_step missed the specification's gain at ss_hot with code 0 (13.24 dB) and carried no S21 row at the trim ends.
     - a legal pin state below the limit
     - Closed by S1.
     - ``step_s21_full_trim_ends``
     - 14.19 dB at ss_hot with code 0 (2e2918f)

S11 over the whole channel was widened in four attempts, each run at every corner with codes 0, 4 and 7 and at five crossings (sparam bench, extracted core). The stage-1 input's real part follows the HBT corner, so the high-pass L can't be centred for both ends of it: a smaller Cs holds the wide band at the fast corners and loses the locked band where ss devices meet bcs passives.

.. list-table::
   :header-rows: 1

   * - Cs, Lsh, Le1
     - worst S11 from 26.5 to 29.5 GHz, lock corners
     - worst S11 from 27 to 29 GHz, crossings
     - S21 at ss_hot, code 0
   * - 200 fF, 264 pH, 42 pH (before)
     - -8.53 dB (ff_hot, code 0)
     - -9.14 dB (ff_hot_rc_wcs, code 0)
     - 14.73 dB
   * - 152 fF, 267 pH, 42 pH
     - -11.04 dB (ff_hot, code 0)
     - -8.26 dB (ss_hot with bcs passives, code 7)
     - 14.62 dB
   * - 137 fF, 261 pH, 40 pH
     - -10.95 dB (ff_hot, code 0)
     - -7.62 dB (ss_cold_rc_bcs, code 7)
     - 14.70 dB
   * - 167 fF, 261 pH, 40 pH
     - -9.43 dB (ff_hot, code 0)
     - -9.11 dB (ss_cold_rc_bcs, code 7); lna_step -8.66 dB (code 4)
     - 14.79 dB
   * - 183 fF, 261 pH, 40 pH (kept)
     - -8.78 dB (ff_hot, code 0)
     - -9.47 dB (ff_hot_rc_wcs, code 0); lna_step -9.06 dB (ss_cold_rc_bcs, code 7)
     - 14.81 dB

Every lna figure of this table comes from one sweep of the tt sparam deck of revision eb04f95 (50 ohm across Le2 in all four), rewritten for each corner, crossing and code as ``make crossings`` does, on the two-resistor and series-only forms. The crossings are the four of ``make crossings`` and ss_hot with bcs passives. The lna_step figures come from ``make crossings-step`` on revision bbb961b (167 fF) and its ss_cold_rc_bcs deck rerun with the other values of Cs. We kept 183 fF, since the variant lost the locked row at the crossing with 167 fF, which leaves the stretch rows s11_wide and s11_wide_trim_ends listed as missed at -8.78 dB, 0.25 dB better than before the work. The best figure of the wide band, -10.95 dB with 137 fF, cost the locked band 1.4 dB at the crossing.

Faults found after the margins
------------------------------

X1 was found by a crossing that ``make crossings`` did not yet run, with figures from ``make crossings`` on the revisions named, extracted core, worst coil form. X2 was found at a trim end where the variant had no S11 row, with figures of lna_step from ``signoff sim`` of step_sparam on the revisions named, schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - ss devices, bcs passives, 85 C: S21 13.13 dB at code 0 (lna), 13.57 dB (lna_step)
     - binding gain row
     - stage 2 at 5 mA, Rfeed2 42 ohm, Lc 420 pH, Rt 400 ohm
     - crossing ss_hot_rc_bcs, codes 0, 4, 7
   * - X2
     - lna_step at ff_hot with code 0: S11 -8.68 dB at 27 GHz (3ceea48), where stage 1 runs 12.5 % low and the input's real part falls with wT
     - binding S11 row
     - the variant's Le1 46 pH and Cs 170 fF, -9.69 dB (5d85049)
     - rows step_s11_trim_ends, and s11_trim_ends of lna now binding
