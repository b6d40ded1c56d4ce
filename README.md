# savwake

savwake is an always-on 40.6 kHz ultrasonic wake-up receiver channel for the SKY130 analog subsystem of a low-power microcontroller. A PVDF transducer in an off-chip LC tank drives a weak-inversion differential carrier-band amplifier. A Gilbert cell multiplies the carrier with itself, so its baseband output is the square of the envelope of the 250 bps on-off-keyed carrier. A two-stage Miller op-amp filters and amplifies that envelope, and a StrongARM comparator clocked at 1 kHz decides each sample against a slice level or an overload level. Small SystemVerilog logic sets the gain code from the comparator's decisions and raises wake when the programmed word arrives, and a levels block makes the slice and overload levels on chip by tracking the silent envelope.

The design is a port of a published 0.6 V, 65 nm weak-inversion self-mixing receiver to SKY130 at 1.8 V. It runs from 1.7 to 1.9 V and 0 to 70 C.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), and the project is licensed under the Apache License 2.0 (Apache-2.0, [LICENSE](LICENSE)).

```
 tank  +-----+  +----------+ cap +------+ cap +------+ cap +-------+  +-------+ env +------------+ dout
 ------| lna |--| cbamp+sf |-||--| vga1 |-||--| vga2 |-||--| mixer |--| bbamp |-----| comparator |-----> savwake_logic
 inp/n +-----+  +----------+     +--+---+     +--+---+     +-------+  +-------+     +-----+------+
                                    g1[1:0]      g2[1:0]                       vslice/vovl - refmux - ref_sel
 ibias -> bias (mirrors every tail current)                                   clk (1 kHz) -+
```

| Block | File | Function |
|---|---|---|
| bias | `circuits/bias.spice` | nb and pb mirror rails from the 500 nA bias pin, lna input common mode, baseband reference buffer |
| lna | `circuits/lna.spice` | lvt NMOS pair in weak inversion, res_high_po loads |
| cbamp | `circuits/cbamp.spice` | NMOS pair with a band-limiting MIM across poly loads, source-follower outputs |
| vga | `circuits/vga.spice` | 2-bit gain in 4.4 dB steps by PMOS branches that take current from diode loads (used twice) |
| mixer | `circuits/mixer.spice` | weak-inversion Gilbert-cell self-mixer, both ports fed from vga2 |
| opamp, bbfb | `circuits/opamp.spice`, `circuits/bbfb.spice` | two-stage Miller op-amp in a resistive difference amplifier with the envelope poles |
| comparator | `circuits/comparator.spice` | StrongARM latch with an SR latch |
| refmux | `circuits/refmux.spice` | transmission gates that take the levels from the pins or from the levels block, then select the slice or overload level |
| levels | `circuits/levels.spice` | on-chip slice and overload levels, tracked from the silent envelope (fast while acquire is high, slowly while track is high, held otherwise) |
| sardac | `circuits/sardac.spice` | 5-bit binary-weighted MIM array of the SAR on env, checked on its own block bench; not yet in the top |
| top | `circuits/savwake.spice` | the channel, instantiating the blocks above except sardac |
| model | `model/savwake.va`, `model/channel.spice`, `model/envelope.spice` | Verilog-A model of the channel, in a carrier form and an envelope form |
| savwake_logic | `logic/savwake_logic.sv` | wake-up logic (calibration, packet correlator, SAR register, synchronizers), run in d_cosim by the calibration benches; also drives track, acquire and wake |

## Results

The figures below come from `signoff run` on every configuration in `signoff/`, in CI on a clean clone of commit 1517654 (2026-12-23), where all three configurations gave SIGNOFF PASS. CI on a clean clone of commit f3364d2 (2026-12-24), which changed the datasheet alone, gave SIGNOFF PASS again with the same figure in every table. In the channel's configuration the lna and cbamp are simulated from their extracted layout (C-only extraction), and every other block from its schematic with estimated wire loads; signoff reports such rows as "met on the schematic", because not every block is drawn. The model rows compare the Verilog-A model with the same netlists, and the logic rows come from Icarus and the OpenROAD flow. `signoff/pending` lists the parts of the SAR that are not yet built (the sardac block and the SAR register are), and one crossing row outside CI.

