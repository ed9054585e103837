* ==========================================================================
* colmux.sp  one column leg onto the bit's data lines
* ==========================================================================

.subckt colmux bl blb dl dlb sel sel_b vdd vss

* Transmission gates: the PMOS passes the read split near vdd, the NMOS
* passes the write driver's pull-down.
xnl bl  sel   dl  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr blb sel   dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* High threshold PMOS: in retention the data lines stay at vdd and these
* legs leak into idle bitlines past the header.
xpl bl  sel_b dl  vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpr blb sel_b dlb vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends colmux
