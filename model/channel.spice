* savwake channel from the verilog-a stage models, with the transistor comparator and refmux
* the stage parameters are the .param names that model/params.py writes
.subckt savwake_model vdd vss inp inn ibias clk vslice vovl ref_sel g1_1 g1_0 g2_1 g2_0 env dout ext_levels track acquire

* bias pin, the input diode of the nb rail
xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 nf=5 l=8 ad=1.45 as=1.45 pd=12.9 ps=12.9

* carrier band
nlna inp inn lnap lnan lna_stage
ncbamp lnap lnan cbp cbn cbamp_stage
nvga1 cbp cbn vga1p vga1n g1_1 g1_0 vdd vss vga1_stage
nvga2 vga1p vga1n vga2p vga2n g2_1 g2_0 vdd vss vga2_stage

* envelope
nmixer vga2p vga2n mixp mixn mixer_stage
nbaseband mixp mixn env vss baseband_stage

* decision
* the model has no levels block, so the internal inputs take the pins
xrefmux vdd vss vslice vovl vslice vovl ext_levels ref_sel ref refmux
xcomparator vdd vss env ref clk dout comparator

.model lna_stage lna gain={lna_gain} rout={lna_rout} pole={lna_pole} rin={lna_rin} cin={lna_cin}
+ n={slope_factor} vnoise={lna_vnoise} vflicker={lna_vflicker}
.model cbamp_stage cbamp gain={cbamp_gain} rout={cbamp_rout} pole={cbamp_pole}
+ follower_gain={cbamp_follower_gain} follower_rout={cbamp_follower_rout} follower_pole={cbamp_follower_pole}
+ rin={cbamp_rin} cin={cbamp_cin} n={slope_factor} vnoise={cbamp_vnoise} vflicker={cbamp_vflicker}
.model vga1_stage vga gain={vga_gain} rout0={vga_rout0} rout1={vga_rout1} rout2={vga_rout2} rout3={vga_rout3}
+ vmax0={vga_vmax0} vmax1={vga_vmax1} vmax2={vga_vmax2} vmax3={vga_vmax3}
+ vexp0={vga1_vexp0} vexp1={vga1_vexp1} vexp2={vga1_vexp2} vexp3={vga1_vexp3}
+ pole={vga_pole} rin={vga_rin} cin={vga_cin} vnoise={vga_vnoise} vflicker={vga_vflicker}
.model vga2_stage vga gain={vga_gain} rout0={vga_rout0} rout1={vga_rout1} rout2={vga_rout2} rout3={vga_rout3}
+ vmax0={vga_vmax0} vmax1={vga_vmax1} vmax2={vga_vmax2} vmax3={vga_vmax3}
+ vexp0={vga2_vexp0} vexp1={vga2_vexp1} vexp2={vga2_vexp2} vexp3={vga2_vexp3}
+ pole={vga_pole} rin={vga_rin} cin={vga_cin} vnoise={vga_vnoise} vflicker={vga_vflicker}
.model mixer_stage mixer a2={mixer_a2} vlin={mixer_vlin} vcm={mixer_vcm} rout={mixer_rout} pole={mixer_pole}
+ rin={mixer_rin} cin={mixer_cin}
.model baseband_stage baseband rin={bb_rin} gain={bb_gain} pole={bb_pole} v0={bb_v0}
+ vmin={bb_vmin} vmax={bb_vmax} a0={bb_a0} ugf={bb_ugf} rop={bb_rop} cin={bb_cin}
.ends
