.. Written by scripts/datasheet_tables.py from the CI run of commit efe2986; do not edit by hand.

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
     - 69.59
     - 69.59
     - 69.73
     - V/V
     - tt
     - transistors, core extracted
     - met
   * - offset
     - within +/-300
     - -16.58
     - -10.91
     - -5.233
     - uV
     - tt, 30 mismatch samples, mean +/- 3 sigma
     - transistors, core extracted
     - met
   * - noise
     - at most 20
     - 6.407
     - 6.547
     - 6.801
     - uV rms
     - ff_hot temp=70
     - transistors, core extracted (.noise estimate)
     - met
   * - noise_stretch
     - at most 10
     - 6.407
     - 6.547
     - 6.801
     - uV rms
     - ff_hot temp=70
     - transistors, core extracted (.noise estimate)
     - met (stretch row, gates nothing)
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
     - 83.89
     - 103.2
     - 127.3
     - Ohm
     - ss_cold
     - transistors (bias and DAC)
     - met
   * - settling
     - at most 20
     - 3.338
     - 4.241 to 4.349
     - 5.305
     - us
     - ss_cold temp=70
     - transistors, core extracted
     - met
   * - supply_current
     - at most 400
     - 107.3
     - 107.3
     - 107.3
     - uA
     - tt
     - transistors, core extracted
     - met
   * - model_gain
     - at most 1
     - 0.1561
     - 0.1872
     - 0.1872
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
     - 72.4
     - 73.28
     - 73.85
     - deg
     - ff_hot
     - transistors, core extracted
     - met
   * - startup
     - at most 50
     - 15.93
     - 20.71
     - 25.53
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
     - 0.01167
     - 0.1533
     - 0.2949
     - LSB
     - tt, 30 mismatch samples, mean +/- 3 sigma
     - transistors (bias and DAC)
     - met
   * - dac_reach_margin (own)
     - at least 78
     - 83.89
     - 103.2
     - 127.3
     - Ohm
     - ss_cold
     - transistors (bias and DAC)
     - met
   * - phase_gap (own)
     - at least 200
     - 355.8
     - 444.5
     - 561.6
     - ns
     - ff_hot
     - transistors (phase generator)
     - met
   * - phase_advance (own)
     - at least 100
     - 198
     - 244.3
     - 306.9
     - ns
     - ff_hot
     - transistors (phase generator)
     - met
   * - phase_gap_split (own)
     - at least 200
     - 355.4
     - 441.2
     - 551.3
     - ns
     - ff_hot
     - transistors (phase generator)
     - met
   * - phase_advance_split (own)
     - at least 100
     - 197.7
     - 244.6
     - 307.8
     - ns
     - ff_hot
     - transistors (phase generator)
     - met
   * - phase_s (own)
     - at least 160
     - 161.7
     - 176.6
     - 190.2
     - us
     - ss_cold
     - transistors (phase generator)
     - met
   * - offset_systematic (own)
     - within +/-13
     - -3.428
     - -0.6473
     - 2.437
     - uV
     - ss_cold
     - transistors, core extracted
     - met
   * - reset_length (own)
     - at least 7
     - 8.527
     - 8.635 to 9.4
     - 9.563
     - time constants
     - ss_cold temp=70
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
     - at most 1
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
