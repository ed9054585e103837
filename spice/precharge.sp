* ==========================================================================
* precharge.sp  bitline precharge, equalise and lift
* ==========================================================================

.subckt precharge bl blb pre_b lift_b vcell vdd

* precharge to the rail
* Idle bitlines follow vcell, so no access device holds full vdd across
* an idle cell. The lift restores the charge of an access, so these only
* reconnect and equalise, and minimum width keeps pre_b light.
xpbl  bl  pre_b vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpblb blb pre_b vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equaliser
xeq   bl  pre_b blb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lift
* Both bitlines are driven to vdd after the wordline has fallen and before
* the precharge reconnects them, so no rail repays the charge that a
* half-selected cell took. High threshold because in retention these
* devices leak past the header: a standard pfet pulled every rail to
* 1.79 V at tt. 0.84 um takes 20 fF from 0 V to vdd - 50 mV in 0.9 ns at
* ss, 1.62 V, 0 C, inside the 1.2 ns of two delay cells. At 0.42 um the
* emptied bitline ended 44 mV below its rail at ss.
xlbl  bl  lift_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlblb blb lift_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends precharge
