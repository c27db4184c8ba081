Design notes
============

Each note records a failure met while building the first cut, with its cause and the fix.
They are grouped by block and kept in the order they were found.

Reference loop
--------------

Pre-regulator runs away at power-up
   With the real pre-regulator in place of an ideal vreg, the first top run collapsed a few
   microseconds after the kick: vreg overshot, ibn followed and the core never settled. The
   pre-regulator sets vreg from ibn over about 1 MOhm, and ibn comes from a mirror on vreg, so
   with vg held the vreg-ibn path is a positive loop with a gain of about 20. It is only held by
   the amplifier loop, which is still slewing during start-up. The reference node on ibn now has
   2.4 pF (C3, 40 um x 40 um), so the inner loop is slower than the amplifier loop, and the
   start-up completes at every corner run so far.

The amplifier loop's gain is negative at DC
   Because the vreg-ibn loop above stays closed when the amplifier loop is broken at vg, the
   Middlebrook return ratio of the amplifier loop is about 79 dB at DC with a phase of 180
   degrees, and contains one right-half-plane pole. The closed loop is stable, but the usual
   180 + phase reading gives nonsense (400 degrees). The loop benches now report the margin as
   the angle between T at the unity crossing and -1, and print the phase at DC beside it so
   that the sign of T is visible. Removing the inner loop, for example by deriving the
   pre-regulator's reference from a current that does not depend on vreg, is open.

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
   of the CI run ends in that state. Closing the hold switch without the charge step is still
   open.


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
   the causes were found and adds only 10 pA at 1 V.

Calibration run at fast stops on a resistor's thermal node
   With every bench at ``reltol=1e-5``, the tc bench's 27 C calibration transient at fast still
   stops at 10.7 us on 'timestep too small', now at the self-heating node (dt) of an rppd in
   braze_startup (xr20). This is open, and tc_box has no figure at fast until it is mended.

Middlebrook current ratio with the wrong sign
   The first loop benches injected the test current at the core side of the break and took
   Ti = i(vinject) / (1 - i(vinject)). The current into the driving side over the current into
   the loaded side must carry a minus sign, Ti = -i(vinject) / (1 - i(vinject)). Without it
   the combined gain was wrong near the crossing.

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
   the loop_amp bench reads as 29.5 deg at tt instead of 50.3 deg.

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

Level shifters
--------------

Negative down-shifter delay
   The NAND of ``braze_lsdn`` switches near 0.6 V, well before the middle of a 10 ns input edge,
   so the measured delay came out negative. The bench now drives 1 ns edges.
