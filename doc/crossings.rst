Crossings
=========

The corners of the sign-off sit at the two ends of process, supply, temperature and passives together. The crossings below put those ranges against each other, and each block bench and row bench runs once at each of them. They run with ``make crossings``, outside CI, from ``signoff/crossings/crossings.toml``, which holds the rows of the specification and the project's block rows with the same limits.

The figures come from the run of commit de61bb7 on 2026-12-22, with the lna and cbamp extracted from their layout and the other blocks on their schematic. The configuration is of the analog kind, so signoff also reports every undrawn block as "no layout yet". That report is expected here and is the only failure of the run. Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res and cap
   * - ss_0c_1v7_nominal_rc
     - ss
     - 1.7 V
     - 0 C
     - typical
   * - ff_70c_1v7
     - ff
     - 1.7 V
     - 70 C
     - low
   * - ss_cold_low_rc
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.9 V
     - 70 C
     - high
   * - ss_70c_1v8
     - ss
     - 1.8 V
     - 70 C
     - typical
   * - ff_0c_1v9
     - ff
     - 1.9 V
     - 0 C
     - typical

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_0c_1v7_nominal_rc
     - ff_70c_1v7
     - ss_cold_low_rc
     - ff_hot_high_rc
     - ss_70c_1v8
     - ff_0c_1v9
   * - carrier_gain
     - at least 50 dB
     - 62.6
     - 58.4
     - 60.2
     - 63.3
     - 58.8
     - 66.4
   * - gain_range
     - at least 24 dB
     - 26.2
     - 26.5
     - 26.2
     - 26.8
     - 26.3
     - 27.4
   * - gain_monotonic
     - at least 0.1 dB
     - 3.99
     - 3.98
     - 3.95
     - 3.97
     - 3.99
     - 4.16
   * - input_noise
     - at most 32 nV/rtHz
     - 23.7
     - 29.1
     - 24.2
     - 28
     - 30.3
     - 22.1
   * - main_swing
     - at least 80 mV
     - 657
     - 175
     - 318
     - 768
     - 206
     - 1313
   * - main_errors
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - opamp_phase_margin
     - at least 55 deg
     - 68.4
     - 63.5
     - 63.8
     - 72
     - 67.5
     - 68.3
   * - reference_buffer_phase_margin
     - at least 55 deg
     - 72.7
     - 73.6
     - 72.4
     - 74.1
     - 73.9
     - 72.3
   * - lna_tail_margin
     - at least 0 mV
     - 205
     - 211
     - 164
     - 317
     - 205
     - 273
   * - mixer_noise_ratio
     - at most 0.4
     - 0.258
     - 0.329
     - 0.274
     - 0.297
     - 0.331
     - 0.24
   * - overload_headroom
     - at least 0 mV
     - 210
     - 236
     - 232
     - 323
     - 301
     - 280
   * - bias_unit
     - at least 90, at most 110 nA
     - 96
     - 107
     - 96
     - 107
     - 96.6
     - 107
   * - lna_gain
     - at least 18 dB
     - 21.4
     - 19.7
     - 20.1
     - 22
     - 20.1
     - 22.4
   * - cbamp_gain
     - at least 13 dB
     - 15
     - 13.6
     - 13.9
     - 15.7
     - 13.8
     - 16.4
   * - cbamp_pole
     - at least 100, at most 200 kHz
     - 139
     - 173
     - 182
     - 105
     - 135
     - 138
   * - vga_range
     - at least 12.5 dB
     - 13.1
     - 13.4
     - 13.1
     - 13.6
     - 13.3
     - 13.8
   * - vga_highpass
     - at most 8 kHz
     - 3.39
     - 1.64
     - 3.79
     - 1.31
     - 1.31
     - 2.17
   * - mixer_a2
     - at least 30 uA/V2
     - 58.2
     - 37.2
     - 55.3
     - 41.1
     - 39.1
     - 58.9
   * - opamp_gain
     - at least 60 dB
     - 85
     - 81.4
     - 85
     - 82.1
     - 85.2
     - 85.2
   * - bbfb_pole
     - at least 350, at most 1400 Hz
     - 730
     - 869
     - 964
     - 517
     - 703
     - 683
   * - comparator_decision
     - at most 1 us
     - 0.058
     - 0.035
     - 0.058
     - 0.043
     - 0.052
     - 0.036
   * - refmux_settle
     - at most 50 us
     - 0.164
     - 0.112
     - 0.13
     - 0.149
     - 0.172
     - 0.144

Case kept as a row
------------------

The first run of the crossings gave a cbamp pole of 95.9 kHz at ff_hot_high_rc, under the 100 kHz of the cbamp_pole row, because the high resistor and capacitor corners raise both sides of the load's time constant. The band-limiting capacitor was cut from 20 to 19 um a side, which gives 105.1 kHz there and at most 182.1 kHz at ss_cold_low_rc. The sign-off configuration's corners are locked and can't take other passives, so the case stays in the crossings configuration, where the cbamp_pole row holds it, and the same row runs at the three sign-off corners in CI.
