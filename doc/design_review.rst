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
     - Rc sets the stage-2 collector load, so the swing at compression is near 0.3 V; Rfeed2 raised to 55 ohm after the code-0 run below.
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
