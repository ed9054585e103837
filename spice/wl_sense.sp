* ==========================================================================
* wl_sense.sp  any-wordline detector at the array's far end
* ==========================================================================

.subckt wl_sense wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlany vdd vss

* four rows each
* The nor4's stacked PMOS put its threshold well below half of vdd, so a
* wordline counts as low only once its access devices are nearly off.
xg0 wl0  wl1  wl2  wl3  vss vss vdd vdd z0 sky130_fd_sc_hd__nor4_1
xg1 wl4  wl5  wl6  wl7  vss vss vdd vdd z1 sky130_fd_sc_hd__nor4_1
xg2 wl8  wl9  wl10 wl11 vss vss vdd vdd z2 sky130_fd_sc_hd__nor4_1
xg3 wl12 wl13 wl14 wl15 vss vss vdd vdd z3 sky130_fd_sc_hd__nor4_1

xany z0 z1 z2 z3 vss vss vdd vdd wlany sky130_fd_sc_hd__nand4_1

.ends wl_sense
