.subckt vga vdd vss inp inn outp outn g1 g0 nb pb

* tail, 3 cells of 2 x 2 units of the nb rail
xmt1a tm1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmt1b tail nb tm1 vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmt2a tm2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmt2b tail nb tm2 vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmt3a tm3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmt3b tail nb tm3 vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16

* input pair, gm/id near 19 so that setting 0 sits near 0 dB and the
* setting-3 gain leaves vga2 its linear range
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads, w/l 24 keeps the setting-0 inversion coefficient below 0.05
xml1 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xml2 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* branch reference, one cell like those of the tail. a single unit here
* would set most of the range spread against the tail.
xmra rm nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmrb ref nb rm vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16

* the branch mirror is built from identical 1 um fingers in stacks of two
* (l=40 in all). narrow pfets do not scale with w, so the ratios are set by
* finger count only. each finger carries 11 nA, gm/id near 12.
xmd1 dm ref vdd vdd sky130_fd_pr__pfet_01v8 w=9 nf=9 l=20 ad=2.61 as=2.61 pd=23.22 ps=23.22
xmd2 ref ref dm vdd sky130_fd_pr__pfet_01v8 w=9 nf=9 l=20 ad=2.61 as=2.61 pd=23.22 ps=23.22

* branch sources, 6, 3 and 2 fingers
xb1p1 m1p ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 nf=6 l=20 ad=1.74 as=1.74 pd=15.48 ps=15.48
xb1p2 s1p ref m1p vdd sky130_fd_pr__pfet_01v8 w=6 nf=6 l=20 ad=1.74 as=1.74 pd=15.48 ps=15.48
xb1n1 m1n ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 nf=6 l=20 ad=1.74 as=1.74 pd=15.48 ps=15.48
xb1n2 s1n ref m1n vdd sky130_fd_pr__pfet_01v8 w=6 nf=6 l=20 ad=1.74 as=1.74 pd=15.48 ps=15.48
xb2p1 m2p ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 nf=3 l=20 ad=0.87 as=0.87 pd=7.74 ps=7.74
xb2p2 s2p ref m2p vdd sky130_fd_pr__pfet_01v8 w=3 nf=3 l=20 ad=0.87 as=0.87 pd=7.74 ps=7.74
xb2n1 m2n ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 nf=3 l=20 ad=0.87 as=0.87 pd=7.74 ps=7.74
xb2n2 s2n ref m2n vdd sky130_fd_pr__pfet_01v8 w=3 nf=3 l=20 ad=0.87 as=0.87 pd=7.74 ps=7.74
xb3p1 m3p ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
xb3p2 s3p ref m3p vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
xb3n1 m3n ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
xb3n2 s3n ref m3n vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16

* branch switches
xs1p outp en1 s1p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n outn en1 s1n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p outp en2 s2p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n outn en2 s2n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p outp en3 s3p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n outn en3 s3n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thermometer decoder, active-low enables
xnor1 en1 g1 nor1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor2 nor1 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor3 en1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58
xnor4 en1 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58
xinv1 en2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2 en2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58
xnand1 en3 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2 en3 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3 en3 g1 nand1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58
xnand4 nand1 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58

* input common mode, one unit of the pb rail
* the diode sets both the common mode and the pseudo-resistor gate, and the
* 0.9 MOhm below it adds 0.1 V of tail headroom.
xmc vcm pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq prg prg vcm vcm sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xry prg vss vss sky130_fd_pr__res_high_po_0p35 l=1000

* input couplings, 2 pF
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pseudo-resistors at the diode's vgs, about 1/1000 of its w/l, for a corner
* near 2 kHz. a time constant near 0.1 ms clears the step of a code change
* well within 1 ms, which a plain pseudo-resistor would hold for seconds.
xpp gp prg vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn gn prg vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimates
cwop outp vss 10f
cwon outn vss 10f
cwgp gp vss 5f
cwgn gn vss 5f
.ends
