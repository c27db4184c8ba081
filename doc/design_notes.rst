Design notes
============

Each note records a failure met while building the first cut, with its cause and the fix.
They are grouped by block and kept in the order they were found.

Reference loop
--------------

Pre-regulator runs away at power-up
   With the real pre-regulator in place of an ideal vreg, the first top run collapsed a few
   microseconds after the kick: vreg overshot, ibn followed and the core never settled. The
   pre-regulator then set vreg from ibn over about 1 MOhm, and ibn comes from a mirror on vreg, so
   with vg held the vreg-ibn path was a positive loop with a gain of about 20, held only by the
   amplifier loop. A 2.4 pF capacitor on the ibn reference node made the inner loop slower than
   the amplifier loop and start-up completed, but the inner loop still set pm_amp at fast
   (44.6 deg) and made the amplifier loop's return ratio negative at DC.

Run detector in the zero-current state
   The first start-up block released its kicks when an NMOS on vref conducted. With both npn
   off the core can rest at a few hundred nA with vref near 0.13 V, and a trip point low enough
   to see a working core also saw that state. The detector was then an npn copy of Q2 with its
   base on y, and is now an NMOS (MD, 4 um / 1 um) with its gate on y, under a cascode whose
   gate is ibn. It sinks about 1 uA once Q2 conducts (y of 0.56 to 0.71 V over the corners)
   and nA with y below 0.3 V, against a pull-up of about 0.4 uA, so the kicks stay on in the
   state with both npn off.

Core collapses when the loop closes after calibration
   With mismatch, half the top samples ended at vref = 0.07 to 0.12 V with V(x) = V(y), the
   state with both npn off. The core started and calibrated correctly, but when the hold switch
   closed, the amplifier output, railed during the comparator trials, was shared onto vg and
   shut the mirrors. The kick on the amplifier output was 1 uA, far weaker than the amplifier,
   so it could not pull the core out again. The kick stack (M18 to M21) is now 1 um / 4 um per
   device, about 10 uA. In the next run the failing fast sample settled at 0.573 V, and no sample
   of the CI run ends in that state. out is now held at vg through the calibration, so the close
   no longer shares a railed output onto vg (see Calibration with out held).


Trim reference that never started
   The first trim derived its unit current from V(y) through a follower (an OTA forcing V(y)
   across a 2 MOhm rppd), biased from its own output current. The block bench, which starts it
   from nodesets at its working point, found it working. In a power-up transient the
   follower's node r stayed at 27 mV through the whole calibration, so the trim added almost
   nothing and the search drove the code to 28 of 31 in the fast samples, leaving 3.8 to 5.6 mV.
   After calibration the follower oscillated between 0.08 and 1.2 V and moved VREF by up to 2.6 mV.
   Its self-bias had no start-up worth the name (a 0.5 um / 20 um leak of a few nA), and its
   loop crossed over above the pole of the 2 MOhm strip. The unit current now comes from a
   PMOS on the mirror gate vg, a tenth of a mirror leg, so it is there as soon as the core runs.
   The step then follows T over the input pair's gm and drifts 26% from 0 to 110 C
   (``trim_step`` at tt), against the 10% budget.

Pre-regulator setpoint taken from ibn
   A stack of diodes carrying ibn was tried first. With vg held, ibn moves by about 5.4 per volt of
   vreg at tt (4.3 at fast) in log terms, so a stack flat enough to keep that loop under 1 drifts
   with temperature, from 2.25 to 2.88 V with four npn. That misses the vreg window and leaves the
   pass device out of saturation at slow. vreg is now regulated against a Brokaw pair of the
   pre-regulator's own (Q1 and eight Q2 units) on a 2.19:1 divider of vreg, and ibn only ends in a
   diode that the start-up block reads. loop_amp then printed an inner return ratio of about 1e-13,
   an AC reading after the transient operating point. Read from step responses in the transient,
   it is 0.0076 to 0.0079 at DC and 0.0010 to 0.0015 at the amplifier loop's crossing (loop_amp
   in the CI run of 374ea4f at tt, slow and fast), well under the 0.3 that the loop needs.

Pair tail mirrored from ibn
   The first Brokaw version took the error pair's tail from ibn, and the pair's offset brought the
   inner loop back to about 0.6. The tail is now a resistor from the pair's common source.

Poles of the Brokaw divider
   The divider node and the Brokaw collectors cost about 130 deg by 2.4 MHz, and the pre-regulator
   loop had a negative margin. The divider is now compensated (C1 and C4 scaled as R8 and R7), and
   C3 feeds vreg forward to a collector node, which gives 61 to 67 deg in the block bench.

ok comparator without bias
   The start-up block's ok comparator takes its tail from a 1:16 mirror of the diode that ends
   ibn. When the setpoint moved to the Brokaw pair, that diode moved to a node of its own inside
   braze_prereg, and the mirror was left on the kick diode, which carries nothing once the kick is
   released. At fast with the 100 us ramp, ok then rose at vdda = 1.7 V, fell at 2.8 V and rose
   again at 125 us. While ok was low, vreg stayed near 2.33 V instead of 2.45 V, and VREF settled
   only 41.3 us after the 3.0 V crossing (startup row missed). We did not find what loaded vreg
   in that state. The ibn diode is now a port of braze_prereg (ibias) and the comparator's tail
   mirrors it again, and the same run settles before the crossing.

Amplifier loop still negative at DC
   With the vreg-ibn loop gone, the amplifier loop's return ratio still had a phase of about
   -178 deg at 10 Hz at every corner. loop_amp read the injected voltage at vg against ground, so
   the circuit behind the return ratio's poles held vg at a fixed voltage while vreg moved. There
   the output stage loads vreg by about 19 nA per volt of out, vreg moves the mirror currents
   through their gate-source voltage, and the amplifier's whole gain closes a regenerative loop.
   The return ratio therefore had a pole in the right half-plane, and its phase rose from
   -178 deg at 10 Hz to about -93 deg at 10 kHz (tt). Cascoding the output stage cut the coupling
   155 times and was still not enough at slow and fast. In a copy of the loop_amp deck at tt with
   vreg tied through 10 Ohm to a source at its own level, the same reading gave +1.5e5 at 10 Hz,
   and through 300 Ohm it was still negative. Mending it in the pre-regulator would need vreg's
   impedance below about 100 Ohm up to a few hundred hertz, where the pre-regulator gives
   8.2 kOhm, flat to 100 kHz, with vg held. The mirrors and Chold take vg against vreg, so
   loop_amp now reads the injected voltage against vreg. That return ratio has the same
   closed-loop poles (one plus either has the same zeros), a DC value of +1.1e5 to +1.5e5 and its
   first pole near 15 Hz in the left half-plane, so its margin is read the usual way.

Amplifier margin and the capacitor on vreg
   Read against vreg, pm_amp was 41.4, 46.9 and 45.9 deg at tt, slow and fast (loop_amp) with
   5 pF on vreg, where the angle between the old return ratio and -1 had given 53.6 to 58.4 deg,
   and step_amp overshot by 19.9, 18.6 and 19.3%. At the amplifier's crossing vreg moves with the
   core current, and that motion adds phase to the loop, so a stiffer vreg costs margin. At tt,
   45 pF more on vreg gave 36.2 deg (a copy of the loop_amp deck), 2.5 pF gave 49.0 deg
   (loop_amp), and 1.26 and 0.6 pF gave 52.8 and 51.7 deg (copies of the deck). C2 is now
   1.26 pF, which gives 52.8, 52.6 and 54.5 deg in loop_amp at tt, slow and fast. All of these
   were AC readings after the transient operating point, which are wrong wherever an npn13G2 is in
   the loop (see AC analysis after the transient operating point). step_amp's overshoot of 19% at
   5 pF backs the trend, and C2 has not been revisited with the transient reading.

