* ==========================================================================
* column_pair.sp  columns 0 and 1 of the array, abutted
* ==========================================================================
* Typed out by spice/make_levels.py.

.subckt column_pair wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 tie_b0 sel0 sel_b0 hdr_b1 tie_b1 sel1 sel_b1 tie pre_b dl0 dlb0 vdd vss

* drawn by layout/column_pair.tcl, for the neighbour coupling
xcol0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 tie_b0 tie sel0 sel_b0 pre_b dl0 dlb0 vdd vss column
xcol1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b1 tie_b1 tie sel1 sel_b1 pre_b dl0 dlb0 vdd vss column

.ends column_pair
