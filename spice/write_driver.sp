* ==========================================================================
* write_driver.sp  NMOS data-line pull-down
* ==========================================================================

.subckt write_driver dl dlb d db wen vss

* A write of 1 pulls dlb, a write of 0 pulls dl. Each stack must overpower
* the cell's pull-up through the mux leg and about 50 fF of data line
* and bitline within the write window.
xl1 dl  wen sl  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 sl  db  vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 dlb wen sr  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 sr  d   vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends write_driver
