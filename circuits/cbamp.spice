.subckt cbamp vdd vss inp inn outp outn nb

* tail, 8 units of the nb rail, drawn as 4 rows of 2
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 nf=8 l=8 ad=1.16 as=2.32 pd=10.32 ps=20.64

* input pair, 240 um2 each for flicker noise, gm/id near 25, ABBA over BAAB in 15 um fingers
xm1a dn inp tail vss sky130_fd_pr__nfet_01v8 w=30 nf=2 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm1b dn inp tail vss sky130_fd_pr__nfet_01v8 w=30 nf=2 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2a dp inn tail vss sky130_fd_pr__nfet_01v8 w=30 nf=2 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2b dp inn tail vss sky130_fd_pr__nfet_01v8 w=30 nf=2 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* dummy fingers at the row ends, off and shorted to the drain beside them
xd1 dn vss dn vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=2.175 pd=30.58 ps=15.29
xd2 dn vss dn vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=2.175 pd=30.58 ps=15.29
xd3 dp vss dp vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=2.175 pd=30.58 ps=15.29
xd4 dp vss dp vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=2.175 pd=30.58 ps=15.29

* poly loads, 0.68 MOhm
xrp vdd dp vss sky130_fd_pr__res_high_po_0p69 l=1444
xrn vdd dn vss sky130_fd_pr__res_high_po_0p69 l=1444

* band limit, pole near 135 kHz with the loads
* 19 um rather than 20 keeps the pole above 100 kHz at ff with high res and cap.
xcl dp dn sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* source followers, drains shared on vdd
xfp vdd dp outp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
xfn vdd dn outn vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58

* follower sinks, 2 units each
xsp outp nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsn outn nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends
