# savwake

savwake is an always-on 40.6 kHz ultrasonic wake-up receiver channel for the SKY130 analog subsystem of a low-power microcontroller. A PVDF transducer in an off-chip LC tank drives a weak-inversion differential carrier-band amplifier. A Gilbert cell multiplies the carrier with itself, so its baseband output is the square of the envelope of the 250 bps on-off-keyed carrier. A two-stage Miller op-amp filters and amplifies that envelope, and a StrongARM comparator clocked at 1 kHz decides each sample against a slice level or an overload level. A small SystemVerilog controller sets the gain code from the comparator's decisions, and a levels block makes the slice and overload levels on chip by tracking the silent envelope.

The design is a port of a published 0.6 V, 65 nm weak-inversion self-mixing receiver to SKY130 at 1.8 V. It runs from 1.7 to 1.9 V and 0 to 70 C.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), and the project is licensed under the Apache License 2.0 (Apache-2.0, [LICENSE](LICENSE)).

```
 tank  +-----+  +----------+ cap +------+ cap +------+ cap +-------+  +-------+ env +------------+ dout
 ------| lna |--| cbamp+sf |-||--| vga1 |-||--| vga2 |-||--| mixer |--| bbamp |-----| comparator |-----> savwake_cal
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
| top | `circuits/savwake.spice` | the channel, instantiating the blocks above |
| savwake_cal | `logic/savwake_cal.sv` | calibration controller, run in d_cosim by the calibration benches; also drives track and acquire |

## Results

The figures below come from `signoff run` on every configuration in `signoff/`, in CI on a clean clone of commit bb67710 (2026-12-22), where all three configurations gave SIGNOFF PASS. In the channel's configuration the lna and cbamp are simulated from their extracted layout (C-only extraction), and every other block from its schematic with estimated wire loads; signoff reports such rows as "met on the schematic", because not every block is drawn. The model rows compare the Verilog-A model with the same netlists, and the logic rows come from Icarus and the OpenROAD flow. `signoff/pending` lists only the SAR and the packet correlator, which the specification leaves to a later release. The CI run of commit 8e521fe, after the review that moved the calibration decks' tank and tone into one file, gave the same figures and cases to the printed digits, in 813 s.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| carrier_gain | at least 50 dB | 62.6 | 64.6 | 59.1 | extracted core | met |
| gain_range | at least 24 dB | 26.3 | 26.1 | 27.0 | extracted core | met |
| gain_monotonic (smallest step) | at least 0.1 dB | 3.91 | 3.96 | 4.02 | extracted core | met |
| input_noise | at most 32 nV/rtHz | 25.3 | 23.4 | 29.0 | extracted core | met |
| main_tt_swing | at least 80 mV | 628.5 | | | extracted core | met |
| main_tt_errors | 0 bits | 0 | | | extracted core | met |
| main_swing | at least 80 mV | 628.5 | 1124.4 | 205.8 | extracted core | met |
| main_errors | 0 bits | 0 | 0 | 0 | extracted core | met |
| comparator_offset (3 sigma, 30 samples) | within 20 mV | -6.6 to 9.6 | | | schematic | met |
| opamp_phase_margin | at least 55 deg | 67.8 | 72.7 | 63.1 | schematic | met |
| reference_buffer_phase_margin | at least 55 deg | 73.1 | 73.1 | 73.4 | schematic | met |
| startup | at most 2 ms | 0.61 | 1.15 | 0.58 | schematic | met |
| calibration_30uv_settle | at most 16 ms | 0.0 | | | extracted core | met |
| calibration_30uv_window | at least 0 mV | 274.7 | | | extracted core | met |
| calibration_300uv_settle | at most 16 ms | 10.8 | | | extracted core | met |
| calibration_300uv_window | at least 0 mV | 391.0 | | | extracted core | met |
| supply_current | at most 11 uA | 10.1 | | | schematic | met |
| model_agreement | at most 1 dB | 0.059 | 0.038 | 0.019 | model against the extracted core | met |
| sensitivity (stretch) | at most 19 uV rms | 7.57 | 6.52 | 9.29 | model and .noise, an estimate | met |
| logic_bench | 0 failed cases | 0 | | | model, transistor comparator, controller in d_cosim | met |
| logic_reset | 0 unknown outputs | 0 | | | Icarus | met |
| logic_setup_slack | at least 0 ns | 449996.6 | | | OpenROAD flow, slow and fast corners, 5% derate | met |
| logic_hold_slack | at least 0 ns | 0.233 | | | OpenROAD flow, slow and fast corners, 5% derate | met |
| logic_route | 0 violations | 0 | | | OpenROAD flow | met |

The 30 uV tone settles in 0 ms because code 6 already holds its envelope between the two levels. The 300 uV tone steps the code from 6 to 1, one step every two clock periods. All ten cases of the logic bench hold around the model (the datasheet lists them); tones of 1 mV and 3 mV end with overload at code 0 after 13 ms. The logic slack figures are the worse of the slow and fast corners, with outputs launched on the falling edge of the 1 kHz clock. The supply bench, the loop benches and the comparator benches contain no lna or cbamp, so their figures are schematic only.

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| mixer_noise_ratio | at most 0.4 | 0.276 | 0.247 | 0.326 | met |
| overload_headroom | at least 0 mV | 274.5 | 179.3 | 369.4 | met |
| lna_tail_margin | at least 0 mV | 235.8 | 244.3 | 215.8 | met |
| lna_input_bias | within 20 mV | 0.0 | 0.0 | 0.0 | met |
| envelope_ripple | at most 5 mV | 1.13 | 1.17 | 0.59 | met |
| main_swing_mismatch (3 samples, tt) | at least 80 mV | 499 to 670 | | | met |
| main_errors_mismatch (3 samples, tt) | 0 bits | 0 | | | met |
| mismatch_carrier_gain (30 samples) | at least 55.0 dB | 61.5 to 63.5 | | 58.1 to 60.0 | met |
| mismatch_v0 (30 samples) | 0.45 to 0.70 V | 0.510 to 0.601 | 0.474 to 0.575 | 0.549 to 0.628 | met |
| comparator_offset_corners (3 sigma, 10 samples) | within 20 mV | | -8.3 to 8.0 | -10.3 to 14.0 | met |
| comparator_offset_overload (3 sigma, 10 samples) | within 20 mV | -16.7 to 0.4 | | | met |
| bias_unit | 90 to 110 nA | 101.5 | 96.0 | 106.6 | met |
| lna_gain | at least 18 dB | 21.3 | 22.3 | 19.7 | met |
| cbamp_gain | at least 13 dB | 15.1 | 15.8 | 13.8 | met |
| cbamp_pole | 100 to 200 kHz | 137.0 | 110.7 | 173.2 | met |
| vga_range | at least 12.5 dB | 13.3 | 13.1 | 13.7 | met |
| vga_highpass | at most 8 kHz | 1.98 | 3.04 | 1.64 | met |
| mixer_a2 | at least 30 uA/V2 | 49.9 | 60.7 | 37.3 | met |
| opamp_gain | at least 60 dB | 85.2 | 85.0 | 82.1 | met |
| bbfb_pole | 350 to 1400 Hz | 697 | 574 | 869 | met |
| comparator_decision | at most 1 us | 0.043 | 0.058 | 0.043 | met |
| refmux_settle | at most 50 us | 0.16 | 0.21 | 0.10 | met |

The ss_cold ripple is read from an envelope near the op-amp's upper limit, where the ripple is compressed, so it says little about the filter.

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

CI took 882 s in all on eight cores (commit bb67710), of which 570 s were the channel's rows and 287 s its three planted faults, each run in a copy of the project. In an earlier full run, with the machine shared with three other jobs, the ook deck took about 180 s at each corner, cal_30uv 264 s and cal_300uv 330 s, as wall times of one ngspice thread read from the run folders' file times.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog and the sky130A PDK under `PDK_ROOT`. Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the logic, runs the pytest tests of the measurements, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` (this is what `.ci/run` calls) |
| `make run` | runs the ook bench at tt and writes `build/ook_tt.png`, the envelope with the comparator's decisions |
| `make` | builds the controller's Icarus image, the lna and cbamp GDS (`layout/draw.py`) and the Verilog-A model (`build/model/savwake.osdi`, with OpenVAF) |
| `make flow` | runs the kit's stock OpenROAD flow on the controller (`logic/flow.sh`); its `make lvs` is left out because it fails as installed |
| `make crossings` | runs the crossings of the ranges, outside CI |
| `make drift` | trims the bench levels once at 27 C and 1.8 V and runs the pattern at the ends of temperature and supply, with those levels and with the on-chip ones, outside CI |

One bench at one corner runs with `signoff sim signoff/savwake.toml BENCH --corner tt`.

The design failures met so far are in `doc/failures.rst`, the findings of the design review with the test that covers each are in `doc/design_review.rst`, and the crossings of the ranges in `doc/crossings.rst`. `make crossings` runs them again, outside CI.
