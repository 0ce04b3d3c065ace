Design review
=============

The plan was reviewed three times before design work, each time by reviewers who had no part in it
and were given only the specification and the plan. The first review found R1 to R9. A second
reading of the plan found S1 to S4, and the plan was changed to fix them. The changed plan was then
reviewed once more, which found N1 to N5. A review of the first cut, which read every file and ran
the benches, found F1 to F6. For milestone 0.2 the plan changed again, to lower the
detector's noise against its signal: the pair moved toward weak inversion, G fell, the op-amp's input
pair grew, and a noise row, a StrongARM comparator, a loop-gain bench on the bias loop and a centred
search residual were added. One fresh reviewer, given the specification and that changed plan, found
P1 to P5 with block decks of its own. Each finding below was worked as a concrete case, and the plan
carries its fix unless the table says otherwise. The comparator as built (a StrongARM behind a
dynamic preamplifier) was then read against the specification by one more fresh reviewer, who ran
its bench and decks of its own and found C1. For milestone 0.3 one more fresh reviewer read the
channel model and its bench against the specification, re-ran its decks with longer levels and at
6 GHz, and found M1 to M7. A review of milestones 0.2 and 0.3, which read every file and ran
the clean-clone CI, found G1 to G9. For milestone 0.4 the front end changed (the CS stage biased by
a replica of itself, a narrower reference device in the pair), and one fresh reviewer, given the
specification and the changed plan, found V1 to V4 with hand calculations and decks of its own. A review of
milestone 0.4, which read every change since 0.3 and ran the clean-clone CI and the model's
per-level errors, found K1 to K5. For milestone 0.6 the replica went to four times the pair and
fbnet's two sides to a 4 : 1 impedance ratio, and one fresh reviewer, given the specification, the
plan and that change, found R06-1 to R06-4 with decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - At fast the tap falls to 0.43 and the tails' Vov grows to 0.33 V, so the rise at -20 dBm is 9
       to 10 mV against the 12 mV row.
     - serious
     - tap x CS gain >= 1.47 at the worst corner, pair Vov held at 0.18 to 0.22 V, G counted as
       Rf/(Rin + 1/(2gm)).
     - ``rise`` row at four corners; the bench prints the pair's Vov (``rise.vov_v``).
   * - R2
     - Tails of 6 um2 add 34 to 45 mV of offset sigma at VOUT, so the +-80 mV trim saturates in about
       one seed of ten.
     - serious
     - Tails of at least 100 um2 each, every term in the sigma budget.
     - ``trim`` bench, ten seeds at four corners, printing the untrimmed offset and the final code.
   * - R3
     - A 25 MHz slow-corner GBW with a noise gain of 13 gives 325 ns to 2%, before Rg x Cc and
       Cs/(2gm).
     - serious
     - GBW >= 65 MHz at the slow corners, Rg x Cc <= 10 ns, Cs/(2gm) <= 5 ns, eight settle cycles a
       bit.
     - ``settle`` row at both slow corners; ``trim`` bench.
   * - R4
     - A bias stuck at zero, or settled with its start-up injector on, read as started.
     - serious
     - Judge the bias against an independent operating point (+-20%) and read the start-up branch's
       current (< 1%); print the whole span when either fails.
     - ``startup`` row at four corners and the planted fault ``startup_slip``.
   * - R5
     - Pair and tail flicker give a 10 us average a sigma of 0.55 mV from 1 Hz, 18% of the -26 dBm
       signal at the worst corner.
     - serious
     - Large tails, more delta at -26 dBm, pair sized for flicker, ``.noise`` before sizing is frozen.
     - ``make noise`` (recorded in the design notes); the model's rows, not built yet.
   * - R6
     - StrongARM kickback of about 20 fC lands on 2 pF at VOUT and on the decoupled VCM, leaving a
       one-signed error of several mV after trim.
     - serious
     - Equal series R and shunt C at both comparator inputs.
     - ``trim`` bench with the real comparator, op-amp and VCM.
   * - R7
     - A nine-level 4 GHz sweep and model checks at every corner cost several CPU hours.
     - serious
     - RF-on segments of 300 ns at most (``settle`` excepted, S2), separate short runs, no run over
       10 minutes, faults on short benches, wall time printed.
     - Wall and CPU time printed by ``.ci/run``. The model's check keeps its three levels to
       250 ns each, and its planted fault sits on the short ``noise`` bench.
   * - R8
     - With R3 = R1 = 100 ohm the sizing drives C to 0.5 pF and L to 9 to 10 nH, and S11 reaches
       -9.9 dB at 6 GHz; Li's printed 0.894 nH does not satisfy his equation 3.4.
     - serious
     - R3 >= 200 ohm, rejection of a network above -15 dB at +-10% passives, known answers from the
       equations.
     - ``tests/test_tcoil.py`` (known answers and the ``.ac`` comparison); ``s11`` row at four
       corners.
   * - R9
     - The CS stage at 1.2 mA takes 1.44 mW, and the tap at 1 GHz is only 0.17 to 0.35.
     - minor
     - Power budget recounted; the tap is made flat over the band by S1.
     - ``power`` row; ``tap_min`` and ``tap_max`` rows.
   * - S1
     - With R3 = 200 ohm and 100 fF of gate capacitance the tap is 0.50 at 4 GHz and 0.20 at 1 GHz,
       so the rise at -26 dBm and 1 GHz is about 0.6 mV, and every power row, run at 4 GHz, passes.
     - serious
     - R3 of a few kilohm, so the tap is the capacitive divider 2C/(2C + C_A), held at 0.42 to 0.58
       from 1 to 6 GHz; the model reports cal_error as the worst of 1, 4 and 6 GHz.
     - ``tap_min`` and ``tap_max`` rows at four corners; ``lundet/tcoil.py`` checks the tap over the
       band.
   * - S2
     - The settle record ended at 300 ns, so a 200 ns time constant (782 ns to 2%) read 286 ns.
     - serious
     - The ``settle`` bench runs 700 ns after the step, 9 time constants at the 77 ns that the row
       allows, and takes the final value from its last 100 ns. A 200 ns time constant reads about
       600 ns there. The record is shorter than the 1 us first proposed because of N3.
     - ``settle`` row at both slow corners.
   * - S3
     - cal_error counted one 10 us reading with flicker from 1 kHz; the difference from the -24 dBm
       reading is sqrt(2) noisier, 11.4% of the -26 dBm rise, and flicker below 1 kHz was dropped.
     - serious
     - cal_error integrates flicker from 1 Hz and passes both calibration readings' noise through the
       calibration formula.
     - The model's ``cal_error`` row (1 Hz judged, 1 kHz printed beside it); ``make noise`` prints both
       figures.
   * - S4
     - At slow (1.08 V, -10 C) with tap 0.58, gain 4.4 and Vov 0.18 V, -10 dBm asks VOUT for 1.01 V
       against 0.93 V, and the clipped reading is 0.7 dB low.
     - serious
     - VCM = VDD/3, tap x CS gain at most 2.5, and VOUT at -10 dBm checked under VDD - 0.15 V at every
       corner on transistors.
     - ``headroom`` row at four corners (``power`` bench, 1 and 4 GHz).
   * - N1
     - At ngspice's default accuracy with free steps the rise at -20 dBm read 18% high and at -26 dBm
       24% high, so a 10.2 mV design would pass the 12 mV row.
     - serious
     - RF benches run with a 6 ps step, which caps ngspice's step; with it the rise reads as a
       reltol 1e-5 run does (17.52 mV against 17.52 mV at tt, 150 ns runs of ``rise``).
     - The comparison is recorded in the design notes; every RF bench carries the cap.
   * - N2
     - The pair's flicker alone gives a 10 us average a sigma of 0.24 mV at tt from 1 Hz, 0.35 mV
       through the two-point formula, so cal_error is +0.57/-0.65 dB at tt and worse at slow_hot.
     - serious
     - Not fixed in the first cut, whose pair stays at 6 um2. A larger pair needs a stronger CS
       stage, and the noise budget is redone with the model.
     - ``make noise`` on the whole channel: sigma 0.44 mV at tt and 0.47 mV at slow_hot from 1 Hz,
       3 sigma 25 to 30% of the -26 dBm rise (design notes); ``cal_error`` stays pending.
   * - N3
     - At 1.2 to 2.3 ms of CPU a point, a 1.15 us settle record and a channel run that holds a fixed
       4 ps step through the 9 us search each exceed the 10-minute cap.
     - serious
     - The ``channel`` bench runs one transient with free steps, so the search takes long steps
       (a second transient after ``reset`` hung the co-simulation); the RF benches cap the step at
       6 ps rather than 4 ps; ``settle`` records 700 ns after the step; the trim DAC uses one device
       a current source.
     - Wall time printed by ``.ci/run``; each bench's time is in its sign-off log.
   * - N4
     - A 25-point scan found no CS sizing that reaches a gain of 4.0 at 4 GHz at 1.6 mA, and at fast
       the tap and the gain are lowest together (tap x gain 1.41 at 4 GHz).
     - minor
     - The CS stage may take up to 2.2 mA, and tap x gain is budgeted at each frequency.
     - ``rise`` row at four corners.
   * - N5
     - With G = 12.24 at Vov 0.18 V and +8 mV of residual offset, -10 dBm asks for 0.943 V against
       0.93 V at slow, and tap x gain is 13 to 16% higher at 1 GHz than at 4 GHz.
     - minor
     - tap x gain at most 2.5 at the highest-gain frequency; the ``power`` bench applies -10 dBm at
       1 GHz as well as 4 GHz.
     - ``headroom`` row at four corners.
   * - F1
     - The op-amp (43.6% of the variance of a 10 us average at VOUT at tt, its PMOS input pair 37.2%),
       the four pair devices (35.5%) and the tails (19.0%) set the noise; MD1 alone gave 3 sigma of
       7.4% of the -26 dBm rise.
     - serious
     - Pair near weak inversion, op-amp input pair of eight times the area, long tail units, the
       feedback network at half the impedance (three recorded attempts in the design notes).
     - ``noise_3sigma`` row at four corners; ``make noise`` writes the shares.
   * - F2
     - The sensitivity at 6 GHz is about 21% below that at 4 GHz, so the noise share there is higher.
     - serious
     - The ``noise`` bench prints the 6 GHz share as well.
     - ``noise_3sigma_6ghz`` (printed); the model's ``cal_error``, not built yet.
   * - F3
     - The rise (3.5%) and the tap (0.0005) were met with almost no margin before layout, and the
       crossings had not been run.
     - serious
     - Rise raised by the pair and the CS stage, the core drawn and the T-coil centred on its
       extracted load, the crossings run.
     - ``rise``, ``tap_min`` and ``tap_max`` rows on the extracted core; ``make crossings``
       (``doc/crossings.md``).
   * - F4
     - All 40 offsets after the search lay between -4.54 and +0.33 mV, because the last decision
       truncates.
     - minor
     - A half-unit DAC source that CAL_DONE dumps after the search.
     - ``offset`` row, ten seeds at four corners.
   * - F5
     - The double-tail latch departed from the specification's StrongARM and had no review; its
       offset was known at two corners.
     - serious
     - A StrongARM behind a dynamic preamplifier, its own block bench, and one fresh review (C1).
     - ``comparator_offset`` (30 seeds at tt), ``comparator_offset_corners`` (ten seeds at the
       others) and ``comparator_decision`` rows.
   * - F6
     - The loop in the bias that holds VB's level node at 7/30 of VDD had no stability shown.
     - serious
     - The level amplifier is a block of its own, and a loop-gain bench breaks the loop at its output
       with both sides' real loads.
     - ``bias_phase_margin`` row at four corners and at the crossings.
   * - P1
     - The fast corner has the least rise, and the changed plan gave noise figures at tt and slow_hot
       only. With its sizes the reviewer's decks put 3 sigma at about 11 to 12% of the -26 dBm rise at
       fast, against 6.6 to 6.9% at tt.
     - serious
     - The noise budget is sized at fast. The ``noise`` bench runs at all four corners and prints each
       block's and the ten largest devices' shares, and the sizes were judged on the fast figure.
     - ``noise_3sigma`` row at four corners; ``make noise``.
   * - P2
     - An op-amp input pair of four to six times the area puts 1.6 to 2.3 pF on INN and INP, and with
       Rin || Rf the feedback factor loses 35 to 57 degrees at the loop's crossover. Retuning the Miller
       capacitor cannot hold both the phase margin and the GBW.
     - serious
     - Phase-advance capacitors (0.22 pF) across both Rf, which bring the feedback factor's phase back. The
       difference gain then rolls off near 5 MHz, so the settling row is rerun at both slow corners.
     - ``phase_margin`` row at four corners; ``settling`` row at both slow corners.
   * - P3
     - MD1 at 12/0.75 um and MD2 at 24/1.5 um have the same W/L but not the same threshold, so the tail
       splits 12.7/26.3 uA at tt, and the pair compresses 8% at -10 dBm at tt and 11 to 13.5% at ss and
       -10 C, which leaves -0.24 to -0.28 dB of error at -26 dBm after two-point calibration at slow.
     - serious
     - All four pair devices at one length (0.75 um), so the split follows the finger counts alone
       (even at milestone 0.2, three to one from 0.4). The compression at -10 dBm against ten times
       the -20 dBm rise is printed by the model (``compression``, a stretch row that gates nothing),
       and the ``cal_error`` row judges its effect.
     - ``compression`` figure at four corners (the ``power`` bench at milestone 0.2, the model since
       milestone 0.3), and the ``cal_error`` row.
   * - P4
     - The changed plan counted on MD1's gate capacitance falling from 41.5 to 32 fF. Measured at
       4 GHz the new MD1 loads the CS stage with 46 fF, as the first cut's did.
     - minor
     - No gain in CS swing or tap is counted on. The rise is taken from the channel's simulation.
     - ``rise`` row at four corners.
   * - P5
     - At ss, -10 C and 1.08 V a longer PMOS input pair needs more source-gate voltage, which would
       leave about 60 mV across the op-amp's tail and cut its current and GBW at slow.
     - depends on the tail
     - The ``pm`` bench now holds SD and SR at the level that the bias loop sets at each corner (7/30
       of VDD) rather than at 0.3 V, and prints the GBW. At slow the tail keeps 0.28 V and the GBW
       reads 102 MHz.
     - ``phase_margin`` row and ``pm.gbw_mhz`` at four corners; ``settling`` row.
   * - C1
     - The SR latch's two set inverters each had a middle node that floated during reset at a level
       set by the last decision, so the threshold moved 0.11 to 0.26 mV toward repeating the previous
       answer (0.26 mV at fast), and at fast +0.1 mV after a -50 mV decision was read low. The block
       bench bisects from DC on every step, so it could not see this.
     - minor
     - The clkb-gated PMOS of each set inverter now sits at VDD and the output-gated one at the set
       node, so the middle node is recharged at every strobe. The reviewer's copy with this change
       gave a spread of 0 to 45 uV at four corners. The bench was not changed, because the error is
       about 5% of a trim step.
     - ``comparator_offset`` rows and ``comparator_decision`` at four corners; ``trim`` bench.

   * - M1
     - The model's detector levels of 30 ns had not settled. At slow the pair's shift read 1.2, 1.4
       and 2.2% above that of 400 ns levels at -26, -18 and -10 dBm, because VB moves with the RF
       and the level loop pulls it back over about 100 ns. The model then understated compression,
       and the slow corner's calibrated error read 0.616 instead of about 0.650 dB.
     - serious
     - Levels of 60 ns (0.9 to 1.3% high at slow against 400 ns, where 100 ns gave 0.3 to 0.6%),
       because the bench is rerun at every corner by a planted fault and CI's CPU budget bounds it.
       The bench reads the 6 ns before each level's last window too and fails when the shift moved
       more than 1% between them (0.18% at slow). The residual bias is in the design notes.
     - ``model`` bench, ``detector_drift_pct`` at four corners.
   * - M2
     - The check on transistors read each level after 200 ns, which left it 1.4 to 3.3% short of
       its value at 500 ns at slow and slow_hot. With M1 the two errors partly cancelled in
       ``model_match``, so the row did not really test the model's decomposition.
     - serious
     - Levels of 250 ns, and the same guard on the last two 10 ns windows (0.15% at slow). At slow
       the check then agrees with the model within 2.4% (0.105 dB), at tt within 0.5%.
     - ``model_match`` row and ``check_drift_pct`` at four corners.
   * - M3
     - At 6 GHz and tt the whole channel read 2% below the model at three levels (ratios 0.972,
       0.982, 0.973 against 0.995, 1.002, 0.980 at 4 GHz), which ``model_match`` at 4 GHz cannot see.
       The cause was not shown.
     - minor
     - Not fixed. A gain error cancels in calibration, and the signal-to-noise is about 2%
       optimistic, about 0.01 dB of calibrated error. T is still taken at D.
     - None in CI; the reviewer's 6 GHz run.
   * - M4
     - The three-term fit left a shaped residual of +-0.8%, largest at the lowest level, and the
       model evaluated 6 GHz at -26 dBm at 0.83 of the lowest fitted amplitude with no guard.
     - minor
     - Four terms, and levels from 1 dB below the smallest amplitude that 1, 4 and 6 GHz need at
       -26 dBm. The law refuses amplitudes below the runs, except for the stretch span to -32 dBm,
       which it carries by the square-law term. The misfit is now 0.21%.
     - ``fit_misfit_pct`` at four corners; tests of the range guard.
   * - M5
     - No test covered the sign of SR's term. With it flipped ``model_match`` read 0.450 dB at tt,
       inside the row, and with settled levels the slip moves the model by only 0.03 to 0.19 dB.
     - minor
     - The combination is a function of its own, tested with unequal SD and SR shifts in both
       orders.
     - ``tests/test_model.py``.
   * - M6
     - Nothing checks the absolute power scale. A factor in the decks' EMF would cancel in
       ``model_match``, because both decks share the expression.
     - minor
     - A test evaluates both decks' EMF at 0 dBm against 0.6325 V.
     - ``tests/test_model.py``.
   * - M7
     - One unbounded level (-32 dBm at slow and 1 GHz) blanked the whole error curve of the record,
       although -31 dBm read 6.26 dB and -10 dBm 0.309 dB.
     - minor
     - The error is unbounded level by level.
     - ``tests/test_model.py``.
   * - G1
     - XM1's 2.6 mA and XMB's source left the drawn core's source track through one Metal4 strap
       with a single Via3 cut at each end, about 26 ohm that extraction cannot see. With 27 ohm
       inserted T at 4 GHz fell from 1.99 to 1.44 at tt, and the rise at fast stood for about
       9.7 mV against the 12 mV row.
     - serious
     - Every RF loop of the core redrawn with via arrays on each level and wide metal, a local VDD
       to VSS capacitor inside the core, and each loop's resistance counted in the design notes.
     - The core run with each counted resistance inserted (design notes).
   * - G2
     - At slow D idled at 0.273 V against XM1's Vdsat of 0.207 V, so at -10 dBm and 1 GHz the stage
       ran into triode and made 15.7 of the 16.0 % compression, which no larger pair could mend.
     - serious
     - The CS stage is biased by a replica of itself (two fingers of XM1 under twelve units of RL,
       diode connected), so D sits at XM1's Vgs at every corner.
     - Row ``cs_headroom`` (XM1's drain at its lowest under -10 dBm at 1 GHz, less its Vdsat, at
       least 100 mV) at four corners.
   * - G3
     - The calibrated error averaged each calibration reading over 1 ms, which the specification
       does not allow. With three independent 10 us readings the 0.3 design read 0.53 to 0.81 dB.
     - serious
     - The row judges three 10 us readings with independent noise, flicker from 1 Hz. The figure
       for three readings inside one 1 ms frame is printed beside it.
     - ``tests/test_model.py`` (known spectra for both schedules, a factor of 2, swapped weights),
       and the ``cal_error`` row.
   * - G4
     - ``make demo`` stopped on a fresh clone, because it did not draw the core first.
     - serious
     - Every target that simulates the channel depends on the layout, and ``.ci/run`` runs
       ``make demo`` on its clean checkout.
     - ``.ci/run``.
   * - G5
     - The datasheet and the crossings table decided met or not met with their own copy of
       signoff's rules and parsed signoff's printed lines, and printed a figure that signoff had
       refused.
     - serious
     - The datasheet copies signoff's statuses and figures from ``report.json`` and
       ``values.csv``, names the run by the commit recorded beside it, and prints what signoff did
       not measure as not measured. The crossings table lists each run's ``values.csv`` and
       ``table.md``. The judging code and its tests are gone.
     - ``tests/test_datasheet.py``, ``tests/test_crossings.py``.
   * - G6
     - No planted circuit fault moved a figure of the model.
     - serious
     - Fixed once the calibrated error was met: the fault ``pair_gates_swapped`` swaps MD1's and
       MD2's gates in the drawn pair array and names ``spec:cal_error`` (0.781 dB at tt). The model
       bench stays one command bench, so its rerun costs the whole bench at four corners.
     - The fault ``tests/faults/pair_gates_swapped.patch`` in ``signoff/lundet.toml``.
   * - G7
     - A tap-window test could not fail, the worst-of asserts never ran, and the test on the
       channel's own load had been replaced by one that passes.
     - serious
     - The test starts from a network that passes ``check()``, the worst-of picks are tested in
       both orders, and the channel-load case is back as a listed miss.
     - ``tests/test_tcoil.py``.
   * - G8
     - ``lundet/noise.py`` skipped its cross-check without the total, ``flow/run.sh`` set a machine
       path as TMPDIR, the table named a row for compression that is printed only, ``make
       crossings`` left out three benches, and ``make datasheet`` stamped HEAD whatever run it read.
     - minor
     - Each mended: a clear failure, a TMPDIR from mktemp, P3's entry corrected, every bench with
       corners in ``make crossings`` with its commit named, and the run's own commit in the
       datasheet.
     - ``tests/test_noise.py``, ``tests/test_flow.py``, ``tests/test_crossings.py``,
       ``tests/test_datasheet.py``.
   * - V1
     - The changed plan budgeted the calibrated error on the schematic with the old T-coil: 0.49 dB
       at slow_hot and 0.45 dB at fast, already above its 0.4 dB target, while extraction had taken
       T at 6 GHz down by 17 % on the 0.3 core, so the noise term grows by about 1.45.
     - serious
     - Every figure of record is taken on the extracted core. The noise was
       lowered further (the level amplifier), G1 redrawn and the T-coil centred again on the
       extracted load. The row still misses at slow_hot (0.07 dB over), which the design notes
       record with three attempts.
     - ``cal_error`` row at four corners on the extracted core; the design notes' attempts.
   * - V2
     - The plan's budget of 1 ohm for XM1's source return moves the stage's gain by 2 to 3 %, which
       fails its own 2 % check. XMB had no matching source resistance.
     - minor
     - A budget of 0.5 ohm for the source return. The drawn path counts 0.27 ohm.
     - The core run with the counted resistances inserted (design notes).
   * - V3
     - With one finger in XMB, a +3 sigma threshold draw lowers D by 64 mV at fast, where D's
       headroom is least (0.143 V before the draw).
     - minor
     - XMB is two fingers under twelve RL units, which halves the variance. The headroom of XM1 is a
       row of our own at four corners.
     - ``cs_headroom`` row at four corners.
   * - V4
     - Drawn as one strip 24 times RL's length, the replica load sets a ratio near 21, because each
       rppd head adds about 34 ohm, and D falls by about 50 mV.
     - minor
     - The replica load is twelve units identical to RL, in series, drawn in one row with RL.
     - LVS of the drawn core; ``cs_headroom`` row.
   * - G9
     - VREF is a pin and part of Rf, and no bench loads it as an ADC would.
     - minor now
     - Not fixed here: milestone 0.5 buffers the pin or states the largest ADC load.
     - None yet.
   * - K1
     - ``bias_pm`` and ``startup`` tied MD1's gate to VB and left VCM unloaded. With Rg, Cc and RL
       the level loop read 55.6 deg at slow, and 50.8 deg at ss, wcs, 1.32 V, -10 C.
     - serious
     - Both benches load VB with ``det_core`` itself (D held by one RL unit) and VCM with ``fbnet``
       (the op-amp's nodes held at the channel's operating point). XCforce went from 18 to 25 um
       square: 64.9 to 72.3 deg at the four corners, 59.9 deg at least over the crossings.
     - ``bias_phase_margin`` and ``startup`` rows at four corners; the five crossings run once
       (design notes).
   * - K2
     - The reference arm was 25 kohm, not 30, and SR's source resistance is a fraction of SD's, so
       gain_sd + gain_sr was -4.1 to -5.4 % of gain_sd and VB's and ITAIL's noise reached VOUT.
     - serious
     - fbnet's SR side is built at the ratio of SR's source resistance to SD's (now 1 : 4), so the
       two gains match at every corner. The DAC's reference doubled to keep the step. The comments
       on the resistors and XCfb are rewritten.
     - ``gain_balance`` row (model bench, under 1 %) at four corners; ``trim`` and ``noise`` rows.
   * - K3
     - ``cs_headroom`` took XM1's Vdsat at rest, while D is lowest when A is highest.
     - minor
     - The power bench's probe finger follows A and D through the 1 GHz run and the row takes the
       least of v(D) - Vdsat. The row holds at the four corners (135.9 mV at fast) and misses at
       both ff, wcs, 85 C crossings (78.5 and 79.1 mV), which stand in ``signoff/pending``.
     - ``cs_headroom`` row at four corners; crossings (``make crossings``).
   * - K4
     - The calibrated error has two limits: compression at 1 GHz at slow, noise at 6 GHz at
       slow_hot and fast. Raising T moves the miss from one end to the other.
     - serious
     - A budget table first, then less noise for the same gate area on D: fbnet balanced, the
       replica at four times the pair, the op-amp's pair at 576/2 um. The row reads 0.339 to 0.443 dB
       at the four corners. At ss, wcs, 1.32 V, -10 C compression alone gives 0.516 dB, which no
       noise change reaches, and that crossing stands in ``signoff/pending``.
     - ``cal_error`` row at four corners; the design notes' budget table and three attempts.
   * - K5
     - The tap rows are met by 0.001 at fast and slow_hot.
     - moderate
     - Not fixed. The front end's gain and input capacitance did not change, so the tap reads 0.4214
       to 0.5790 as before. The bridge MIMs and XM1's Miller load move the tap in opposite
       directions over the corners. The item stands in ``signoff/pending`` (``tap-margin``).
     - ``tap_min`` and ``tap_max`` rows at four corners.
   * - R06-1
     - With the reference side at 55 kohm, G rises about 10 % against the old formula (6.2 at slow
       on the reviewer's deck), and the case that set G, -10 dBm at 1 GHz at slow, was not rerun.
     - moderate
     - G is kept for the rise's margin. The ``headroom`` row of the power bench, which takes the
       larger of the 1 and 4 GHz outputs at -10 dBm, judges that case at every corner.
     - ``headroom`` row at four corners.
   * - R06-2
     - The phase margin depends on the op-amp's output device, which the changed plan did not
       name. With a load-matched 64/8 um output device the reviewer's loop read 47 deg at tt.
     - minor
     - The op-amp's output device is 20/2 um. The ``pm`` bench, with the real op-amp and fbnet,
       reads 65.4 to 87.1 deg at the four corners.
     - ``phase_margin`` row at four corners.
   * - R06-3
     - VCM's 20 kohm is 36 % of the reference side, and the divider is built of 7.5 kohm units where
       fbnet uses 10 kohm units, so a drift of one against the other unbalances the gains.
       The arm's current also pulls VCM 34 to 41 mV below VDD/3.
     - minor
     - The model bench measures the balance with the real divider at every corner (0.40 to 0.46 %).
       VCM's droop is part of the offset that the DAC's fixed sink cancels. Drawing the divider
       beside fbnet is left to the layout of fbnet.
     - ``gain_balance`` row; ``offset_untrimmed`` printed at four corners.
   * - R06-4
     - The DAC's 0.75/50 um units lie outside the model's length range of 0.13 to 10 um, so their
       mismatch and flicker are extrapolated.
     - minor
     - The units are now 0.3/10 um at the same density (U1), inside the range. The reviewer's note
       on the sink's compliance held: with 2 uA the cascode of IDAC's sink left saturation at both
       slow corners, and the DAC's fingers were made twice as wide.
     - An operating point of the channel at four corners (design notes); ``trim`` rows.
   * - U1
     - After a 10 us supply ramp the DAC's reference took 18 to 25 us to settle, so a search
       released 5 us later missed 8 mV.
     - serious
     - DAC units of 0.3/10 um, a 25th of IREF's gate area.
     - ``startup_dac`` and ``powerup_offset`` rows.
   * - U2
     - The pins tables gave VREF as VDD/3, but fbnet's reference arm loads VCM's 20 kohm, so VREF
       reads 0.361 V at tt.
     - minor
     - Both pins tables and the datasheet's Design paragraph give the loaded level.
     - ``vref_v`` of the model bench at four corners.

