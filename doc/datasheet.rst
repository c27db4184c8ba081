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
delayed vddd-good resets the logic and calibration runs again.

.. figure:: img/power_up.png

   VREF and ready during power-up and calibration at tt with a 1 us ramp (top bench, schematic).

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - VREF after calibration
     - tt
     - 0.5991 V
     - 0.594 to 0.606 V
     - top, tt, schematic
   * - VREF after calibration
     - slow, fast
     - 0.6016 V, 0.5968 V
     - 0.582 to 0.618 V
     - top, slow and fast, schematic
   * - Temperature coefficient, code held from 27 C
     - box method, 0 to 110 C
     - 12.1 ppm/C (tt), 29.5 ppm/C (slow), 5.4 ppm/C (fast)
     - 80 ppm/C
     - tc, schematic
   * - Supply rejection, DC to 10 kHz
     - lowest over the band
     - 81.8 dB (tt), 81.9 dB (slow), 84.0 dB (fast)
     - 60 dB
     - psrr, schematic
   * - Supply rejection at 1 MHz
     -
     - 46.2 dB (tt), 46.6 dB (slow), 45.6 dB (fast)
     - 40 dB (stretch)
     - psrr, schematic
   * - Residual offset after calibration
     - 10 mismatch samples each at slow and fast
     - 0.03 to 2.54 mV; 4 of 20 samples above 1 mV
     - 1 mV
     - top with mismatch, schematic
   * - Raw amplifier offset before trim
     - same samples
     - -4.91 to +4.62 mV
     - reported
     - top with mismatch, schematic
   * - Start-up, from vdda crossing 3.0 V to VREF within 0.5% with ready high
     - 1 us and 100 us ramps
     - 30.8 / 26.3 us (tt), 32.2 / 27.2 us (slow), 30.4 / -1.8 us (fast), 1 us / 100 us ramp
     - 40 us
     - startup, schematic
   * - Supply current, clock stopped
     - tt, 3.3 V, 27 C
     - 31.5 uA
     - 60 uA
     - idd, tt, schematic
   * - Phase margin, amplifier loop
     -
     - 53.6 deg (tt), 55.1 deg (slow), 58.4 deg (fast)
     - 50 deg
     - loop_amp, schematic
   * - Phase margin, pre-regulator loop
     -
     - 116.3 deg (tt), 126.0 deg (slow), 103.3 deg (fast)
     - 50 deg
     - loop_prereg, schematic
   * - Trim LSB and range at the amplifier input
     - tt, 27 C
     - 0.299 mV, -9.25 to +9.26 mV
     -
     - ``benches/blocks/trim_step.sp`` with ``sim/run``, tt
   * - Trim LSB drift
     - 0 to 110 C
     - 26%
     - 10% (budget)
     - ``benches/blocks/trim_step.sp``, tt

.. figure:: img/vref_temperature.png

   VREF against temperature with the code found at 27 C held (tc bench, schematic).

.. figure:: img/psrr.png

   Supply rejection from vdda to vref in normal mode (psrr bench, schematic).

Known limits
------------

- The kit gives each npn13G2 instance a 10% area spread. With Q1 as eight units and Q2 as one,
  this moves VREF by about 11 mV (one sigma) and tilts its TC, and the offset trim does not
  reach it. Over the top bench's mismatch samples VREF spans 0.590 to 0.625 V at slow and
  0.580 to 0.621 V at fast. The model's yield run is not built yet.
- The amplifier loop's margin is read as the angle between its return ratio at the unity
  crossing and -1. Its return ratio is negative at DC, because with vg held the output stage's
  load on vreg closes a regenerative loop through the amplifier's gain.
- The supply rejection and both margins come from AC analyses after a transient operating
  point, whose readings moved with circuit changes that should not matter. They are not yet
  backed by a transient check.
- A negative start-up time means that VREF had settled, with ready high, before vdda crossed
  3.0 V. At fast on the 100 us ramp, ok rises near 2.7 V and calibration ends before 3.0 V.
- From a random power-up state, ready is high for about 0.2 us before the reset takes hold
  (visible at the left of the power-up plot).
- Output noise has not been estimated yet.
- The rows still open are listed in ``signoff/pending``.
