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

* gate bias, one unit of the pb rail down a replica of the lower pair.
* the 0.2 V drop below the diode sets the tail headroom, and the 0.4 V
* above it leaves the lower pair about 0.3 V of drain-source voltage.
xmref vb2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrup vb2 vb1 vss sky130_fd_pr__res_high_po_0p35 l=4300
xmd1 vb1 vb1 vrt vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrt vrt vss vss sky130_fd_pr__res_high_po_0p35 l=2150

* input couplings, 1 pF to the lower pair and 2 pF to the upper quad
* the upper gates load theirs with about 0.5 pF and keep 80% of the carrier.
* the two couplings of a side add up to 3 pF, the most vga2 should drive.
xclp inp lop sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcln inn lon sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xchp inp hip sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xchn inn hin sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pseudo-resistors to the two bias levels, back-to-back pmos diodes
xplp1 lop lop plp lop sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplp2 vb1 vb1 plp vb1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpln1 lon lon pln lon sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpln2 vb1 vb1 pln vb1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphp1 hip hip php hip sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphp2 vb2 vb2 php vb2 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphn1 hin hin phn hin sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphn2 vb2 vb2 phn vb2 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimates
cwda da vss 5f
cwdb db vss 5f
cwop outp vss 10f
cwon outn vss 10f
.ends
