.. Written by scripts/datasheet_tables.py from the CI run of commit 2d8ec5c; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - least
     - tt
     - greatest
     - unit
     - worst at
     - from
     - status
   * - gain
     - 67.9 to 72.1
     - 69.75
     - 69.75
     - 69.8
     - V/V
     - ff_hot
     - transistors, core extracted
     - met
   * - offset
     - within +/-300
     - -11.29
     - -7.818
     - -4.348
     - uV
     - tt, 30 mismatch samples, mean +/- 3 sigma
     - transistors, core extracted
     - met
   * - noise
     - at most 20
     - 16.93
     - 17.41
     - 17.96
     - uV rms
     - ff_hot temp=70
     - transistors, core extracted (.noise estimate)
     - met
   * - noise_stretch
     - at most 10
     - 16.93
     - 17.41
     - 17.96
     - uV rms
     - ff_hot temp=70
     - transistors, core extracted (.noise estimate)
     - missed (stretch row, gates nothing)
   * - dnl
     - at most 0.75
     - 0.09145
     - 0.09248
     - 0.09728
     - LSB
     - ff_hot
     - transistors (bias and DAC)
     - met
   * - dac_range
     - at least 66
     - 83.9
     - 103.2
     - 127.3
     - Ohm
     - ss_cold
     - transistors (bias and DAC)
     - met
   * - settling
     - at most 20
     - 6.319
     - 7.832 to 8.124
     - 9.83
     - us
     - ss_cold temp=70
     - transistors, core extracted
     - met
   * - supply_current
     - at most 400
     - 201.7
     - 201.7
     - 201.7
     - uA
     - tt
     - transistors, core extracted
     - met
   * - model_gain
     - at most 1
     - 0.02874
     - 0.08215
     - 0.08215
     - %
     - tt
     - model with the corner's block figures
     - met
   * - main_tt
     - at most 2
     - 1
     - 1
     - 1
     - codes
     - tt
     - transistors and logic, core extracted
     - met
   * - main
     - at most 2
     - 1
     - 1
     - 1
     - codes
     - tt
     - transistors and logic, core extracted
     - met
   * - stability
     - at least 45
     - 79.15
     - 79.15
     - 79.2
     - deg
     - tt
     - transistors, core extracted
     - met
   * - startup
     - at most 50
     - 15.91
     - 20.67
     - 25.59
     - us
     - ss_cold
     - transistors (bias)
     - met
   * - logic_bench
     - at most 0
     - 0
     - 0
     - 0
     - cases
     - tt
     - logic around the model
     - met
   * - logic_null
     - at most 2
     - 2
     - 2
     - 2
     - codes
     - tt
     - logic around the model
     - met
   * - logic_reset
     - at most 0
     - 0
     - 0
     - 0
     - bits
     - tt
     - logic
     - met
   * - flow_setup
     - at least 0
     - 996.9
     - 996.9
     - 996.9
     - ns
     - tt
     - routed logic
     - met
   * - flow_hold
     - at least 0
     - 0.1273
     - 0.1273
     - 0.1273
     - ns
     - tt
     - routed logic
     - met
   * - flow_drc
     - at most 0
     - 0
     - 0
     - 0
     - violations
     - tt
     - routed logic
     - met
   * - dnl_mismatch (own)
     - at most 0.75
     - -0.03153
     - 0.1513
     - 0.3342
     - LSB
     - tt, 30 mismatch samples, mean +/- 3 sigma
     - transistors (bias and DAC)
     - met
   * - dac_reach_margin (own)
     - at least 78
     - 83.9
     - 103.2
     - 127.3
     - Ohm
     - ss_cold
     - transistors (bias and DAC)
     - met
   * - phase_gap (own)
     - at least 200
     - 304.5
     - 370.5
     - 443.8
     - ns
     - ff_hot
     - transistors (phase generator)
     - met
   * - phase_advance (own)
     - at least 100
     - 202.4
     - 246.6
     - 295.7
     - ns
     - ff_hot
     - transistors (phase generator)
     - met
   * - offset_systematic (own)
     - within +/-13
     - 0.953
     - 1.14
     - 2.013
     - uV
     - ff_hot
     - transistors, core extracted
     - met
   * - main_one_code (own)
     - at most 1
     - 1
     - 1
     - 1
     - codes
     - tt
     - transistors and logic, core extracted
     - met
   * - model_null (own)
     - at most 2
     - 1
     - 1
     - 1
     - codes
     - tt
     - model with the corner's block figures
     - met
   * - model_reach_with_offset (own)
     - at most 0
     - 0
     - 0
     - 0
     - cases
     - tt
     - model with the corner's block figures
     - met
