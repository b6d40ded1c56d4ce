* weak-inversion gilbert-cell self-mixer
* in a product of tanh terms both ports see the same carrier, so the
* differential output current holds the mean square of the input.
.subckt mixer vdd vss inp inn outp outn nb pb

* tail, 4 units of the nb rail
xmt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower pair, 14 nA/um at l=1 for gm/id near 25
xm1 da lop tail vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm2 db lon tail vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* upper quad, wide for matching
* its threshold mismatch is the output offset, which the baseband gain of
* 8.2 MOhm carries into the no-signal envelope. the lower pair adds offset
* only in second order, so it stays small.
xm3 outp hip da vss sky130_fd_pr__nfet_01v8 w=84 nf=6 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58
xm4 outn hin da vss sky130_fd_pr__nfet_01v8 w=84 nf=6 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58
xm5 outp hin db vss sky130_fd_pr__nfet_01v8 w=84 nf=6 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58
xm6 outn hip db vss sky130_fd_pr__nfet_01v8 w=84 nf=6 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58

* poly loads, 2 MOhm, 0.4 V drop at 200 nA
xrlp vdd outp vss sky130_fd_pr__res_high_po_0p69 l=4240
xrln vdd outn vss sky130_fd_pr__res_high_po_0p69 l=4240

* second envelope pole near 10 kHz, with the baseband input resistors
xcout outp outn sky130_fd_pr__cap_mim_m3_1 w=52.5 l=52.5

* gate bias, one unit of the pb rail down a replica of the lower pair
* the 0.2 V drop below the replica sets the tail headroom, and the 0.4 V
* from vb1 to vb2 leaves the lower pair about 0.3 V of drain-source voltage.
xmref ngu pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt vrt vss vss sky130_fd_pr__res_high_po_0p35 l=2150

* two matched halves of 50 nA
* each half holds one low-vt diode of each kind at its level, which biases
* that level's pseudo-resistors, and one resistor. the diodes cancel, so vb2
* sits one resistor drop above vb1, and the replica keeps its gate on vb1
* with its drain below the pmos diode.
* every nmos body sits on its level in an isolated p-well, because with the
* body on vss the upper diode would need about 1.65 V at ss_cold. at 2.5 nA per
* square the diodes leave the replica 0.16 V and xmref 0.21 V at ss_cold.
xdnu ngu ngu vb2 vb2 sky130_fd_pr__nfet_01v8_lvt w=40 nf=20 l=2 ad=11.6 as=11.6 pd=91.6 ps=91.6
xdpu pgu pgu vb2 vb2 sky130_fd_pr__pfet_01v8_lvt w=40 nf=20 l=2 ad=11.6 as=11.6 pd=91.6 ps=91.6
xrua pgu pgl vss sky130_fd_pr__res_high_po_0p35 l=7562
xrub ngu ngl vss sky130_fd_pr__res_high_po_0p35 l=7562
xdnl ngl ngl vb1 vb1 sky130_fd_pr__nfet_01v8_lvt w=40 nf=20 l=2 ad=11.6 as=11.6 pd=91.6 ps=91.6
xdpl pgl pgl vb1 vb1 sky130_fd_pr__pfet_01v8_lvt w=40 nf=20 l=2 ad=11.6 as=11.6 pd=91.6 ps=91.6
xmd1 pgl vb1 vrt vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* input couplings, 1 pF to the lower pair and 2 pF to the upper quad
* the upper gates load theirs with about 0.5 pF and keep 80% of the carrier.
* the two couplings of a side add up to 3 pF, the most vga2 should drive.
xclp inp lop sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcln inn lon sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xchp inp hip sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xchn inn hin sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pseudo-resistors, an nmos and a pmos from each gate to its level
* neither conducts at the level, and a gate pushed off it turns one of them
* on exponentially, so a gate returns from either side well within 2 ms of
* power-up. the width over length is about 1/400 of the diodes' (1/800 on
* the lower gates), for a corner of 0.5 to 1.1 kHz. vga2 drives these gates
* from about 2 MOhm at setting 3, so more conductance costs carrier gain.
xphp hip pgu vb2 vb2 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphn hin pgu vb2 vb2 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhp hip ngu vb2 vb2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhn hin ngu vb2 vb2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplp1 lop pgl plp vb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplp2 plp pgl vb1 vb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpln1 lon pgl pln vb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpln2 pln pgl vb1 vb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlp lop ngl vb1 vb1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnln lon ngl vb1 vb1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimates
cwda da vss 5f
cwdb db vss 5f
cwop outp vss 10f
cwon outn vss 10f
.ends
