savwake ultrasonic wake-up receiver channel
===========================================

savwake is an always-on receiver channel for 40.6 kHz ultrasound, placed in the SKY130 analog subsystem of a low-power microcontroller. It takes a 250 bps on-off-keyed carrier from a PVDF transducer in an off-chip LC tank and delivers a baseband envelope, a comparator decision every millisecond and, with its wake-up logic, a settled gain code and a wake output when the programmed 16-bit word arrives. It runs from one 1.8 V supply and draws about 10 uA.

The channel is a port to SKY130 at 1.8 V of the 0.6 V, 65 nm weak-inversion self-mixing receiver described in the thesis, section 3.2 (Ultrasonic Wake-up Receiver IC Design). The thesis is K. Yadav, "Ultrasound Data Communications for Ultra-low-power Wake-up in Sensor Nodes", Ph.D. dissertation, Columbia University, 2012.

This release contains the analog channel with its on-chip reference levels and the wake-up logic (calibration, packet correlator and the SAR register). The 5-bit SAR's DAC is designed and checked as a block, but it is not yet placed in the top.

Block diagram
-------------

::

   tank  +-----+  +----------+ cap +------+ cap +------+ cap +-------+  +-------+ env +------------+ dout
   ------| lna |--| cbamp+sf |-||--| vga1 |-||--| vga2 |-||--| mixer |--| bbamp |-----| comparator |-----> savwake_logic
   inp/n +-----+  +----------+     +--+---+     +--+---+     +-------+  +-------+     +-----+------+
                                      g1[1:0]      g2[1:0]                       vslice/vovl - refmux - ref_sel
   ibias -> bias (mirrors every tail current)                                   clk (1 kHz) -+

A resistive-load NMOS pair in weak inversion (lna) and a second NMOS pair with a band-limiting pole and source followers (cbamp) amplify the carrier. Two identical 2-bit VGAs follow, each behind a MIM coupling capacitor, so that no stage passes its offset on. A weak-inversion Gilbert cell multiplies the carrier with itself, so its output current holds the square of the envelope. A two-stage Miller op-amp in a resistive difference amplifier (bbamp, made of the opamp and bbfb blocks) turns that current into the envelope voltage env and sets its main pole near 700 Hz. A StrongARM comparator compares env with a reference that a transmission-gate multiplexer (refmux) takes from vslice or vovl, and decides on each rising edge of clk. Every tail current is a mirror of ibias.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 12 20 50

   * - Block
     - Netlist
     - Function
   * - bias
     - circuits/bias.spice
     - nb and pb mirror rails from ibias, lna input common mode (vcm_in), buffered baseband reference (vref_bb, 0.31 of vdd)
   * - lna
     - circuits/lna.spice
     - lvt NMOS pair, 1000 um2 of gate a side, res_high_po loads of 164 kOhm, 5.5 uA tail
   * - cbamp
     - circuits/cbamp.spice
     - NMOS pair with 0.68 MOhm poly loads and a MIM capacitor across them for a pole near 135 kHz, then NMOS source followers
   * - vga
     - circuits/vga.spice
     - NMOS pair with diode-connected PMOS loads, three switched PMOS branches that take current from the loads, steps near 4.4 dB (used twice)
   * - mixer
     - circuits/mixer.spice
     - weak-inversion Gilbert-cell self-mixer, both ports fed from vga2 through MIM couplings, gates biased by pseudo-resistors
   * - opamp
     - circuits/opamp.spice
     - two-stage Miller op-amp with an NMOS input pair and lvt PMOS loads
   * - bbfb
     - circuits/bbfb.spice
     - 5.1 MOhm input and 30 MOhm feedback resistors, 7 pF MIM filter capacitors
   * - comparator
     - circuits/comparator.spice
     - StrongARM latch with lvt input pair, output inverters and a NOR set-reset latch
   * - refmux
     - circuits/refmux.spice
     - two transmission gates, a select inverter and a 0.5 pF MIM hold capacitor
   * - sardac
     - circuits/sardac.spice
     - 5-bit binary-weighted array of 2 um by 2 um MIM units (16, 8, 4, 2, 1 and a dummy), bottom plates sampling env, top plate and a matched reference capacitor released on lo; not yet in the top
   * - savwake
     - circuits/savwake.spice
     - top level, instances of the blocks above except sardac, and estimated wire loads
   * - savwake_logic
     - logic/savwake_logic.sv
     - wake-up logic (SystemVerilog), with savwake_calibration, savwake_correlator, the SAR register savwake_sar and the synchronizers of savwake_sync.sv

Pins
----

The pins are those of the subcircuit ``savwake``. The gain settings are drawn as separate bits.

.. list-table:: Pins of savwake
   :header-rows: 1
   :widths: 16 10 22 52

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - single analog supply and ground
   * - inp, inn
     - input
     - 0.7 V common mode, set inside
     - IC input across the tank, to the lna gates
   * - ibias
     - input
     - 500 nA into the pin
     - bias current, drawn from vdd
   * - clk
     - input
     - 0 / vdd, 1 kHz
     - comparator clock, decision on the rising edge
   * - vslice, vovl
     - input
     - Vs + 40 mV, Vs + 0.9 V
     - slice and overload reference levels while ext_levels is high. Vs is the silent envelope's mean with the chain's noise, which lies above the noiseless no-signal envelope V0 by the noise pedestal. The levels must follow Vs over supply and temperature
   * - ref_sel
     - input
     - CMOS
     - 0 selects vslice, 1 selects vovl
   * - g1_1, g1_0
     - input
     - CMOS
     - gain setting of vga1 (g1[1:0])
   * - g2_1, g2_0
     - input
     - CMOS
     - gain setting of vga2 (g2[1:0])
   * - env
     - output
     - V0 to V0 + 1.0 V
     - baseband envelope, op-amp output
   * - dout
     - output
     - CMOS
     - 1 when env is above the selected reference, held until the next rising edge of clk
   * - ext_levels
     - input
     - CMOS
     - 1 takes the reference levels from vslice and vovl, 0 from the levels block
   * - track
     - input
     - CMOS
     - 1 lets the levels block follow the silent envelope slowly (time constant near 0.8 s), 0 holds it
   * - acquire
     - input
     - CMOS
     - 1 makes the levels block follow quickly (time constant near 0.2 ms)

The wake-up logic ``savwake_logic`` drives the channel's pins of the same names and takes its other inputs from the microcontroller.

.. list-table:: Ports of savwake_logic
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the comparator's 1 kHz clock; the logic acts on its falling edge
   * - rst_n
     - input
     - active-low reset, asserted at once and released through two flip-flops on the falling edge
   * - dout
     - input
     - the comparator's decision
   * - recal, wake_clr
     - input
     - requests from the microcontroller's clock domain, caught by an asynchronous set, so that a pulse of one 32.768 kHz period is kept
   * - wake_word[15:0], max_errors[3:0]
     - input
     - the word to wake on, sent most significant bit first, and the number of disagreeing samples it may have
   * - g1[1:0], g2[1:0], ref_sel
     - output
     - gain settings and reference select
   * - cal_done, overload
     - output
     - calibration ended, and ended at code 0 with the input too large
   * - track, acquire
     - output
     - tracking controls of the levels block
   * - wake
     - output
     - the word was received, held until wake_clr
   * - sar_clk
     - input
     - the SAR's 32.768 kHz bit clock, asynchronous to clk
   * - sar_dout
     - input
     - the SAR comparator's decision, taken on the rising edge of sar_clk_gated
   * - sar_clk_gated
     - output
     - sar_clk during the five trials of a conversion and low otherwise, to the channel's sar_clk pin
   * - sar_sample, sar_bits[4:0]
     - output
     - the DAC's sample phase and trial bits, all low outside the trials
   * - sar_valid, sar_code[4:0]
     - output
     - conversion ended, and its code from the slice level (0) to the overload level (31), both held until the next conversion starts

acquire is high during reset and for three falling edges of clk after the logic leaves reset, after recal and after each return to LISTEN that did not end in a match. The logic leaves reset at the second falling edge after rst_n is released, so acquire lasts 4 to 5 ms after reset. track is high from reset until calibration starts and again from each return to LISTEN.

