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
* Width sets the half-selected read ratio against a minimum access device.
xpdl q  qb vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdr qb q  vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* access
xaxl bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaxr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
