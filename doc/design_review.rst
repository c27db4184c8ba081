Design review
=============

The plan was reviewed once before design work, and a second time on paper later. This table
keeps every finding with the case that fails, the fix we made or the reason there is none, and
the test or run that covers it. Figures are from schematic runs; the run that made each one is
named beside it. "Open" means the case is still listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 28 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - DR1
     - serious
     - Power-up from all nodes at zero. The pre-regulator's only bias is ibn from the core, which
       runs on vreg, so the zero state is stable.
     - braze_startup kicks the pre-regulator's bias node and the core's vg, and releases the
       kicks only when the run detector sees y at the level of a conducting Q2.
     - top and startup decks start from all nodes at zero (no ``.ic``, no ``uic``); the AC
       benches take their operating point from a power-up transient. top and startup at every
       corner in CI.
   * - DR2
     - serious
     - en tied high from power-up leaves the logic in a random state, possibly done with any code.
     - Reset is !en or !por, with two-flop synchronisers on the reset release, ok and cmp
       (``rtl/braze_cal.sv``). Every logic-driven bench starts Verilator from a random state with
       a fixed seed.
     - Random start: top, startup, idd and tc in CI. braze_porv now joins a delayed vddd-good to
       the reset, and the runs with vddd late, with a vddd dropout and with en toggled are
       DR18's and DR31's. The Icarus reset test runs in the logic bench (logic_reset row) and
       read 0 unknown outputs in the CI run of a7cfada. Fixed.
   * - DR3
     - serious
     - A first-stage output left clamped from the previous trial decides the last bits on stale
       data.
     - Reset of the first-stage output before every trial, four clocks a bit (five for the last
       three, one more than planned because of the cmp synchroniser), final half-LSB step.
     - The down shifter no longer decides on out. braze_cmp decides on the first stage (DR13 and
       DR25 below), and offset_trimmed at slow and fast with 10 samples in CI.
   * - DR4
     - serious
     - At slow, 3.0 V, a measure of v(vdda) = 3.0 V never fires.
     - The startup bench takes the crossing from the programmed ramp, t0 + tramp x 3.0 / vdd.
     - startup row at slow, both ramps, in CI.
   * - DR5
     - serious
     - The first resistor values give VREF = 0.572 V and about +500 ppm/C.
     - Resistors restated with the kit's npn constants, then set by a DC sweep of the core.
     - ``make core-tc`` (core alone, ideal amplifier, tt): VREF 0.5991 V at 27 C and
       12.6 ppm/C with each resistor string drawn as one instance (0.599 V and 11.9 ppm/C
       before).
       vref_typ and tc_box rows in CI.
   * - DR6
     - moderate
     - The hold switch's on-resistance at slow 0 C lowers the second pole and the phase margin.
     - Switch sized for R_on at most 1/(3 gm2).
     - pm_amp at every corner in CI, with the hold switch and the part switch MKN in the loop:
       58.5 deg at tt, 54.3 at slow and 56.3 at fast (``signoff sim ... loop_amp``, each corner),
       with Rz at 2 x 35 um, so slow misses the 55 deg aim. The planted fault cc_half lowers it to
       20.0 deg at tt and is caught. Rz at 2 x 45 um gives 56.0, 56.6 and 57.3 deg (cc_half 20.1
       deg) but was not kept (see the design notes). These were AC readings after the transient
       operating point, and the transient reading of the margin is DR14's.
   * - DR7
     - moderate
     - An AC bench whose operating point sits in the zero-current state reads a high PSRR.
     - psrr writes its rejection at whatever state the power-up reached and prints VREF before
       its supply step, which the project's own row psrr_vref_op holds between 0.55 and 0.65 V at
       every corner. loop_amp and loop_prereg print their margins only for an operating-point
       vref in the same window. loop_prereg also prints no margin unless its return ratio is
       positive and above 1 at DC, and loop_amp none unless its closed-loop step has settled
       within 0.1 of 1.
     - The three decks in CI. The planted fault ``tests/faults/startup_kick_sense.patch`` gives
       the core kick's gate the run detector's wrong sense, so the kick holds vg low once the
       core runs. With psrr read from the supply step (DR32), a patched copy at tt (``signoff sim
       signoff/braze.toml psrr --corner tt``, and the faults check of the CI run of 78ddba5) sat at
       vref = 0.946 V and read psrr_10k 7.7 dB, a miss, so the faults check counts it as caught.
       The AC reading had given -0.1 dB. Before psrr_vref_op existed the deck wrote nothing outside
       the window, and the faults check does not count an error as a catch. With the kick's drain
       left open instead, the core still started at tt and psrr_10k read 84.4 dB (AC).
   * - DR8
     - moderate
     - At fast 110 C the core with amplifier rejects only 38 to 44 dB at 10 kHz.
     - Budgets of 30 dB (pre-regulator) and 35 dB (core with amplifier); the psrr bench prints
       both.
     - psrr at every corner in CI, read from the supply step (DR32), CI run of 78ddba5: the
       pre-regulator gives 49.8, 50.4 and 48.4 dB at tt, slow and fast, and vref moves by under
       ten solver tolerances at DC, so the whole path is a floor of at least 72.7 dB and the
       core's share, printed as psrr_core_db, is only a floor of 22 to 24 dB. The AC readings after the
       transient operating point had given 41.8 to 45.1 dB and 38.9 to 40.0 dB.
   * - DR9
     - moderate
     - A held code drifts with temperature because the trim step follows gm of the input pair.
     - Tail current from iptat. The unit current is vref over an rppd strip, held across it by a
       follower biased from the core's mirror gate, less a third of a PTAT copy so that it falls
       with temperature as gm1 does (see DR16).
     - ``make trim-step`` (trim_step at tt, slow and fast, 0 to 110 C): drift 4.75, 5.17 and
       4.29%. Fixed.
   * - DR10
     - moderate
     - At 3.6 V, rail-to-rail swings on vdda put 3.6 V across gate oxide rated 3.3 V.
     - en_h and the kicks swing within vhv, a level below vdda.
     - ``make device-voltages`` at fast, 3.6 V (DR19). The pass devices' 3.16 V gate to drain
       while vreg first charges is kept with DR19's reason.
   * - DR11
     - moderate
     - The npn13G2 area spread moves VREF by about 11 mV and its TC by about 60 ppm/C per sigma.
     - Recorded as a known limit; no row holds VREF or TC over mismatch.
     - ``make model-yield`` on c02a711 (model, schematic block runs at tt): VREF spread of
       13.8 mV before and 12.2 mV after calibration (one sigma, 2,000 samples), stated in the
       datasheet's known limits. Recorded; a second trim on the PTAT term is later work.
   * - DR12
     - moderate
     - CI time with about 30 long top runs.
     - A top run must stay under 1.5 minutes; faults only on short benches.
     - A top run at tt takes 78 s on its own (``signoff sim ... top --corner tt``), after each
       resistor string became one instance and the power-up benches moved to KLU at
       ``reltol=2e-5``. ``.ci/run`` prints its wall and CPU time: 799 s and 82 CPU-minutes on a
       fresh clone with 8 cores.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - 1
     - With both npn off the core can rest near vref = 0.13 V, steered there by an amplifier
       offset of the wrong sign, while offset_mv reads about zero and the startup bench compares
       vref only with its own final value.
     - The run detector is an NMOS with its gate on y (MD), which trips between about 0.47 and
       0.66 V over the corners, so the kicks stay on until Q2 conducts. The kick on the
       amplifier output is about 10 uA, so it also pulls the core out of that state when the
       amplifier holds it there. The top and startup measurements give no figure unless the final vref lies
       between 0.5 and 0.7 V.
     - ``benches/blocks/startup_offset.sp`` powers up from zero with the trim held at full scale
       (about 9.3 mV at the amplifier input, ``sim/run``). Both signs start and settle at
       0.557 V and 0.644 V at tt, and at 0.562 V and 0.643 V at slow. In the top runs with
       mismatch no sample ends in the state with both npn off. Fixed.
   * - 2
     - A mirror leg carries I_Q + (V(y) - vref) / R2, which is not PTAT, so a trim step set from
       vref drifts about 20% and a 3-sigma code moves VREF by about 3 mV over temperature.
     - The unit current is vref over an rppd strip through an NMOS follower whose bias comes from
       the core's mirror gate, so it runs once the core does, less a third of a PTAT copy.
     - trim_step at tt, slow and fast: 4.3 to 5.2% drift over 0 to 110 C (4.2 to 5.1% in
       ``make trim-step`` on 54da451). The follower settles in a power-up at fast (vreg_peak, r
       within 2.3 mV of vref). ``make tc-skew`` on 374ea4f holds codes of -19 and +20 over 0 to
       110 C with tc_box of 6.9 to 46.3 ppm/C (DR16). Fixed.

