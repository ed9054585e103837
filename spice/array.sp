* ==========================================================================
* array.sp  sixteen columns with row and select wiring
* ==========================================================================
* Typed out by spice/make_levels.py.

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 hdr_b1 hdr_b2 hdr_b3 tie_b0 tie_b1 tie_b2 tie_b3 sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 pre_b dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd vss

* column c holds bit c/4 at select c%4
xcol0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 tie_b0 tie sel0 sel_b0 pre_b dl0 dlb0 vdd vss column
xcol1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b1 tie_b1 tie sel1 sel_b1 pre_b dl0 dlb0 vdd vss column
xcol2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b2 tie_b2 tie sel2 sel_b2 pre_b dl0 dlb0 vdd vss column
xcol3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b3 tie_b3 tie sel3 sel_b3 pre_b dl0 dlb0 vdd vss column
xcol4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 tie_b0 tie sel0 sel_b0 pre_b dl1 dlb1 vdd vss column
xcol5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b1 tie_b1 tie sel1 sel_b1 pre_b dl1 dlb1 vdd vss column
xcol6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b2 tie_b2 tie sel2 sel_b2 pre_b dl1 dlb1 vdd vss column
xcol7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b3 tie_b3 tie sel3 sel_b3 pre_b dl1 dlb1 vdd vss column
xcol8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 tie_b0 tie sel0 sel_b0 pre_b dl2 dlb2 vdd vss column
xcol9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b1 tie_b1 tie sel1 sel_b1 pre_b dl2 dlb2 vdd vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b2 tie_b2 tie sel2 sel_b2 pre_b dl2 dlb2 vdd vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b3 tie_b3 tie sel3 sel_b3 pre_b dl2 dlb2 vdd vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 tie_b0 tie sel0 sel_b0 pre_b dl3 dlb3 vdd vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b1 tie_b1 tie sel1 sel_b1 pre_b dl3 dlb3 vdd vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b2 tie_b2 tie sel2 sel_b2 pre_b dl3 dlb3 vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b3 tie_b3 tie sel3 sel_b3 pre_b dl3 dlb3 vdd vss column

* wire loads
* Wordlines cross 16 columns (45 um of metal 1 strap). Select, header,
* tie gate and precharge lines run the array's width plus the decoder's
* (about 80 um). Data lines pass four columns (40 um). The tie line is
* drawn in each column, where it abuts the next column's, so its metal is
* in the extraction.
cwl0  wl0  vss 9f
cwl1  wl1  vss 9f
cwl2  wl2  vss 9f
cwl3  wl3  vss 9f
cwl4  wl4  vss 9f
cwl5  wl5  vss 9f
cwl6  wl6  vss 9f
cwl7  wl7  vss 9f
cwl8  wl8  vss 9f
cwl9  wl9  vss 9f
cwl10 wl10 vss 9f
cwl11 wl11 vss 9f
cwl12 wl12 vss 9f
cwl13 wl13 vss 9f
cwl14 wl14 vss 9f
cwl15 wl15 vss 9f
chdr0  hdr_b0 vss 16f
ctie0  tie_b0 vss 16f
csel0  sel0   vss 16f
cselb0 sel_b0 vss 16f
chdr1  hdr_b1 vss 16f
ctie1  tie_b1 vss 16f
csel1  sel1   vss 16f
cselb1 sel_b1 vss 16f
chdr2  hdr_b2 vss 16f
ctie2  tie_b2 vss 16f
csel2  sel2   vss 16f
cselb2 sel_b2 vss 16f
chdr3  hdr_b3 vss 16f
ctie3  tie_b3 vss 16f
csel3  sel3   vss 16f
cselb3 sel_b3 vss 16f
cpre   pre_b   vss 20f
cdl0   dl0    vss 8f
cdlb0  dlb0   vss 8f
cdl1   dl1    vss 8f
cdlb1  dlb1   vss 8f
cdl2   dl2    vss 8f
cdlb2  dlb2   vss 8f
cdl3   dl3    vss 8f
cdlb3  dlb3   vss 8f

.ends array
