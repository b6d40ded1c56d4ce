Design failures
===============

Each entry gives the symptom, its cause and the fix. Figures are from the schematic, in the named bench at the named corner.

Mixer
-----

Tail current 23% high
   The tail drawn as one ``w=3`` device carried 368 nA against three units of 100 nA (mixer bench, tt). The kit's narrow-width effect makes a plain wide device a poor multiple of a 1 um unit. The tail is now separate 1 um units, and every block multiplies a unit by ``nf`` or by separate instances (``w=40 l=8`` without ``nf`` carries 5.8 uA where ``w=40 nf=40`` carries 4.0 uA).

Upper gate bias at 1.55 V
   Two stacked diodes put the upper quad's gate bias at 1.55 V at tt, which leaves the bias source in triode at 1.7 V and ss_cold. The upper level is now 0.4 V of res_high_po drop above the lower one, which leaves the lower pair about 0.3 V of drain-source voltage.

No-signal envelope out of its window under mismatch
   With 30 fixed-seed samples at tt, V0 spread from 0.37 to 0.64 V (sigma 66 mV) against the plan's 0.45 to 0.70 V. The mixer's upper quad (w=7, l=1) had about 1.9 mV of threshold sigma a pair, a 6 nA output offset, which the 8.2 MOhm transimpedance turns into 50 mV. The upper quad is now 12 times wider at the same length (wider, not longer, so that the lower current density keeps gm/ID and a2), its couplings are 2 pF, and V0 spreads 0.51 to 0.60 V (carrier bench, 30 samples, tt).

a2 fell as the mixer gates grew
   The larger upper quad loads its coupling capacitors in weak inversion too (about 3.2 fF/um2), so the gate swing and a2 fell. Raising the upper couplings from 1 to 2 pF holds a2 within 10% of the first cut at every corner (51, 62 and 38 uA/V2 at tt, ss_cold and ff_hot), at a cost of 0.35 dB of carrier gain from the larger load on vga2.

Mixer gates slow after a start-up kick
   With gate-biased pmos pseudo-resistors alone (corner 1.7 to 3.2 kHz), the mixer gates settled 2.3 ms after the ramp at ss_cold (supply bench). vga2's outputs drop by 0.8 V about 0.4 ms after power-up and push the gates 0.6 to 0.7 V below their levels. Below its level a gate-biased pmos is a current source of about 1 nA, so the gates slew at only 0.4 V/ms. Each gate now also has an nmos pseudo-resistor biased from its own diode, so a gate pushed off its level in either direction turns one device on exponentially (1.15 ms at ss_cold).

Pseudo-resistors loaded vga2
   Pmos pseudo-resistors strong enough to slew in time (corner 2.4 to 5.4 kHz) cut the carrier gain from 61.93 to 61.05 dB at tt (carrier bench). vga2 drives the mixer gates from about 2 MOhm at setting 3, and at 40.6 kHz the pseudo-resistor conductance, seen through the coupling capacitors, sits in parallel with it. The corner is now held at 0.5 to 1.1 kHz, which costs 0.19 dB at tt and 0.23 dB at ff_hot.

Long nmos pseudo-resistors took lower-gate swing
   Nmos pseudo-resistors of w=2 l=20 cut the lower gates' carrier swing by 12% at tt (0.834 against 0.944 of the input). In the kit's model each one loads its gate with about 0.1 pF in weak inversion, against the gate's own 1.1 pF. At w=0.42 the loss is 1.7%.

Mismatch draws move with the device count
   After the mixer gained devices, the ss_cold minimum of V0 fell from 0.478 to 0.460 V over 30 samples, while the mixer's own offset was unchanged. ngspice draws mismatch in netlist order, so every device added to a block changes the draws of all devices after it. Eight inert devices added to the old mixer moved V0 at tt from 0.515 to 0.598 V to 0.505 to 0.611 V. Sample-by-sample comparisons only hold at the same device count.

LNA and bias
------------

Input noise over the row from the lna alone
   With nfet_01v8 input devices at 4.9 uA the lna alone gave 33.2 nV/rtHz at ff_hot (lna bench). The kit's weak-inversion thermal noise is near twice the level that the plan's budget assumed, and gm/ID falls to 22.8 hot. An lvt pair (gm/ID 25 at ff_hot) gives 29.6 nV/rtHz for the lna and 31.5 nV/rtHz for the chain (noise bench, ff_hot). The margin on the 32 nV/rtHz row is small.