The ook, calibration and noise benches carry the chain's own noise in transient, as a seeded source at the IC input sized from .noise (the calibration benches use the specification's 32 nV/rtHz, because d_cosim runs once a deck), and trim their levels from the noisy silent envelope. The source is a Verilog-A sequence of Gaussian samples every 1 us joined by straight lines (`benches/noise_sequence.va`), seeded from the run's seed, which sets no breakpoints and is flat within 0.5 dB up to the carrier band's 137 kHz pole. That noise is an estimate, since ngspice devices are silent in transient. The main_internal rows run the same pattern from a supply ramp with the on-chip levels of the levels block and no level from the bench. The logic rows come from `savwake_logic` in d_cosim around the model's envelope form with the chain's noise at its input (25 cases, each with its own expected result), from the Icarus reset test and from the OpenROAD flow.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| carrier_gain | at least 50 dB | 62.64 | 64.56 | 59.04 | met |
| gain_range | at least 24 dB | 26.29 | 26.14 | 26.96 | met |
| gain_monotonic | at least 0.1 dB | 3.92 | 3.962 | 3.992 | met |
| input_noise | at most 32 nV/rtHz | 25.32 | 23.38 | 29.04 | met |
| main_tt_swing | at least 80 mV | 591.2 |  |  | met |
| main_tt_errors | at most 0 | 0 |  |  | met |
| main_swing | at least 80 mV | 591.2 | 1036 | 194.6 | met |
| main_errors | at most 0 | 0 | 0 | 0 | met |
| comparator_offset (30 samples) | -20 to 20 mV | -9.521 to 9.688 |  |  | met |
| opamp_phase_margin | at least 55 deg | 67.85 | 72.72 | 63.09 | met |
| reference_buffer_phase_margin | at least 55 deg | 73.07 | 73.14 | 73.41 | met |
| startup | at most 2 ms | 0.515 | 0.709 | 0.511 | met |
| calibration_30uv_settle | at most 16 ms | 0 |  |  | met |
| calibration_30uv_window | at least 0 mV | 279.3 |  |  | met |
| calibration_300uv_settle | at most 16 ms | 10.8 |  |  | met |
| calibration_300uv_window | at least 0 mV | 314.8 |  |  | met |
| supply_current | at most 11 uA | 10.17 |  |  | met |
| model_agreement | at most 1 dB | 0.0195 | 0.0394 | 0.0166 | met |
| sensitivity (stretch) | at most 19 uV rms | 7.567 | 6.524 | 9.288 | met |
| logic_bench | at most 0 | 0 |  |  | met |
| logic_reset | at most 0 | 0 |  |  | met |
| logic_setup_slack | at least 0 ns | 7627 |  |  | met |
| logic_hold_slack | at least 0 ns | 0.1191 |  |  | met |
| logic_route | at most 0 | 0 |  |  | met |

