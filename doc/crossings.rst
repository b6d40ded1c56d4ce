Crossings
=========

The corners of the sign-off sit at the two ends of process, supply, temperature and passives together. The crossings below put those ranges against each other, and each block bench and row bench runs once at each of them. They run with ``make crossings``, outside CI, from ``signoff/crossings/crossings.toml``, which holds the rows of the specification and the project's block rows with the same limits.

The figures come from the run of commit fece6c2 on 2026-12-23, with the lna and cbamp extracted from their layout and the other blocks on their schematic, and the chain's noise in the transient benches. That commit set the truncation tolerance of the noisy decks to 30, which was later taken back (see doc/failures.rst, "Noise triples the transient's run time"), so the transient figures below come from that looser tolerance. The levels rows were run apart from the rest, on the same commit with the crossings' levels rows added (``signoff sim signoff/crossings/crossings.toml levels``). The configuration is of the analog kind, so signoff also reports every undrawn block as "no layout yet". That report is expected here. Two figures miss their rows in that run, as the last section describes; one of them came from the looser tolerance and is met again with the default.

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
   * - ss_70c_1v7
     - ss
     - 1.7 V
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
     - ss_70c_1v7
     - ff_0c_1v9
   * - carrier_gain
     - at least 50 dB
     - 62.7
     - 58.4
     - 60.2
     - 63.3
     - 58.8
     - 58.5
     - 66.5
   * - gain_range
     - at least 24 dB
     - 26.1
     - 26.6
     - 26.2
     - 26.7
     - 26.3
     - 26.2
     - 27.3
   * - gain_monotonic
     - at least 0.1 dB
     - 3.98
     - 4.03
     - 3.99
     - 4
     - 3.96
     - 3.99
     - 4.08
   * - input_noise
     - at most 32 nV/rtHz
     - 23.7
     - 29.1
     - 24.2
     - 28
     - 30.3
     - 30.3
     - 22.1
   * - main_swing
     - at least 80 mV
     - 610
     - 162
     - 295
     - 711
     - 190
     - 175
     - 1206
   * - main_errors
     - at most 0
     - 0
     - 0
     - 0
     - 1 (missed)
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
     - 67.7
     - 68.3
   * - reference_buffer_phase_margin
     - at least 55 deg
     - 72.7
     - 73.6
     - 72.4
     - 74.1
     - 73.9
     - 74
     - 72.3
   * - main_internal_swing
     - at least 80 mV
     - 617
     - 166
     - 301
     - 715
     - 194
     - 179
     - 1209
   * - main_internal_errors
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - slice_noise_margin
     - at least 6 sigma
     - 11
     - 26.7
     - 19.4
     - 9.6
     - 25.6
     - 26.2
     - 5.07 (missed)
   * - mixer_tail_margin
     - at least 0 mV
     - 109
     - 102
     - 81.3
     - 173
     - 103
     - 101
     - 149
   * - lna_tail_margin
     - at least 0 mV
     - 205
     - 211
     - 164
     - 317
     - 205
     - 203
     - 273
   * - mixer_noise_ratio
     - at most 0.4
     - 0.258
     - 0.329
     - 0.274
     - 0.297
     - 0.331
     - 0.333
     - 0.24
   * - overload_headroom
     - at least 0 mV
     - 216
     - 239
     - 236
     - 331
     - 304
     - 237
     - 295
   * - bias_unit
     - 90 to 110 nA
     - 96
     - 107
     - 96
     - 107
     - 96.6
     - 96.6
     - 107
   * - lna_gain
     - at least 18 dB
     - 21.4
     - 19.7
     - 20.1
     - 22
     - 20.1
     - 20
     - 22.4
   * - cbamp_gain
     - at least 13 dB
     - 15
     - 13.6
     - 13.9
     - 15.7
     - 13.8
     - 13.7
     - 16.4
   * - cbamp_pole
     - 100 to 200 kHz
     - 139
     - 173
     - 182
     - 105
     - 135
     - 135
     - 138
   * - vga_range
     - at least 12.5 dB
     - 13.1
     - 13.4
     - 13.1
     - 13.6
     - 13.3
     - 13.2
     - 13.8
   * - vga_highpass
     - at most 8 kHz
     - 3.39
     - 1.64
     - 3.79
     - 1.31
     - 1.31
     - 1.32
     - 2.17
   * - mixer_a2
     - at least 30 uA/V2
     - 58.2
     - 37.2
     - 55.3
     - 41.1
     - 39.1
     - 39.1
     - 58.9
   * - opamp_gain
     - at least 60 dB
     - 85
     - 81.4
     - 85
     - 82.1
     - 85.2
     - 84.7
     - 85.2
   * - bbfb_pole
     - 350 to 1400 Hz
     - 730
     - 869
     - 964
     - 517
     - 703
     - 703
     - 683
   * - comparator_decision
     - at most 1 us
     - 0.058
     - 0.035
     - 0.058
     - 0.043
     - 0.052
     - 0.052
     - 0.036
   * - refmux_settle
     - at most 50 us
     - 0.316
     - 0.185
     - 0.234
     - 0.263
     - 0.262
     - 0.275
     - 0.238
   * - levels_slice_offset
     - 50 to 70 mV
     - 57.7
     - 56.8
     - 57.8
     - 62.9
     - 60.4
     - 57.1
     - 63.9
   * - levels_ovl_gap
     - at least 600 mV
     - 731
     - 732
     - 731
     - 820
     - 776
     - 731
     - 820
   * - levels_ovl_top
     - at least 100 mV
     - 260
     - 232
     - 260
     - 275
     - 269
     - 247
     - 300
   * - levels_acquire
     - 0.1 to 0.4 ms
     - 0.233
     - 0.207
     - 0.207
     - 0.26
     - 0.233
     - 0.234
     - 0.216
   * - levels_track_tau
     - at least 0.5 s
     - 0.884
     - 0.749
     - 0.913
     - 0.726
     - 0.829
     - 0.835
     - 0.783
   * - levels_hold_drift
     - 0 to 5 mV
     - 0.0421
     - 1.46
     - 0.0473
     - 1.16
     - 1.3
     - 1.29
     - 0.0471