Noise margin too thin for extraction
   At 4.9 uA the chain gave 31.53 nV/rtHz at ff_hot and 31.60 at ff, 70 C, 1.7 V, against 32, and extraction adds capacitance at every node. The lna tail is now 55 units (5.5 uA) with its loads cut to 164 kOhm for the same drop and gain, which gives 30.27 nV/rtHz at ff_hot (noise bench, schematic) and 10.09 uA of supply current at tt.

Reference buffer tail at -0.02 V
   At ss_cold an nfet_01v8 input pair at 0.47 V left no room for the buffer's tail. A wide lvt pair gives the tail 0.13 V against 0.084 V of saturation voltage.

V0 too close to its lower limit
   With vref_bb at 5/18 of vdd, V0 sat 18 mV above 0.45 V at ss_cold, so the op-amp's offset alone could push a sample out. The divider now gives 0.31 of vdd, which puts V0 at 0.52, 0.55 and 0.59 V at ss_cold, tt and ff_hot, with 140 mV of overload headroom left at ss_cold.

Resistor lengths cut for a model gap that signoff does not have
   Under the kit's ngspice library the fixed-width res_high_po models read 2% to 14% above the generic model, so every resistor was first renamed and shortened by that ratio. The carrier gain at ff_hot then fell from 58.3 to 57.5 dB and the ff_hot swing from 176 to 136 mV (ook bench). The combined models that signoff simulates define each fixed-width name as the generic body of that width, so the two agree there (995.9 kOhm for 1000 um at 0.35 um in both), and the cut only lowered every resistor. The names stay fixed-width, which is what Magic extracts, and the lengths are the designed ones.

The fixed-width bodies are noiseless in the kit's ngspice library
   In the kit's own ngspice library the fixed-width res_high_po models are behavioural resistors, which make no noise in ``.noise`` (0 against 0.136 uV/rtHz for 1.1 MOhm at 100 nA). Under signoff's combined models they wrap the generic body, which is noisy, and the noise bench lists them (lna loads 5.3 nV/rtHz each at ff_hot). A plain ngspice run of a noise deck outside signoff would therefore read low.

Reference buffer margin read low from a step
   The ring of a 100 nA load step gave 52 to 54 deg for the vref_bb buffer (ff_hot, and ff at 0 C and 1.9 V). The step bench returned the 7 pF reference-side capacitor to an ideal source at the op-amp input. That placed the capacitor straight on the follower output and put a pole near the unity-gain frequency. In the channel the op-amp input is a node of several megohms, so the capacitor floats above 10 kHz. The bias block now brings out the feedback gate as vref_sense, and bias_loop places a double-injection probe between vref_bb and vref_sense, in the real mixer, bbfb and op-amp load. It reads 72.8 to 75.2 deg at every corner and crossing, against 49.5 deg at tt with the old lumped load. No device was changed.

VGA
---

Branch currents 2.4 times too large
   Narrow pfets (w of 0.5 to 1.5 um) do not scale with w, so setting 3 fell below setting 2. Every branch ratio is now a count of identical 1 um fingers.

No model for a long pfet
   ngspice stopped with "could not find a valid modelname" for a pfet at l=40, because the kit's pfet bins end at l=20. Two l=20 devices are stacked.

Range short of the current ratio
   A range of 12.9 dB came out where the current ratio gave more, because the pfet diode's gm/ID climbs from 18 to 21 as its current falls, and the pair's output conductance and vga2's load take more. The branch fingers are 6, 3 and 2 against a diode of 9, for 13.3 dB at tt.

Range spread under mismatch
   With a single 8 um2 unit as the branch reference against a three-cell tail, the range had a sigma of 1.16 dB over 30 samples at tt, enough to lose the 80 mV swing at ff_hot. The reference is now a cell equal to those of the tail (32 um2), and the sigma is 0.52 dB.

Op-amp
------

Pair in triode under a pfet_01v8 mirror
   A pfet_01v8 diode drops 0.97 V (1.03 V at ss_cold), which would push the NMOS pair at 1.2 V input into triode. The mirror and the second stage are pfet_01v8_lvt.

Output short of 1.6 V at ss_cold
   The second stage's pfet ran too dense and the output reached only 1.597 V. Doubling its width and that of the loads gives 1.607 V.

Comparator
----------

