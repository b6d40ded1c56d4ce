Design review
=============

The plan was reviewed twice by reading and hand calculation, once before design work (R1 to R9) and once more later (S1 to S3). The first transistor-level channel was then reviewed from its netlists and waveforms and run at five crossings of the ranges (V1 to V7). The first release was reviewed as a whole (F1 to F14), and the plan of the second release once more (W1 to W5). A finding whose fix belongs to a later part of the second release says so, and stands as not yet built. The last column gives the result of the signoff run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - R1
     - Two vgas of exactly 12 dB lose 0.5 to 1.3 dB at the ends of their range, so the 24 dB gain range is missed.
     - serious
     - Each vga is sized for 13.2 dB, its setting-0 diode near an inversion coefficient of 0.035.
     - vga block bench (range and steps); rows gain_range and gain_monotonic at every corner
     - yes
   * - R2
     - Without a band limit, amplifier noise at the mixer input is as large as the 30 uV signal, and the square law turns it into an envelope pedestal.
     - serious
     - The cbamp loads carry a MIM capacitor for a pole between 107 and 170 kHz.
     - noise bench, project row mixer_noise_ratio (at most 0.4)
     - yes
   * - R3
     - A 10 MOhm source returned to ground pulls the lna input common mode down and its tail out of saturation.
     - serious
     - The source floats across the tank in every bench.
     - carrier bench, project rows lna_tail_margin and lna_input_bias
     - yes
   * - R4
     - At ff_hot the envelope falls below 80 mV once a2, the transimpedance, compression and coupling losses are counted together.
     - serious
     - Transimpedance times a2 near 450 V/V2 at tt, res_high_po for every gain-setting resistor.
     - mixer block bench (a2 at each corner); row main_swing at every corner
     - yes
   * - R5
     - A DC-coupled vga pair lets vga1's offset cut off vga2's setting-3 diode in about one sample in five.
     - serious
     - A MIM coupling sits at each vga input, and matched devices are separate instances.
     - mismatch bench (30 samples, carrier gain and V0)
     - yes
   * - R6
     - A tone too large for code 0 makes the controller wrap the code or never finish.
     - serious
     - The code is clamped at 0, and two overloads at code 0 end the calibration with cal_done and overload asserted.
     - logic bench, cases tone_1mv and tone_3mv
     - yes
   * - R7
     - At ff_hot the input noise comes to 31 to 34 nV/rtHz against the 32 nV/rtHz row.
     - serious
     - lna input devices of 1000 um2 each, lvt for a higher gm/ID, 4.9 uA.
     - row input_noise at every corner; the noise bench prints the five largest contributors
     - yes
   * - R8
     - One envelope pole leaves 7 to 15 mV of 81.2 kHz ripple.
     - minor
     - Main pole near 700 Hz, second pole at the mixer output.
     - ook bench, project row envelope_ripple (at most 5 mV)
     - yes
   * - R9
     - Comparator offset taken at mid-rail misses the slice level, where an NMOS pair at ss_cold is below threshold.
     - minor
     - comp_offset measures at the slice level, with an lvt input pair.
     - row comparator_offset
     - yes
   * - S1
     - Released from reset in silence, the controller finishes at code 6 on two clean decisions and never recalibrates when the preamble arrives.
     - serious
     - After reset the controller listens at code 6 with the slice level selected, and starts calibrating after two tone decisions in a row.
     - cal_300uv (tone 5 ms after reset); the logic bench's silence and late-tone cases
     - yes
   * - S2
     - A 5% error of the vga branch currents against the tails costs about 1.4 dB a vga, enough to lose the 80 mV swing at ff_hot.
     - serious
     - The branch reference is a cell equal to those of the tail, which took the range sigma from 1.16 dB to 0.52 dB a vga at tt.
     - mismatch bench at tt and ff_hot
     - yes
   * - S3
     - The noise pedestal, which transients do not show, can lift the overload level above the op-amp's output range at ss_cold.
     - serious
     - V0 is kept near 0.47 V at ss_cold, and the noise bench estimates the pedestal with a tone of the noise's mean square.
     - noise bench, project row overload_headroom
     - yes
   * - V1
     - After a supply ramp the mixer's coupled gates stay 0.26 to 0.47 V off their bias for seconds, because back-to-back diode pseudo-resistors pass only leakage, so a tone soon after power-up gives about half the envelope.
     - serious
     - Each mixer gate is biased through an nmos and a pmos pseudo-resistor from replica diodes at its own level, so a gate pushed off its level either way turns one of them on exponentially. The calibration benches start from the supply ramp, with the trim and the reset release after start-up.
     - row startup at every corner; cal_30uv and cal_300uv start from the supply ramp
     - yes
   * - V2
     - The vref_bb buffer's margin was estimated from the ring of a load step (52 to 54 deg), which assumes a two-pole loop.
     - serious
     - The bias block brings out the buffer's feedback gate as vref_sense, and bias_loop measures the loop gain with a double-injection probe between force and sense, in the real baseband load. No device changed.
     - row reference_buffer_phase_margin at every corner
     - yes
   * - V3
     - comp_offset drove the comparator from an ideal source, so the kickback on env from the op-amp was not counted.
     - minor
     - The comparator now sees env from the op-amp in bbfb and the reference through refmux. The bench showed a systematic offset of 4 to 8 mV from the larger kickback on the 1 pF hold capacitor, which is now 0.25 pF.
     - rows comparator_offset, comparator_offset_corners and comparator_offset_overload
     - yes
   * - V4
     - The chain gave 31.53 nV/rtHz at ff_hot and 31.60 at ff, 70 C, 1.7 V, too close to 32 for extraction.
     - serious
     - lna at 5.5 uA with its loads cut for the same drop.
     - row input_noise on the extracted core; the crossings
     - yes
   * - V5
     - The ripple figure at ss_cold comes from an envelope clipped at the supply.
     - minor
     - Stated beside the figure in the README.
     - row envelope_ripple
     - yes
   * - V6
     - A block bench named in the configuration was missing, and no row used the block benches, so CI never ran them.
     - minor
     - The refmux bench is committed, and each block bench has a project row on its key figure.
     - the block rows (bias_unit to refmux_settle)
     - yes
   * - V7
     - The schematics used the generic res_high_po model, while Magic extracts the fixed-width models.
     - serious
     - Every schematic uses the fixed-width names. Their lengths were first cut by the 2% to 14% that the kit's ngspice library shows between the two models, but the combined models that signoff simulates define the fixed-width names as the generic body, so the lengths are the designed ones.
     - every row, schematic and extracted
     - yes
   * - F1
     - Every transient bench trimmed its levels to a noiseless V0, while the square law turns the chain's noise into a pedestal of 20 to 70 mV on the silent envelope, more than the 40 mV slice offset. With the noise added, silent decisions read tone and every space bit was wrong.
     - serious
     - The ook and calibration benches carry a seeded noise source at the IC input (white, at the density that .noise finds at that corner, or 32 nV/rtHz where d_cosim prevents a .noise first, and the tank's thermal noise), and trim their levels from the noisy silent mean over 2 ms.
     - rows main_*, calibration_*, main_phase*_errors; the noise bench prints pedestal_mv and silent_sigma_mv
     - yes
   * - F2
     - A trim made once drifts with supply and temperature, because V0 follows 0.31 of vdd and the pedestal grows towards 0 C.
     - serious
     - The levels block tracks the silent envelope on chip and makes the slice and overload levels from it.
     - rows main_internal_swing and main_internal_errors at every corner; ``make drift``, recorded in doc/crossings.rst
     - yes
   * - F3
     - The logic bench expected a settled code of every tone case and accepted overload at code 0 without a look at the envelope, so a controller that reads every decision in STEP as overload passed.
     - serious
     - Each case of the logic bench states its own result in its deck (code range, overload, settling time, the envelope between the levels or above the overload level, wake and its time).
     - row logic_bench; the planted fault step_reads_overload, which reads every decision in STEP as an overload
     - yes
   * - F4
     - The model was compared with the transistors at small signal only, and a 300 uV tone settles one code lower on the transistors than around the model.
     - serious
     - The model's vga has the gain rise of its diode loads, fitted at 60 mV peak out in each setting's own load; its op-amp limit is taken where the open-loop gain falls to 20 dB. A 300 uV tone now settles at code 1 around the model, as on the transistors.
     - row model_envelope_error (30 uV envelope step, model against transistors, at every corner); logic bench cases at 300 uV expecting code 1
     - yes
   * - F5
     - The controller never leaves HOLD, and an envelope on the overload level keeps it in STEP at code 0.
     - serious
     - HOLD returns to LISTEN on recal, wake_clr, 96 clean decisions or 256 decisions without a match, and STEP ends after 16 decisions at one code.
     - logic bench cases tone_stops, on_overload, recal_in_calibration, wake_clear, interferer and two_packets; the Icarus bench of the rules
     - yes
   * - F6
     - At the specified sensitivity the mean envelope step is at or below the 40 mV slice, so no mark is decided at ff_hot.
     - serious
     - The model bench prints a decision sensitivity at the slice, raised by the comparator offset's limit, beside the specified figure, and an estimate of false wake-ups in silence.
     - model bench, figures decision_sensitivity_uv and false_wakes_per_hour at every corner; the datasheet's table of estimates
     - yes
   * - F7
     - OpenSTA keeps times in float32, so at a 1 ms period every slack is a multiple of 58 ps and the 5% derate falls below one step.
     - minor
     - Hold is timed with a second constraint file at a 1 us period, setup at the 1 kHz clock.
     - row logic_hold_slack
     - yes
   * - F8
     - Nothing checks the common centroid: rows swapped to AABB still pass DRC and LVS.
     - serious
     - Not taken yet: an own check of the matched groups' centroids from the extraction, with a planted layout fault, comes with the drawing of the other blocks.
     - none yet
     - not yet built
   * - F9
     - White space is 36% of the lna and 42% of the cbamp.
     - minor
     - Not taken yet: the cells are to be repacked when the other blocks are drawn.
     - area of each drawn block
     - not yet built
   * - F10
     - Magic adds about 0.088 fF per um2 of MIM as met4 to met3 overlap across the capacitor's own top plate, so the band-limit and Miller capacitors read 4% high after extraction.
     - minor
     - Budgeted, no change: the cbamp pole keeps its row at every corner on the extraction.
     - row cbamp_pole; the extracted rows
     - yes
   * - F11
     - Few comments were bare labels, files opened with summaries, and the datasheet lacked loads, min/typ/max columns, timing, an application circuit and the power-up sequence.
     - minor
     - The comments of every file touched are rewritten. The datasheet has pin loads and a summary with min, typ and max over the corners, a wake-up timing table, the packet format, an application circuit and the power-up sequence.
     - rows input_resistance, input_capacitance, ibias_compliance, env_output_impedance and level_pin_current at every corner; the rest read at review
     - yes
   * - F12
     - The supply bench fed 500 nA from t = 0 while vdd ramped, and the reference levels had no source impedance.
     - minor
     - ibias ramps with vdd wherever the supply ramps, and the levels reach the pins through 10 kOhm in every bench of the transistor channel. The logic bench's decks take them through 10 kOhm too.
     - the benches
     - yes
   * - F13
     - The worst noise crossing was ss at 70 C, and the mixer tail's headroom had no row.
     - minor
     - The crossing ss at 70 C and 1.7 V is added, and a project row holds the mixer tail's headroom.
     - doc/crossings.rst; row mixer_tail_margin at every corner
     - yes
   * - F14
     - About 1.55 uA of the 10.07 uA can be saved (op-amp second stage, ibias mirror ratio, divider, follower sinks, shared vga bias).
     - minor
     - The savings come with the SAR, whose current they pay for.
     - row supply_current
     - not yet built
   * - W1
     - With track dropped at the first tone decision, a continuous interferer cycles the controller through calibration and timeout while a downward droop walks the slice onto the silent mean, after which silence reads as tone for good.
     - critical
     - An acquire input for fast tracking after reset (and, with the wake-up logic, after recal and each return to LISTEN without a match); track is lowered only at the second tone decision; the hold may move only upward.
     - levels block rows levels_hold_drift and levels_track_tau; the logic bench case interferer, on the on-chip levels, in which a 30 uV interferer runs through a hold timeout and a packet after it is decoded
     - yes
   * - W2
     - A slice 30 mV above the mean leaves 16 mV after the comparator's offset, 3.4 standard deviations of the silent envelope at ss_cold.
     - major
     - vslice_int sits 50 to 70 mV above the tracked mean.
     - rows levels_slice_offset and slice_noise_margin (at least 6 standard deviations) at every corner; main_internal_errors
     - yes
   * - W3
     - The correlator would accept a continuous tone for a word with few zeros and silence for a word with few ones.
     - major
     - A legal word holds 4 to 12 ones, and max_errors is clamped to at most 7 and below 3 times the smaller count.
     - logic bench cases tone_fewest_zeros, silence_fewest_ones, word_wrong, word_shifted, errors_at_limit and errors_over_limit; the planted fault correlator_bit_order
     - yes
   * - W4
     - clk and sar_clk are asynchronous; a one-period wake_clr is caught only sometimes, and a synchronized clk edge pushes sar_valid late.
     - major
     - recal and wake_clr are caught by flip-flops that they set asynchronously, then brought into the clk domain through two flip-flops; the SAR timing comes with the SAR.
     - logic bench case wake_clear (a 30.5 us pulse) and the Icarus bench's pulses at six phases against clk; the SAR row is not yet built
     - in part
   * - W5
     - Noise sources, internal-level runs, phases, a free-running sar_clk and a transistor packet would push CI past 30 minutes.
     - major
     - sar_clk is gated to conversions and the whole packet is a make target; the CI wall time is written in the README.
     - CI wall time
     - yes
