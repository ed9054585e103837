* ==========================================================================
* column.sp  sixteen cells with header, precharge and mux leg
* ==========================================================================
* Typed out by spice/make_levels.py.

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b tie_b tie sel sel_b pre_b dl dlb vdd vss

xheader vdd vss vcell hdr_b tie_b tie header
xpre    bl blb pre_b vcell vdd precharge
xmux    bl blb dl dlb sel sel_b vdd vss colmux

* cells, row 0 nearest the mux
xcell0  bl blb wl0  vcell vdd vss bitcell
xcell1  bl blb wl1  vcell vdd vss bitcell
xcell2  bl blb wl2  vcell vdd vss bitcell
xcell3  bl blb wl3  vcell vdd vss bitcell
xcell4  bl blb wl4  vcell vdd vss bitcell
xcell5  bl blb wl5  vcell vdd vss bitcell
xcell6  bl blb wl6  vcell vdd vss bitcell
xcell7  bl blb wl7  vcell vdd vss bitcell
xcell8  bl blb wl8  vcell vdd vss bitcell
xcell9  bl blb wl9  vcell vdd vss bitcell
xcell10 bl blb wl10 vcell vdd vss bitcell
xcell11 bl blb wl11 vcell vdd vss bitcell
xcell12 bl blb wl12 vcell vdd vss bitcell
xcell13 bl blb wl13 vcell vdd vss bitcell
xcell14 bl blb wl14 vcell vdd vss bitcell
xcell15 bl blb wl15 vcell vdd vss bitcell

* No wire loads: the drawn column (layout/column.tcl) is extracted,
* and its extraction carries the bitline and rail capacitance.

.ends column