Trim follower with a negative margin
   The first follower for the vref-over-rppd unit was a PMOS-input pair driving an NMOS stage, a
   PMOS diode and three PMOS copies into the strip. Its loop had 68 dB of gain and crossed at
   2.2 MHz, above the poles of the strip and of the diode, with a margin of -50 deg (loop broken
   at the follower's r input in a copy of the cell, tt, not kept). Closed-loop AC from vref to r
   peaked by only 1 to 4 dB and did not show it. An NMOS source follower (MNF) now drives the
   strip, so r is a low-impedance node and the strip's own pole drops out of the loop, and n1
   with 0.5 pF is the only slow node. The same broken loop gives 45 to 48 dB, a crossing at 260
   to 540 kHz and 87 to 88 deg (ss 0 C, tt, ff 110 C), and a 10 mV step on vref settles at r
   without overshoot in trim_step at tt, slow and fast.

Trim step from a constant unit current
   With the unit current set by vref over the strip alone, the step still drifted 11.3 to 12.0%
   from 0 to 110 C (trim_step at tt, slow and fast). gm1 of the input pair falls about 12% over
   that range, because its tail follows a mirror leg that is not purely PTAT and the pair is not
   in deep weak inversion. A third of a PTAT copy (MPS, an eighth of a mirror leg, through a 3:1
   NMOS mirror) is now taken from the reference diodes, so the unit falls with temperature as gm1
   does, and the drift is 4.3 to 5.2%.

Benches and measurement
-----------------------

Cold operating point of the whole analog section
   A plain ``.op`` of ``braze_analog`` ran for 3.5 minutes and ended with every node at NaN.
   The reference has a zero-current state, and gmin and source stepping wander between it and
   the working point. Node sets from the end of a power-up transient did not help either,
   because the internal nodes of the PSP and r3_cmc models cannot be given one, and Newton
   failed from the near solution. The AC benches now take their operating point from
   ngspice's transient op (``optran 0 0 0 20n 60u 0``), which powers the circuit up from all
   nodes at zero and keeps the end state. It needs a tight ``reltol`` (see the next notes); at
   ``1e-3`` it stops with 'timestep too small'.

DC temperature sweep has no starting point
   ``dc temp`` runs its own transient op for the first point, and that one stopped on
   'timestep too small' at 0, 27 and 110 C with every step size tried, while ``op`` on the same
   deck succeeded. The tc bench now runs one ``op`` at each of 13 temperatures, each a fresh
   power-up with the calibrated code held by drivers, and each in its own ngspice run, because
   a second ``op`` in the same run once failed at 27 C.

npn self-heating and saturation stop the solver
   Power-up transients stopped with 'timestep too small' on Q2 or on the detector npn, at
   different times for different bench set-ups: at slow with the trim at full scale, in the slow
   loop bench, and at tt once the kick was made stronger. Changing gmin, the iteration limit or
   the integration method only moved the failure. With the self-heating of every npn13G2
   turned off (``selft=0``) the failures on Q2 stopped. At 1.5 uA and 0.7 V each npn heats
   itself by about 0.01 K, so the model loses nothing that matters here. The kit's symbol prints
   only ``Nx``, so the schematics carry ``Nx="1 selft=0"``. The remaining failures were all on
   the detector npn, which sits in deep saturation (12 mV across it) in a working core, and
   they stopped the operating points of the psrr bench at slow and of two tc temperatures. The
   detector is now an NMOS (see above). Even so, the psrr operating point at slow and the
   100 us start-up at slow still stopped on Q1a. With ``reltol=1e-5`` instead of ``1e-4`` both
   completed (the psrr point took 50 s), so every bench now uses ``reltol=1e-5``, which makes the
   top runs slower. The benches also keep ``gmin=1e-11``, which cured one of the failures before
   the causes were found and adds only 10 pA at 1 V. The power-up benches have since moved to KLU
   at ``reltol=3e-5`` (see Long steps as the core starts).

Calibration run at fast stops on a resistor's thermal node
   With every bench at ``reltol=1e-5``, the tc bench's 27 C calibration transient at fast stopped
   at 10.7 us on 'timestep too small' at the self-heating node (dt) of an rppd in braze_startup,
   after a singular-matrix warning at the next strip of the same divider. The run completes since
   the divider's 54 strips became five instances and the calibration transient moved to KLU at
   ``reltol=3e-5``. Both changes went in together, so we cannot say which one mended it.

Middlebrook current ratio with the wrong sign
   The first loop benches took Ti = i(vinject) / (1 - i(vinject)), and a later change put a minus
   sign in front of it, which was wrong. i(vinject) is the current from the injection node into
   the driving side, and the ratio of that current to the one into the loaded side is positive,
   Ti = +i_y / i_x. On an ideal test loop with a return ratio of 33.3 the positive form gives 33.3
   and the minus form -96. The minus form had read the old amplifier loop's margin as 50.3 deg at
   tt, where the right form gives 43.2 deg. Both loop benches and the block loop bench use the
   positive form.

Top run too short at slow
   At slow the logic raises ready at 45.2 us, and a 62 us run left 16.8 us after it where the
   offset readback needs 20 us. The top run is now 70 us.

Parameters in ``.meas`` inside ``.control``
   ngspice does not expand ``{param}`` there ("cannot evaluate right hand side"). The logic
   bench and the idd bench export the values with ``.csparam`` and read them as ``$&name``,
   and the tc bench writes the number into the deck.

``ready`` glitch at power-up
   From a random state, ``ready`` is high for about 0.2 us before the reset takes hold. A
   measurement of its first rise therefore read 0.2 us. The idd and tc benches take its last
   rise, and the logic bench measures it from 1 us on.

Held code without the half-LSB step
   The tc bench first held only code[5:0] and left h low, which is wrong whenever the rounding
   step sets h. It now reads h at the end of calibration and holds it too. The 1.35 mV between
   the calibrated VREF and the held one at 27 C that led us there did not go away with this
   change. It went away with the new trim, which points at the trim follower described above:
   the tc bench at tt now gives 0.599121 V for both.

Planted faults that stop the solver
   The first planted circuit faults moved VREF (Q1 with its eighth unit left floating, then
   R1 one unit short). Both made the top run at tt stop on 'timestep too small' (on Q2 in the
   second case), and a crash does not count as a catch. The planted fault now halves the Miller capacitor, which
   the loop_amp bench reads as 21.5 deg at tt instead of 53.6 deg.

Code models set trtol to 1
   Any XSPICE code model (here the d_cosim logic and its bridges) makes ngspice drop trtol from 7
   to 1 for the whole circuit. ``set xtrtol=7`` restores it and cut a tt top run by 30%, but the
   slow top run then stopped at 9.98 us on 'timestep too small' at Q1a, so trtol stays at 1.

Long steps as the core starts
   At ``reltol=1e-4`` the top runs finished at every corner, but the 100 us ramp at tt stopped at
   74.5 us at Q2, and with tmax 100 ns the tt top run stopped at 8.3 us at Q1a. Both happen as the
   core starts with vreg near 1.3 V, and once the first long step fails, Newton fails at every
   shorter step down to 1e-19 s. rshunt=1e12, the default gmin, itl4=40, bypass=0, a smaller
   abstol or vntol, method=trap and ideal resistors in place of the core's rppd did not help. The
   power-up benches run with KLU at ``reltol=2e-5``.

Stops at the logic's edges
   With the comparator and the Miller hold merged, CI's slow sample 7 of top stopped at 17.7 us,
   2.7 ns after a clock edge, as rst fell. The log shows the npn13G2 temperature limiter receiving
   NaN and then a singular matrix at an internal node of an rppd strip of the core, so Newton had
   already left the circuit's range before the device named in the error. We looked for a node
   without a path first:

   - Every node of the run saved and read at the last accepted step. No node was beyond 5 V or
     not a number, so the last accepted point gave no hint.
   - Explicit 1 TOhm shunts to ground on every node of our own blocks. The sample finished. The
     same shunts on the core alone, the amplifier alone, the pre-regulator with the start-up
     block, the trim with the switches and the comparator, or the shifters with braze_porv, each
     stopped at the same step. Only the core and amplifier together let it finish.
   - ``rshunt=1e15`` stopped at the same step, and ``rshunt=1e12`` let it finish. With
     ``rshunt=1e12`` all 20 samples of CI's draw finished, but the second draw (``make
     top-second-seed``, schematics) still stopped 5 of its 10 slow samples, each within 3 ns of
     a clock edge, at Q1 of the pre-regulator or Q1a of the core.
   - The trapezoidal rule in place of Gear, at ``reltol=2e-5``. It finished all six samples that
     Gear had stopped, but in the next runs, after the power-on stack and the amplifier's layout
     changed, it stopped CI's slow samples 1, 7 and 10 and slow sample 20010 of the second draw.
   - ``reltol=1e-5``. CI's slow samples 1 and 7 finished with either method, and sample 20005 of
     the second draw with Gear and the shunts. With the trapezoidal rule alone the second draw
     still stopped slow samples 20004 and 20006, and 20004 finished with ``rshunt=1e12`` added,
     as it did with every rppd drawn as an ideal resistor.

   The stop therefore depends on how the steps meet the logic's edges, and any change in the
   circuit moves it to other samples. The last stopped sample shows a singular matrix at the
   pre-regulator's divider node b and Q1's collector before the npn13G2 NaN, and it finished with
   ideal resistors in place of the rppd strips, so the kit's rppd model in a Newton step far from
   the solution is a likely party. Where both methods finish, VREF agrees to 3 uV, and the
   trapezoidal rule took about 20% less time. The transient benches that run the whole macro use
   ``method=trap reltol=1e-5 rshunt=1e12``, which took 1.5 to 2 times as long as
   ``reltol=2e-5`` on a shared machine. The crossing run of the start-up block (startup_ramp, ss
   with bcs passives) keeps Gear with ``rshunt=1e12``, which let it finish.

   The close bench (``make close`` on 54da451) still stopped 9 of 30 runs, 6 of them within 5 ns
   of cal rising, as braze_cmp powers up. While cal is low its header MH is off and the nodes vc,
   a, b, c and the release chain have no path to either rail. In copies of three stopped runs,
   seven 0.5/0.45 um NMOS gated by calb, pulling vc, a, b, c, r2, rz and rzd to vss, let two of
   them finish. These pull-downs are now in braze_cmp (see "Comparator nodes without a path while
   off"), and ``make comparator`` passes with them.

   With them, ``make close`` still stopped 3 of 30 runs a few ns into a control edge (cal rising
   at 5.0 us, rst falling at 6.0 us, short opening at 8.0 us), each after the npn13G2 temperature
   limiter received NaN and then on 'timestep too small' at Q2 of the core. All three finished
   with steps of at most 2 ns, and at 5 ns the first of them still stopped. On that first sample,
   Gear, the default solver in place of KLU and ``itl4=200`` each stopped at the same step, while
   ``cshunt=1e-17``, ``cshunt=1e-16`` and ``xmu=0.4`` each let it finish. ``cshunt=1e-17`` in
   every whole-macro bench then stopped close slow sample 7, which had finished before, and slow
   sample 20008 of the second draw, so a capacitance on every node only moves the stops, and it
   is not kept. A step that spans a control edge is what ends in the NaN: once Newton diverges
   there, no shorter step from the last point recovers. The design runs (``make close``, ``make
   sequences`` and ``make top-second-seed``) therefore take steps of at most 2 ns, and on 78ddba5
   all of their runs finished: 30 of 30, 36 of 36 and 20 of 20. The CI benches keep ngspice's own
   choice (20 ns in top), under which CI's own draw finishes. At 2 ns a slow top run takes about
   35,600 steps against 12,700, which in every CI transient would take CI past its CPU budget.

Top run time
   A top run at tt took 178 s of CPU time on d0a1a9a
   (``signoff sim signoff/braze.toml top --corner tt --samples 0``, both blocks extracted, with
   other simulations on the machine), for about 13,100 accepted steps: 80 a microsecond while the
   logic only clocks and 400 to 900 during the search. Three changes were each run once on a copy
   beside it. Ending the run 6 us after ready, with the offset read from 3 to 5 us after it, gave
   171 s; VREF and the difference of x and y had settled within 0.002 uV a microsecond after
   ready. ``set xtrtol=7`` in place of the trtol of 1 that the XSPICE devices set gave 133 s, and
   ``reltol=2e-5`` gave 156 s. None reaches 90 s, and the last two are settings under which
   samples stopped before (see the previous note), so none is kept and the budget stays listed.

Start-up fault read as an error
   The psrr deck wrote nothing when the operating point's VREF lay outside 0.55 to 0.65 V, so a
   false operating point could not read a high rejection. The planted start-up fault (the core
   kick on the run detector's wrong sense) put VREF at 0.94 V, and psrr_10k then had no value, an
   error that the faults check does not count as a catch. The deck now writes the rejection at
   whatever point the power-up reached, and the project's own row psrr_vref_op holds that point's
   VREF in the window. With the fault psrr_10k reads -0.1 dB at tt and the fault is caught.

Comparator bench at ff with wcs passives
   The comparator bench finds no operating point at ff MOS with wcs passives: the first Newton
   step meets a singular matrix at the base nodes of Q1, and gmin stepping, source stepping and
   the transient operating point all fail. rshunt=1e12, dropping the nodesets and KLU did not
   help. With an optran ahead of the op the point is found, but every trial then reads the same
   sign, so that change is not kept. It stays open in the pending list.

Merged resistor strings
   Each series string of rppd strips is now one instance in the schematic, of length
   N x l + (N - 1) x 0.2757 um, which keeps the resistance within 0.5 ppm because each strip end
   adds 70 Ohm over a width of 0.506 um. A merged instance drops the join contacts
   (-950 ppm/K) and puts each string's capacitance at its two ends, so tc at tt moved from 11.48
   to 12.17 ppm/C and psrr_1m from 66.2 to 64.9 dB in the same bench. VREF at tt did not move
   (0.599121 V). The drawn layout keeps the joins. The amplifier's two load strings were merged
   later in the same way, which cut a top run at tt from 93 s to 73 s.

Sample stopped at the close
   With the Brokaw pre-regulator and the merged strings, slow mismatch sample 8 of the CI run
   stopped at 27.7 us, as the loop closes after calibration, on 'timestep too small' at Q1 of the
   pre-regulator's Brokaw pair. rshunt=1e12, maxord=2 and trap did not help, and reltol=2e-5
   and 1e-5 both finished. The power-up benches now run at ``reltol=2e-5``, and a top run at tt
   takes 78 s.

AC analysis after the transient operating point
   loop_prereg read the pre-regulator's return ratio as negative at DC at tt and slow (-10 at
   tt), while step_prereg regulated at every corner, and the AC readings moved with the
   integration method and with changes that should not matter. The cause is ngspice's VBIC model,
   which the kit uses for npn13G2. It keeps its small-signal conductances from its last load, and
   in a transient load each of them holds a junction capacitance times the integration coefficient
   (1.5/h for gear). Before an AC analysis ngspice loads every device once more to store its
   small-signal values, but VBIC then stores only its capacitances. After a DC operating point the
   last load is a DC one. After optran it is the last time step of the power-up, which is cut short
   to end at the final time, so the error changes from run to run. In loop_prereg at tt, Q1 of the
   pre-regulator showed gpi = 6.4 uS and gmu = 0.88 uS at 1.1 uA, against 57 nS and 1.2 nS from a
   plain operating point of the same device. The divider node b then followed sense by 0.12
   instead of 0.46, and the Brokaw pair's differential gain changed sign. In a one-device deck the
   AC gain of an npn13G2 stage moved from 13.76 to 13.08 after optran, while a PSP MOS stage gave
   5.797 both ways. A direct Newton solve from the optran point, which would store clean values,
   ended at NaN after 8 minutes.

   loop_prereg and loop_amp now power up in a transient and read the return ratio there. A voltage
   step in series with the broken node and a current step into it give the waveforms of the two
   Middlebrook injections, and the spectrum of each waveform is the Fourier sum of its increments
   over a 20 us window, taken at 20 points a decade. The edge's own shape cancels in Tv and Ti, and
   T = (Tv Ti - 1) / (Tv + Ti + 2) as before. On a linear two-pole test loop the method gave the AC
   analysis's crossing and margin within 0.2% and 0.01 deg (29.03 and 88.13 deg). The break at
   sense itself is sound: the DC return ratio read this way agrees with step_prereg's settled share
   within 6%, and the second path from vreg through the core and ibn back to the pre-regulator has
   a return ratio of 0.008 with vg held (loop_amp's inner figure). psrr is now read from a supply
   step in the same way (next note).

Supply rejection from a supply step
   psrr powers the macro up with the trim code held at +5 by kit drivers, steps vdda by 0.3 V over
   50 ns at 50 us, and takes the spectra of the increments of vdda, vreg and vref over the 30 us
   that follow (``braze_measure/psrr.py``). The step spans as much of 3.0 to 3.6 V as the corner
   allows: up from 3.0 V at slow, down from 3.3 V at typical and from 3.6 V at fast. The DC figure
   comes from the levels before the step and over the window's last eighth, and the run fails
   unless the last two eighths agree within the resolution. At ``reltol=1e-5`` the solver's
   tolerance at vref is about 7 uV, so a move under ten tolerances (70 uV, or 72.6 dB on 0.3 V)
   gives only the floor that it proves, and the run log marks such a figure. At typical vref moved
   by under 0.01 uV between the settled levels, so psrr_10k is such a floor at every corner. The
   1 MHz figure is resolved (vref moves by 1.1 to 1.4 mV within 0.2 us of the step) and lies within
   0.1 dB of the 100 mV sine bursts that were run on the drawn blocks outside the project (46.4,
   46.5 and 45.6 dB at typical, slow and fast). On a linear deck with poles at 100 kHz and 1 MHz
   (``tests/cases/psrr_method.sp``) the step reading and an AC analysis of the same deck agree
   within 0.02 dB from 10 Hz to 1 MHz, and ``tests/test_psrr_method.py`` holds them within
   0.05 dB in CI. A run takes about 45 s of CPU time a corner. psrr_core_db, the core's share, is
   a floor at every corner, because vref's settled move is under the tolerance while vreg moves by
   about 1 mV.

   The settling check cannot see a slow tail whose whole size is under the resolution. A first
   test case with a 1 kHz pole on a -70 dB path passed it and printed a floor of 72.6 dB where
   the true rejection is 70 dB, so that case now carries -40 dB on a 10 kHz pole, which the check
   refuses. In the CI run of fa65ccb vref stays within 0.014 uV of its final level from 20 us
   after the step to the end of the window at every corner, and the step reading at 1 MHz matches
   the sine bursts, but a tail slower than the 30 us window and smaller than 70 uV would still read
   as a floor.

Steps of the amplifier loop bench 20 us apart
   loop_amp applies its current step 20 us after its voltage step, while the amplifier loop's
   first pole lies near 15 Hz, so the first step's tail could enter the second window. With the
   steps 40 us apart (a copy at tt, both blocks extracted) the margin read 74.69 deg, against
   74.72 deg in the CI run of 78ddba5, so the windows do not disturb each other. The 68.6 deg that
   a second-order loop would give for step_amp's overshoot at tt is therefore not a fault of the
   window. The amplifier loop has Rz's zero and more than two poles, and such a loop need not
   follow the second-order relation between overshoot and margin.

Inner loop measured from a new operating point
   loop_amp measures the vreg-ibn loop with vg held at its own level, which needs a second
   power-up. Where the held circuit is regenerative it lands elsewhere (the old design went
   to vref near 0 V and vreg of 1.73 V), so the bench prints the inner figures only when the held
   vref stays within 1 mV of the first operating point.
   The hold stays on ground: held against vreg, as the amplifier loop is now read, the amplifier's
   output current flows through the hold into vreg and the held vref moved by 35 to 42 mV.

Thermal node of npn13G2 with selft=0
   With ``selft=0`` the kit's npn13G2 sets its thermal resistance to zero, and the VBIC thermal
   node of each instance is then tied to nothing. Samples of the close bench and of the power
   sequences stopped on 'timestep too small' at Q1 of the pre-regulator at control edges (6 of
   30 close runs). The extracted core keeps the kit's self-heating, because extraction drops
   ``selft=0``, and the stopping close sample (tt, sample 6) finished with self-heating on, so
   every npn13G2 now keeps it. That did not cure the stops: ``make close`` then stopped 6 of 30
   runs again (1 at tt, 5 at slow), now at Q2 of the core, at the same control edges. The stops
   are listed in ``signoff/pending`` (dr22_solver_stops).

Logic model path in the tc bench
   The tc bench writes its own decks, and ngspice expands ``$ROOT`` in an ``.include`` path
   but not in the d_cosim model's ``simulation`` path, so the calibration ran with no logic
   and its measure of ready failed. The bench now writes copies of the macro's three SPICE
   files into its run folder with the path made absolute, and treats a failed load in
   ngspice's error output as a failed run.

Stale start-up block bench
   ``startup_dc`` swept vdda slowly with stand-ins for the core and the amplifier. Its
   stand-ins no longer matched braze_startup (no ``y`` for the run detector, no ``ibias``),
   its transient started from a DC point at full supply, so ok never rose, and with the
   stand-ins mended the DC point failed. The deck was retired. The ok and power-on points are
   read from ``startup_ramp100`` and the top and startup benches.

Core sweep at ss with bcs passives
   ``core_tc`` sweeps temperature downwards from 110 C with an ideal loop amplifier of gain
   1e4. At the crossing of ss MOS with bcs passives its first point found no DC solution,
   while an upward sweep failed at slow. A gain of 3e3 solves at every corner and every
   crossing and moves the tt figure from 12.6 to 13.0 ppm/C.

Calibration logic and its co-simulation
---------------------------------------

Comparison operators in ``let``
   A ``>`` inside ``.control`` is taken as output redirection, so the line failed without an
   error. We use ``gt`` and ``eq``.

Output flip-flops not randomised
   Verilator left flip-flops that are also output ports at zero while it randomised the rest,
   so the model did not start from a random power-up state. Every output is now driven from an
   internal ``*_q`` register.

Stock Verilator shim
   ngspice 45's shim ignores the model card's ``sim_args`` and frees its Verilator context at
   the end of set-up, leaving the model pointing at freed memory. ``rtl/vlng.mk`` builds from a
   patched copy that passes the arguments (``+verilator+rand+reset+2``, a fixed seed) and keeps
   the context. In the whole-macro decks the argument string was still cut short, so the
   patched shim also sets the random reset mode and seed itself.

Trial slot one clock longer than planned
   The two-flop synchroniser on ``cmp`` delays the comparator's answer by two clocks, so a slot of
   three clocks decided on the previous trial. Each trial is now four clocks (five for the last
   three), 31 clocks in all instead of 24, which adds 3.5 us to the start-up.

ok dropping during the settling wait
   The sequencer read ``ok`` only while it waited for it, so a drop of ``ok`` during the
   eight-clock wait that follows still let the search start, with the supply possibly out of
   range. The logic testbench's case with ``ok`` high for five clocks and then low caught it
   (``cal`` rose with ``ok`` low). The wait now returns to waiting for ``ok`` when the
   synchronised ``ok`` falls. ``ok`` is still ignored once the search has begun. At fast on the
   100 us ramp, where ok rises before vdda reaches 3.0 V (DR34), the startup bench's figure moved
   from -7.9 us to 18.4 us with this change (CI runs of 78ddba5 and 44d13cb).

Start-up and power-on
---------------------

Power-on pull-up stack at -8 V
   The power-on detector holds porb up through a weak PMOS pull-up from vhv with its gates on
   vss. It was first drawn as twelve 0.5 um by 50 um devices in series. In the device-voltage
   run at fast with a 1 us ramp (on 2bee882), the inner nodes of that stack swung to -8 V while
   vhv rose through the PMOS threshold, which put 9 V across the devices for up to 0.9 us. Each
   inner node is reached only through the channels of two devices that are off at the start.
   As vhv turns a device on, the model takes the drain's share of its channel charge from the
   inner node, and for a 50 um device that charge is far larger than the node's own
   capacitance, while the channel is too slow to refill the node within the ramp.

   One 0.5 um by 100 um PMOS with its gate on the ok tap was tried in its place. Once por was high
   it drew about 0.3 uA from vhv through M41, which lowered vhv from 0.80 to 0.73 of vdda. At
   slow, 3.0 V, the ok tap then sat at 0.613 V, below the untrimmed VREF of samples with a high
   VREF (0.629 V in slow sample 3), so ok never rose and 3 of 10 slow samples did not calibrate.

   The pull-up is now sixty 0.5 um by 10 um PMOS in series (MPOR1 to MPOR60), the device length of
   the run detector's stack, whose inner nodes had stayed in place. It keeps the 600 um of gate in
   series, so it draws as much from vhv as the old stack (37.0 against 36.6 nA at tt with vhv at
   2.41 V, 27.8 against 27.5 nA at slow and 40.1 against 39.7 nA at fast, in a DC operating point
   of the two stacks alone). Its gate area is unchanged. In ``make device-voltages`` on d566d61
   its inner nodes stay between -0.03 V and vhv with the 1 us ramp. In a copy of that deck cut
   short at 8 us, por_h and vreg follow the old stack's power-up within 10 mV, while a stack of 40
   devices of 15 um still dipped to -0.33 V and one of 30 devices of 20 um to -1.84 V, so we kept
   10 um. On d566d61 the startup bench gives ready at 30.8, 31.2 and 29.9 us with the 1 us ramp
   and 18.8, 18.2 and -7.9 us with the 100 us ramp at tt, slow and fast, and top at tt (no
   samples) gives VREF 0.5990 V, as in the CI run of b1eb071, with ready at 32.7 us.

ok threshold below the highest untrimmed VREF
   The ok comparator compares tap_ok with vref. The divider was sized for vhv at 0.80 of vdda,
   but the run detector's pull-up draws about 0.3 uA from vhv once the core runs, so vhv sits
   at 0.73 of vdda and tap_ok met a vref of 0.6 V only at 2.94 V of vdda. With the extracted core
   the untrimmed VREF of some slow samples is 0.629 to 0.645 V, so at slow, 3.0 V, ok never rose
   and 2 or 3 of the 10 samples never calibrated. ROK is now 13 strips and RMID 28, which puts
   the crossing near 2.7 V for 0.6 V and below 2.95 V for 0.645 V, and moves the power-on tap up
   by the same strip.

Level shifters
--------------

Negative down-shifter delay
   The NAND of ``braze_lsdn`` switches near 0.6 V, well before the middle of a 10 ns input edge,
   so the measured delay came out negative. The bench now drives 1 ns edges.

Core layout
-----------

``layout/braze_core.tcl`` draws braze_core in Magic with the kit's device generators, and reads
the npn13G2 cell from the kit's GDS library. ``make layout`` writes
``build/layout/braze_core.gds``, which ``signoff/braze_core.toml`` judges. The block is
134.5 um by 72.2 um, 9,711 um2 of drawn area against the 0.012 mm2 budget.

From the bottom, the floorplan holds:

- the resistor row, 130 rppd strips of 0.5 um by 17.62 um and a shorted dummy at each end, with
  the series links on metal2 tracks above and below the strips;
- five metal4 buses (q1, x, y, vref, vss) that collect the string ends, the cascode outputs and
  the npn array;
- MB1 and MB4 in the well and MB3 and MB2 beside it on their own substrate tie, under the
  cascode row (dummy, MC5, MC3, MC1, MC2, MC4, MC6, dummy);
- the 3x3 npn13G2 array right of the cascode row, with Q2 in the centre;
- the mirror row along the top, with one metal2 track for each leg above it that joins the
  leg's two drains to its cascode.

The well holds the mirror row, the cascode row, MB1 and MB4, and is tied along the top and
through its middle. The 5 pF capacitor is one 58 um square over the left half of the block, on
metal5 and TopMetal1 above all the routing. Its bottom plate is vss and screens the strips and
buses under it.

We matched the core as follows:

- Each mirror M1 to M6 is two fingers of 4 um by 8 um, placed in one row as
  D 5 3 1 2 4 6 6 4 2 1 3 5 D, so every mirror has its centroid at the row's centre and M1 and M2
  sit in the middle.
- The cascodes are one finger each, in the same order about the same centre, with a dummy at
  each end.
- R2A and R2B strips alternate across each outer part of the resistor row, R3 and then R1 sit in
  the middle, and the right half mirrors the left, so every resistor has its centroid at the
  row's centre.
- Q1's eight units surround Q2.

The figures below are from ``signoff run signoff/braze_core.toml`` except where named. The
core_vref bench holds the extracted core on an ideal 2.4 V vreg with an ideal loop amplifier.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, the kit's KLayout deck
     - 0 errors
   * - lvs
     - match
   * - Drawn area
     - 9,710.9 um2
   * - Extracted wiring capacitance
     - 692 fF
   * - core_vref at tt, slow, fast
     - 0.5989, 0.6014, 0.5966 V (schematic, ``signoff sim --schematic``: 0.5991, 0.6015, 0.5969 V)
   * - LU.b, ``make rules``
     - 4.3 um at most from N+ to a substrate tie (limit 20 um)
   * - Wide-metal spaces, ``make rules``
     - smallest 0.60 um on Metal1 (rule 0.22 um), 0.50 um on Metal2, 0.62 um on Metal3 and
       0.80 um on Metal4 (rule 0.24 um)

Resistor strings short in lvs
   The schematic draws each string as one rppd of N x 17.5 um plus 0.2757 um for each inner
   pair of heads, which simulates like N separate 17.5 um strips with the model's 70 Ohm heads.
   lvs adds the lengths of series strips and knows nothing of the heads, so with 17.5 um strips
   R1 read 70 um against 70.83 um, and R2A and R2B 945 um against 959.6 um, outside its 1%
   tolerance. The strips are drawn 17.62 um long, which brings every string within 1% (R2A and
   R2B at -0.85%), makes each resistor about 0.7% higher than in the schematic and keeps their
   ratios within 0.1%. VREF of the extracted core is 0.17 to 0.25 mV below the schematic's,
   and we have not split that between the strip length and the extracted junctions. The
   schematic can take 17.5 um strips back once it draws each string as N unit
   instances in series, which lvs merges to the same length on both sides.

npn13G2 lost under the thick-oxide marker
   With one marker over the whole block, Magic read every emitter as the thick-oxide npn13G2V
   and lvs found no npn13G2. The marker now covers the block except the npn array, and its
   edge is 0.27 um clear of the tie under the array (TGO.a).

Generator limits
   The cap_cmim generator stops at 30 um, so the 58 um square is painted as metal5, MIM and its
   contact. The rppd generator's metal2 head pads are 0.133 um2 (M2.d asks 0.144 um2), so every
   pad is widened, and with ``vias 0`` it draws no head contacts at all. Magic writes the
   thick-oxide and EXTBlock mask hints to GDS but drops their values from the .mag, so only the
   GDS is used.

Cascode row beyond the well tie
   With the well tied only along its top, the cascode row lay more than 20 um from it (LU.a).
   A second tie runs through the middle of the well and reaches vreg through the first mirror
   dummy's source. A first riser stopped 0.6 um short of that source, which lvs reported as
   MB4 reaching its net only through the well.

Mirror fingers move the amplifier loop
   lvs merges the two 4 um fingers of each mirror into the schematic's 8 um device, but they do
   not simulate alike. We ran loop_amp from a copy of ``signoff/braze.toml`` that gives
   braze_core its layout key, with the core's wire loads (x, y, vref, vgcore, iptat) taken out
   of a copy of ``braze_analog``. At tt the extracted core gave pm_amp 59.8 deg with the return
   ratio positive at DC (+0.8 deg), against 56.3 deg and -178.3 deg for the schematic core in
   the same copy (53.6 deg in ``signoff/braze.toml`` itself). The schematic with each mirror as
   two 4 um instances gave 66.8 deg and +0.6 deg, while the schematic with each string drawn as
   N x 17.62 um kept the negative sign (53.9 deg), so the fingers cause the change. At slow and
   fast the extracted core gave 54.6 and 57.4 deg with the negative sign at DC. The schematic
   should draw the mirrors as two fingers each, as the layout does. The same copy gave psrr_10k
   76.6 dB and psrr_prereg_db 34.4 dB at tt with the extracted core, against 82.2 and 42.5 dB
   with the schematic core, and these AC readings after the transient operating point are not
   yet trusted.

Self-heating in the extracted npn13G2
   The schematic sets ``selft=0`` on every npn13G2, and the extracted netlist has no such
   parameter, so its npn13G2 simulate with the kit's default self-heating. The power-up of psrr
   and loop_amp at tt and core_vref at every corner completed with it. With ``selft=0`` added to
   the extracted netlist loop_amp at tt gave 59.5 deg against 59.8 deg.

Amplifier layout
----------------

``layout/braze_amp.tcl`` draws braze_amp in Magic with the kit's device generators. Every device
size is set once in a table at the top of the script, so a change of Rz, Cc or a switch in the
schematic is one edit there. The small drawing procedures (shapes, wires, via stacks, labels,
device generation and placement) are shared with the core script in ``layout/draw.tcl``.
``make layout`` writes ``build/layout/braze_amp.gds``, which ``signoff/braze_amp.toml`` judges.
The block is 55.4 um by 60.8 um, 3,368 um2 of drawn area against the 0.004 mm2 budget.

The first cut was 66.3 um by 86.8 um (5,755 um2). It stacked every nmos row under every pmos
row, each row with channels of its own, and joined the channels through thirteen metal4 columns
in a strip along the left edge. The second cut puts the groups side by side where their heights
allow, so that they share channels, and stands the columns inside the block.

From the bottom, the floorplan holds:

- one substrate tie under the whole width;
- the load mirror row (dummy, MLA, MLB, MLB, MLA, dummy) with MN0 and MN1 to its right;
- the cascode row (dummy, MCA, MCB, MCB, MCA, dummy) on the same centres, with MD1, MD2, MKN,
  MKD and MRN to its right;
- one well that holds the unit row (dummy, MT, MS, MT, MP0, MS, MT, MS, dummy, then MRP), the
  vreg tie above it and the input quad at the left;
- the resistor row right of the quad, outside the well.

Sources and drains reach the metal2 tracks of a channel on metal3, and gates on metal1. The
routing differs from the first cut in these points:

- The vreg tie parts the channel above the unit row. The unit row routes only into the part
  below the tie, and the quad and the string ends only into the part above it, so terminals
  that rise never cross terminals that fall.
- A net found in more than one channel is joined by a metal4 column. Most columns stand over a
  gate of the unit row or of the cascode row, where no terminal rises. The build stops when a
  column's pad comes within a metal3 space of another net's upright, and when two nets that
  share a track height overlap.
- Every dummy has its gate tied to both sides with metal1 corners. The cascode dummies reach the
  substrate tie through the load dummies under them, and the quad's top dummies reach the vreg
  tie through the bottom ones, so no dummy needs a track.
- cal, calb, rst and rstb each drive one gate, so their ports are labelled on metal1 stubs at
  those gates rather than on tracks. MD1 and MD2 take their sources straight down to the
  substrate tie.
- The quad's top row lies beyond 20 um of the vreg tie (LU.a), so a second well tie stands right
  of the quad, strapped to the outer sides of its dummies.
- Cc (28 um square) lies over the lower left corner, on metal5 (out) and TopMetal1 (nc). The out
  column reaches the plate 4.7 um inside its lower edge, and nc reaches the top plate through an
  island right of the plate at its mid-height. Both follow the plate's size, so the half-size
  capacitor of the planted fault stays connected.

We matched the amplifier as follows:

- MIN and MIP are two 10 um by 2 um fingers each, placed as a cross-coupled quad (MIN, MIP over
  MIP, MIN) with a dummy at each end of both rows, so both devices have their centroid at the
  quad's centre. The gates cross between the rows, MIN on metal1 and MIP on metal2, and inn and
  inp are labelled there.
- MLA and MLB are two 5 um by 4 um fingers each in the order ABBA with end dummies, and the
  cascodes MCA and MCB repeat that order directly above them.
- RSB and RSC are nine 0.5 um by 17.62 um strips each, in four ABBA groups and a closing AB
  between two dummies. The two centroids lie 0.11 strip pitches apart, which is as close as
  two strings of nine can come in one row.
- RZ1 and RZ2 are two 17.5 um strips each, right of the string row, with a dummy at the far end.
  The gap before them keeps their ends clear of the unit row's terminals. Every dummy strip is
  shorted and tied to the substrate above the row.

The figures below are from ``signoff run signoff/braze_amp.toml`` on the second cut except where
named. The amp_offset bench holds the extracted amplifier on an ideal 2.4 V vreg and an ideal
1.5 uA iptat, with a servo on inn that keeps out at 1.4 V, and reads v(inn) - v(inp). Its row
allows 0.5 mV of either sign, half the trimmed offset of the specification, because a
systematic offset uses up trim range that mismatch needs.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, the kit's KLayout deck
     - 0 errors
   * - lvs
     - match
   * - Drawn area
     - 3,368.3 um2
   * - Extracted wiring capacitance
     - 270 fF (329 fF in the first cut)
   * - amp_offset at tt, slow, fast
     - -5.2, -4.5, -9.0 uV (schematic, ``signoff sim --schematic`` on the first cut: -3.8,
       -3.3, -7.2 uV)
   * - Supply current in amp_offset
     - 12.0 uA at every corner
   * - Planted fault (last MLA finger drawn as a dummy)
     - caught by lvs
   * - LU.b, ``make rules``
     - 17.2 um at most from N+ to a substrate tie (limit 20 um)
   * - Wide-metal spaces, ``make rules``
     - smallest 0.50 um on Metal1, 0.50 um on Metal2 and 0.30 um on Metal3, none under 0.96 um
       on Metal4 and Metal5 (rule 0.22 um on Metal1, 0.24 um above)

Track order and the amplifier loop
   We checked pm_amp with the extracted amplifier through ``signoff sim signoff/braze.toml
   loop_amp`` at each corner, one run for each corner. With the old layout in the same bench
   it read 54.6 deg at tt and 66.7 deg at fast. The first version of the second cut read 66.9,
   68.7 and 48.0 deg at tt, slow and fast. There out ran on the middle track of C3, between
   tail and pb, and its coupling to pb rose from 3.8 to 6.5 fF and to tail from 0.6 to
   3.2 fF. With out moved to the lowest track (4.8 and 2.8 fF) the same runs read 65.1, 68.6
   and 64.8 deg. We did not separate the two couplings or find the path by which they move
   the margin by 17 deg at fast and not at slow, and the AC readings after the transient
   operating point are not trusted yet (``signoff/pending``, ac_after_optran). With the
   half-size Cc of the planted fault the same bench read 37.0 deg at slow (limit 50).

Concurrent extraction
   Two ``signoff sim`` runs started in the same second from this worktree extracted braze_amp
   from the same GDS, and one of them simulated the netlist of the old layout, which another
   copy of the tree had extracted a few minutes before. Its figures equalled the old layout's
   to five digits. We start such runs some seconds apart and check that the amplifier's
   subcircuit in ``cells.spice`` of each run is the expected one.

Extracted load on lda and ldb
   Summed from the coupling capacitors of the extracted netlist, lda carries 40 fF of wiring
   and ldb 21 fF (63 and 41 fF in the first cut), because lda also feeds the load mirror gates
   and has one more track and a longer column. da and db carry 23 and 11 fF, because da also
   reaches the cascode gates. The DC offset does not see this. The reset switch shorts lda to
   ldb and the trim injects into both, so the difference can show in the transient after a
   reset. The top bench in CI calibrates through the extracted amplifier and meets
   offset_trimmed in all 20 samples, but no bench looks at the amplifier's own reset transient.

Floating dummy strips
   With the dummy strips only shorted, the operating point of amp_offset found a singular matrix
   at the dummy's node and converged only through ngspice's transient fallback. Each dummy now
   reaches the substrate through a tap above the row, and lvs drops it as before.

Fingers and strings against the schematic
   lvs merges the fingers, but, as with the core mirrors, split fingers do not simulate exactly
   like one wide device. The schematic should draw MIN and MIP as two 10 um instances each, and
   MLA, MLB, MCA and MCB as two 5 um instances each. RSB and RSC pass lvs at -0.7% as drawn, and
   each of RZ1 and RZ2 is drawn as two strips of half its length.

Calibration with out held
-------------------------

The amplifier output no longer decides the trials. While cal is high, MKN parts the second
stage's gate (g2) from the first-stage output ldb, and Cc stays across the second stage, so out
keeps the level it had when the loop was broken. The hold switch opens a clock later and vg rests
on Chold. braze_cmp reads ldb through a 54 fF cap_cmim and drives the down shifter. It is three
NMOS common-source stages with PMOS loads, each at about 0.2 uA, behind a supply gate that is on
only while cal is high. The first stage is shorted to its trip point until about 30 ns after rst
falls. At the close, rst resets the first stage with short already open, and cal, hold and rst
fall together one clock later. Rz is now 2 x 35 um, because the switch that used to open Cc no
longer adds its resistance to the zero. pm_amp reads 58.5 deg at tt, 54.3 at slow and 56.3 at
fast, so slow misses the 55 deg aim.

.. list-table::
   :header-rows: 1
   :widths: 14 30 40

   * - Device
     - Size
     - Reason
   * - MKN, MKD
     - 2 um / 0.45 um each
     - part switch in the signal path, and its dummy on g2
   * - CIN
     - 6 um x 6 um (54 fF)
     - couples ldb to the first comparator stage
   * - MN1 to MN3, ML1 to ML3
     - 1 um / 2 um, 2 um / 4 um
     - gain stages, loads copied from MB
   * - MBN, MDS
     - 0.5 um / 20 um
     - an eighth of the iptat diode, about 0.2 uA
   * - MZN, MZD
     - 1 um and 0.6 um / 0.45 um
     - auto-zero switch and its dummy
   * - MPVC to MPRZD
     - 0.5 um / 0.45 um each
     - hold the inner nodes at vss while cal is low

Comparator inverters behind one supply gate
   The first braze_cmp was three CMOS inverters behind one PMOS gate on vreg. While rst was high
   all three sat at their trip point and drew 16 uA. When the later stages swung after rst fell,
   the drop across the gate moved the first inverter's trip, and its output ran the wrong way
   for about 300 ns. The stages are now NMOS common-source stages whose PMOS loads copy a diode
   (MB) on the same gated node, so the loads follow that node and each input trips against vss,
   as ldb does.

Supply step as cal rises
   At 0.8 uA a stage, turning braze_cmp on pulled vreg down by 8 mV at tt in the close bench.
   out, held by the parted second stage, is referred to vss, so the mirrors lost 9 mV of gate
   drive before the hold switch opened and VREF sagged by 20 mV through the calibration. The
   stages now run at 0.2 uA (MBN 0.5 um / 20 um).

Charge of the part switch
   The first part switch was a transmission gate. Its NMOS half left its channel charge on g2 as
   cal rose, out moved by Q/Cc while the hold switch was still closed, and vg moved with it. The
   switch is now MKN alone with an equal dummy MKD on g2, which turns on as MKN turns off. The
   close bench at tt then reads a VREF excursion of 8.8 mV, against 15.5 mV with the gate.

First-stage step as rst opens
   Releasing the first-stage reset steps ldb by about 35 mV at tt. With the auto-zero opened by
   the same edge, braze_cmp read the step as a positive input, and negative 0.15 mV trials were
   decided late or wrong. Dummies on ldb and a slowed reset edge made the step larger, or left a
   ringing of about 20 mV on ldb. The auto-zero now opens about 30 ns after rst falls (a starved
   inverter and two plain ones), so the step is stored on CIN. Its dummy MZD turns on only after
   MZN is off, so it takes the whole of its own charge from the input. An equal dummy kicked the
   input up by 35 mV and a half-size one down by 5.6 mV at tt, which left a decision offset of
   -0.105 mV at fast. At 0.6 um the fast corner reads 0.004 mV.

Comparator nodes without a path while off
   While cal is low, braze_cmp's supply gate MH is off, and vc, a, b, c, r2, rz and rzd had no
   path to either rail. The comparator bench then found no operating point at ff with wcs
   passives, and 6 of the 9 close runs that stopped on 54da451 stopped within 5 ns of cal rising.
   Seven minimum-size NMOS gated by calb (MPVC to MPRZD) now pull those nodes to vss while the
   comparator is off. The comparator bench then found its point at ff with wcs passives and
   decided all eight cases there, and ``make close`` finished 27 of 30 runs at ngspice's own
   10 ns step (the other three stopped a few ns into a control edge, see "Stops at the logic's
   edges"). The plain operating point of the comparator bench then failed at ss with bcs
   passives, with or without the nodesets of the comparator's nodes, after gmin stepping, source
   stepping and the transient op. With ``itl1=500`` it converges at slow, fast, fast at 3.0 V
   and both crossings of the passives on d0a1a9a. An optran ahead of the op was tried first and
   is not kept: every trial of the bench then read the same sign at every corner, as at ff with
   wcs passives before.

Close run stopped on the pre-regulator
   Without KLU, the close bench stopped at the close with 'timestep too small' at Q1 of the
   pre-regulator's Brokaw pair, as a top sample once did (see Sample stopped at the close). With
   KLU at ``reltol=2e-5``, 2 of 10 samples at tt still stopped there, at 5.0 and 6.0 us, as cal
   rose and as rst fell. At ``reltol=1e-5`` the second of them finished, so the close bench runs
   there. A run that stops short prints no figures. Slow sample 10 still stops as rst falls at
   6.0 us, and with ``rshunt=1e12`` added it reached the close and stopped there, on the same
   device. The node behind it is still not found.

Raw offset read after the loop opened
   offset_raw_mv averaged V(x) - V(y) over the microsecond before hold rose. cal now parts the
   second stage a clock earlier, so that window caught the open loop, and the tt top run read
   -1.23 mV where the loop held 0.0015 mV. The window now ends one clock before hold.

Trial sign in the comparator bench
   The trial sources of the comparator bench were first written with their nodes swapped, so
   every trial had the sign opposite to its name. The 9.3 mV trials drove ldb the wrong way,
   which showed it.

Longer Rz and the close bench
   Rz at 2 x 45 um gives pm_amp of 56.0, 56.6 and 57.3 deg at tt, slow and fast. With it the
   close bench stopped on 'timestep too small' at Q1 of the pre-regulator in 2 of 10 samples at
   tt and 5 of 10 at slow, each as a control edge arrived (cal rising at 5.0 us, rst falling at
   6.0 us, or the close at 8.5 us). The samples that finished read as at 2 x 35 um. Rz stays at
   2 x 35 um, where every figure recorded here was made, until the failing node is found.

Model of the reference
----------------------

We model VREF from the core's node equations rather than from the first-order formula. Every
parameter comes from block runs that the ``model`` bench makes at the same corner, on the same
netlists as the other benches (braze_core and braze_amp extracted):

- With the mirrors off, x, y and vref are held together and swept. This gives the current of one
  npn13G2 unit (Q2) and of R3 against voltage. The same sweep with vref held 70 mV lower gives
  R2A and R2B. R1 is four strips of R2's length, and Q1 is eight units by design.
- A sweep of the mirror gate with the ports at the model's operating point gives the mirror
  ratios, taken as slopes, and the gate voltage for the model's current.
- The amplifier with the trim, held by a servo at that gate voltage, gives the input offset at
  the held code, at code 0, at +31 and -31, at each single bit and at h.

The model then solves V(x) = V(y) + Vos on these curves, with the mirror currents and the sum of
currents at vref, and is compared with braze_analog at eight temperatures from 0 to 110 C with
code +5 held. The same trim transfer drives a copy of the logic's search (sign, five magnitude
bits, half-LSB rounding) for the offset readback. Because Q1's size is design intent and not
measured, a Q1 array drawn with seven units moves vref_err_mv. In the faults check of the CI run
of 44d13cb that planted fault reads 19.03, 19.07 and 19.06 mV at tt, slow and fast against 0.037,
0.057 and 0.017 mV, and the logic's planted rounding fault gives 266 failures. The first-order
equation is kept as a check. It gives an offset gain of 4.29 V/V against 4.75 V/V from the solved
core at tt (model bench, CI run of 44d13cb), because V_EB2 and the npn current ratio also move
with the offset.

The block runs hold vreg at its 2.45 V design level, so the VREF equation has no supply term. A
change of vdda from 3.0 to 3.6 V moved the transistor VREF by about 20 nV at tt (a trial deck while the
bench was written, not kept). VREF against
vdda is the model's supply rejection instead, which the same bench takes from the pre-regulator's
and the reference's small-signal runs (below), at the settled point that the reference sweep
found at the corner's own temperature, and prints as model_psrr_10k_db, model_psrr_1m_db and
model_prereg_dc_db.

Model bench over the CPU budget
   With a 50 us power-up of its own for the small-signal runs, the model bench took about 70 s
   more a corner (run folder times of the CI run of a fresh clone of 671fb2a), and that run took
   3.57 CPU-hours, over the 3.5 that lets a 2-core machine finish within 120 minutes. The
   small-signal runs now start from the reference sweep's settled point at the corner's
   temperature, which gave the same rejection to 0.01 dB at tt and slow (``signoff sim ... model``
   on the tree of 44d13cb) and brought the bench back to about 110 s a corner in those runs. The
   CI run of 44d13cb took 3.49 CPU-hours, and three CI runs of nearly the same work varied by
   about 15 CPU-minutes.

Mirror ratio read as a quotient
   The gate sweep's port currents sit a constant few nA off the operating points at the same
   bias, so a plain quotient read a 1% mirror error and a 4.8 mV model error
   (trial runs at tt while the bench was written). The ratios are
   read as slopes of the sweep, which agree with separate operating points (1.0000).

Reference sweep at slow
   The transistor reference is one power-up at 110 C and then operating points downward in
   temperature, each started from the one before. Going upward at tt the direct solve failed
   between 100 and 110 C, where the por delay string moves by tenths of a volt. At slow, in 10 C
   steps, it failed at 100, 90 and 80 C, and ngspice's own fallback stepped gmin and the
   sources and then ran a 10 us transient, which read 0.57 mV off the settled 30 us power-up at
   110 C and took about 50 s a point. The sweep now takes 8 temperatures (110, 90, 70, 55, 40,
   27, 15 and 0 C), each point tries the direct solve alone, and a point that fails is taken
   again as the tc bench's 30 us power-up. In the CI run of 44d13cb every point of tt, slow
   and fast solved directly (reference_fallbacks 0). A 100 C point added in a trial copy at slow
   failed, and its power-up read 0.596953 V,
   as a separate 30 us power-up did.

Supply rejection of the model
   The model's PSRR comes from three small-signal transfers of the analog section at one
   operating point: vdda to vreg through the pre-regulator with its real load, vreg to vref with
   vreg held, and vdda to vref with vreg held. The operating point is a plain op from .nodeset
   values of a 50 us power-up, because an AC analysis after a transient operating point takes
   wrong npn13G2 conductances. The deck fails if that op falls back to a transient, leaves the
   settled state by more than 1 mV or loads the vreg pin. vreg is tied to its settled value
   through a 1 TH inductor, which is open to AC for the whole section and altered to 1 fH to
   hold vreg. Each transfer is fitted with poles and residues, and PSRR(f) =
   -20 log10 \|H_pre H_ref + H_dir\| agrees with the section's own AC run within 0.02 dB (``make
   model-psrr`` on c02a711 at tt, and trial runs at slow and fast). With a
   power-up waveform on vddd the DC op took vddd as 0 V, which asserted the vddd-absent signal,
   so these decks use steady supplies. At slow the plain solve met a NaN in npn13G2 with
   gmin=1e-11 and converged with rshunt=1e12, which left the tt figures unchanged.

Output noise
   Output noise is a .noise run at the same kind of operating point, in normal mode with the
   code held. The calibration is clocked and ngspice's devices are silent in a transient, so
   every noise figure is a .noise estimate. One rppd strip in the same run is checked against
   4kTR (12.163 nV/rtHz both, ``make noise`` on c02a711). Band integrals treat each interval of the spectrum as a power
   law, which is exact for white and 1/f noise. The low band is dominated by flicker noise of
   the amplifier's PMOS input pair, then its NMOS load mirror.

Ripple and yield records
   The ripple record puts a synthetic spectrum on vdda (workload and burst tones from 100 Hz to
   100 kHz, the rail's package resonance at 1 MHz, 25 MHz clock harmonics up to 100 MHz, each
   with its reason in ``braze_model/ripple.py``) and passes each tone through the model's PSRR.
   The yield record draws 2,000 fixed-seed samples of the raw offset, the trim-unit currents,
   the comparator offset, the npn13G2 areas, the mirror ratio and the rppd values. MOS mismatch
   is sigma(Vth) of 7 mV um (n) and 4.5 mV um (p) over sqrt(W L), scaled by gm/ID from the
   operating point. Each npn13G2 instance takes a 10% area spread, and rppd values come from
   the kit's own mismatch model. Each sample runs the logic's search on its own trim weights.
   VREF there is the first-order equation centred on its nominal value, so only its spread is a
   figure, and the mismatch of M3 and M4 against M2 and of R2A against R2B is left out. The
   comparator's decision offset is drawn with a sigma of 0.033 mV, its 0.1 mV budget taken as
   three sigma, and is not from a run.

Calibration logic bench and flow
--------------------------------

The logic testbench runs braze_cal in Icarus against a model of the amplifier, trim and
comparator. The offset is in LSB, and the trim adds +-(m + h/2). The comparator is reset while
rst is high and, until it resolves, shows either its last decision or the opposite of the
coming one. It resolves in 150 ns, or in a slow setting 450 ns (950 ns in the last three
trials), which is 50 ns before each slot's sampling edge.

- Two offsets a code reach every code from -31 to +31, one rounded up and one rounded down, and
  out-of-range offsets reach up to +-200 LSB. Each set runs with both comparators, and the bench
  counts large opposite trials in both orders.
- en falls during the search, during the settling wait and after ready.
- por pulses during the search, while waiting for ok, and for 10 us after ready. por is vdda's
  power-on joined with braze_porv's vddd-good, so a vddd dropout reaches the logic this way.
- ok drops during the settling wait, during the search and after ready.
- The clock stops after ready, with en low while it is stopped.

The reset test starts four copies of the logic from unknown registers with en high, and counts
outputs that are still unknown from the point where the reset has acted (the falling edge of
por, or the first clock edge when por is low from time zero) until ready.

The flow is the stock OpenROAD flow with its slang front end at 2 MHz, a 5% derate, CORNERS =
slow fast (slow_1p08V_125C and fast_1p32V_m40C) and a hold margin of 0.2 ns. CTS_CLUSTER_SIZE is
8 because of the Liberty fanout limit, and CTS_BUF_DISTANCE is 100 um. Tracks are laid on the
cell grid (0.48 by 0.42 um), the global router's layer adjustment is 0.3, and the fillers have no
decap cells. en, por, ok and cmp are asynchronous and are false paths. ``flow/slacks.tcl`` reads
the routed block back with its extracted parasitics and times each corner on its own. The
block is a die of 124.6 by 124.6 um with 34 flip-flops (``make flow`` on c9c067b).

Slips that the logic bench does not see
   Of the slips tried on copies, a cmp synchroniser cut to one flop changes no code, so the
   bench cannot see it. Every other slip tried was caught (dropped rounding, the wrong sense on
   a trial bit, a slot one clock short, settle or finish one clock short, a missing reset of s
   or ready).