The 30 uV tone settles in 0 ms because code 6 already holds its envelope between the two levels. The 300 uV tone steps the code from 6 to 1, one step every two clock periods; around the model's envelope form the same tone settles at code 1 too, since the model's vga has the gain rise of its diode loads. The logic slack figures are the worse of the slow and fast corners. Setup slack is now set by the SAR register's outputs, which must be valid within a quarter of a sar_clk period. The supply bench, the loop benches and the comparator benches contain no lna or cbamp, so their figures are schematic only. The comparator offset rows give the mean less and plus three sigma. A comparator offset run ends at its first low decision; that changes ngspice's time steps, and with them which of two neighbouring 0.5 mV ramp steps a sample first reads low on, so some samples moved by 0.5 to 3.5 mV against the earlier full-length runs and the 3-sigma figures by up to 4 mV.

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_swing_mismatch (3 samples) | at least 80 mV | 459.1 to 657 |  |  | met |
| main_errors_mismatch (3 samples) | at most 0 | 0 |  |  | met |
| main_internal_swing | at least 80 mV | 598.7 | 1046 | 197.4 | met |
| main_internal_errors | at most 0 | 0 | 0 | 0 | met |
| main_phase25_errors | at most 0 | 0 |  |  | met |
| main_phase50_errors | at most 0 | 0 |  |  | met |
| main_phase75_errors | at most 0 | 0 |  |  | met |
| mixer_noise_ratio | at most 0.4 | 0.2765 | 0.2469 | 0.326 | met |
| overload_headroom | at least 0 mV | 275.9 | 180.4 | 370.6 | met |
| slice_noise_margin | at least 6 sigma | 9.829 | 6.247 | 22.2 | met |
| mixer_tail_margin | at least 0 mV | 124.5 | 133.9 | 104.2 | met |
| lna_tail_margin | at least 0 mV | 235.8 | 244.3 | 215.8 | met |
| lna_input_bias | -20 to 20 mV | 0 | 0 | 0 | met |
| input_resistance | at least 3.6 MOhm | 8.618 | 8.567 | 8.548 | met |
| input_capacitance | at most 15 pF | 3.589 | 3.782 | 3.313 | met |
| ibias_compliance | at most 0.9 V | 0.6134 | 0.6472 | 0.5715 | met |
| env_output_impedance | at most 1e+04 Ohm | 4032 | 3553 | 6804 | met |
| level_pin_current | at most 1 nA | 0.004325 | 0.00472 | 0.004904 | met |
| envelope_ripple | at most 5 mV | 2.595 | 2.627 | 1.567 | met |
| mismatch_carrier_gain (30 samples) | at least 55 dB | 61.59 to 63.49 |  | 58.09 to 59.98 | met |
| mismatch_v0 (30 samples) | 0.45 to 0.7 V | 0.5104 to 0.6005 | 0.4737 to 0.5749 | 0.5486 to 0.6277 | met |
| comparator_offset_corners (10 samples) | -20 to 20 mV |  | -7.554 to 10.05 | -10.65 to 14.65 | met |
| comparator_offset_overload (10 samples) | -20 to 20 mV | -18.07 to 2.775 |  |  | met |
| bias_unit | 90 to 110 nA | 101.5 | 95.97 | 106.6 | met |
| lna_gain | at least 18 dB | 21.32 | 22.35 | 19.74 | met |
| cbamp_gain | at least 13 dB | 15.13 | 15.83 | 13.8 | met |
| cbamp_pole | 100 to 200 kHz | 137 | 110.7 | 173.2 | met |
| vga_range | at least 12.5 dB | 13.28 | 13.08 | 13.7 | met |
| vga_highpass | at most 8 kHz | 1.984 | 3.041 | 1.641 | met |
| mixer_a2 | at least 30 uA/V2 | 49.88 | 60.74 | 37.28 | met |
| opamp_gain | at least 60 dB | 85.17 | 84.99 | 82.08 | met |
| bbfb_pole | 350 to 1400 Hz | 697.3 | 573.9 | 869 | met |
| comparator_decision | at most 1 us | 0.043 | 0.058 | 0.043 | met |
| refmux_settle | at most 50 us | 0.2458 | 0.3454 | 0.1714 | met |
| levels_slice_offset | 50 to 70 mV | 60.57 | 57.6 | 63.17 | met |
| levels_ovl_gap | at least 600 mV | 775.5 | 731.1 | 820.3 | met |
| levels_ovl_top | at least 100 mV | 275.5 | 260.4 | 275 | met |
| levels_acquire | 0.1 to 0.4 ms | 0.2213 | 0.2604 | 0.2068 | met |
| levels_track_tau | at least 0.5 s | 0.8181 | 0.8544 | 0.7379 | met |
| levels_hold_drift | 0 to 5 mV | 0.0549 | 0.0377 | 1.463 | met |
| levels_current | at most 0.2 uA | 0.07593 |  |  | met |
| sardac_dnl | at most 0.25 LSB | 0.004474 | 0.006245 | 0.007141 | met |
| sardac_inl | at most 0.25 LSB | 0.03789 | 0.02961 | 0.05052 | met |
| sardac_env_kick | at most 2 mV | 0 | 0 | 0 | met |
| sardac_top_settle | at most 10 us | 1.938 | 2.341 | 1.682 | met |
| model_envelope_error | -1 to 1 dB | -0.1922 | -0.4791 | 0.01382 | met |
| envelope_model_error | -1 to 1 dB | -0.1191 |  |  | met |

slice_noise_margin is the on-chip slice's height above the noisy silent mean in standard deviations of the silent envelope (6.31, 9.31 and 2.94 mV at tt, ss_cold and ff_hot in this run's noise bench). The bench's 40 mV slice gives 6.3, 4.3 and 13.6 of them. The ss_cold ripple is read from an envelope near the op-amp's upper limit, where the ripple is compressed, so it says little about the filter.

### Drawn core

| Cell | Area | Extracted wiring capacitance | Row in its own configuration, tt / ss_cold / ff_hot | Verdict |
|---|---|---|---|---|
| lna | 32132 um2 | 838.7 fF | lna_gain 21.3 / 22.3 / 19.7 dB (at least 18) | SIGNOFF PASS, with the planted layout fault caught by LVS |
| cbamp | 11641 um2 | 261.9 fF | cbamp_gain 15.1 / 15.8 / 13.8 dB (at least 13) | SIGNOFF PASS |

