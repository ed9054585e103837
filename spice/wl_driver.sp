* ==========================================================================
* wl_driver.sp  row NAND2 and wordline inverter
* ==========================================================================

.subckt wl_driver pa pb wl vdd vss

* row select
xna  nx pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb  nx pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc  nx pa sx  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd  sx pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline driver
* About 45 fF of wordline (32 access gates and 45 um of poly strapped in
* metal 1). 2.52 um PMOS gives a rise near 100 ps at tt.
xwp  wl nx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwn  wl nx vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wl_driver
