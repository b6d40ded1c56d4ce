.subckt bias vdd vss ibias nb pb vcm_in vref_bb vref_sense

* nb rail, 5 units on the 500 nA input
* ibias and nb are one net, joined by a zero-volt source because a subcircuit cannot alias two ports
vjoin ibias nb 0
xmn nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 nf=5 l=8 ad=1.45 as=1.45 pd=12.9 ps=12.9

* pb rail
xmpn pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lna input common mode
* replica of an lna input device at its own current density (2.5 nA/um), so the lna tail sits at
* the drop across xrcm (about 0.3 V) at every corner
xmcmp vcm_in pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm vcm_in vcm_in vcm_low vss sky130_fd_pr__nfet_01v8_lvt w=40 nf=2 l=1 ad=11.6 as=11.6 pd=81.16 ps=81.16
xrcm vcm_low vss vss sky130_fd_pr__res_high_po_0p35 l=3230

* baseband reference, 0.31 of vdd
* a ratio of vdd holds vref_bb within 0.45 to 0.55 V over process and temperature
xrdt vdd vdiv vss sky130_fd_pr__res_high_po_0p35 l=6687
xrdb vdiv vss vss sky130_fd_pr__res_high_po_0p35 l=3005

* buffer amplifier tail, one unit
xmot ota_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-vt input pair, wide enough to leave the tail some headroom below 0.47 V
* the feedback gate has its own port (vref_sense), which the level above joins to vref_bb at
* the load, so that a loop-gain probe can be placed between them
xmoa ota_mirror vdiv ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 nf=4 l=2 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmob ota_out vref_sense ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 nf=4 l=2 ad=11.6 as=11.6 pd=82.32 ps=82.32

* mirror load
xmpa ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb ota_out ota_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, 2 pF
xcc ota_out vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* output follower, 2 units of sink so it can absorb 100 nA from the load
xmf vdd ota_out vref_bb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfs1 vref_bb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfs2 vref_bb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimates
cwnb nb vss 20f
cwpb pb vss 10f
cwref vref_bb vss 10f
cwsense vref_sense vss 5f
.ends
