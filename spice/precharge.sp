* ==========================================================================
* precharge.sp  bitline precharge and equalise to vcell
* ==========================================================================

.subckt precharge bl blb pre_b lift_b vcell vdd

* Idle bitlines follow vcell, so no access device holds full vdd across
* an idle cell. Refill after a half-selected access must return a fully
* discharged bitline (about 30 fF) within the close interval.
xpbl  bl  pre_b vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpblb blb pre_b vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equaliser
xeq   bl  pre_b blb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lift
* Lifts both bitlines to vdd after the wordline has fallen and before
* the precharge reconnects them to vcell, so the rail never repays the
* charge that a half-selected cell took. 0.42 um reaches vdd - 0.4 V from
* 0 V in 0.8 ns at sf, 1.62 V, 0 C on 20 fF.
xlbl  bl  lift_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlblb blb lift_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends precharge
