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
* The pull-downs carry most of the retention current. At 0.18 um the
* kit's nfet_01v8 leaks about 1.6 pA/um at 70 C, against 8 pA/um at
* 0.15 um. 3.0 um keeps the half-selected read ratio near 7.
xpdl q  qb vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdr qb q  vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* access
* Same low-leakage length. The 0.25 um bin leaks ten times more.
xaxl bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaxr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
