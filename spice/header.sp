* ==========================================================================
* header.sp  column supply header, diode and switch
* ==========================================================================

.subckt header vdd vcell hdr_b

* retention diode
* Sized so that the column's own leakage (about 150 pA at tt 70 C) holds
* vcell near 0.5 V below vdd. A weaker diode deepens the drop and costs
* half-selected read margin faster than it buys retention share.
xdiode vcell vcell vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.50 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* restore switch
* High threshold so that its off current stays well under the diode's.
* 4 um restores about 100 fF of column by 0.5 V inside the access budget.
xswitch vcell hdr_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends header