Decisions lost at 1.44 V input
   With a minimum-length tail both race nodes fell within 10 ns at the overload level, before the cross-coupled pair could regenerate, and the decision followed numerical noise (comparator bench, ff_hot). The tail is now ``l=8``, so the pair integrates first.

Set-reset latch kicked the race back
   At ff_hot the comparator first resolved correctly, then reversed. The NAND latch switched while both race nodes were still mid-rail, and its output edge coupled back into them through the gate capacitance. Inverters now sit between the race nodes and a NOR latch.

Decisions on a few millivolts depend on the solver tolerance
   With ngspice's default reltol of 1e-3 a node at 1.8 V may be 1.8 mV off at every step, which is comparable with the 5 mV of the comparator bench. Every deck that resolves millivolts at the comparator (the comparator and comp_offset benches) sets ``reltol=1e-4``. The ook and calibration benches keep the default, because their decisions are tens of millivolts from the levels.

Offset from unequal kickback
   Driven from the op-amp as in the channel, the comparator showed a systematic offset that the ideal source of the first bench hid. With a 1 pF hold capacitor on ref, 10 samples at ff_hot gave a mean of 7.5 mV and a 3-sigma bound of 22.5 mV at the slice level (comp_offset bench), because the clock's kickback moved env less than ref. A 0.25 pF hold capacitor brought the slice level to about 1 mV of mean offset, but left 17 mV at the overload level (3-sigma bound -25.5 mV, comp_offset_ovl bench), where the op-amp's output stage presents a different impedance. At 0.5 pF the 3-sigma bounds are -8.5 to 12.3 mV at tt, -9.4 to 16.0 mV at ss_cold and ff_hot, and -14.3 to 1.7 mV at the overload level.

Carrier band
------------

Carrier gain 2.8 dB above the plan
   The first cut gave 64.8 dB at tt (carrier bench) against the plan's 62 dB, and the 30 uV envelope rose to the op-amp's upper limit near 1.55 V, where the 81.2 kHz ripple grew to 62 mV. The cbamp loads were cut from 0.85 to 0.68 MOhm, with the band-limiting capacitor raised to hold the pole, which gives 63.0 dB at tt, 65.8 dB at ss_cold and 58.6 dB at ff_hot.

cbamp gain short of the plan at ff_hot
   The plan gives the cbamp 16 dB after its followers and 14 dB at the worst corner. It gives 14.5 dB at tt, 16.2 dB at ss_cold and 13.3 dB at ff_hot on the schematic (cbamp bench), because the pair's gm/ID falls at 70 C while the low resistor corner takes 15% off the loads. Longer loads (l=1600, MIM 18 x 18) would give 14.2 dB at ff_hot and raise the envelope by 2 dB at every corner, which takes the 30 uV envelope at tt to within 80 mV of the overload level. The cbamp is kept, its own row is 13 dB, and the carrier_gain row keeps 8 dB of margin at ff_hot.

Layout
------

Tail probes lost on extraction
   Once the lna was simulated from its extraction, the carrier bench stopped with "no such device or model name m.xtop.xlna.xmt". Magic renumbers the devices, and the tail becomes 55 separate fingers. The tail's saturation voltage is now read from a replica device in the bench, set to the tail's gate and drain voltages after the operating point.

Extracted tail hotter than the schematic
   At ff_hot the extracted cbamp drew 1.28 uA against 1.23 uA for its schematic. Eight separate 1 um fingers carry 5.4% more than one ``w=8 nf=8`` device at 70 C in ngspice, and Magic extracts separate fingers. Nothing was changed, because the extraction is what is signed off.

Benches
-------

The controller can run once a deck
   A calibration deck that ran an operating point and an ac analysis before the transient stopped with "This VVP simulation has already run and can not be reused", because d_cosim starts the Icarus image once. The calibration decks now take V0 from the transient's own operating point through a sample-and-hold in the bench, and the source amplitude from the tank's admittance. They print the tank level reached.

d_cosim reads vectors from the left
   The controller first saw its data input as the clock. d_cosim fills a vector from its leftmost bit, so the first bridge pin is bit 2 of a ``[2:0]`` port. The wrapper's ports are declared ``[0:2]`` and ``[0:6]``, so index 0 is the first pin.

Tone 2.5% below its level
   With a 1 us time step the trapezoidal rule shifts the tank's resonance by about 0.5%, which put the 300 uV tone at 292 uV. The ook and calibration benches now step at 0.5 us (297 uV) and print the tank level.