Cases not met
-------------

At ff_0c_1v9 (ff, 0 C, 1.9 V) the carrier gain is 66.4 dB, the highest of every crossing, and the noisy silent envelope sits 98 mV above V0 with a standard deviation of 12.5 mV (noise bench). The on-chip slice, 63.6 mV above the mean, is then 5.07 standard deviations, under the 6 of the slice_noise_margin row, and the bench's 40 mV slice is 3.2. The slice offset is a fixed fraction of vdd less the level, so it does not grow with the gain. This case is open: the spread would fall with a narrower noise band ahead of the mixer or a lower envelope bandwidth, or the slice offset could follow the gain.

At ff_hot_high_rc (ff, 70 C, 1.9 V, high res and cap) the ook bench decided one sample of the sixth bit wrongly, with env at 1.39 V against a slice of 0.69 V, so bit 5 read as a space (main_errors 1). The comparator's latch resolved on the reference side. The same comparator decides every sample of a 1.3 to 1.6 V ramp against 0.69 V correctly at that crossing on its own, and a rerun of the ook bench at that crossing on commit a28a1ff, with the default tolerance, decided every bit correctly with a swing of 717.4 mV (``signoff sim signoff/crossings/crossings.toml ook --corner ff_hot_high_rc``). The error came from the looser tolerance, which is no longer used.

Drift of a single trim
----------------------

``make drift`` (``tools/drift.py``) trims the ook bench's levels once for each process corner at 27 C and 1.8 V, from the noisy silent mean, and runs the pattern at the two diagonal ends of temperature and supply with those fixed levels (ook, through the deck's trim_v) and with the on-chip levels from a supply ramp (ook_internal). The figures come from the run of commit a28a1ff on 2026-12-23, schematic with the lna and cbamp extracted, with the chain's noise. Each process keeps its own resistor and capacitor corner.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Trimmed mean
     - Point
     - Swing, trimmed levels
     - Bit errors, trimmed levels
     - Swing, on-chip levels
     - Bit errors, on-chip levels
   * - tt
     - 0.6004 V
     - 0 C, 1.9 V
     - 1049 mV
     - 4
     - 1056 mV
     - 0
   * - tt
     - 0.6004 V
     - 70 C, 1.7 V
     - 248 mV
     - 0
     - 253 mV
     - 0
   * - ss_cold
     - 0.6110 V
     - 0 C, 1.9 V
     - 1191 mV
     - 4
     - 1197 mV
     - 0
   * - ss_cold
     - 0.6110 V
     - 70 C, 1.7 V
     - 319 mV
     - 0
     - 323 mV
     - 0
   * - ff_hot
     - 0.5868 V
     - 0 C, 1.9 V
     - 781 mV
     - 4
     - 791 mV
     - 0
   * - ff_hot
     - 0.5868 V
     - 70 C, 1.7 V
     - 163 mV
     - 0
     - 168 mV
     - 0

At 0 C and 1.9 V the silent envelope rises above a slice trimmed at 27 C and 1.8 V, because V0 follows the supply and the noise pedestal grows towards the cold end, so all four spaces of the pattern read as marks with the trimmed levels, at every process corner. The on-chip levels follow the envelope and decode every bit at every point. At 70 C and 1.7 V the trimmed slice sits above the silent mean, which costs sensitivity but no bit here.

Case kept as a row
------------------

The first run of the crossings gave a cbamp pole of 95.9 kHz at ff_hot_high_rc, under the 100 kHz of the cbamp_pole row, because the high resistor and capacitor corners raise both sides of the load's time constant. The band-limiting capacitor was cut from 20 to 19 um a side, which gives 105.1 kHz there and at most 182.1 kHz at ss_cold_low_rc. The sign-off configuration's corners are locked and can't take other passives, so the case stays in the crossings configuration, where the cbamp_pole row holds it, and the same row runs at the three sign-off corners in CI.