Findings of the review of the first circuit
-------------------------------------------

The figures in these rows come from runs of ``signoff sim`` on the schematics unless a row says
otherwise, on ``signoff/braze.toml`` for its own benches and on ``design/braze_design.toml`` for
the design runs that the README lists.

.. list-table::
   :header-rows: 1
   :widths: 6 9 28 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - DR13
     - serious
     - Slow 0 C, samples with a raw offset of 2.5 to 2.9 mV ended at 1.35 to 2.54 mV, because the
       down shifter's own trip on out decided, and one sign had to slew out by 0.85 V.
     - braze_cmp, an auto-zeroed comparator on the first-stage output ldb, decides each trial.
       The second stage is parted from ldb while cal is high, so out no longer moves.
     - offset_trimmed in the CI run of 374ea4f, core and amplifier extracted: 0.006 to
       0.098 mV at slow and 0.019 to 0.184 mV at fast, all 20 samples, against raw offsets of
       -3.45 to +0.82 mV. The second draw (``make top-second-seed`` on 374ea4f, schematics)
       gave 0.001 to 0.172 mV at slow in the 9 samples that finished and 0.003 to 0.150 mV at
       fast, against raw offsets of -2.02 to +3.46 mV. Before the merges, with the schematics,
       the same row gave at most 0.278 and 0.217 mV, and slow sample 5 (raw -2.07 mV), which
       had ended at code -16 and 2.54 mV, ended at code -8 and 0.13 mV. Fixed.
   * - DR14
     - serious
     - pm_amp at fast 110 C is 44.6 deg, so the planted Miller fault cannot count.
     - loop_amp now reads the injected voltage at vg against vreg (see DR21), so its return ratio
       is positive at DC and the margin is read the usual way. Read so, the margin with 5 pF on
       vreg was 41.4 to 46.9 deg. vreg's motion at the crossing adds phase, so C2 is now 1.26 pF.
     - With Cc at 20 um square, the merged circuit read 44.7, 46.6 and 44.4 deg, so Cc is now 28 um
       square. These readings, the 54.6, 68.4 and 66.7 deg of the CI run of eeb3eb6 and the fault's
       41.6, 43.5 and 37.8 deg were AC analyses after the transient operating point, which take
       wrong npn13G2 conductances (design notes). loop_amp now reads the loop from step responses
       in the transient: 75.3, 75.5 and 76.5 deg at 1.58, 1.47 and 1.65 MHz at tt, slow and fast
       (``signoff sim ... loop_amp`` on abc7d87, both blocks extracted, circuit of 613b278).
       step_amp on 613b278 (``make loop-steps``, schematics) overshoots by 2.22, 2.11 and 2.21%,
       which a second-order loop shows at 68.6, 68.8 and 68.6 deg. loop_amp on the same schematics
       reads 76.5 deg at tt (``--schematic`` on abc7d87), so the loop is not second-order, but both
       readings are far from the old AC figure at tt, which would overshoot by about 14%. With the
       planted Miller fault (Cc at half its area in the amplifier's layout) loop_amp reads 47.8 deg
       at tt and 50.8 deg at fast (patched copies of abc7d87, slow not run), so pm_amp still fails
       with it, at tt. loop_amp now samples its steps at 5 ns (2 ns before) to save run time: the
       CI run of 374ea4f reads 75.3, 75.6 and 76.1 deg, and the fault read 48.8 deg at tt in a
       patched copy of 374ea4f, which the faults check of that CI run counted as caught. The CI run
       of 78ddba5 reads 74.7, 75.0 and 75.6 deg, and its faults check read 48.3, 49.2 and 50.9 deg
       with the fault at tt, slow and fast, caught. With the loop bench's two steps 40 us apart
       instead of 20 us the margin at tt moved by 0.03 deg, so the windows do not explain the gap
       to the second-order figure (design notes). Met, above the 55 deg aim at every corner.
   * - DR15
     - moderate
     - Fast: the tc bench's calibration stopped on 'timestep too small' at an rppd thermal node in
       braze_startup, so tc_box had no figure there.
     - Each series rppd string is one instance, and the power-up decks run with KLU at
       ``reltol=2e-5``. The tc bench no longer borrows the retired deck assembler.
     - tc_box at every corner in the CI run of eeb3eb6: 11.0, 27.6 and 6.3 ppm/C at tt, slow
       and fast. Fixed.
   * - DR16
     - moderate
     - The trim step drifts 26% over 0 to 110 C because the unit current came from the mirror
       gate.
     - Unit current from vref over a 0.88 MOhm rppd strip through an NMOS follower biased from the
       core's mirror gate, compensated on its input stage so that the strip's pole stays out of
       the loop, less a third of a PTAT copy.
     - trim_step at tt, slow and fast: drift 4.75, 5.17 and 4.29%, LSB 0.255, 0.252 and
       0.259 mV at 27 C, range +-7.8 to +-8.0 mV against raw offsets of -4.9 to +4.6 mV, half
       step 0.50 LSB. A 10 mV step on the follower's input settles without overshoot.
       ``make tc-skew`` on 374ea4f (schematics) puts 5 mV in series with the amplifier's
       positive input, so the logic finds code -19 (+5 mV) or +20 (-5 mV) at 27 C and holds it:
       tc_box is 27.0, 46.3 and 16.4 ppm/C (+5 mV) and 6.9, 11.0 and 16.7 ppm/C (-5 mV) at tt,
       slow and fast, against 11.0, 27.6 and 6.3 ppm/C without the skew in CI, all within the
       specification's 80 ppm/C. Fixed.
   * - DR17
     - serious
     - Every corner: closing the hold switch dumped out's rail voltage on vg, and VREF swung from
       0.52 to 0.72 V.
     - out is held at vg through the calibration (DR24), and the close resets the first stage on
       the real inputs before the second stage is reconnected.
     - ``make close`` on ef61745 (10 samples a corner, schematics): VREF stays within 9.9 to
       11.3 mV of its final value at tt, 8.7 to 9.9 mV at slow and 12.1 to 14.0 mV at fast, the
       core current above 0.915, 0.934 and 0.908 of its final value, VREF is within 0.5% 0.95 to
       1.11 us after the close begins, and kick_on stays under 1.1e-7 of vhv. 6 of the 30 runs
       (tt sample 3 and 5 slow samples) stopped on 'timestep too small' at Q2 of the core at a
       control edge before the close, so they have no figure. Repeated on 54da451 (trapezoidal
       rule, ``reltol=1e-5``, 1 TOhm shunts): 10.2 to 11.1 mV at tt, 8.6 to 9.3 mV at slow and
       12.1 to 13.8 mV at fast, the core current above 0.912, 0.934 and 0.908 of final, VREF within
       0.5% 0.96 to 1.08 us after the close begins, kick_on under 1.2e-7 of vhv, all within the
       budgets, but 9 runs (2 at tt, 7 at slow) stopped, 6 of them within 5 ns of cal rising at
       5 us, as braze_cmp powers up. With braze_cmp's off-state pull-downs (d0a1a9a) 27 of 30
       finished, and with steps of at most 2 ns ``make close`` on 78ddba5 finished all 30: VREF
       within 10.3 to 11.8 mV of final at tt, 8.8 to 10.1 mV at slow and 12.7 to 14.6 mV at fast,
       the core current above 0.913 of final, VREF within 0.5% 0.98 to 1.24 us after the close
       begins, and kick_on under 1.3e-7 of vhv. Fixed.
   * - DR18
     - serious
     - vddd rising after vdda, or a vddd dropout after ready, left the logic unreset.
     - braze_porv gives a delayed vddd-good that joins por, so the logic's reset is !en or !por
       or !vddd_good.
     - ``make sequences`` on eeb3eb6 (tt, slow and fast, 3 samples each): with vddd 20 us late,
       ready is high at the end in 8 of 9 runs; after a 10 us dropout at 60 us the macro
       calibrates again in 8 of 9 runs, with VREF within 0.0001% of the first calibration. Slow
       sample 2 stopped on 'timestep too small' at the pre-regulator's Q1 in each sequence
       (at 30.7 us late, at 20.2 us in the first calibration otherwise), so it has no figure
       (DR22). Repeated on 54da451 (trapezoidal rule, ``reltol=1e-5``, 1 TOhm shunts): the late
       and dropout sequences end calibrated in all 9 runs, the dropout within 0.00002% of the
       first calibration. Repeated on 78ddba5 with steps of at most 2 ns: the same, with ready high
       at the end of all 9 late runs and the dropout within 0.00002% in all 9. Fixed.
   * - DR19
     - moderate
     - Fast 3.6 V: no device voltage had been measured, and the start-up, the en_h shifter and
       the pass device see the whole rail during power-up.
     - ``make device-voltages`` prints the largest gate-source, gate-drain and drain-source
       voltage of every hv MOS and the base-emitter and collector-emitter voltage of every
       npn13G2, with the time each stays over the kit's value (3.0 V and 1.6 V). The power-on
       pull-up of braze_startup is now sixty 0.5 um by 10 um PMOS in series (MPOR1 to MPOR60),
       with the same 600 um of gate and the same 37 nA from vhv as the twelve 50 um devices whose
       inner nodes swung to -8 V (see the design notes). vhv is 0.73 of vdda with the run
       detector's load, at most 2.64 V at 3.6 V. These cases kept their voltage, each with a reason.

       * The pre-regulator's pass devices (M9 to M28), its error pair (M6, M7) and its kick
         device M2 stand off the whole rail while vreg first charges. With the 1 us ramp vdda is
         at 3.6 V from 2.0 us, vreg stays under 0.2 V until 2.77 us and reaches 2.4 V at 3.36 us,
         and until then the pass gate g sits within 0.4 V of vdda. This happens only in the first
         charge at the fastest ramp, and with the 100 us ramp these devices stay at 2.86 V.
       * braze_cmp's MDS sees 3.36 V drain to source for 8.5 ns, when iptat first rises in the
         power-up while the comparator is still off. Its drain r0 is then tied to r1 only
         through MDN, which barely conducts, and the channel charge of the 20 um MDS lifts r0
         above vreg as its gate rises by about 1 V in 40 ns. It is kept as drawn, because a
         shorter or split MDS, or a capacitor on r0, would move the 30 ns auto-zero release that
         ``make comparator`` checks. None of these was tried.
       * braze_cmp's ML2 saw 3.03 V for 0.2 ns when cal first rose, because the supply gate MH
         lifted vc to vreg while the stage output c still sat 0.26 V below vss. With c pulled to
         vss while the comparator is off, it stays under 3.0 V.
     - Fast, 3.6 V, on d566d61 (``make device-voltages``). With the 1 us ramp the power-on stack
       stays between -0.03 V and vhv, and no device of braze_startup passes 2.92 V (M22, the kick
       cascode). The pre-regulator's devices above reach 3.60 V drain to source (M6) for up to 1.43
       us, and 3.52 V gate to drain (M6), 3.16 V on the pass devices. braze_cmp's MDS reaches 3.36
       V for 8.5 ns and ML2 3.03 V for 0.2 ns. No other device passes 3.0 V. With the 100 us ramp
       no device passes 2.86 V. Every npn13G2 stays under 1.6 V (1.46 V and 1.22 V at most, the
       pre-regulator's Q1). On 2bee882 the old stack had put 9.0 V across M29 to M40 for up to 0.9
       us. The startup bench on d566d61 (extracted core and amplifier) gives 30.8, 31.2 and 29.9 us
       with the 1 us ramp and 18.8, 18.2 and -7.9 us with the 100 us ramp at tt, slow and fast,
       within 0.1 us of the CI run of b1eb071, and top at tt (no samples) gives VREF 0.5990 V and
       ready at 32.7 us. Of ``make sequences`` only sequence_late was rerun, at slow with 2 samples
       on d566d61. Sample 1 has ready high at the end (ready at 50.7 us), and sample 2 stopped on
       'timestep too small' at the core's Q2 at 44.7 us (DR22), as slow sample 2 stopped on eeb3eb6
       at the pre-regulator's Q1. Repeated on fef6a60 with the trapezoidal rule, ``reltol=1e-5``
       and 1 TOhm shunts: the same devices pass 3.0 V (M6 3.60 V for 1.43 us, MDS 3.38 V for
       8.4 ns, ML2 3.03 V for 0.2 ns), braze_startup stays at 2.92 V, every npn13G2 under 1.46 V,
       and the 100 us ramp at 2.86 V. Repeated on 78ddba5, with braze_cmp's inner nodes pulled to
       vss while it is off: M6 3.60 V for 1.43 us, the pass devices M9 to M28 3.51 V drain to
       source for 1.17 us, MDS 3.10 V for 5.2 ns, and ML2 no longer over 3.0 V (2.72 V at most),
       because c now starts from vss. braze_startup stays at 2.92 V, every npn13G2 under 1.47 V,
       and the 100 us ramp at 2.86 V. Fixed for the power-on stack and for ML2. The other cases
       are kept with the reasons above.
   * - DR20
     - moderate
     - CI took 26 to 38 minutes on 8 cores and a top run 2.6 minutes.
     - A profile of the top run at tt (10,818 accepted steps over 53 us) put 2,043 steps in the
       first 5 us of power-up, about 6,800 in the calibration, where each clock edge costs
       about 80 steps, and 1,930 after ready. Strings are single instances, and the top bench
       saves 11 vectors.
     - The CI run of 435e862 on a fresh clone, with both blocks extracted, took 1,413 s and
       155 CPU-minutes (2.6 CPU-hours) on 8 cores on an otherwise idle machine, and its spec
       check 1,121 s (the run of 374ea4f, with design runs sharing the machine, 1,978 s). The
       loop benches now read step responses in a transient (about 5 and 7 minutes a corner in the
       run of 374ea4f for loop_amp and loop_prereg), and the whole-macro transients run at
       ``reltol=1e-5`` for DR22. A top run at tt alone took 181 s of CPU time (``signoff sim
       signoff/braze.toml top --corner tt --samples 0`` on 374ea4f, two other simulations on the
       machine), against 78 s before, and 168 s within the CI run of 435e862, so the 1.5-minute
       budget is missed (top_run_time in the pending list). On the tree of d0a1a9a it took 178 s,
       and three changes each tried once on a copy gave 171, 133 and 156 s (design notes, "Top
       run time"), none under 90 s. The CI run of fa65ccb, with psrr read in the transient, took
       1,507 s and 168 CPU-minutes (2.8 CPU-hours) on 8 cores on an otherwise idle machine. Open
       for the top run's budget.
   * - DR21
     - serious
     - With the amplifier loop broken, vreg, the mirror current and ibn form a positive loop of
       gain about 20.
     - vreg is set against the pre-regulator's own Brokaw pair, so ibn no longer reaches the
       setpoint. Read against ground, the amplifier loop's return ratio still held a regenerative
       path (out to vreg through the output stage, vreg to the mirrors with vg fixed) and a pole in
       the right half-plane. The mirrors and Chold take vg against vreg, so loop_amp reads it
       against vreg, which keeps that path inside the loop.
     - loop_amp on abc7d87, read from step responses in the transient with both blocks
       extracted: inner return ratio through ibn 0.0077, 0.0079 and 0.0077 at DC and
       0.0007, 0.0006 and 0.0016 at the amplifier's crossing (tt, slow, fast), with the held
       vref within 0.004 mV of the first power-up. The amplifier loop's closed-loop step settles
       to 1.000 at every corner. Its DC return ratio lies beyond the 20 us window, so it is no
       longer printed, nor is the reading against ground. pm_prereg, read the same way
       (loop_prereg on ead4d19): 68.0, 67.1 and 75.4 deg at 8.0, 7.8 and 6.9 MHz, with a DC return
       ratio of 73.3, 73.4 and 58.4. Fixed.
   * - DR22
     - serious
     - A second draw stopped 4 of 20 top runs on 'timestep too small', and an en toggle at tt
       stopped at 6.9 us.
     - No node without a path was found in the core or the pre-regulator (design notes, "Stops at
       the logic's edges"). braze_cmp's inner nodes, which had no path while it was off, are now
       pulled to vss. The transient benches that run the whole macro use the trapezoidal rule at
       ``reltol=1e-5`` with ``rshunt=1e12`` (1 pA/V on every node), with the reason beside the
       option in the top bench. The stops that remained each came from a step across a control
       edge, so the design runs take steps of at most 2 ns. The CI benches keep ngspice's own step
       (20 ns in top), because 2 ns takes about 2.8 times as many steps.
     - The CI run of 78ddba5: all 20 mismatch samples of top and every other transient finished.
       On 78ddba5 with steps of at most 2 ns, ``make top-second-seed`` finished 20 of 20 (residual
       offset 0.001 to 0.172 mV, VREF 0.583 to 0.660 V), ``make close`` 30 of 30 and ``make
       sequences`` 36 of 36. On 374ea4f, at ngspice's own step, slow sample 20006 of the second draw
       had stopped at 20.2 us, so a draw other than CI's can still stop at CI's step. Fixed for the
       design runs; open for CI's step (dr22_solver_stops in the pending list).
   * - DR23
     - moderate
     - No block's bench had been run at the crossings of the specification's ranges.
     - ``make crossings`` runs the shortest bench of the core, the start-up block, both shifters,
       the trim and the comparator at slow, fast at 3.0 V, ss with bcs passives and ff with wcs
       passives, on ``design/braze_design.toml``.
     - On eeb3eb6: the core, shifter and trim benches give their figures at all four crossings,
       with a trim drift of 4.2 to 5.1% (budget 10%). core_tc first found no operating point at
       ss with bcs passives, which a loop gain of 3e3 mended (design notes). startup_ramp stops
       on 'timestep too small' at Q1a of the core at 9.4 us at ss with bcs passives, and the
       comparator bench finds no operating point at ff with wcs passives. startup_ramp now runs
       with ``rshunt=1e12`` and finished at ss with bcs passives on 8d75ad6 (``signoff sim
       design/braze_design.toml startup_ramp --corner ss_bcs``): ok at 5.3 us, VREF 0.604 V.
       For the comparator at ff with wcs passives, ``rshunt=1e12``, dropping the nodesets and
       KLU each still found no operating point. A transient operating point (optran) before the
       op found one (balance -0.11 mV), but 4 of the 8 trials were then decided with the wrong
       sign, every decision reading the same sign. That change is not kept. ``make crossings``
       on 54da451: every bench gives its figures at every crossing (VREF of the core 0.594 to
       0.605 V, start-up ok at 3.5 to 6.4 us, trim drift 4.2 to 5.1%, the comparator deciding in
       at most 262 ns with no wrong sign at slow, fast at 3.0 V and ss with bcs passives) except
       the comparator at ff with wcs passives. With braze_cmp's inner nodes pulled to vss while it
       is off and ``itl1=500`` for the bench's operating point, the comparator bench run at all
       four crossings and at fast on d0a1a9a (``signoff sim design/braze_design.toml comparator``)
       decides every case right (see DR25). Fixed.
   * - DR24
     - serious
     - A weak hold path cannot bring out to vg within 5 us without moving vg by about 30 mV.
     - Miller hold: MKN parts g2 from ldb and Cc stays across the second stage. cal rises one
       clock before hold. An equal dummy MKD on g2 takes back MKN's charge.
     - The close runs of DR17. Most of the VREF excursion is a sag while calibrating, before the
       close: the comparator's own supply draw and the part switch's charge move the held vg
       against vreg. Waveforms of the close bench at tt without mismatch show VREF already below its
       final value as the close begins, and only a small further dip during it.
   * - DR25
     - serious
     - Slow and fast: a 0.15 mV trial right after a large trial of the same sign was never
       tested.
     - The comparator bench runs all eight cases, 9.3 mV and 4.8 mV of either sign followed by
       0.15 mV of either sign.
     - ``make comparator`` on 04da989 at fast and fast_low, and ``make crossings`` on eeb3eb6 at
       slow, fast_low and ss with bcs passives: all eight cases are decided right. The latest
       decision is 224 ns at fast, 234 ns at slow, 262 ns at fast_low and 210 ns at ss with bcs
       passives after rst falls at the logic, against 400 ns. The decision's own offset, found
       by a bisection in the same run, is 0.020 mV at fast, 0.004 mV at slow and at ss with bcs
       passives and 0.059 mV at fast_low, against 0.1 mV. At ff with wcs passives the bench found
       no operating point. On d0a1a9a, with braze_cmp's off-state pull-downs, the bench at slow,
       fast, fast_low, ss with bcs passives and ff with wcs passives decides all eight cases right
       at each, the latest at 236, 230, 264, 206 and 244 ns, with a decision offset of 0.004,
       0.020, 0.059, 0.004 and 0.004 mV. Fixed.
   * - DR26
     - serious
     - loop_amp at fast 110 C, inner loop about 19 through the npn leg.
     - As DR21.
     - As DR21, with step_amp at every corner (``make loop-steps`` on 613b278, DR14). Fixed.
   * - DR27
     - moderate
     - The logic samples cmp one clock after rst falls, and the synchroniser needs two more.
     - Deadline of 400 ns from rst falling at the logic to cmp at the down shifter's output.
       Slots of four clocks (five for the last three trials), 31 clocks in all.
     - ``make logic-bench`` passes with the new sequence (cal one clock before hold, hold held for
       32 clocks, the search 31 of them). The latest decision in the comparator bench is DR25's.
       ready rises at 32.2 us in the top run at tt, 33.7 us at slow and 31.7 to 32.2 us at fast,
       counted from time zero with the 1 us ramp starting at 1 us. The startup bench in CI runs
       this sequence.
   * - DR28
     - moderate
     - With vddd at 0 V both inputs of each up shifter sit at 0 V, so it powers up either way.
     - braze_porv's vddd-absent signal (an NMOS with its gate on vddd against a 0.5 um by 50 um
       pull-up from vreg) drives a force input of every up shifter: en_h high and every other
       output low.
     - sequence_absent in ``make sequences`` on eeb3eb6: VREF ends uncalibrated at 0.585 to
       0.631 V over the 9 runs, within its untrimmed spread, with en_h high and hold_h low. On
       54da451: 0.582 to 0.610 V over the 9 runs. On 78ddba5 (2 ns steps): 0.582 to 0.610 V, ready
       low, in all 9. These runs use the 1 us ramp; the 100 us ramp at fast is DR33's, which is
       open. Fixed for the 1 us ramp.
   * - DR29
     - moderate
     - While the kick holds vg low at 3.6 V, vreg followed vdda to about 3.5 V.
     - The Brokaw setpoint of the pre-regulator bounds vreg during the kick, and no further
       clamp was needed.
     - vreg_peak (``make vreg-peak``) with 1.26 pF on vreg: largest vreg 2.75 V (1 us ramp) and
       2.48 V (100 us ramp) at fast, 2.61 V and 2.45 V at ff with wcs passives, all at 3.6 V.
       Repeated on fef6a60 with the trapezoidal rule, ``reltol=1e-5`` and 1 TOhm shunts: 2.70 V
       and 2.45 V at fast, 2.57 V and 2.44 V at ff with wcs passives. Fixed for vreg. The device
       voltages are DR19's.
   * - DR30
     - moderate
     - Doubling the rppd unit would leave R1 as two units and a coarse TC step.
     - The strip stays 17.5 um (about 9 kOhm). A series string is one schematic instance of the
       same resistance, and the core layout draws every unit as its own strip.
     - tc_typ and tc_box in CI (DR15). lvs of the core matches its strings within 1%. Fixed.
   * - DR31
     - moderate
     - No bench showed that the macro calibrates again each time en rises.
     - The logic's reset includes !en, so each rise of en starts the sequence again.
     - sequence_en in ``make sequences`` on eeb3eb6: with en low for 10 us at 60 us, 8 of 9
       runs calibrate again and end within 0.0001% of the first calibration. Slow sample 2
       stopped in the first calibration (DR22). On 54da451: 8 of 9 runs calibrate again and end
       within 0.00002% of the first calibration, and slow sample 1 stopped at 75.7 us, in the
       second calibration, at Q1 of the pre-regulator. On 78ddba5 with steps of at most 2 ns all 9
       runs calibrate again and end within 0.00002% of the first calibration. Fixed.

The pre-regulator loop is backed the same way, with 1.26 pF on vreg. step_prereg on 613b278
(``make loop-steps``, schematics), the closed-loop step of the return ratio that loop_prereg reads,
overshoots by 2.37, 2.10 and 2.89% at tt, slow and fast, which a second-order loop shows at 68.4,
68.8 and 67.6 deg, and settles to 0.986, 0.986 and 0.982 of the step (a DC return ratio of 71, 71
and 55). A 1 uA load step droops vreg by 4.6, 4.7 and 5.6 mV, with a dip of 6.2, 6.2 and 7.1 mV.
loop_prereg on ead4d19, both blocks extracted, gives 68.0, 67.1 and 75.4 deg, within 8 deg of the
steps' second-order figures, and the same DC return ratio within 6%. On the schematics, as the
steps are run, loop_prereg reads 68.0 deg at tt (``--schematic`` on ead4d19), against 68.4 deg from
the step. In the CI run of eeb3eb6 its AC analysis after the transient operating point had printed
no margin at tt and slow, and 121.3 deg at fast.

Findings of the review of the drawn blocks
------------------------------------------

This review read the project with braze_core and braze_amp drawn and extracted. Rows marked open
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 28 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and status
   * - DR32
     - serious
     - psrr_10k and psrr_1m were counted from an AC analysis after the transient operating point,
       which takes wrong npn13G2 conductances, and the trim sat at code zero.
     - psrr powers up with the code held at +5, steps vdda by 0.3 V through its 2 Ohm source and
       reads the rejection from the spectra of the increments of vdda, vreg and vref, with the DC
       point from the settled levels (design notes, "Supply rejection from a supply step").
     - The CI run of 78ddba5, both blocks extracted: psrr_10k is at least 72.73, 72.70 and
       72.76 dB at tt, slow and fast (floors, DR45), psrr_1m 46.43, 46.57 and 45.54 dB, the
       pre-regulator's share 49.8, 50.4 and 48.4 dB. The 100 mV sine bursts run outside the
       project gave 46.4, 46.5 and 45.6 dB at 1 MHz. On the linear two-pole deck of
       ``tests/test_psrr_method.py`` the step reading agrees with an AC analysis within 0.02 dB
       from 10 Hz to 1 MHz, and the test holds it within 0.05 dB. With the planted start-up fault the faults check of the same run read
       psrr_10k of 7.0 to 11.4 dB over the corners (7.7 dB at tt, with VREF at 0.946 V before
       the step), so it is caught by the new reading. Fixed.
   * - DR33
     - serious
     - With vddd at 0 V and the 100 us ramp at fast, en_h's shifter powers up low and VREF stays
       at 0 V, because its force signal lives on vreg, which needs en_h.
     - A force of en_h from the vhv domain, an hv NMOS with its gate on vddd against a weak pull-up
       from vhv, is planned.
     - Open.
   * - DR34
     - serious
     - At fast on the 100 us ramp ok rises at vdda = 1.49 V and ready rises 15 us before vdda
       crosses 3.0 V, after which VREF moves 0.7%.
     - ok from the core running and the supply in range, against the pre-regulator's own
       reference, is planned.
     - Open, with DR42 and DR43. Since the logic returns to waiting for ok when ok drops during
       its settling wait (design notes), the startup bench at fast on the 100 us ramp has ready
       18.4 us after vdda crosses 3.0 V (CI run of 44d13cb), where it read -7.9 us before. ok
       itself still rises early, so the fix of the plan stays open.
   * - DR35
     - moderate
     - en low at 3.6 V leaves the pass devices at 3.54 to 3.60 V for as long as en is low.
     - Not yet stacked or limited.
     - Open.
   * - DR36
     - moderate
     - The startup and offset readbacks take the last rise of ready and never check that it
       stays high.
     - Not yet mended.
     - Open.
   * - DR37
     - moderate
     - The idd bench stops its clock while it is high, with an edge of zero time.
     - Not yet mended.
     - Open.
   * - DR38
     - moderate
     - ``layout/rules.py`` grows ties with square corners, counts floating taps and does not
       measure the TopMetal2 rule.
     - Not yet mended.
     - Open.
   * - DR39
     - moderate
     - The core's 5 pF plate covers half of the resistor array, R1 is four adjacent strips and
       the npn13G2 array has no dummy ring and sits 2.55 um from the block's edge.
     - Not yet redrawn.
     - Open.
   * - DR40
     - moderate
     - The amplifier has one substrate tie, 17.2 um from the N+ of MD1 and MD2, and its script
       carries a small channel router.
     - Not yet redrawn.
     - Open.
   * - DR41
     - moderate
     - ready and code follow the co-simulated logic's random start until the first clock.
     - ready gated with the enable term after its flop is planned.
     - Open.
   * - DR42
     - serious
     - An ok taken from the pass gate's distance to vdda cannot tell regulation from dropout over
       temperature.
     - The planned ok compares a vdda tap with the pre-regulator's divider node, or currents.
     - Open, with DR34.
   * - DR43
     - moderate
     - ok still compares a vdda tap with vref, so a part with an untrimmed VREF above about
       0.66 V never calibrates at 3.0 V.
     - The planned ok no longer compares with vref.
     - Open, with DR34.
   * - DR44
     - moderate
     - A latch skewed to power up high with 3 sigma of margin leaves about 1 part in 740 with
       en_h low.
     - The vhv-domain force of DR33, which wins by construction.
     - Open, with DR33.
   * - DR45
     - moderate
     - At 100 mV and reltol 1e-5 a transient rejection of 80 dB is a vref move of 10 uV, near
       the solver's tolerance of about 7 uV.
     - The step spans 0.3 V in the direction that the corner allows, and a figure whose move is
       under ten tolerances (70 uV at vref) is printed as the floor that it proves, marked so in
       the run log. A run whose last two eighths of the window differ by more than that fails.
     - psrr in CI: psrr_10k is such a floor at every corner (vref moved by under 0.01 uV at tt).
       pytest cases in ``tests/test_measure.py`` check the floor, a rejection worst at DC and one
       worst at 10 kHz, and the refusal of an unsettled window. Fixed.
   * - DOC1
     - moderate
     - A user's own deck loads no logic: ngspice leaves ``$ROOT`` in the d_cosim path unexpanded,
       so the macro never calibrates and ready never rises.
     - The README says to use a copy with the absolute path written in.
     - No test; the project's benches write the path out. Fixed in the README.