lna bench lost the bias block's sense port
   After the bias block gained its vref_sense port, a later merge brought back an lna bench with the old instance line, and CI stopped with "Too few parameters for subcircuit type bias" in signoff/lna.toml. The instance now has both ports, and every bias instance in the benches was checked with a search for its port list.

First decision lost after the operating point
   One ss_cold sample of the comparator offset bench gave no figure, because its output fell at the first clock edge, 25 mV before the reference reached env. The latch's first decision after the operating point does not follow the input in every sample. The reference now holds at the low end for three decisions, and a run whose third decision does not read high stops with an error instead of giving an offset.

Ripple read from the comparator's kickback
   The first ripple figure (62 mV) held the 35 mV spikes that the comparator's clock edges put on env. Leaving out 30 us after each clock edge gave 2.5 mV at tt, but the measurement tests showed that the spikes still leaked into the moving-average trend, that kickback during the clock's rise still counted, and that the window's end looked past the mark. The measurement now leaves out every sample from half a ripple period before each edge to 30 us after it, in the trend too, and ends half a period before the mark's end (1.8 mV at tt).

Logic flow
----------

Per-corner slack script stopped at its first line
   Sourcing the flow's ``read_liberty.tcl`` in a session of its own stopped with ``invalid command name "env_var_exists_and_non_empty"``. That helper is defined in the flow's ``util.tcl``, which the flow's own steps load first. The script now sources ``util.tcl`` before ``read_liberty.tcl``.

Model
-----

Model stage lost its pole
   The cbamp model gave its full low-frequency gain at every frequency, and the model read 0.65 dB high at ss_cold (model bench). When OpenVAF puts a branch between two internal nodes, ngspice's ac analysis drops the capacitances on those nodes. The pair current and loads are now written from each internal node to ground, with half the noise power on each side.

Model envelope slewed too slowly
   Once the op-amp's gain-bandwidth was extracted correctly, the model envelope rose only halfway in a mark. The output limit was applied ahead of the op-amp's pole, which capped the slew at the limit over the pole's time constant. The op-amp is now driven by a tanh input pair, so it slews at 2 pi times the unity-gain frequency times its linear range, and soft clamps hold its output limits without wind-up.

Op-amp gain-bandwidth read ten times high
   The unity-gain crossing in the extraction deck read 3.6 MHz, against 399 kHz in the opamp block bench. Feedthrough on the bias rails shared by the fixtures holds the loop near unity above 300 kHz. The gain-bandwidth is now taken as the loop gain at 1 kHz times 1 kHz.

Calibration around the model
----------------------------

Time step too small at the tone's start
   Every tone case of the logic bench stopped at 1.01 ms with "Timestep too small" at the model's cbamp node, where the tone stepped from 0 to its full level in 1 us. The tone now rises and falls in 50 us.

Model compresses before the transistors
   Around the model, every tone from 30 uV to 3 mV held code 6 with the envelope between the levels, and 10 uV never asserted cal_done (logic bench, tt). Three causes, found by driving the model and the transistor channel with the same tones at code 6 (tt, schematic with the extracted lna and cbamp; the figures below come from these probe decks and from the tone_300uv case run with env and ref saved, none of which is kept in the repository). The model's mixer outputs sat at 0 V, not at the loads' 1.37 V, so the op-amp had to drive about 40 nA into its feedback resistor through 13 MOhm, and env stopped near 1.2 V where the transistors reach 1.8 V. The vga's output was limited at its gain times 2nUT, 0.32 V at setting 3, where the diode loads carry 0.88 V. And env had no capacitance in the model, so the comparator's kickback moved it by up to 1.3 V and turned decisions with 300 mV of overdrive. The mixer now has its output common mode, the vga a differential output limit for each setting from a large-signal transient, and the op-amp its output resistance above the main pole (137 kOhm, 1/gm of the Miller stage) and the input capacitance that gives env its 1.3 pF at 100 MHz. The kickback on env is now 50 to 70 mV.

