Braze datasheet
===============

Braze is a 0.6 V bandgap reference for the always-on domain, in IHP SG13G2. A pre-regulator
isolates the core and its amplifier from the shared 3.3 V rail, a Banba-style core with a 1:8
npn13G2 pair and resistive division sets VREF, and a small block of 1.2 V logic nulls the
amplifier's offset with a 6-bit trim each time en rises. VREF is a high-impedance output for a
gate load.

Every figure below comes from simulations in which braze_core and braze_amp are extracted from
their layouts (capacitance only) and the other blocks are schematics with estimated wire loads.
Each figure names its bench and corner, and the run is ``signoff run signoff/braze.toml`` unless
another is named.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - Analog supply, shared with the SoC's 3.3 V rail
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - Always-on logic supply of the calibration logic and shifters
   * - vss
     - ground
     -
     - One ground for both domains
   * - en
     - input
     - vddd
     - High enables the macro; each rising edge repeats start-up and calibration
   * - clk
     - input
     - vddd
     - 2 MHz calibration clock; it may be stopped once ready is high
   * - vref
     - output
     - analog
     - 0.6 V reference, for a gate load (1 pF in the benches, no DC load)
   * - ready
     - output
     - vddd
     - High once calibration is done and VREF has settled
   * - code0 to code5
     - output
     - vddd
     - Trim code found by the calibration (code5 is the sign)

Operating conditions
--------------------

vdda 3.0 to 3.6 V, vddd 1.08 to 1.32 V, junction temperature 0 to 110 C, clock 2 MHz. The
corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, worst-case passives) and fast (ff, 3.6 V,
110 C, best-case passives).

Power-up and calibration
------------------------

After vdda rises, the start-up block kicks the pre-regulator and the core until the run
detector sees y at the level of a conducting Q2, then raises ok. The logic is held in reset
while en, por or the delayed vddd-good of braze_porv is low. Once ok is seen, the logic waits
for the loop to settle and raises cal, which parts the amplifier's second stage from its first
stage. Cc stays across the second stage, so out, and with it vg, holds its value (a Miller
hold). The hold switch then opens so that Chold keeps vg, the amplifier inputs are shorted to y,
and braze_cmp, an auto-zeroed comparator on the first-stage output, decides each trial. The
logic decides the sign at zero magnitude, then five magnitude bits from the MSB, then a final
half-LSB step, resetting the first stage and the comparator before each trial. Each trial is
four clocks (five for the last three bits), 31 clocks in all. At the close the first stage is
reset with the inputs back on x and y, the second stage is reconnected and the hold switch
closes, so vg moves by well under a millivolt. After 12 more clocks ready rises, and code[5:0]
holds the result.

Without vddd, braze_porv forces every up shifter to normal mode (enabled, hold closed, trim at
zero), so VREF comes up uncalibrated within its untrimmed spread. When vddd returns, the
delayed vddd-good resets the logic and calibration runs again. The force of en comes from the
vreg domain, which needs en itself, so at fast with a 100 us vdda ramp and no vddd the macro
can fail to power up (see Known limits).

.. figure:: img/power_up.png

   VREF and ready during power-up and calibration at tt with a 1 us ramp (top bench, braze_core and braze_amp extracted).

Characteristics
---------------

