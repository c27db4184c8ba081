.. Written by doc/tables.py from the values.csv files of one signoff run; do not edit.

Figures from the CI run of a fresh clone of 44d13cb.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - VREF after calibration
     - whole macro, tt
     - 0.5990
     - 0.5990
     - 0.5990
     - V
     - 0.594 to 0.606 V
     - transistors, core and amplifier extracted
   * - VREF after calibration
     - whole macro, every corner
     - 0.5966
     - 0.5990
     - 0.6014
     - V
     - 0.582 to 0.618 V
     - transistors, core and amplifier extracted
   * - Residual offset after calibration
     - 10 mismatch samples
     - 0.006
     -
     - 0.099
     - mV
     - at most 1 mV
     - transistors, core and amplifier extracted
   * - Amplifier offset before calibration
     - same samples
     - -3.470
     -
     - 0.815
     - mV
     - -7.8 to 7.8 mV
     - transistors, core and amplifier extracted
   * - Temperature coefficient, box method
     - 0 to 110 C, code held from 27 C
     - 6.2
     - 11.0
     - 27.6
     - ppm/C
     - at most 80 ppm/C
     - transistors, core and amplifier extracted
   * - Temperature coefficient at typical
     - same sweep
     - 11.0
     - 11.0
     - 11.0
     - ppm/C
     - at most 30 ppm/C (stretch)
     - transistors, core and amplifier extracted
   * - Supply rejection, DC to 10 kHz
     - 0.3 V step on vdda, code +5 held
     - at least 72.7
     - at least 72.7
     - at least 72.8
     - dB
     - at least 60 dB
     - transistors, core and amplifier extracted
   * - Supply rejection at 1 MHz
     - same step
     - 45.5
     - 46.4
     - 46.6
     - dB
     - at least 40 dB (stretch)
     - transistors, core and amplifier extracted
   * - VREF before the supply step
     - code +5 held
     - 0.5903
     - 0.5928
     - 0.5955
     - V
     - 0.55 to 0.65 V
     - transistors, core and amplifier extracted
   * - Phase margin, amplifier loop
     - return ratio against vreg
     - 74.7
     - 74.7
     - 75.6
     - deg
     - at least 50 deg
     - transistors, core and amplifier extracted
   * - Phase margin, pre-regulator loop
     -
     - 66.6
     - 67.5
     - 74.9
     - deg
     - at least 50 deg
     - transistors, core and amplifier extracted
   * - Start-up, vdda at 3.0 V to VREF within 0.5% with ready
     - en high, 2 MHz clock, 1 us ramp
     - 29.9
     - 30.8
     - 31.2
     - us
     - at most 40 us
     - transistors, core and amplifier extracted
   * - Start-up, vdda at 3.0 V to VREF within 0.5% with ready
     - en high, 2 MHz clock, 100 us ramp
     - 18.2
     - 18.8
     - 18.8
     - us
     - at most 40 us
     - transistors, core and amplifier extracted
   * - Supply current, clock stopped
     - 3.3 V, 27 C
     - 32.5
     - 32.5
     - 32.5
     - uA
     - at most 60 uA
     - transistors, core and amplifier extracted
   * - Model against transistors, VREF over 0 to 110 C
     - code held
     - 0.017
     - 0.037
     - 0.057
     - mV
     - at most 1.5 mV
     - model against transistors
   * - Failed checks of the logic testbench
     -
     - 0
     - 0
     - 0
     -
     - at most 0
     - RTL in Icarus
   * - Outputs unknown after reset
     - en high from time zero
     - 0
     - 0
     - 0
     -
     - at most 0
     - RTL in Icarus
   * - Router DRC violations of braze_cal
     - sg13g2_stdcell, 2 MHz
     - 0
     - 0
     - 0
     -
     - at most 0
     - OpenROAD flow
   * - Setup slack of braze_cal
     - slow_1p08V_125C, 5% derate
     - 398.39
     - 398.39
     - 398.39
     - ns
     - at least 0 ns
     - OpenROAD flow
   * - Hold slack of braze_cal
     - slow_1p08V_125C, 5% derate
     - 0.47
     - 0.47
     - 0.47
     - ns
     - at least 0 ns
     - OpenROAD flow
   * - Setup slack of braze_cal
     - fast_1p32V_m40C, 5% derate
     - 399.24
     - 399.24
     - 399.24
     - ns
     - at least 0 ns
     - OpenROAD flow
   * - Hold slack of braze_cal
     - fast_1p32V_m40C, 5% derate
     - 0.19
     - 0.19
     - 0.19
     - ns
     - at least 0 ns
     - OpenROAD flow
   * - VREF of the core alone
     - ideal 2.4 V vreg and amplifier
     - 0.5966
     - 0.5989
     - 0.6014
     - V
     - 0.582 to 0.618 V
     - core extracted
   * - Input offset of the amplifier alone
     - no mismatch
     - -0.009
     - -0.005
     - -0.004
     - mV
     - -0.5 to 0.5 mV
     - amplifier extracted