Every falling clock edge stepped the controller twice
   Around the model the controller left LISTEN after one tone decision and skipped SETTLE, so the code fell by one each clock period instead of every second one. The adc bridge had two thresholds, 0.3 and 0.7 of the supply, and reads unknown between them; Icarus takes 1 to x and x to 0 as two falling edges. The transistor calibration benches share the same bridges (benches/controller.inc), so their earlier settle times were too short as well: cal_300uv settled in 5.8 ms in the sign-off run of 8c12891 and settles in 10.8 ms, at the same code 1, in that of bb67710. The bridge now has one threshold at half the supply, and tests/test_controller_bridge.py drives the bridges with a stepped comparator output and checks one state change a falling edge.

Levels
------

Follower offset of 8 to 16 mV
   With an nfet_01v8_lvt input pair, the levels block's input follower was 8 to 16 mV off env (levels bench). In weak inversion the lvt nfet's current depends on its drain voltage (4.26 against 3.54 nA at 1.43 and 0.57 V of drain, l=8), and a longer device barely helped. The follower is now a pfet_01v8_lvt pair on an nfet mirror, whose drains sit within about 0.15 V of each other, and its offset is -0.5 to -3 mV.

Hold drift set by the simulator's gmin
   ngspice's default gmin puts about 1.2 pA across every junction, about 100 times the kit's own leakage of a minimum lvt pfet drain at ff_hot (13 fA), so it dominated the hold drift. The levels bench sets gmin to 1e-15.

Tone leaked into the hold node at ff_hot
   With l=0.35 lvt switches, 2 ms of a 1.1 V tone moved the held level by 85 mV at ff_hot (levels bench). The sample node sat at 1.7 V, and the off transfer switch, with only 0.2 to 0.3 V of reverse gate drive, passed about 1 nA into the hold node. An nfet sampling switch clipped the tone (2.5 mV) but its charge injection made the track drift by -24 mV/s at ff_hot, and an lvt dummy cancelled that only in part and unevenly over corners. Two equal lvt pfet switches of l=4 now give 2.2 to 3.3 mV of tone shift and 0.13 to 2.6 mV/s of drift, upward.

Bench too slow
   The op-amp limit sweep of the levels bench, 10 uV steps over 60 mV, took more than 10 minutes. The 60 dB points lie within 0.15 mV, so the sweep now covers 0.8 mV in 4 uV steps (about 20 s), within 1 mV of the opamp bench's figure.

Noise in the transient benches
------------------------------

Silent envelope spread larger than planned
   With the chain's noise in transient, the silent envelope's standard deviation is 5.5, 8.0 and 2.6 mV at tt, ss_cold and ff_hot (noise bench, 9 ms of silence), where the plan expected about 3 and 5 mV. The noise at the mixer input spans about 3 to 100 kHz with its peak near 18 kHz, so its bandwidth is wider than the carrier band's pole alone suggests. The bench's 40 mV slice is then only 4.9 standard deviations at ss_cold. The on-chip slice is 57 to 63 mV above the mean, with its offset a fixed fraction of vdd less the level, and holds 7 standard deviations at ss_cold (row slice_noise_margin).

