* ==========================================================================
* header.sp  column supply header, diode and switch
* ==========================================================================

.subckt header vdd vcell hdr_b

* retention diode
* The column's own leakage (about 60 pA at tt 70 C) holds vcell near
* 0.55 V below vdd. A weaker diode buys under 2 % of retention share per
* halving and costs about 10 mV of half-selected read margin at sf 0 C.
xdiode vcell vcell vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restore switch
* High threshold so that its off current stays well under the diode's.
* 4 um restores about 100 fF of column by 0.55 V inside the access budget.
xswitch vcell hdr_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends header
