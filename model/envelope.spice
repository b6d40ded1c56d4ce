* savwake channel in envelope form, for runs far longer than a carrier-level one.
* amp is the rms carrier across the tank, noise_amp and noise_power carry the chain's
* noise, and the comparator, refmux, levels block and bias are the transistor blocks.
.subckt savwake_envelope vdd vss amp noise_amp noise_power ibias clk vslice vovl ref_sel
+ g1_1 g1_0 g2_1 g2_0 env dout ext_levels track acquire
xbias vdd vss ibias nb pb vcm_in vref_bb vref_bb bias
xlevels vdd vss env clk acquire track nb pb vslice_int vovl_int levels
xcore vdd vss amp noise_amp noise_power clk vslice vovl vslice_int vovl_int ref_sel
+ g1_1 g1_0 g2_1 g2_0 env dout ext_levels envelope_core
cwnb nb vss 50f
cwpb pb vss 30f
cwsi vslice_int vss 10f
cwoi vovl_int vss 10f
.ends

* the same without the levels block, whose inputs take the pins as in the carrier
* form; it runs about three times faster
.subckt savwake_envelope_pins vdd vss amp noise_amp noise_power ibias clk vslice vovl ref_sel
+ g1_1 g1_0 g2_1 g2_0 env dout ext_levels track acquire
xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 nf=5 l=8 ad=1.45 as=1.45 pd=12.9 ps=12.9
xcore vdd vss amp noise_amp noise_power clk vslice vovl vslice vovl ref_sel
+ g1_1 g1_0 g2_1 g2_0 env dout ext_levels envelope_core
.ends

.subckt envelope_core vdd vss amp noise_amp noise_power clk vslice vovl vslice_int vovl_int
+ ref_sel g1_1 g1_0 g2_1 g2_0 env dout ext_levels

* the tank's envelope follows the source with 2 Q / omega, 0.11 ms
rtank amp tank 1meg
ctank tank vss 110p

nfront tank noise_amp noise_power g1_1 g1_0 g2_1 g2_0 vdd vss mixp mixn front
nbaseband mixp mixn env vss baseband_stage
xrefmux vdd vss vslice vovl vslice_int vovl_int ext_levels ref_sel ref refmux
xcomparator vdd vss env ref clk dout comparator

* wire loads, as in the top
cwmp mixp vss 10f
cwmn mixn vss 10f
cwenv env vss 20f
cwref ref vss 10f

.model front envelope lna_gain={envelope_lna_gain} lna_vlin={envelope_lna_vlin}
+ cbamp_gain={envelope_cbamp_gain} cbamp_vlin={envelope_cbamp_vlin}
+ vga1_gain0={envelope_vga1_gain0} vga1_gain1={envelope_vga1_gain1}
+ vga1_gain2={envelope_vga1_gain2} vga1_gain3={envelope_vga1_gain3}
+ vga2_gain0={envelope_vga2_gain0} vga2_gain1={envelope_vga2_gain1}
+ vga2_gain2={envelope_vga2_gain2} vga2_gain3={envelope_vga2_gain3}
+ vmax0={vga_vmax0} vmax1={vga_vmax1} vmax2={vga_vmax2} vmax3={vga_vmax3}
+ vga1_vexp0={vga1_vexp0} vga1_vexp1={vga1_vexp1} vga1_vexp2={vga1_vexp2} vga1_vexp3={vga1_vexp3}
+ vga2_vexp0={vga2_vexp0} vga2_vexp1={vga2_vexp1} vga2_vexp2={vga2_vexp2} vga2_vexp3={vga2_vexp3}
+ vga1_load0={vga1_load0} vga1_load1={vga1_load1} vga1_load2={vga1_load2} vga1_load3={vga1_load3}
+ vga2_load0={vga2_load0} vga2_load1={vga2_load1} vga2_load2={vga2_load2} vga2_load3={vga2_load3}
+ a2={mixer_a2} vlin={mixer_vlin} vcm={mixer_vcm} rout={mixer_rout} pole={mixer_pole}
+ power={noise_power}
.model baseband_stage baseband rin={bb_rin} gain={bb_gain} pole={bb_pole} v0={bb_v0}
+ vmin={bb_vmin} vmax={bb_vmax} a0={bb_a0} ugf={bb_ugf} rop={bb_rop} cin={bb_cin}
.ends