Noise triples the transient's run time
   The ook deck took about 9.5 minutes at tt instead of about 3, and the calibration decks 15 to 18 minutes instead of 4.5 to 5.5 (sign-off run of 909f9d0, one ngspice thread each), which took CI to 34 minutes and about 11,500 s of CPU. A looser tolerance (trtol 30 against 7) gave 29% fewer time points with the same silent mean and spread within 1% (noise bench, ss_cold) and the same ook and calibration figures at tt, but at the crossing ff_hot_high_rc the comparator then decided one sample wrongly with 0.7 V of overdrive (ook bench, the latch's race resolved on the reference side), so it was not kept.

   The time step was not set by the chain. With the noise source's gain set to zero, the first 12 ms of the ook deck at tt still took 73,556 time points, as many as with the noise (probe decks copied from a signoff run folder and run with ngspice alone, not kept in the repository). The two sequences were 1 A into 1 Ohm, so their 0.3 uF smoothing capacitors held charges of about 0.3 uC, and the truncation error of those two nodes set the step. The sequences are now 1 nA into 1 Ohm with the gains raised by 1e9, which leaves the density unchanged and puts the smoothing charge far below chgtol. The same 12 ms then took 42,537 points and 42% less CPU, and the whole ook deck at tt 130,936 points against 199,868 (swing 580.7 against 587.2 mV, no bit wrong, noise bench pedestal 43.3 against 43.8 mV and spread 5.55 against 5.58 mV, ``signoff sim`` at tt). The trrandom sequences still set a breakpoint every 2 us, after each of which ngspice cuts the step to a tenth. They are now a Verilog-A sequence of Gaussian samples every 1 us joined by straight lines, each sample a hash of its index and of a seed drawn from the run's own seed, which sets no breakpoint. cal_30uv at tt then took 203 s against 330 s, and the noise bench 89 s against 129 s (``signoff sim`` at tt, one run each).

Held noise sequence underestimated the pedestal
   The held 2 us sequence behind its 0.5 MHz pole was 1.5 dB down at the cbamp's 137 kHz pole and fell faster above it, where the chain still passes noise through the pole's first-order slope. The silent envelope's pedestal was 43.3, 68.1 and 18.3 mV at tt, ss_cold and ff_hot (noise bench, CI run of 2a9db65), against about 50, 78 and 22 mV from the square law and .noise. The 1 us sequence joined by straight lines is 0.5 dB down at 137 kHz and gives 48.6, 76.6 and 20.6 mV, with silent spreads of 6.31, 9.31 and 2.94 mV (noise bench, ``signoff sim`` at each corner). slice_noise_margin falls from 7.28 to 6.25 standard deviations at ss_cold, which still meets its row.

Logic bench
-----------

Carrier-level cases out of the CPU budget
   A 30 ms calibration case around the carrier-level model took 26.6 s of CPU without noise and 38.8 s with the chain's noise source at its input (tt, 62,413 and 108,204 time points; 21.2 s without the seven transistor-level standard-cell buffers; probe decks copied from a signoff run folder, not kept in the repository). The logic bench's cases need about 2 s of simulated time, and CI runs the bench four times, once clean and once for each planted logic fault, which would take several thousand seconds of CPU. The cases now run around the model's envelope form, which simulates no carrier; 26 cases, the parameter runs and the check against the carrier form took 343 s of CPU in a run of the bench alone at tt on the code of de8f0a8, four cases at a time.

Envelope form rang under trapezoidal integration
   The first envelope-form case took 20 iterations for each time point, 106,742 in all, and 20 s of CPU for 16 ms (tt, probe deck not kept in the repository). With 20 us steps, trapezoidal integration rang on the baseband module's op-amp loop, whose unity-gain frequency is 3.6 MHz. The case decks use Gear's method, which took 6 iterations a point and 2.7 s for the same 16 ms, with the same envelope step within 0.1 mV.

Last bit of every packet lost
   Every packet case decided the word's last bit as a space, and packet_30uv woke only because the three wrong samples stayed within max_errors 3, while errors_at_limit, with three more, did not. For the last bit the source's bit index 15 less the floor of the elapsed bit time came out 1.8e-15 instead of 0, so pow(2, k) was a little above 1 and floor(word/pow(2, k)) dropped to the even number below. Each floor in the bit extraction now adds 1e-6.

Case parameters lost to the include's defaults
   The first case decks set their tone before including the common case file, whose defaults came later and won, so no tone reached the model. Each deck now includes the case file first and sets its parameters after it.

Model against the transistors at the working level
--------------------------------------------------

Model's envelope step 1.2 to 1.6 dB low
   At 30 uV rms and code 6, with the chain's noise, the transistors' envelope step was 648 mV and the model's 542 mV at tt (probe decks of the model bench's step deck, run from a signoff run folder and not kept in the repository). The carrier at the mixer input was 47.0 mV rms on the transistors and 42.7 mV around the model, although the two agree on ac gain within 0.02 dB. Stage by stage, the lna, cbamp and vga1 followed their ac gains within 0.06 dB and vga2 stood 0.65 dB above its own. Each vga diode load carries its side's half of the tail less the branch current, so as that side's current falls the diode nears cut-off and its resistance rises: at 60 mV peak out the gain of setting 3 has grown by 0.64 dB in the mixer's load and by 0.73 dB in a vga's load (vga law deck at tt). The model's vga had only a compressing limit. It now has the law vexp atanh(u/vexp) ahead of that limit, with vexp fitted for each setting and each of the two places to a transient at 60 mV peak out, in the stage's own load (``model/vga_law.vams``, ``model/extract_vga_law.spice``). The carrier at the mixer then agrees within 0.1 dB at tt and ff_hot, and a 300 uV tone settles at code 1 around the model, as on the transistors (cal_300uv), not at code 2.

