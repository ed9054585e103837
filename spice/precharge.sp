* ==========================================================================
* precharge.sp  bitline precharge and equalise
* ==========================================================================

.subckt precharge bl blb pre_b vcell vdd

* precharge to the rail
* Idle bitlines follow vcell, so no access device holds full vdd across
* an idle cell. A half-selected column refills its emptied bitline from
* its rail, which the tie repays from the four restored rails. A selected
* column's switch stays closed through the precharge, so its bitlines
* return to vdd before the column joins the tie. Minimum width keeps pre_b
* light; 0.42 um takes an emptied 20 fF bitline to within 50 mV of vdd in
* about 0.7 ns at ss, 1.62 V, 0 C.
xpbl  bl  pre_b vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpblb blb pre_b vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equaliser
xeq   bl  pre_b blb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends precharge
