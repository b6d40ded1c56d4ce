.subckt cbamp vdd vss inp inn outp outn nb

* tail, 8 units of the nb rail
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 nf=8 l=8 ad=2.32 as=2.32 pd=20.64 ps=20.64

* input pair, 240 um2 each for flicker noise, gm/id near 25
xm1 dn inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 dp inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* poly loads, 0.68 MOhm
xrp vdd dp vss sky130_fd_pr__res_high_po_0p69 l=1444
xrn vdd dn vss sky130_fd_pr__res_high_po_0p69 l=1444

* band limit, pole near 135 kHz with the loads
xcl dp dn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* source followers
xfp vdd dp outp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfn vdd dn outn vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* follower sinks, 2 units each
xsp outp nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsn outn nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16

* wire loads, estimates
cwdp dp vss 10f
cwdn dn vss 10f
cwop outp vss 10f
cwon outn vss 10f
.ends
