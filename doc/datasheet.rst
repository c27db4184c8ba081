Braze datasheet
===============

Braze is a 0.6 V bandgap reference for the always-on domain, in IHP SG13G2. A pre-regulator
isolates the core and its amplifier from the shared 3.3 V rail, a Banba-style core with a 1:8
npn13G2 pair and resistive division sets VREF, and a small block of 1.2 V logic nulls the
amplifier's offset with a 6-bit trim each time en rises. VREF is a high-impedance output for a
gate load.

The electrical table is written by ``doc/tables.py`` from the values that ``signoff run`` leaves
in ``spec/values.csv``, and every row names its source. Transistor rows simulate the whole macro
with braze_core and braze_amp extracted from their layouts (capacitance only) and the other
blocks as schematics with estimated wire loads. Model rows come from the Python model in
``braze_model``, whose parameters are block runs at the same corner. Figures of design runs kept
out of CI name their make target and the tree they ran on.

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

   VREF, the trim code, hold and ready during power-up and calibration at tt with a 1 us ramp
   (top bench, braze_core and braze_amp extracted).

Characteristics
---------------

.. include:: electrical.rst

offset_raw is the project's own row, the amplifier's offset before calibration in the samples of
offset_trimmed, held within the trim's least reach over the corners. A psrr_10k figure given as
"at least" is the floor that the run proves, because below about 30 kHz vref moves by less than
ten solver tolerances (70 uV) under the 0.3 V supply step.

The design runs below are kept out of CI.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Budget
     - Source
   * - Trim LSB and range at the amplifier input
     - 27 C
     - 0.255 mV (tt), 0.253 mV (slow), 0.260 mV (fast), +-7.8 to +-8.1 mV over the corners
     -
     - ``make trim-step`` on 54da451, schematic
   * - Trim LSB drift
     - 0 to 110 C
     - 4.7% (tt), 5.1% (slow), 4.2% (fast)
     - 10%
     - ``make trim-step`` on 54da451, schematic
   * - Close of the calibration
     - 10 mismatch samples a corner
     - VREF within 8.8 to 14.6 mV of final, core current above 0.91 of final, VREF within 0.5% 0.98 to 1.24 us after the close begins
     - 30 mV, 0.5, 5 us
     - ``make close`` on 78ddba5, schematic, all 30 runs

Model records
-------------

The model's records run at tt on the schematics (``design/braze_design.toml``), on c02a711, each
with its own block runs.

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Source
   * - Supply rejection, 1 Hz to 100 MHz
     - 83.0 dB at 10 kHz, 46.8 dB at 1 MHz, lowest 44.2 dB near 2 MHz, 81.0 dB at 100 MHz; the
       model agrees with an AC run of the whole section within 0.012 dB
     - ``make model-psrr``, model
   * - VREF ripple, synthetic load spectrum on vdda
     - 252.5 uV peak with every tone in phase, 229.6 uV root sum square, 228.9 uV of it from the
       50 mV tone at 1 MHz
     - ``make model-ripple``, model
   * - Raw amplifier offset, 2,000 samples
     - sigma 1.71 mV, -6.05 to +5.41 mV
     - ``make model-yield``, model
   * - Residual offset after calibration, same samples
     - sigma 0.083 mV, largest 0.241 mV, 2,000 of 2,000 within 1 mV
     - ``make model-yield``, model
   * - Trim DNL at the +15 to +16 carry
     - sigma 0.234 LSB, largest 0.82 LSB
     - ``make model-yield``, model
   * - VREF spread, same samples
     - sigma 13.8 mV before and 12.2 mV after calibration, 85.9% within 18 mV of nominal
     - ``make model-yield``, model
   * - Output noise density
     - 10.1 uV/rtHz at 10 Hz, 884 nV/rtHz at 1 kHz, 287 nV/rtHz at 100 kHz
     - ``make noise``, .noise estimate
   * - Integrated output noise
     - 77.2 uV rms from 0.1 to 10 Hz, 118.7 uV rms from 10 Hz to 100 kHz
     - ``make noise``, .noise estimate

The model's PSRR is the product of the pre-regulator's transfer from vdda to vreg and the
reference's transfer from vreg to vref, plus the direct path from vdda with vreg held, each an AC
run at a plain operating point reached from .nodeset values of a settled power-up. The ripple
spectrum has workload and burst tones from 100 Hz to 100 kHz, the rail's package resonance at
1 MHz and the harmonics of a 25 MHz clock, with their amplitudes and reasons in
``braze_model/ripple.py``. The yield draws the kit's mismatch figures (MOS threshold, npn13G2
area, rppd) and runs the logic's search on each sample's own trim weights. The noise figures are
.noise estimates in normal mode with the code held, because the calibrated circuit is clocked and
ngspice's devices are silent in a transient. The low band is dominated by flicker noise of the
amplifier's input pair.

Curves
------

The curves are drawn by ``doc/plots.py`` from the tables of the CI run of a fresh clone of 44d13cb
and of ``make model-psrr`` on c02a711.

.. figure:: img/model_vref.png

   VREF against temperature with code +5 held, transistors (dots, braze_core and braze_amp
   extracted) and the model (lines), from the model bench at each corner.

.. figure:: img/vref_temperature.png

   VREF against temperature with the code found at 27 C held (tc bench, braze_core and braze_amp extracted).

.. figure:: img/psrr.png

   Supply rejection from vdda to vref in normal mode with the code held at +5, from the spectra of
   the responses to a 0.3 V step on vdda (psrr bench, braze_core and braze_amp extracted), and
   the model at tt (dashed). Triangles are floors, where vref moved by less than ten solver
   tolerances.

.. figure:: img/offsets.png

   Amplifier offset before (filled) and after (open) calibration in each mismatch sample of the
   top bench at slow and fast (braze_core and braze_amp extracted).

Known limits
------------

- The kit gives each npn13G2 instance a 10% area spread. With Q1 as eight units and Q2 as one,
  this spreads VREF by 13.8 mV (one sigma, model yield) and tilts its TC, and the offset trim
  does not reach it (12.2 mV after calibration). Over the top bench's mismatch samples in the CI
  run of 44d13cb VREF spans 0.577 to 0.610 V, and a second draw (``make top-second-seed``, schematics) reaches
  0.660 V at fast. A second trim on the PTAT term is later work.
- There is no curvature correction of the npn13G2 base-emitter voltage yet.
- The supply rejection is read from a 0.3 V supply step in a transient, at a solver tolerance of
  about 7 uV at vref. Up to about 30 kHz vref moves by less than ten tolerances, so the table
  gives the floor that the run proves, not the rejection itself (the model reads 83.0 dB at
  10 kHz at tt). Both margins are read from step responses in a transient, and the closed-loop
  steps of ``make loop-steps`` overshoot by 2.1 to 2.9%.
- Output noise is a .noise estimate of the circuit in normal mode. The calibration is clocked,
  and ngspice has no periodic noise analysis.
- With vddd at 0 V and a 100 us vdda ramp at fast, en's up shifter can power up low, and VREF
  then stays at 0 V until vddd arrives (a review run of the whole macro). The project's own runs
  with vddd absent use the 1 us ramp and came up at every corner (``make sequences`` on
  78ddba5). A force of
  en from the vhv domain is not built yet.
- ok still compares a vdda tap with vref, so at fast on the 100 us ramp it rises before vdda
  reaches 3.0 V (at 1.49 V in a review run). The logic returns to waiting when ok drops during
  its settling wait, and in the CI run of 44d13cb ready rose 18.4 us after the crossing there, but a supply-in-range
  ok is not built yet.
- From a random power-up state, ready is high for about 0.2 us before the reset takes hold
  (visible at the left of the power-up plot).
- During power-up with a 1 us ramp at 3.6 V, the pre-regulator's pass mirror and error pair see
  up to 3.6 V across drain and source for about 1.4 us, above the kit's 3.0 V.
- The rows still open are listed in ``signoff/pending``.

Layout
------

.. figure:: img/layout_braze_core.png

   braze_core, 9,711 um2 (area printed by the CI run of 44d13cb): the mirror row with two fingers a leg along the top, the 3x3
   npn13G2 array at the right, the 5 pF capacitor over the left half and the rppd strip row at
   the bottom (``doc/layout_plots.py``).

.. figure:: img/layout_braze_amp.png

   braze_amp, 3,368 um2 (same run): the load mirror and cascode rows at the lower left with the sinks,
   drivers and switches to their right, the unit row across the middle, the input quad at the
   upper left beside the resistor strips, and Cc over the lower left (``doc/layout_plots.py``).

.. figure:: img/layout_braze_cal.png

   braze_cal, the calibration logic in sg13g2_stdcell after the stock OpenROAD flow, a die of
   124.6 by 124.6 um with 34 flip-flops (``make flow-plot`` on c9c067b, whose slacks equal the
   CI run's).
