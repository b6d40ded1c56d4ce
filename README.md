# savwake

savwake is an always-on 40.6 kHz ultrasonic wake-up receiver channel for the SKY130 analog subsystem of a low-power microcontroller. A PVDF transducer in an off-chip LC tank drives a weak-inversion differential carrier-band amplifier. A Gilbert cell multiplies the carrier with itself, so its baseband output is the square of the envelope of the 250 bps on-off-keyed carrier. A two-stage Miller op-amp filters and amplifies that envelope, and a StrongARM comparator clocked at 1 kHz decides each sample against a slice level or an overload level. A small SystemVerilog controller sets the gain code from the comparator's decisions.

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
| refmux | `circuits/refmux.spice` | transmission gates that select vslice or vovl |
| top | `circuits/savwake.spice` | the channel, instantiating the blocks above |
| savwake_cal | `logic/savwake_cal.sv` | calibration controller, run in d_cosim by the calibration benches |

## Results

The figures below come from `signoff run signoff/savwake.toml` in CI on a clean clone of commit 41acb68 (2026-12-22). Every figure is from the schematic, with transistor-level blocks, estimated wire loads and no extracted layout. Rows marked pending are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| carrier_gain | at least 50 dB | 62.65 | 65.44 | 58.26 | schematic | met |
| gain_range | at least 24 dB | 26.49 | 26.29 | 27.05 | schematic | met |
| gain_monotonic (smallest step) | at least 0.1 dB | 3.93 | 4.02 | 4.05 | schematic | met |
| input_noise | at most 32 nV/rtHz | 26.50 | 23.57 | 31.53 | schematic | met |
| main_tt_swing | at least 80 mV | 647.7 | | | schematic | met |
| main_tt_errors | 0 bits | 0 | | | schematic | met |
| main_swing | at least 80 mV | 647.7 | 1176.3 | 176.4 | schematic | met |
| main_errors | 0 bits | 0 | 0 | 0 | schematic | met |
| comparator_offset (3 sigma, 30 samples) | within 20 mV | -13.7 to 4.0 | | | schematic | met |
| opamp_phase_margin | at least 55 deg | 67.8 | 72.7 | 63.1 | schematic | met |
| reference_buffer_phase_margin | at least 55 deg | | | | | pending, no loop-gain bench |
| startup | at most 2 ms | | | | | pending, not measured |
| calibration_30uv_settle | at most 16 ms | 0.0 | | | schematic | met |
| calibration_30uv_window | at least 0 mV | 237.1 | | | schematic | met |
| calibration_300uv_settle | at most 16 ms | 5.8 | | | schematic | met |
| calibration_300uv_window | at least 0 mV | 390.2 | | | schematic | met |
| supply_current | at most 11 uA | 9.59 | | | schematic | met |
| model_agreement | at most 1 dB | | | | | pending, no model |
| sensitivity (stretch) | at most 19 uV rms | | | | | not built |
| logic_bench, logic_reset | 0 | | | | | pending, no logic bench |
| logic_setup_slack, logic_hold_slack, logic_route | at least 0 ns, 0 | | | | | pending, no flow |

The 30 uV tone settles in 0 ms because code 6 already holds its envelope between the two levels.

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| mixer_noise_ratio | at most 0.4 | 0.290 | 0.248 | 0.355 | met |
| overload_headroom | at least 0 mV | 268.0 | 158.1 | 369.1 | met |
| lna_tail_margin | at least 0 mV | 238.5 | 244.9 | 220.9 | met |
| lna_input_bias | within 20 mV | 0.0 | 0.0 | 0.0 | met |
| envelope_ripple | at most 5 mV | 1.17 | 0.02 | 0.51 | met |
| vref_loop_margin (step estimate) | at least 45 deg | 56.8 | 59.4 | 54.4 | met |
| main_swing_mismatch (3 samples, tt) | at least 80 mV | 639.5 to 764.1 | | | met |
| main_errors_mismatch (3 samples, tt) | 0 bits | 0 | | | met |
| mismatch_carrier_gain (30 samples) | at least 54.8 dB | 61.13 to 64.21 | | 56.82 to 59.87 | met |
| mismatch_v0 (30 samples) | 0.45 to 0.70 V | 0.511 to 0.602 | 0.474 to 0.575 | 0.550 to 0.628 | met |

The ss_cold ripple comes from an envelope clipped near the supply, where there is no ripple to see.

In that run, the ook deck took 73 s at tt, 83 s at ss_cold and 75 s at ff_hot, cal_30uv took 82 s and cal_300uv 98 s. These are wall times of one ngspice thread, read from the run folders' file times, with eight runs sharing eight cores. The whole sign-off run took 212 s of simulation.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog and the sky130A PDK under `PDK_ROOT`. Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the logic, runs the pytest tests of the measurements, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` (this is what `.ci/run` calls) |
| `make run` | runs the ook bench at tt and writes `build/ook_tt.png`, the envelope with the comparator's decisions |

One bench at one corner runs with `signoff sim signoff/savwake.toml BENCH --corner tt`.

The design failures met so far are in `doc/failures.rst`, and the findings of the design review with the test that covers each are in `doc/design_review.rst`.
