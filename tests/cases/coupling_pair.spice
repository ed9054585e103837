* coupling_pair.spice  two abutted columns cut down to a few nets
.subckt column_pair wl0 hdr_b0 sel_b0 hdr_b1 sel_b1 pre_b dl0 dlb0 vdd vss
X0 xcol0_xcell0_qb wl0 xcol0_blb vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X1 xcol1_xcell0_q wl0 xcol1_bl vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
Cw0 xcol0_blb xcol1_bl 1.5e-15
Cw1 xcol0_blb vss 9e-15
Cw2 vss xcol1_bl 8e-15
Cw3 wl0 xcol1_bl 5e-16
Cw4 xcol1_bl xcol0_xcell0_qb 2e-16
Cw5 sel_b0 xcol1_bl 1e-16
Cw6 xcol0_bl vss 1e-14
Cw7 xcol1_blb vss 1e-14
Cw8 xcol1_blb xcol1_bl 3e-16
.ends