Op-amp limit taken too low
   With the vga law in place the model's step at ss_cold was still 0.83 dB below the transistors' (986 against 1085 mV, model bench at ss_cold on the working tree). The model's env stopped at 1.59 V, against 1.68 V on the transistors, because its op-amp limit was the point where the open-loop gain falls to 60 dB (1.61 V at ss_cold), and the model's tanh limit allows nothing past it. The closed loop needs far less gain than that, so the limit is now taken where the gain falls to 20 dB (1.69 V at ss_cold), and the step is 0.48 dB below the transistors'.

A 100 uV tone's expected code came from the old model
   The logic bench case tone_100uv expected code 4 or 5, which is where the model without the vga law settled. With the law it settles at code 3. At a fixed code 4 the transistors' envelope for 100 uV rms stands 61 mV above the overload level of the bench at tt (1.561 against 1.50 V, probe decks of the step deck at codes 3, 4 and 5, not kept), so code 3 is the transistors' answer as well, and the case now expects it. The 300 uV cases now expect code 1, where cal_300uv settles on the transistors.

SAR on the envelope
-------------------

SAR comparator at 1 mV
   The first sardac block bench asked the reused comparator to decide right with top 1 mV above and below lo, and it failed at every corner. lo stood behind its 1 MOhm tap with a few femtofarads, while top held the 294 fF array, so the comparator's kickback at its clock edge moved the two inputs unequally. The DAC now holds lo on its own 128 um2 MIM capacitor, released with top (port ref), so both inputs float on the same capacitance. Even with ideal input sources, the comparator clocked at 32.768 kHz decided both ways over about 8 mV around equal inputs (ramp probe of inn from 0.60 to 0.64 V, one decision every 30.5 us, tt, probe deck not kept), which is near the ngspice default relative tolerance on a 0.6 V node and about 0.3 LSB. A 1 mV criterion therefore tests the simulator more than the circuit, and the row was dropped before it was landed. The comparator is to be judged by the SAR bench's DNL, INL and missing-code rows instead.

SAR in the top costs every whole-channel transient
   With the sardac and its comparator in the top and held static (sample, bits and clock low), the ook bench at tt took 1,510 s of CPU for its four runs against 916 s without them, with the same 75,538 time points in the nominal run (signoff sim of the working tree, both runs side by side). The sardac and comparator add about 160 transistors to every time point. Across the ook, ook_internal, phase and calibration decks that would take CI from about 7,800 s to well over 10,000 s of CPU, past the 8,000 s budget, so the SAR is not yet placed in the top. A leaner DAC (single-device reference switches and shared gating, about 85 transistors in all) would halve the cost but not remove it.

SAR bench cost
   A slow ramp of env through the baseband, converted by the transistor sardac and comparator with the register in d_cosim, took 274,195 time points and 617 s of CPU for about 220 conversions at tt (about 2.8 s a conversion), because every sar_clk edge and every comparator decision restarts the time step near 5 ns. Six conversions a code at every corner, and again for a planted DAC fault, would cost about 3,700 s. The bench is kept out of CI until the conversion is cheaper.

d_cosim does not survive a reset
   The first SAR bench ran an operating point to read V0, set its levels and the ramp with alterparam, and ran `reset` before the transient. The co-simulator then reported 0 inputs and 0 outputs against the bridge's 27 and 23, and no conversion ran. Icarus is loaded once a deck, so the bench now trims its levels from env during the first 3 ms as the other benches do.

Looser XSPICE time-step tolerance
   ngspice lowers trtol to 1 whenever XSPICE devices are present. With `set xtrtol=7` the cal_30uv deck stopped with "time reversal in Icarus Shim VPI" at 8 ms (tt), so the d_cosim decks keep the default, at 211 s of CPU for cal_30uv at tt.

CI over its CPU budget
   The clean-clone CI runs of 7109bba and 1517654 took 9,346 s and 10,636 s of CPU against the 8,000 s allowed, each with nothing else running on the machine and with the same benches. The run of ed07b99, with nearly the same benches, had measured 7,794 s while other simulations shared the machine. The growth since 80b31ba (6,580 s) comes mostly from the model bench's transistor envelope-step transient, about 55 s of CPU a corner, which the planted fault mixer_from_vga1 runs a second time at every corner. No row, corner or sample has been dropped for it. The remedies are still open: moving the step comparison into a bench of its own, so that the fault does not repeat it, saves about 100 s, and the larger parts are the ook, ook_internal, phase and calibration decks.
