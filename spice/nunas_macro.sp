* ==========================================================================
* nunas_macro.sp  256-bit always-on SRAM macro
* ==========================================================================
* Typed out by spice/make_levels.py.

.subckt nunas_macro clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vss

* clock and input registers
* A clkbuf_2 here saves 16 fJ per access but its slower edge delays
* the address registers against go, and cut the restore margin at ss
* from 0.26 ns to 0.07 ns.
xclk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xra0 clk_i a0 vss vss vdd vdd ar0 sky130_fd_sc_hd__dfxtp_1
xra1 clk_i a1 vss vss vdd vdd ar1 sky130_fd_sc_hd__dfxtp_1
xra2 clk_i a2 vss vss vdd vdd ar2 sky130_fd_sc_hd__dfxtp_1
xra3 clk_i a3 vss vss vdd vdd ar3 sky130_fd_sc_hd__dfxtp_1
xra4 clk_i a4 vss vss vdd vdd ar4 sky130_fd_sc_hd__dfxtp_1
xra5 clk_i a5 vss vss vdd vdd ar5 sky130_fd_sc_hd__dfxtp_1
xrd0 clk_i d0 vss vss vdd vdd dr0 drb0 sky130_fd_sc_hd__dfxbp_1
xrd1 clk_i d1 vss vss vdd vdd dr1 drb1 sky130_fd_sc_hd__dfxbp_1
xrd2 clk_i d2 vss vss vdd vdd dr2 drb2 sky130_fd_sc_hd__dfxbp_1
xrd3 clk_i d3 vss vss vdd vdd dr3 drb3 sky130_fd_sc_hd__dfxbp_1

* control
xctrl clk_i ce we wlany pre_b wlen hen csen sae wen vdd vss ctrl

* row decode
* Both predecoders are gated by wlen. With the A[5:4] lines ungated the
* split at sense enable spread twice as wide at sf, 1.62 V, 0 C.
xpda ar2 ar3 wlen pa0 pa1 pa2 pa3 vdd vss predecoder
xpdb ar4 ar5 wlen pb0 pb1 pb2 pb3 vdd vss predecoder
xwl0  pa0 pb0 wl0  vdd vss wl_driver
xwl1  pa1 pb0 wl1  vdd vss wl_driver
xwl2  pa2 pb0 wl2  vdd vss wl_driver
xwl3  pa3 pb0 wl3  vdd vss wl_driver
xwl4  pa0 pb1 wl4  vdd vss wl_driver
xwl5  pa1 pb1 wl5  vdd vss wl_driver
xwl6  pa2 pb1 wl6  vdd vss wl_driver
xwl7  pa3 pb1 wl7  vdd vss wl_driver
xwl8  pa0 pb2 wl8  vdd vss wl_driver
xwl9  pa1 pb2 wl9  vdd vss wl_driver
xwl10 pa2 pb2 wl10 vdd vss wl_driver
xwl11 pa3 pb2 wl11 vdd vss wl_driver
xwl12 pa0 pb3 wl12 vdd vss wl_driver
xwl13 pa1 pb3 wl13 vdd vss wl_driver
xwl14 pa2 pb3 wl14 vdd vss wl_driver
xwl15 pa3 pb3 wl15 vdd vss wl_driver
xws wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlany vdd vss wl_sense

* column decode
xcd ar0 ar1 hen csen hdr_b0 hdr_b1 hdr_b2 hdr_b3 tie_b0 tie_b1 tie_b2 tie_b3 sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 vdd vss col_decoder

* array
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 hdr_b0 hdr_b1 hdr_b2 hdr_b3 tie_b0 tie_b1 tie_b2 tie_b3 sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 pre_b dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd vss array

* data path
xwd0  dl0 dlb0 dr0 drb0 wen vss write_driver
xsa0  dl0 dlb0 sae pre_b sq0 sqb0 vdd vss sense_amp
xout0 sq0 sqb0 q0 vdd vss out_latch
xwd1  dl1 dlb1 dr1 drb1 wen vss write_driver
xsa1  dl1 dlb1 sae pre_b sq1 sqb1 vdd vss sense_amp
xout1 sq1 sqb1 q1 vdd vss out_latch
xwd2  dl2 dlb2 dr2 drb2 wen vss write_driver
xsa2  dl2 dlb2 sae pre_b sq2 sqb2 vdd vss sense_amp
xout2 sq2 sqb2 q2 vdd vss out_latch
xwd3  dl3 dlb3 dr3 drb3 wen vss write_driver
xsa3  dl3 dlb3 sae pre_b sq3 sqb3 vdd vss sense_amp
xout3 sq3 sqb3 q3 vdd vss out_latch

.ends nunas_macro