Each falling edge of clk starts a conversion in the sar_clk domain. The edge passes two flip-flops clocked on the falling edge of sar_clk and is detected at a third, sar_sample is then high for one sar_clk period, and the five trials follow, most significant bit first. A trial bit is set on a falling edge of sar_clk, the comparator decides on the next rising edge of sar_clk_gated, and the falling edge after that keeps the bit if sar_dout is 1 and clears it otherwise. sar_valid rises with the new sar_code 8 to 9 sar_clk periods after the falling edge of clk (274.7 us at most, against the 305 us allowed), and falls when the next conversion starts. The SAR's flip-flops are reset at once with the rest of the logic, and leave reset at the second falling edge of sar_clk after the clk domain has left it. sar_clk_gated comes from the kit's latch-based clock gate (sky130_fd_sc_hd__dlclkp_1), so each of its pulses is a whole high phase of sar_clk.

Pin loads
~~~~~~~~~

The carrier bench measures each pin's load at the three corners, at code 6 with the tank across the input. Min and max are the smallest and largest of tt, ss_cold and ff_hot, and typ is tt; each quantity is a design row of the project with its own limit.

.. written by doc/table.py (pin loads), edit that script rather than this table

.. list-table:: Pin loads, carrier bench, signoff run of commit 1517654, 2026-12-23
   :header-rows: 1
   :widths: 12 36 9 9 9 8 17

   * - Pin
     - Quantity
     - Min
     - Typ
     - Max
     - Unit
     - Row
   * - inp, inn
     - input resistance at 40.6 kHz, differential, parallel form
     - 8.548
     - 8.618
     - 8.618
     - MOhm
     - input_resistance
   * - inp, inn
     - input capacitance at 40.6 kHz, differential, parallel form
     - 3.313
     - 3.589
     - 3.782
     - pF
     - input_capacitance
   * - ibias
     - pin voltage at 500 nA into the pin
     - 0.5715
     - 0.6134
     - 0.6472
     - V
     - ibias_compliance
   * - env
     - output impedance at 250 Hz, comparator and levels block on it
     - 3553
     - 4032
     - 6804
     - Ohm
     - env_output_impedance
   * - vslice, vovl
     - input current, the larger of the two
     - 0.004325
     - 0.004325
     - 0.004904
     - nA
     - level_pin_current

.. end of pin loads

- inp, inn: the input takes under half a percent off the tank's 36.3 kOhm and adds under 0.3% to its 1.55 nF. Keep the two traces from the tank symmetric, because any common-mode pickup is rejected only by the lna pair.
- ibias: the pin is the gate and drain of an nfet diode (w 5 um, l 8 um). The source must deliver 500 nA from vdd with the pin at the voltage above, and must not be stopped or started while the channel is in use; it may rise with vdd at power-up.
- env: the op-amp's output, inside the baseband feedback loop. The comparator and the levels block load it on chip. Every simulated bench left env otherwise unloaded, apart from a 20 fF wire estimate; an off-chip probe of 1 MOhm would take about 0.4% of the envelope at tt. No capacitance beyond the on-chip loads has been simulated in the loop-gain bench, so env is not for driving off chip.
- vslice, vovl: the refmux passes them to the comparator's reference input, so their DC current is leakage only. Every bench drives them through 10 kOhm; the comparator's kickback settles through that source between decisions (refmux_settle).
- dout: the comparator's latch output, static CMOS between decisions. The ook, carrier, noise, supply and logic benches load it with 5 fF, and the calibration benches with the d_cosim bridge alone, which adds no load. A larger load has not been simulated.
- clk, g1_1, g1_0, g2_1, g2_0, ref_sel, ext_levels, track, acquire: CMOS gate inputs, driven in every bench through 1 kOhm with 10 ns edges.

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Value
     - Note
   * - Supply voltage
     - 1.7 to 1.9 V
     - 1.8 V typical
   * - Temperature
     - 0 to 70 C
     -
   * - Bias current
     - 500 nA
     - into ibias, from a source referred to vdd
   * - Clock
     - 1 kHz, 0 to vdd
     - the controller acts on the falling edge
   * - Slice level
     - Vs + 40 mV
     - Vs is the silent envelope's mean with the chain's noise at the present supply and temperature. It lies above the noiseless no-signal envelope V0, which is 0.45 to 0.70 V at every corner and mismatch sample, by the noise pedestal
   * - Overload level
     - Vs + 0.9 V
     - from the same Vs
   * - Transducer
     - PVDF film, 1.14 nF
     - lumped model
   * - Tank
     - 10 mH and 0.41 nF, off chip
     - Q of 14 and 36.3 kOhm parallel resistance with the film
   * - Input level
     - rms voltage across the tank at 40.6 kHz
     - 30 uV at the sensitivity of the main function
   * - Data
     - on-off keying at 250 bps
     - 4 ms a bit

The testbenches drive the tank from a voltage source behind 10 MOhm that floats from inn to inp, because a source returned to ground would pull the input common mode down through that resistor. Digital inputs reach the pins through 1 kOhm with 10 ns edges. The ook and calibration testbenches find the silent envelope's mean with the chain's noise at the same corner and mismatch seed, and set the two reference levels 40 mV and 0.9 V above it, as the specification's stand-in for a trim. The levels block makes the same levels on chip when ext_levels is low.

Sign-off runs three corners of process, supply and temperature, with the kit's resistor and capacitor corners moved against the transistors.

.. list-table:: Corners
   :header-rows: 1
   :widths: 14 12 12 14 24

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 70 C
     - low

Application
-----------

Application circuit
~~~~~~~~~~~~~~~~~~~

::

                     +----------- vdd (1.7 to 1.9 V) ----------------+
                     |                                               |
                  500 nA source                            +---------+----------+
                  from vdd                                 |       savwake      |
                     |                                     |                    |
                     +-------------------------- ibias ----+                    |
                                                           |                    |
     PVDF film     10 mH    0.41 nF                        |                    |
     1.14 nF        ____     ||                            |                    |
   +---||---+   +--|____|--+-||-+                          |                    |
   |        |   |          |    |                          |                    |
   +--------+---+----------+----+------------------- inp --+                    |
   |        |   |          |    |                          |                    |
   +--------+---+----------+----+------------------- inn --+    env ---(probe)  |
                                                           |    dout --+        |
                                                           |  gain, ref_sel,    |
                                                           |  track, acquire  <-+-- savwake_logic
                                                           |  vslice, vovl <- levels that follow Vs (or ext_levels low)
                                                           +--------------------+
                                                                clk <- 1 kHz from the microcontroller