Unless a row names another run, each figure is from the CI run of a fresh clone of 78ddba5 with
braze_core and braze_amp extracted from their layouts. The curves of VREF against temperature, of
the supply rejection and of the power-up are drawn by ``doc/plots.py`` from the tables of that
run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - VREF after calibration
     - tt
     - 0.5990 V
     - 0.594 to 0.606 V
     - top, tt
   * - VREF after calibration
     - slow, fast
     - 0.6014 V, 0.5966 V
     - 0.582 to 0.618 V
     - top, slow and fast
   * - Temperature coefficient, code held from 27 C
     - box method, 0 to 110 C
     - 11.0 ppm/C (tt), 27.6 ppm/C (slow), 6.2 ppm/C (fast)
     - 80 ppm/C
     - tc
   * - Supply rejection, DC to 10 kHz
     - lowest over the band, 0.3 V step on vdda, code +5
     - at least 72.7 dB (tt), 72.7 dB (slow), 72.8 dB (fast), the floor that the step resolves
     - 60 dB
     - psrr
   * - Supply rejection at 1 MHz
     - same step
     - 46.4 dB (tt), 46.6 dB (slow), 45.5 dB (fast)
     - 40 dB (stretch)
     - psrr
   * - Residual offset after calibration
     - 10 mismatch samples each at slow and fast
     - 0.006 to 0.098 mV (slow), 0.020 to 0.099 mV (fast)
     - 1 mV
     - top with mismatch
   * - Raw amplifier offset before trim
     - same samples
     - -3.45 to +0.77 mV (slow), -3.47 to +0.82 mV (fast)
     - reported
     - top with mismatch
   * - Start-up, from vdda crossing 3.0 V to VREF within 0.5% with ready high
     - 1 us and 100 us ramps
     - 30.8 / 18.8 us (tt), 31.2 / 18.2 us (slow), 29.9 / -7.9 us (fast)
     - 40 us
     - startup
   * - Supply current, clock stopped
     - tt, 3.3 V, 27 C
     - 32.5 uA
     - 60 uA
     - idd, tt
   * - Phase margin, amplifier loop
     - return ratio read against vreg
     - 74.7 deg (tt), 75.0 deg (slow), 75.6 deg (fast)
     - 50 deg
     - loop_amp
   * - Phase margin, pre-regulator loop
     - 
     - 67.5 deg (tt), 66.6 deg (slow), 74.9 deg (fast)
     - 50 deg
     - loop_prereg
   * - Trim LSB and range at the amplifier input
     - 27 C
     - 0.255 mV (tt), 0.253 mV (slow), 0.260 mV (fast), +-7.8 to +-8.1 mV over the corners
     - 
     - ``make trim-step`` on 54da451, schematic
   * - Trim LSB drift
     - 0 to 110 C
     - 4.7% (tt), 5.1% (slow), 4.2% (fast)
     - 10% (budget)
     - ``make trim-step`` on 54da451, schematic
   * - Close of the calibration
     - 10 mismatch samples a corner
     - VREF within 8.8 to 14.6 mV of final, core current above 0.91 of final, VREF within 0.5% 0.98 to 1.24 us after the close begins
     - 30 mV, 0.5, 5 us (budgets)
     - ``make close`` on 78ddba5, schematic, all 30 runs

.. figure:: img/vref_temperature.png

   VREF against temperature with the code found at 27 C held (tc bench, braze_core and braze_amp extracted).

.. figure:: img/psrr.png

   Supply rejection from vdda to vref in normal mode with the code held at +5, from the spectra of
   the responses to a 0.3 V step on vdda (psrr bench, braze_core and braze_amp extracted).
   Triangles are floors, where vref moved by less than ten solver tolerances.

Known limits
------------

- The kit gives each npn13G2 instance a 10% area spread. With Q1 as eight units and Q2 as one,
  this moves VREF by about 11 mV (one sigma) and tilts its TC, and the offset trim does not
  reach it. Over the top bench's mismatch samples in CI VREF spans 0.577 to 0.610 V, and a
  second draw (``make top-second-seed``, schematics) reaches 0.660 V at fast. The model's
  yield run is not built yet.
- The supply rejection is read from a 0.3 V supply step in a transient, at a solver tolerance of
  about 7 uV at vref. Up to about 30 kHz vref moves by less than ten tolerances, so the datasheet
  gives the floor that the run proves (72.7 dB), not the rejection itself. Both margins are read
  from step responses in a transient, and the closed-loop steps of ``make loop-steps`` overshoot
  by 2.1 to 2.9%.
- With vddd at 0 V and a 100 us vdda ramp at fast, en's up shifter can power up low, and VREF
  then stays at 0 V until vddd arrives (a review run of the whole macro). The project's own runs
  with vddd absent use the 1 us ramp and came up at every corner (``make sequences``). A force of
  en from the vhv domain is not built yet.
- At fast with the 100 us ramp, ready rises before vdda reaches 3.0 V (the negative start-up
  time above), and in a review run VREF then still moved by 0.7% as the pre-regulator came into
  regulation.
- A negative start-up time means that VREF had settled, with ready high, before vdda crossed
  3.0 V, which happens at fast on the 100 us ramp.
- From a random power-up state, ready is high for about 0.2 us before the reset takes hold
  (visible at the left of the power-up plot).
- During power-up with a 1 us ramp at 3.6 V, the pre-regulator's pass mirror and error pair see
  up to 3.6 V across drain and source for about 1.4 us, above the kit's 3.0 V.
- There is no curvature correction yet, and output noise has not been estimated.
- The rows still open are listed in ``signoff/pending``.

Layout
------

.. figure:: img/layout_braze_core.png

   braze_core, 9,711 um2: the mirror row with two fingers a leg along the top, the 3x3
   npn13G2 array at the right, the 5 pF capacitor over the left half and the rppd strip row at
   the bottom (``doc/layout_plots.py``).

.. figure:: img/layout_braze_amp.png

   braze_amp, 3,368 um2: the load mirror and cascode rows at the lower left with the sinks,
   drivers and switches to their right, the unit row across the middle, the input quad at the
   upper left beside the resistor strips, and Cc over the lower left (``doc/layout_plots.py``).
