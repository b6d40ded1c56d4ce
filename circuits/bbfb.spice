* baseband difference amplifier around the opamp
* mixp falls as the tone grows, so it feeds the inverting input and env rises.
.subckt bbfb vss mixp mixn vref inp inn out

* input resistors, 5.1 MOhm, for a transimpedance near 8.2 MOhm with the mixer loads
xrin1 mixp inn vss sky130_fd_pr__res_high_po_0p35 l=5525
xrin2 mixn inp vss sky130_fd_pr__res_high_po_0p35 l=5525

* feedback and its reference-side twin, 30 MOhm
* minimum width keeps the poly-to-substrate capacitance at the opamp output low.
xrf1 out inn vss sky130_fd_pr__res_high_po_0p35 l=32307
xrf2 vref inp vss sky130_fd_pr__res_high_po_0p35 l=32307

* main envelope pole near 700 Hz, 7 pF each
xcf1 out inn sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xcf2 vref inp sky130_fd_pr__cap_mim_m3_1 w=59 l=59

* wire loads, estimates
cwn inn vss 5f
cwp inp vss 5f
.ends
