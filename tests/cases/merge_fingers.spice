* three pull-down fingers, one of them drawn mirrored, and one access device
.subckt cell wl bl q qb vss
X0 q wl bl vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X1 q qb vss vss sky130_fd_pr__nfet_01v8 ad=0.295 pd=2.59 as=0.15 ps=1.3 w=1 l=0.18
X2 vss qb q vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.18
X3 q qb vss vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.4 ps=3.0 w=1 l=0.18
X4 q qb vss vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=2 l=0.18
C0 q vss 1.5e-16
.ends
