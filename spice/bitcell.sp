* ==========================================================================
* bitcell.sp  6T cell on the column's virtual rail
* ==========================================================================
* Diffusion areas follow the kit's estimate for one finger (0.29 um ends).

.subckt bitcell bl blb wl vcell vdd vss

* pull-ups
* Long channel keeps the pull-up well under the access device for writes
* and stays out of the leaky minimum-length bin of pfet_01v8.
xpul q  qb vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur qb q  vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* The pull-downs carry most of the retention current, and nfet_01v8's
* off current follows the width bin of one finger. Each pull-down is three
* 1.0/0.18 um fingers (0.39 pA each at tt 70 C) against 4.55 pA for one
* 3.0 um finger. 3.0 um in all keeps the half-selected read ratio near 7.
* Diffusion is shared between fingers, two drain and two source strips.
xpdl q  qb vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpdr qb q  vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* access
* Same low-leakage length. The 0.25 um bin leaks ten times more.
xaxl bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaxr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