Both pass Magic's full rules and the kit's KLayout deck with no error, and netgen matches. The same rows with every block on its schematic (`signoff sim signoff/savwake.toml carrier noise gain_steps --schematic`, commit c835628, with the cbamp's earlier 20 um capacitor) give, at tt, ss_cold and ff_hot:

| Row | Schematic | Extracted core |
|---|---|---|
| carrier_gain (dB) | 62.5 / 65.3 / 58.1 | 62.6 / 64.6 / 59.1 |
| input_noise (nV/rtHz) | 25.4 / 22.5 / 30.3 | 25.3 / 23.4 / 29.0 |
| gain_range (dB) | 26.3 / 26.2 / 26.9 | 26.3 / 26.1 / 27.0 |
| mixer_noise_ratio | 0.280 / 0.241 / 0.344 | 0.276 / 0.247 / 0.326 |

The extracted core gains about 1 dB at ff_hot and loses 0.9 nV/rtHz of noise there, because Magic extracts every tail finger as its own 1 um device, and at 70 C separate fingers carry about 5% more current than one multi-finger device of the same total width in the kit's model. The crossings of the ranges are in `doc/crossings.rst`.

### Run time

CI took 1,308 s of wall time on eight cores and 7,991 s of CPU (user time, `.ci/run` under `/usr/bin/time` on a clean clone of commit f3364d2, all three configurations and their planted faults, nothing else running on the machine). That is just under the 8,000 s that CI may take, with no margin. The same benches took 10,636 s in the run of 1517654 and 9,346 s in the run of 7109bba, also alone on the machine, so a run's user time on this machine moves by over 25% from run to run, and two of the three idle runs were over the budget. In the run of f3364d2 the channel's rows took 846 s of wall time and its six planted faults 420 s. Three of the faults run the whole logic bench again, and mixer_from_vga1 runs the model bench again at every corner, whose transistor envelope-step transient takes about 55 s of CPU a corner. The largest parts are the six ook runs, the three ook_internal runs, the 60 comparator offset runs, the two calibration decks, the three phase decks, the model bench and the logic bench, which took 343 s of CPU (`/usr/bin/time`, the bench alone at tt on the code of de8f0a8, four cases at a time). A machine with two cores would take at least half the CPU time, 67 to 89 minutes over these runs.

### Estimates

The model bench prints two estimates beside the specified sensitivity, both from .noise of the transistor chain and the model's square law (CI run of 1517654). decision_sensitivity_uv is the tank level at which a mark falls below the specification's 40 mV slice plus the comparator offset's 20 mV limit in 1e-3 of its decisions: 13.0, 10.0 and 20.6 uV rms at tt, ss_cold and ff_hot, so at ff_hot the decision sensitivity misses the thesis's 19 uV. false_wakes_per_hour in silence, for the default word 0x0F35 and max_errors 3 at the 40 mV slice, is below 1e-90 at every corner; false calibrations come about 1.3e-12, 1.5e-3 and 1.6e-68 times an hour. The silent envelope's spread behind these is 6.58, 9.75 and 3.12 mV from .noise, against 6.31, 9.31 and 2.94 mV in the transient noise bench.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog and the sky130A PDK under `PDK_ROOT`. Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the logic, runs the pytest tests of the measurements, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` (this is what `.ci/run` calls) |
| `make run` | runs the ook bench at tt and writes `build/ook_tt.png`, the envelope with the comparator's decisions |
| `make` | builds the logic's Icarus image, the lna and cbamp GDS (`layout/draw.py`) and the Verilog-A model (`build/model/savwake.osdi`, with OpenVAF) |
| `make flow` | runs the kit's stock OpenROAD flow on the wake-up logic (`logic/flow.sh`); its `make lvs` is left out because it fails as installed |
| `make crossings` | runs the crossings of the ranges, outside CI |
| `make drift` | trims the bench levels once at 27 C and 1.8 V and runs the pattern at the ends of temperature and supply, with those levels and with the on-chip ones, outside CI |

One bench at one corner runs with `signoff sim signoff/savwake.toml BENCH --corner tt`.

The design failures met so far are in `doc/failures.rst`, the findings of the design review with the test that covers each are in `doc/design_review.rst`, and the crossings of the ranges in `doc/crossings.rst`. `make crossings` runs them again, outside CI.
