* savwake receiver channel
.subckt savwake vdd vss inp inn ibias clk vslice vovl ref_sel g1_1 g1_0 g2_1 g2_0 env dout ext_levels track acquire

* bias rails and references
xbias vdd vss ibias nb pb vcm_in vref_bb vref_bb bias

* carrier band
xlna vdd vss inp inn lnap lnan nb vcm_in lna
xcbamp vdd vss lnap lnan cbp cbn nb cbamp
xvga1 vdd vss cbp cbn vga1p vga1n g1_1 g1_0 nb pb vga
xvga2 vdd vss vga1p vga1n vga2p vga2n g2_1 g2_0 nb pb vga

* envelope
xmixer vdd vss vga2p vga2n mixp mixn nb pb mixer
xbbfb vss mixp mixn vref_bb opp opn env bbfb
xopamp vdd vss opp opn env nb pb opamp

* decision
xlevels vdd vss env clk acquire track nb pb vslice_int vovl_int levels
xrefmux vdd vss vslice vovl vslice_int vovl_int ext_levels ref_sel ref refmux
xcomparator vdd vss env ref clk dout comparator

* wire loads, estimates
cwnb nb vss 50f
cwpb pb vss 30f
cwlp lnap vss 10f
cwln lnan vss 10f
cwcp cbp vss 10f
cwcn cbn vss 10f
cwv1p vga1p vss 10f
cwv1n vga1n vss 10f
cwv2p vga2p vss 10f
cwv2n vga2n vss 10f
cwmp mixp vss 10f
cwmn mixn vss 10f
cwenv env vss 20f
cwref ref vss 10f
cwsi vslice_int vss 10f
cwoi vovl_int vss 10f
.ends