The film, the 10 mH inductor and the 0.41 nF capacitor all sit in parallel across inp and inn, off chip, and resonate at 40.6 kHz with a Q of 14 (36.3 kOhm, the film's own loss). No part of the tank returns to ground: the channel sets the input common mode at about 0.7 V inside. The bias source is a current of 500 nA from vdd into ibias; any source with the compliance of the pin loads table will do, and the benches use an ideal one that ramps with vdd. clk is the microcontroller's 1 kHz clock, from a divider of its 32.768 kHz crystal or another source that stays within 1 kHz. With ext_levels high the two reference levels come from the pins, and they must stay 40 mV and 0.9 V above the silent envelope's mean Vs over supply and temperature. A trim made once does not hold. Levels trimmed at 27 C and 1.8 V read every space as a mark at 0 C and 1.9 V, at every process corner, because V0 follows the supply and the noise pedestal grows towards the cold end (Crossings, "Drift of a single trim", run of a28a1ff). With ext_levels low the levels block follows Vs on chip, and the pins may be left tied to vss. ``savwake_logic`` drives the gain, ref_sel, track and acquire pins and takes dout; its recal, wake_clr, wake_word and max_errors come from the microcontroller, and wake is its interrupt.

Power-up sequence
~~~~~~~~~~~~~~~~~

The integrator must keep this sequence; the benches that start from a supply ramp (supply, cal_30uv, cal_300uv, ook_internal) follow it.

1. Ramp vdd from 0 V to 1.7 to 1.9 V in 100 us or less, with the 500 nA bias rising with it. clk may run or stay low.
2. Hold rst_n low until at least 2 ms after vdd reaches 1.7 V. The channel reaches its operating point within 0.51 to 0.71 ms of the ramp's end over the corners (startup row, limit 2 ms), and the 2 ms cover every corner.
3. Set wake_word and max_errors before rst_n rises, and keep them steady while the logic runs; a change takes effect at the next comparison.
4. Run clk at 1 kHz from before rst_n rises. The logic leaves reset at the second falling edge after rst_n rises, and acquire stays high for three more falling edges, so the levels block follows the silent envelope for 4 to 5 ms after rst_n. The input should be silent then: a tone in that time raises the slice to above the tone's own envelope, which makes that tone undetected until the next return to LISTEN.
5. With ext_levels high, apply vslice and vovl before rst_n rises; with ext_levels low nothing more is needed.

A later loss of vdd below 1.7 V needs the same sequence again. ibias may not be removed while vdd is up, because the vga and mixer gates are biased through elements that take up to 2 ms to settle again.

Operation
---------

The tank resonates with the film capacitance at the carrier and presents its voltage to the lna gates. The carrier band (lna, cbamp, vga1 and vga2) has about 62 dB of gain at code 6 and tt. Its noise bandwidth is limited by the cbamp pole, to keep the integrated noise at the mixer input well below the signal there, because the square law would turn that noise into a pedestal on the envelope.

The mixer's differential output current is its conversion gain a2 times the mean square of its input, and bbfb turns it into env with a transimpedance near 8.2 MOhm. Every dB of carrier gain is therefore two dB of envelope. A mark raises env above V0 and a space lets it fall back. The second pole near 10 kHz at the mixer output keeps the 81.2 kHz ripple on env small. A bit is decided by the majority of the three comparator decisions in its last three quarters.

Reference levels
~~~~~~~~~~~~~~~~

The levels block makes the slice and overload levels on chip, from the envelope itself. A follower with a 1 pF output node drives a 20 pF MIM hold capacitor. While acquire is high, a transmission switch joins the two, and the follower's transconductance against that load gives a time constant near 0.2 ms. While only track is high, a 20 fF capacitor clocked by clk carries about a thousandth of the difference each period, a time constant of 0.74 to 0.85 s, so that the two tone decisions that start a calibration move the level by about 3 mV. With both low the level is held. Only p+ diffusion in wells at vdd touches the hold node, so junction leakage can only raise the held level, which makes the channel less sensitive but never deaf. A buffer drives a res_high_po divider from the held level up to vdd, whose taps give vslice_int at 0.050 and vovl_int at 0.69 of vdd less the level. A ratio keeps the slice offset free of the resistor corner. The block draws about 76 nA at tt.

At the three sign-off corners the noise testbench, with the whole channel and its noise, puts the on-chip slice 6.2 to 22.2 standard deviations of the noisy silent envelope above that envelope's mean (slice_noise_margin, 9.31 mV at ss_cold), where the bench's 40 mV slice gives 4.3. The levels testbench, which drives the block from a noiseless envelope, gives a slice offset of 57.6 to 63.2 mV (levels_slice_offset). Both come from the signoff run of commit 1517654 on a chip without mismatch, and no testbench simulates the levels block's mismatch. At ff, 0 C and 1.9 V, where the carrier gain is the highest of the crossings, the spread grows to 12.5 mV and the slice gives 5.07 standard deviations, which misses the 6 of slice_noise_margin (Crossings, run of fece6c2 at the looser truncation tolerance that was later taken back). That case stays open. The overload level sits at least 0.6 V above the slice and at least 0.1 V below the op-amp's upper limit. ext_levels selects between these levels and the pins in refmux, ahead of ref_sel.

Noise in the transient testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice devices are silent in transient, but the square law turns the chain's own noise into a pedestal of 20 to 80 mV on the silent envelope and a spread of a few millivolts around it. The ook and calibration testbenches therefore carry a seeded noise source at the IC input: a voltage in series with the lna input, white at the input-referred density that .noise gives at that corner (32 nV/rtHz in the calibration testbenches, which run d_cosim and so cannot run .noise first), and the tank resistance's thermal noise as a current across the tank. Each is a sequence of Gaussian samples every 1 us joined by straight lines, seeded from the run's seed, whose density is flat within 0.5 dB up to the carrier band's 137 kHz pole. This noise is an estimate sized from .noise. The testbenches trim their levels from the noisy silent envelope's mean over 2 ms, as a trim on silicon would, and the noise bench reports the pedestal and the spread.

Gain codes
~~~~~~~~~~

The gain code runs from 0 to 6 in steps near 4 dB. The lower three steps raise vga1 and the upper three raise vga2. The gains below are the carrier-band gain from the IC input to the mixer input at 40.6 kHz, with the lna and cbamp simulated from their extracted layout.

.. written by doc/table.py (gain codes), edit that script rather than this table

.. list-table:: Carrier-band gain by code, extracted lna and cbamp
   :header-rows: 1
   :widths: 6 5 5 8 8 8 20

   * - Code
     - g1
     - g2
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
     - Run
   * - 0
     - 0
     - 0
     - 36.3
     - 38.4
     - 32.2
     - signoff run of commit 1517654, 2026-12-23
   * - 1
     - 1
     - 0
     - 41.1
     - 43.2
     - 36.9
     - signoff run of commit 1517654, 2026-12-23
   * - 2
     - 2
     - 0
     - 45.0
     - 47.2
     - 40.9
     - signoff run of commit 1517654, 2026-12-23
   * - 3
     - 3
     - 0
     - 49.6
     - 51.5
     - 45.8
     - signoff run of commit 1517654, 2026-12-23
   * - 4
     - 3
     - 1
     - 54.3
     - 56.3
     - 50.4
     - signoff run of commit 1517654, 2026-12-23
   * - 5
     - 3
     - 2
     - 58.3
     - 60.3
     - 54.5
     - signoff run of commit 1517654, 2026-12-23
   * - 6
     - 3
     - 3
     - 62.6
     - 64.5
     - 59.1
     - signoff run of commit 1517654, 2026-12-23

.. end of gain codes

.. figure:: gain_steps.png

   Carrier-band gain against code at the three corners, extracted lna and cbamp, other blocks schematic. Signoff run of commit 1517654, 2026-12-23.

Calibration
~~~~~~~~~~~

``savwake_calibration`` acts on the falling edge of clk, half a period after each decision. A receiver that is always on is released from reset in silence, so the controller waits for the preamble tone before it changes anything.

.. list-table:: Calibration states
   :header-rows: 1
   :widths: 12 44 44

   * - State
     - Action
     - Leaves when
   * - LISTEN
     - code 6, vslice selected
     - two decisions in a row are above vslice, then vovl is selected
   * - STEP
     - one decision is read against vovl
     - a decision above vovl lowers the code by one (to SETTLE), and two clean decisions in a row end the calibration (to HOLD), as does the 16th decision at one code
   * - SETTLE
     - one decision is skipped while env follows the new code
     - after one clock period, to STEP
   * - HOLD
     - code held, vslice selected, cal_done asserted, correlator running
     - recal, wake_clr, 96 clean decisions in a row, or 256 decisions after cal_done without a match, each to LISTEN at code 6

The code never goes below 0. Two overloads in a row at code 0 also end the calibration, with cal_done and overload both asserted, because the input is then too large for any code. The limit of 16 decisions at one code ends the calibration too, with overload asserted if the code is 0, because an envelope that sits on the overload level would otherwise keep the code in STEP. A return to LISTEN clears cal_done and overload, selects vslice and raises track, so that a later packet from another distance is calibrated afresh. recal restarts the calibration from any state.

The correlator runs from cal_done until the return to LISTEN. It shifts each decision into a 64-sample window and compares the window with wake_word, four samples a bit and most significant bit first, leaving out the first sample of each bit, where env may still be moving. It compares once 64 decisions have entered since cal_done, and asserts wake when at most the effective max_errors of the 48 compared samples disagree. Because the first sample of each bit is left out, a word behind a preamble is matched at the third sample of its last bit.

.. list-table:: Wake word rules
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Value
   * - legal word
     - 4 to 12 ones; with any other word wake is never asserted
   * - effective max_errors
     - max_errors, at most 7 and at most 3 times the smaller of the word's counts of ones and zeros, less 1
   * - packet
     - a preamble of at least 20 ms of tone, then the word at 250 bps, starting with a 0 so that the end of the preamble is seen

A continuous tone disagrees with a word in 3 samples for each of its zeros, and silence in 3 for each of its ones, so a legal word is never matched by either. Note that a word shifted by one bit behind the preamble differs from the word in at most one bit (3 samples), so it is matched whenever the effective max_errors is 3 or more.

Packet format
~~~~~~~~~~~~~

::

    |<---- preamble: tone, at least 20 ms ---->|<------ word: 16 bits at 250 bps, 64 ms ------>|
    ____________________________________________      ____      ________ ...
                                                |____|    |____|        |___ ...
                                                 b15=0  b14  b13 ...                      b0
                                                 (most significant bit first, 4 ms a bit)

The preamble carries the two tone decisions that start the calibration and the calibration itself (up to about 14 ms). A bit is a mark (tone) for 1 and a space for 0, and the word's first bit must be 0 so that the preamble's end is seen. The default word of the benches is 0x0F35 with max_errors 3.

Wake-up timing
~~~~~~~~~~~~~~

How small a packet is still decided, and how often silence alone would wake the channel, are estimated from .noise in the behavioural model section (decision_sensitivity_uv and false_wakes_per_hour in the table of estimates), because ngspice devices are silent in transient.

Times are in periods of clk (1 ms). The fixed ones follow from the logic (``logic/savwake_calibration.sv``, ``logic/savwake_correlator.sv``, ``logic/savwake_sync.sv``); the measured ones come from the logic bench around the model's envelope form at tt and from the transistor calibration benches, in the runs named in the logic case table and the electrical characteristics.

.. list-table:: Wake-up timing
   :header-rows: 1
   :widths: 34 26 40

   * - Event
     - Time
     - Note
   * - reset release
     - 2nd falling edge after rst_n rises
     - rst_n is taken at once and released through two flip-flops
   * - acquire after reset, recal or an unmatched return to LISTEN
     - 3 falling edges
     - 4 to 5 ms after rst_n rises
   * - LISTEN to calibration
     - 2 tone decisions in a row
     - vovl is selected at the falling edge after the second
   * - one code step
     - 2 periods
     - one decision read against vovl, one skipped while env follows the new code
   * - decisions at one code
     - at most 16
     - then the calibration ends at that code
   * - calibration, 30 uV to 3 mV rms
     - 0 to 13.3 ms
     - logic bench: 0 ms at code 6, 8.3 ms at 100 uV (code 3), 11.3 ms at 300 uV (code 1), 13.3 ms at 1 and 3 mV (code 0 with overload); transistors: cal_30uv and cal_300uv settle rows
   * - first comparison of the word
     - 64 decisions after cal_done
     - then at every decision
   * - wake after the packet's start
     - 93 to 94 ms
     - logic bench, 24 ms of preamble and the default word; wake comes at the third sample of the word's last bit
   * - HOLD to LISTEN on recal or wake_clr
     - 3rd falling edge after the pulse
     - each is caught by an asynchronous set and passes two flip-flops, so a pulse of one 32.768 kHz period is kept (the wake_clear and recal_in_calibration cases check LISTEN 3.1 ms after the pulse)
   * - HOLD to LISTEN without a request
     - 96 clean decisions in a row, or 256 decisions after cal_done without a match
     - a lost tone or a stale code cannot hold the channel (tone_stops and silence_fewest_ones cases)

In the testbenches the logic runs in ngspice's d_cosim with Icarus Verilog, and its outputs reach the channel through kit standard-cell buffers (sky130_fd_sc_hd__buf_2) at transistor level. The calibration testbenches start from a supply ramp with every node at 0 V.

.. figure:: calibration.png

   Calibration record at tt for 30 uV and 300 uV rms tones: env, the two reference levels and the gain code, whole circuit with the lna and cbamp extracted and the controller in d_cosim. At 30 uV code 6 already holds env between the levels. At 300 uV the code steps down to 1, one step every two clock periods. Both runs carry the chain's noise. Signoff run of commit 1517654, 2026-12-23.

Electrical characteristics
--------------------------

The summary gives the main figures as minimum, typical and maximum: min and max are the smallest and largest of the three corners tt, ss_cold and ff_hot, typ is tt, and a figure judged at tt alone has a typ only. Mismatch samples are left out of it; their ranges are in the tables that follow.

.. written by doc/table.py (summary), edit that script rather than this table

.. list-table:: Summary over the corners, signoff run of commit 1517654, 2026-12-23
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
     - Row
   * - supply current, idle, clock running
     -
     - 10.17
     -
     - uA
     - supply_current
   * - start-up from a 100 us supply ramp
     - 0.511
     - 0.515
     - 0.709
     - ms
     - startup
   * - carrier-band gain at code 6
     - 59.04
     - 62.64
     - 64.56
     - dB
     - carrier_gain
   * - gain range, code 6 over code 0
     - 26.14
     - 26.29
     - 26.96
     - dB
     - gain_range
   * - input-referred noise at 40.6 kHz
     - 23.38
     - 25.32
     - 29.04
     - nV/rtHz
     - input_noise
   * - sensitivity, 10 dB output SNR (estimate)
     - 6.524
     - 7.567
     - 9.288
     - uV rms
     - sensitivity
   * - envelope swing at 30 uV rms, code 6
     - 194.6
     - 591.2
     - 1036
     - mV
     - main_swing
   * - 81.2 kHz ripple on env in a mark
     - 1.567
     - 2.595
     - 2.627
     - mV
     - envelope_ripple
   * - main envelope pole
     - 573.9
     - 697.3
     - 869
     - Hz
     - bbfb_pole
   * - on-chip slice above the tracked mean
     - 57.6
     - 60.57
     - 63.17
     - mV
     - levels_slice_offset
   * - levels block current
     -
     - 0.07593
     -
     - uA
     - levels_current
   * - baseband loop phase margin
     - 63.09
     - 67.85
     - 72.72
     - deg
     - opamp_phase_margin

.. end of summary

The tables give the specification's rows and the project's own design rows, each with its limit and its figure at the three corners. Where a row is judged over mismatch samples, the column gives the range of the samples. The comparator offset rows give the mean less and plus three sigma.

The Netlist column says what the testbench simulated. Every block is simulated at transistor level from its schematic netlist, with estimated wire loads, except the lna and cbamp, which are drawn. Wherever a testbench contains them, they are simulated from a C-only extraction of their layout ("extracted lna and cbamp"). Rows marked model come from the Verilog-A model against the transistors, and rows marked logic from the wake-up logic's Icarus benches and its OpenROAD flow. Noise comes from ngspice's .noise analysis, because ngspice devices are silent in transient, so every noise figure of a clocked path is an estimate.

.. written by doc/table.py (characteristics), edit that script rather than this table

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 12 30 9 7 7 7 9 11 8

   * - Row
     - Definition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Run
     - Status
   * - carrier_gain
     - carrier-band gain, LNA input to mixer input, 40.6 kHz, code 6; LNA and carrier-band stage extracted once drawn (transistors)
     - at least 50 dB
     - 62.64
     - 64.56
     - 59.04
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - gain_range
     - carrier-band gain at code 6 over code 0, 40.6 kHz (schematic)
     - at least 24 dB
     - 26.29
     - 26.14
     - 26.96
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - gain_monotonic
     - smallest gain step between adjacent codes 0 to 6; every step raises the gain (schematic)
     - at least 0.1 dB
     - 3.92
     - 3.962
     - 3.992
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - input_noise
     - chain input-referred noise at the IC input, 40.6 kHz, tank resistance noiseless; .noise, core extracted once drawn
     - at most 32 nV/rtHz
     - 25.32
     - 23.38
     - 29.04
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_tt_swing
     - lowest mark envelope minus highest space envelope, whole circuit (transistors)
     - at least 80 mV
     - 591.2
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_tt_errors
     - bits of the 8-bit pattern decided wrongly by the comparator, whole circuit (transistors)
     - at most 0
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_swing
     - lowest mark envelope minus highest space envelope, whole circuit (transistors)
     - at least 80 mV
     - 591.2
     - 1036
     - 194.6
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_errors
     - bits of the 8-bit pattern decided wrongly by the comparator, whole circuit (transistors)
     - at most 0
     - 0
     - 0
     - 0
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - comparator_offset (30 samples)
     - input offset before trim, mean plus and minus three sigma over fixed-seed mismatch samples (transistors)
     - \-20 to 20 mV
     - \-9.521 to 9.688
     -
     -
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - opamp_phase_margin
     - loop-gain phase margin of the baseband op-amp in its feedback network, loaded by the comparator (transistors)
     - at least 55 deg
     - 67.85
     - 72.72
     - 63.09
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - reference_buffer_phase_margin
     - loop-gain phase margin of the vref_bb reference buffer in its baseband load, from a loop-gain probe, not from a step (transistors)
     - at least 55 deg
     - 73.07
     - 73.14
     - 73.41
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - startup
     - from the end of a 100 us supply ramp, all nodes starting at 0 V, until env and every capacitively coupled gate of the vgas and mixer stay within 10 mV of their idle operating point (transistors)
     - at most 2 ms
     - 0.515
     - 0.709
     - 0.511
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - calibration_30uv_settle
     - 30 uV rms preamble tone: from calibration start to the last code change, the code then held to the end of the run
     - at most 16 ms
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - calibration_30uv_window
     - 30 uV rms tone: envelope after settling, the lesser of its distance above the slice level and below the overload level
     - at least 0 mV
     - 279.3
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - calibration_300uv_settle
     - 300 uV rms preamble tone: from calibration start to the last code change, the code then held to the end of the run
     - at most 16 ms
     - 10.8
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - calibration_300uv_window
     - 300 uV rms tone: envelope after settling, the lesser of its distance above the slice level and below the overload level
     - at least 0 mV
     - 314.8
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - supply_current
     - mean current from the 1.8 V supply with no signal, comparator clocked, bench bias current included; from a transient
     - at most 11 uA
     - 10.17
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - model_agreement
     - magnitude of the difference between the Verilog-A model and the transistors on carrier-band gain at 40.6 kHz, code 6
     - at most 1 dB
     - 0.0195
     - 0.0394
     - 0.0166
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - sensitivity
     - estimated input for 10 dB output SNR, from .noise and the model (an estimate: ngspice has no periodic noise)
     - at most 19 uV rms
     - 7.567
     - 6.524
     - 9.288
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met (stretch row, gates nothing)
   * - logic_bench
     - failed checks of the self-checking calibration bench around the receiver model
     - at most 0
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - logic_reset
     - outputs still unknown after reset in the Icarus reset test
     - at most 0
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - logic_setup_slack
     - worst setup slack of the routed calibration logic at the slow and fast corners, 5% derate
     - at least 0 ns
     - 7627
     -
     -
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - logic_hold_slack
     - worst hold slack of the routed calibration logic at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.1191
     -
     -
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - logic_route
     - routing and antenna violations of the routed calibration logic
     - at most 0
     - 0
     -
     -
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met

.. list-table:: Design rows of the project
   :header-rows: 1
   :widths: 12 30 9 7 7 7 9 11 8

   * - Row
     - Definition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Run
     - Status
   * - main_swing_mismatch (3 samples)
     - the main function's envelope swing with fixed-seed mismatch, levels trimmed to each sample's own V0
     - at least 80 mV
     - 459.1 to 657
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_errors_mismatch (3 samples)
     - bits decided wrongly with fixed-seed mismatch, levels trimmed to each sample's own V0
     - at most 0
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_internal_swing
     - the main function with the on-chip levels, from a supply ramp, chain noise in transient: lowest mark envelope minus highest space envelope (transistors)
     - at least 80 mV
     - 598.7
     - 1046
     - 197.4
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_internal_errors
     - the main function with the on-chip levels, from a supply ramp, chain noise in transient: bits decided wrongly (transistors)
     - at most 0
     - 0
     - 0
     - 0
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_phase25_errors
     - bits decided wrongly with the pattern 0.25 ms after a clock-aligned start, chain noise in transient (transistors)
     - at most 0
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_phase50_errors
     - bits decided wrongly with the pattern 0.5 ms after a clock-aligned start, chain noise in transient (transistors)
     - at most 0
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - main_phase75_errors
     - bits decided wrongly with the pattern 0.75 ms after a clock-aligned start, chain noise in transient (transistors)
     - at most 0
     - 0
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - mixer_noise_ratio
     - amplifier noise at the mixer input, 1 kHz to 10 MHz, over the 30 uV signal there, code 6
     - at most 0.4
     - 0.2765
     - 0.2469
     - 0.326
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - overload_headroom
     - upper limit of env less the overload level set 0.9 V above the noisy silent mean and 20 mV of comparator offset; chain noise in transient, an estimate sized from .noise
     - at least 0 mV
     - 275.9
     - 180.4
     - 370.6
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - slice_noise_margin
     - on-chip slice level above the noisy silent envelope's mean, in standard deviations of that envelope; chain noise in transient, an estimate sized from .noise
     - at least 6 sigma
     - 9.829
     - 6.247
     - 22.2
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - mixer_tail_margin
     - mixer tail drain-source voltage over its saturation voltage
     - at least 0 mV
     - 124.5
     - 133.9
     - 104.2
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - lna_tail_margin
     - lna tail drain-source voltage over its saturation voltage, with the floating source across the tank
     - at least 0 mV
     - 235.8
     - 244.3
     - 215.8
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - lna_input_bias
     - lna gate common mode less vcm_in, with the floating source across the tank
     - \-20 to 20 mV
     - 0
     - 0
     - 0
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - input_resistance
     - differential IC input resistance at 40.6 kHz, parallel form; 3.6 MOhm takes 1% off the tank's 36.3 kOhm
     - at least 3.6 MOhm
     - 8.618
     - 8.567
     - 8.548
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - input_capacitance
     - differential IC input capacitance at 40.6 kHz, parallel form; 15 pF is 1% of the tank's 1.55 nF
     - at most 15 pF
     - 3.589
     - 3.782
     - 3.313
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - ibias_compliance
     - ibias pin voltage at 500 nA; at most 0.9 V leaves a source from vdd 0.8 V at 1.7 V
     - at most 0.9 V
     - 0.6134
     - 0.6472
     - 0.5715
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - env_output_impedance
     - env's output impedance at 250 Hz with the comparator and levels block on it; a 1 MOhm load then takes under 1% of the envelope
     - at most 1e+04 Ohm
     - 4032
     - 3553
     - 6804
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - level_pin_current
     - larger input current of the vslice and vovl pins; a 10 kOhm source then drops under 10 uV
     - at most 1 nA
     - 0.004325
     - 0.00472
     - 0.004904
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - envelope_ripple
     - 81.2 kHz ripple on env in a mark, peak to peak, comparator kickback left out
     - at most 5 mV
     - 2.595
     - 2.627
     - 1.567
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - mismatch_carrier_gain (30 samples)
     - carrier-band gain at code 6 with fixed-seed mismatch; 55.0 dB is the gain at which the ff_hot ook swing (205.8 mV at 59.1 dB, run of 8c12891) falls to 80 mV by the square law
     - at least 55 dB
     - 61.59 to 63.49
     -
     - 58.09 to 59.98
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - mismatch_v0 (30 samples)
     - no-signal envelope V0 with fixed-seed mismatch
     - 0.45 to 0.7 V
     - 0.5104 to 0.6005
     - 0.4737 to 0.5749
     - 0.5486 to 0.6277
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - comparator_offset_corners (10 samples)
     - comparator offset at the slice level, 3 sigma about the mean over fixed-seed samples
     - \-20 to 20 mV
     -
     - \-7.554 to 10.05
     - \-10.65 to 14.65
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - comparator_offset_overload (10 samples)
     - comparator offset at the overload level, 3 sigma about the mean over fixed-seed samples
     - \-20 to 20 mV
     - \-18.07 to 2.775
     -
     -
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - bias_unit
     - unit current of the nb rail, which every tail multiplies
     - 90 to 110 nA
     - 101.5
     - 95.97
     - 106.6
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - lna_gain
     - lna gain at 40.6 kHz, loaded by the cbamp
     - at least 18 dB
     - 21.32
     - 22.35
     - 19.74
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - cbamp_gain
     - cbamp gain at 40.6 kHz after the followers, loaded by vga1
     - at least 13 dB
     - 15.13
     - 15.83
     - 13.8
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - cbamp_pole
     - band-limiting pole of the cbamp loads
     - 100 to 200 kHz
     - 137
     - 110.7
     - 173.2
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - vga_range
     - gain of one vga at setting 3 over setting 0, 40.6 kHz
     - at least 12.5 dB
     - 13.28
     - 13.08
     - 13.7
     - extracted cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - vga_highpass
     - high-pass corner of the vga input coupling
     - at most 8 kHz
     - 1.984
     - 3.041
     - 1.641
     - extracted cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - mixer_a2
     - mixer conversion gain, differential output current over the mean square of the input; 40 uA/V2 at typical less the quarter that 70 C takes
     - at least 30 uA/V2
     - 49.88
     - 60.74
     - 37.28
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - opamp_gain
     - open-loop gain of the baseband op-amp
     - at least 60 dB
     - 85.17
     - 84.99
     - 82.08
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - bbfb_pole
     - main envelope pole of the baseband network
     - 350 to 1400 Hz
     - 697.3
     - 573.9
     - 869
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - comparator_decision
     - time from the clock edge to a decision on 5 mV at the slice level
     - at most 1 us
     - 0.043
     - 0.058
     - 0.043
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - refmux_settle
     - time for the reference to come within 1 mV of the overload level after ref_sel rises
     - at most 50 us
     - 0.2458
     - 0.3454
     - 0.1714
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - levels_slice_offset
     - vslice_int above the silent mean of env after acquisition, clock running
     - 50 to 70 mV
     - 60.57
     - 57.6
     - 63.17
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - levels_ovl_gap
     - vovl_int above vslice_int after acquisition
     - at least 600 mV
     - 775.5
     - 731.1
     - 820.3
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - levels_ovl_top
     - op-amp upper limit (highest output at 60 dB of incremental gain) above vovl_int
     - at least 100 mV
     - 275.5
     - 260.4
     - 275
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - levels_acquire
     - time for the tracked level to cover 63% of a 30 mV step of env with acquire high
     - 0.1 to 0.4 ms
     - 0.2213
     - 0.2604
     - 0.2068
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - levels_track_tau
     - time constant of the slow track, from 20 ms of env 0.3 V above the level, silent drift removed
     - at least 0.5 s
     - 0.8181
     - 0.8544
     - 0.7379
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - levels_hold_drift
     - change of the held level over 370 ms with acquire and track low, a 90 ms tone included
     - 0 to 5 mV
     - 0.0549
     - 0.0377
     - 1.463
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - levels_current
     - supply current of the levels block while tracking, clock running
     - at most 0.2 uA
     - 0.07593
     -
     -
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - sardac_dnl
     - largest step error over the 32 trial levels after one sample, references from the taps and from the pins
     - at most 0.25 LSB
     - 0.004474
     - 0.006245
     - 0.007141
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - sardac_inl
     - largest trial level error against the line through codes 0 and 31, references from the taps and from the pins
     - at most 0.25 LSB
     - 0.03789
     - 0.02961
     - 0.05052
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - sardac_env_kick
     - env less its value before sampling, at the next rising edge of clk 0.45 ms after sample falls
     - at most 2 mV
     - 0
     - 0
     - 0
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - sardac_top_settle
     - time for top to come within 0.1 LSB of its level after the msb step, references from the taps
     - at most 10 us
     - 1.938
     - 2.341
     - 1.682
     - schematic
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - model_envelope_error
     - the model's envelope step of a 30 uV rms tone at code 6 over the transistors', chain noise in both from .noise; the vga law fitted at 60 mV peak out
     - \-1 to 1 dB
     - \-0.1922
     - \-0.4791
     - 0.01382
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met
   * - envelope_model_error
     - envelope form of the model, which the logic bench runs, against its carrier form: envelope step of a 30 uV rms tone at code 6 with the chain's noise
     - \-1 to 1 dB
     - \-0.1191
     -
     -
     - extracted lna and cbamp
     - signoff run of commit 1517654, 2026-12-23
     - met

.. end of characteristics

The 30 uV calibration settles in 0 ms because code 6 already holds its envelope between the two levels. The 300 uV calibration steps from code 6 to code 1, one step every two clock periods, and settles 10.8 ms after the tone starts; around the model the same tone settles at code 1 as well (logic bench). At ss_cold, env clips near the supply in a mark, which is why the ss_cold swing is the largest and its ripple is read on a clipped envelope.

.. figure:: ook_envelope.png

   Envelope of the 8-bit pattern 01011100 at 30 uV rms and code 6 at the three corners, with the chain's noise, and the comparator's decisions at tt, whole circuit with the lna and cbamp extracted. The pattern starts at 4 ms. The bench sets its levels from the mean of env between 1 and 3 ms, so the decisions before 3 ms compare env with an unfinished level. Signoff run of commit 1517654, 2026-12-23.

.. figure:: input_noise.png

   Input-referred noise density against frequency at code 6, from the IC input to the mixer input, with the tank resistance noiseless, lna and cbamp extracted. The output noise of the noise testbench is referred to its source by ngspice and brought to the IC input by the transfer of the tank and the lna input, computed from their element values. At 40.6 kHz the curves agree with the testbench's input_noise figure within 1%. Signoff run of commit 1517654, 2026-12-23.

Behavioural model
-----------------

``model/savwake.va`` holds one Verilog-A module a stage, compiled by OpenVAF to ``build/model/savwake.osdi`` (``make model``). ``model/channel.spice`` joins them into ``savwake_model``, a subcircuit with the top's ports, in which the comparator and refmux stay at transistor level. Its parameters are the ``.param`` names that ``python3 -m model.params --out DIR`` writes to ``DIR/params.spice`` after simulating the blocks at the corner named by ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST``; the model and logic benches do this at every run.

.. list-table:: Model stages
   :header-rows: 1
   :widths: 12 30 30 28

   * - Module
     - Small signal
     - Large signal
     - Taken from
   * - lna, cbamp
     - gain, output resistance and pole; input resistance and capacitance; cbamp followers as a second stage
     - pair current 0.5 gm vlin tanh(vd / vlin), vlin = 2 n UT with n = 1.3 (not extracted)
     - ac runs of each block at 40.6 kHz; .noise at 4.06 and 40.6 kHz for white and flicker noise
   * - vga
     - gain from the tail's gm over each setting's output conductance; the gain bits decoded by smooth steps
     - vexp atanh(u / vexp) for a linear output u, the gain rise of a diode load near cut-off, then a limit at vmax0 to vmax3; vexp for each setting and for each of the two places (vga1, vga2)
     - ac runs at the four settings; a transient at 0.4 V peak input for each limit; a transient at 0.5 and 60 mV peak out, in a vga's or the mixer's load, for vexp
   * - mixer
     - conversion gain a2 (differential current over mean square input), output resistance, pole, output common mode
     - a2 vlin^2 tanh^2(vd / vlin)
     - mean output current at 7 and 106 mV rms input, held outputs
   * - baseband
     - transimpedance, main pole, V0; op-amp gain, unity-gain frequency and output resistance above its main pole; input capacitance
     - op-amp output limits, clipped ahead of its pole, where its open-loop gain falls to 20 dB
     - ac runs of the idle mixer, bbfb and opamp; a dc sweep of the open-loop opamp; env's impedance at 100 MHz

Agreement with the transistors is judged twice at each corner. The model_agreement row compares the carrier-band gain at code 6 in ac. The model_envelope_error row compares the envelope step of a 30 uV rms tone at code 6, with the chain's noise sized from .noise in both, which is where the large-signal laws act: the carrier at the mixer input is then 30 to 64 mV rms. Each vga diode load carries its side's half of the tail less the branch current, so as that side's current falls the diode nears cut-off and the gain rises, by about 0.6 dB at 60 mV peak out for setting 3. The model's vga law is fitted to that rise at 60 mV peak out in each setting's own load, and with it a 300 uV tone settles at code 1 around the model, as on the transistors (cal_300uv), where the law's absence gave code 2. The noise sources act in .noise only, because ngspice runs devices silent in transient; the sensitivity row computes the square law's signal-by-noise and noise-by-noise terms from them.

The model bench also prints two estimates from the same terms. decision_sensitivity_uv is the tank level at which a mark at code 6 falls below the specification's 40 mV slice, raised by the comparator offset's 20 mV limit, in 1e-3 of its decisions. false_wakes_per_hour is the rate of false wake-ups in silence at the 40 mV slice for the word 0x0F35 and max_errors 3, from the probability that a silent decision reads tone, two such decisions in a row starting a calibration, and the correlator's threshold over the hold that follows; decisions 1 ms apart are taken as independent. Both are estimates, because ngspice has no periodic noise analysis.

.. written by doc/table.py (estimates), edit that script rather than this table

.. list-table:: Estimates from .noise and the square law, model bench, signoff run of commit 1517654, 2026-12-23
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - decision_sensitivity_uv (uV rms)
     - 13.0
     - 10.0
     - 20.6
   * - sensitivity_uv, 10 dB output SNR (uV rms)
     - 7.57
     - 6.52
     - 9.29
   * - silent envelope spread (mV)
     - 6.58
     - 9.75
     - 3.12
   * - false calibrations an hour
     - 1.3e-12
     - 1.5e-03
     - 1.6e-68
   * - false wake-ups an hour
     - below 1e-90
     - below 1e-90
     - below 1e-90

.. end of estimates

The logic bench needs about two seconds of simulated time over its cases, and CI runs it once clean and once for each of three planted logic faults, which the carrier-level model cannot afford (about 1.3 s of CPU for each millisecond with the chain's noise, in a probe run of a 30 ms case at tt that is not kept in the repository). ``model/envelope.spice`` therefore holds the model's envelope form, ``savwake_envelope``, which simulates no carrier. Its input amp is the rms carrier across the tank, behind the tank's own envelope time constant of 0.11 ms. The ``envelope`` module of ``model/savwake.va`` passes the carrier's amplitude through the lna and cbamp pairs and the two vgas by the fundamental of each stage's large-signal law, and gives the mean of the mixer's square law over a carrier period, into the same ``baseband`` module as the carrier form. Its stage gains at 40.6 kHz come from ac runs of the carrier form at every code (``model/envelope.py``). The chain's noise enters at its input as two seeded sequences sized from .noise of the carrier form at code 6: the in-phase noise at the carrier, as noise on amp with the density S at 40.6 kHz referred to the tank (32.3 nV/rtHz at tt), and the noise's own power, whose mean (the integral of S) sets the pedestal and whose spread has a low-frequency density of twice the integral of S squared. The transistor comparator, refmux and, where a case uses the on-chip levels, the levels block and bias follow. The row envelope_model_error compares the envelope step of a 30 uV rms tone at code 6 in both forms, with the chain's noise in each.

The logic bench runs ``savwake_logic`` in d_cosim around the envelope form at tt, one deck a case. Its outputs reach the model through the dac bridge and 1 kOhm with 10 ns edges, without the standard-cell buffers of the transistor testbenches. Each deck states its own expected result in an ``expect`` line (calibrations, the code and overload at cal_done, the settling time, the envelope between the levels or above the overload level, wake and its time, a return to LISTEN by a given time), and the bench counts the cases that break it. Every case trims its levels from the noisy silent mean from 1 to 3 ms, as the transistor benches do, except the interferer case, which runs on the on-chip levels with ext_levels low.

.. written by doc/table.py (logic cases), edit that script rather than this table

.. list-table:: Logic bench cases, around the model's envelope form at tt
   :header-rows: 1
   :widths: 10 26 22 28 14

   * - Case
     - Stimulus
     - Expected
     - Result
     - Run
   * - errors_at_limit
     - the default word with 3 compared samples turned to tone, max_errors 3
     - calibrations=1 wake=1 wake_by_ms<=96
     - 1 calibration, code 6, settled in 0.0 ms, 307 mV inside the levels, wake at 94.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - errors_over_limit
     - the default word with 4 compared samples turned to tone, max_errors 3
     - calibrations=1 wake=0
     - 1 calibration, code 6, settled in 0.0 ms, 311 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - interferer
     - continuous 30 uV rms interferer through one hold timeout, then a 100 uV packet, on-chip levels
     - wake=1 wake_by_ms<=386
     - 2 calibrations, code 6, settled in 0.0 ms, then code 6, wake at 378.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - late_tone
     - 300 uV rms tone that starts 10 ms after the logic leaves reset
     - calibrations=1 code=1 overload=0 settle_ms<=16 window=1 wake=0
     - 1 calibration, code 1, settled in 11.3 ms, 331 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - on_overload
     - tone whose envelope at code 6 sits on the overload level
     - calibrations=1 code=5..6 overload=0 settle_ms<=16 wake=0
     - 1 calibration, code 5, settled in 3.3 ms, 365 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - packet_10uv
     - packet at 10 uV rms, the default word behind 24 ms of preamble
     - calibrations=1 code=6 wake=1 wake_by_ms<=96
     - 1 calibration, code 6, settled in 0.0 ms, -5 mV inside the levels, wake at 93.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - packet_300uv
     - packet at 300 uV rms
     - calibrations=1 code=1 wake=1 wake_by_ms<=96
     - 1 calibration, code 1, settled in 11.3 ms, 120 mV inside the levels, wake at 93.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - packet_30uv
     - packet at 30 uV rms
     - calibrations=1 code=6 wake=1 wake_by_ms<=96
     - 1 calibration, code 6, settled in 0.0 ms, 297 mV inside the levels, wake at 94.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - packet_3mv
     - packet at 3 mV rms, calibration ends with overload at code 0
     - calibrations=1 code=0 overload=1 wake=1 wake_by_ms<=96
     - 1 calibration, code 0 with overload, settled in 13.3 ms, 363 mV inside the levels, wake at 94.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - recal_in_calibration
     - recal during the calibration of a 300 uV rms tone
     - calibrations=1 code=1 overload=0 listen_at_ms=15.3 wake=0
     - 1 calibration, code 1, settled in 20.3 ms, 331 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - reset_in_packet
     - reset for 0.1 ms in the middle of a packet at 30 uV rms
     - wake=0
     - 2 calibrations, code 6, settled in 0.0 ms, 299 mV inside the levels, then code 6, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - silence
     - silence after reset
     - calibrations=0 wake=0
     - 0 calibrations, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - silence_fewest_ones
     - silence after a 4 ms tone forces a calibration, word 0x000F, 12 samples from silence
     - calibrations=1 wake=0 listen_at_ms=120
     - 1 calibration, code 6, settled in 0.0 ms, -43 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_100uv
     - 100 uV rms preamble tone, above the overload level at code 4
     - calibrations=1 code=3 overload=0 settle_ms<=16 window=1 wake=0
     - 1 calibration, code 3, settled in 8.3 ms, 255 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_10uv
     - 10 uV rms preamble tone, 61 mV above the silent mean at code 6
     - calibrations=1 code=6 overload=0 settle_ms<=16 window=1 wake=0
     - 1 calibration, code 6, settled in 0.0 ms, 24 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_1mv
     - 1 mV rms tone, too large for code 0
     - calibrations=1 code=0 overload=1 settle_ms<=16 above_ovl=1 wake=0
     - 1 calibration, code 0 with overload, settled in 13.3 ms, -162 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_300uv
     - 300 uV rms preamble tone
     - calibrations=1 code=1 overload=0 settle_ms<=16 window=1 wake=0
     - 1 calibration, code 1, settled in 11.3 ms, 330 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_30uv
     - 30 uV rms preamble tone
     - calibrations=1 code=6 overload=0 settle_ms<=16 window=1 wake=0
     - 1 calibration, code 6, settled in 0.0 ms, 320 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_3mv
     - 3 mV rms tone, too large for code 0
     - calibrations=1 code=0 overload=1 settle_ms<=16 above_ovl=1 wake=0
     - 1 calibration, code 0 with overload, settled in 13.3 ms, -259 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_fewest_zeros
     - continuous 30 uV rms tone, word 0x0FFF, 12 samples from the tone
     - calibrations=1 code=6 wake=0
     - 1 calibration, code 6, settled in 0.0 ms, 310 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - tone_stops
     - 300 uV rms tone that stops 4 ms into the calibration, then silence until the return to LISTEN
     - calibrations=1 overload=0 wake=0 listen_at_ms=118
     - 1 calibration, code 4, settled in 5.3 ms, -92 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - two_packets
     - a packet at 300 uV rms, wake_clr, then a packet at 30 uV rms that calibrates afresh
     - calibrations=2 code=1 code2=6 wake_end=1
     - 2 calibrations, code 1, settled in 11.3 ms, 112 mV inside the levels, then code 6, wake at 93.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - wake_clear
     - one-period wake_clr pulse after a packet at 30 uV rms
     - calibrations=1 wake=1 wake_end=0 listen_at_ms=103.3
     - 1 calibration, code 6, settled in 0.0 ms, 286 mV inside the levels, wake at 94.0 ms
     - signoff run of commit 1517654, 2026-12-23
   * - word_shifted
     - the default word one bit late behind the preamble, 3 samples from the word at best, max_errors 2
     - calibrations=1 wake=0
     - 1 calibration, code 6, settled in 0.0 ms, 300 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23
   * - word_wrong
     - packet of another word, 0x0F53, 12 samples from the default word at best
     - calibrations=1 wake=0
     - 1 calibration, code 6, settled in 0.0 ms, 298 mV inside the levels, no wake
     - signoff run of commit 1517654, 2026-12-23

.. end of logic cases

Layout
------

The lna and cbamp are drawn by ``layout/draw.py`` with gdstk. The lna input pair is a common-centroid quad (ABBA over BAAB) with dummy fingers at its row ends and the tail beside it, and its load resistors are interdigitated. Long poly resistors are straight segments joined by metal, so that the extracted value is the drawn one. The cbamp pair is common-centroid too. Both cells pass Magic's full rule deck and the kit's KLayout deck with no error, and netgen matches them with their schematics. Density and antenna rules were not run. Wire resistance is not extracted, only capacitance.

.. written by doc/table.py (layout), edit that script rather than this table

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 8 8 8 10 14 16 16

   * - Block
     - Area (um2)
     - Wiring C (fF)
     - DRC
     - LVS
     - Gain, extracted (dB, tt / ss_cold / ff_hot)
     - Run
   * - lna
     - 32132
     - 839
     - no violation
     - 17 devices and 8 ports match
     - 21.32 / 22.36 / 19.74
     - signoff run of commit 1517654, 2026-12-23
   * - cbamp
     - 11641
     - 262
     - no violation
     - 16 devices and 7 ports match
     - 15.13 / 15.81 / 13.82
     - signoff run of commit 1517654, 2026-12-23

.. end of layout

.. figure:: lna_layout.png

   lna layout, drawn by doc/layout_png.py from the GDS that layout/draw.py writes at commit 8c12891.

.. figure:: cbamp_layout.png

   cbamp layout, drawn by doc/layout_png.py from the GDS that layout/draw.py writes at commit 8c12891.

What the port changed
---------------------

Supply and headroom
~~~~~~~~~~~~~~~~~~~

The published receiver runs from 0.6 V, and its first stage uses 260 kOhm loads because a larger drop would not fit in that supply (the thesis, section 3.2.1, Low Noise Amplifier Design). Its fixed-gain stages are PMOS-loaded pairs with common-mode feedback, buffered by diode-loaded pairs (the thesis, section 3.2.2, Carrier-band Amplifiers). At 1.8 V the same weak-inversion stages have room for long tail devices with saturation margin, resistive loads with a 0.45 V drop, and source followers. The carrier band is therefore one resistive-load lna, one resistive-load cbamp with followers, and two VGAs, with no common-mode feedback. The same current costs three times the power at 1.8 V. The channel draws about 10 uA, or 18 uW, where the published receiver takes 4.4 uW including its converter (the thesis, section 3.3, Experimental Results).

The higher supply also moves the inputs of the baseband op-amp to 1.1 to 1.4 V, which is why it has an NMOS input pair and lvt PMOS loads. The mixer's NMOS devices sit in isolated p-wells with the body on their own level, because with the body on vss the upper bias diode would need about 1.65 V at ss_cold.

Flicker noise
~~~~~~~~~~~~~

The published first stage uses input devices of 80 um by 0.12 um and places the flicker corner near 6 kHz (the thesis, section 3.2.1, Low Noise Amplifier Design). The flicker noise of the kit's nfet_01v8 at 40.6 kHz is about 240 nV/rtHz divided by the square root of the gate area in um2, so each lna input device needs at least 600 um2. The lna has 1000 um2 of gate a side, in four groups of ten fingers. The pair is nfet_01v8_lvt, which gives about a fifth less thermal noise power than nfet_01v8 at this current. Its flicker model is lower still, but the area stays sized for nfet_01v8. The cbamp pair has 240 um2 a device.

Resistors and capacitors
~~~~~~~~~~~~~~~~~~~~~~~~

Every resistor that sets a gain is res_high_po. Its temperature coefficient of about +0.5e-3 per K is modelled in ngspice and partly offsets the fall of weak-inversion gm with temperature. res_xhigh_po would be smaller, but ngspice drops its temperature coefficient, so it would hide the loss of gain at 70 C. The published baseband also uses poly resistors, of several MOhm, for low flicker noise (the thesis, section 3.2.3, Base-band Amplifiers, Self-mixer and 5-bit SAR ADC).

Every capacitor is the kit's MIM capacitor (cap_mim_m3_1). Three MIM couplings, each with a high-value bias element to the next block's common mode, keep offsets from growing along the chain. They replace the switched-resistor offset cancellation of the published baseband. Their high-pass corners stay below 8 kHz at every corner. MIM also sets the cbamp pole, the envelope poles in bbfb and the mixer output, the op-amp compensation and the refmux hold capacitor.

Not in this release
-------------------

The 5-bit SAR on the envelope is built in parts. The sardac block meets its block bench rows at every corner (DNL and INL of the trial levels, env's disturbance, settling from the level taps), and the SAR register converts every code right in Icarus, with sar_valid at most 274.7 us after the falling edge of clk. The SAR is not yet in the top: held static, its DAC and comparator add about 160 transistors to every time point of the channel's transient benches, which made the ook bench at tt take 65% more CPU, beyond what CI can run. The SAR bench with the register in d_cosim, its rows and the planted DAC fault follow with a leaner DAC; ``signoff/pending`` lists them.

Licence
-------

savwake is licensed under the Apache License, version 2.0 (Apache-2.0). The licence text is in ``LICENSE`` at the top of the repository.

Refreshing the figures
----------------------

The written tables are rewritten from a run folder by ``python3 doc/table.py RUN "signoff run of commit NNNNNNN, YYYY-MM-DD"``, where RUN holds the savwake, lna and cbamp folders of one sign-off run. The plots are rewritten by ``python3 doc/plots.py RUN/savwake``, which prints every file that it reads. The captions then need the new run's name.
