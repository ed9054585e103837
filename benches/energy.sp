* ==========================================================================
* energy.sp  energy of W0, W1, R0 and R1 after a sleep
* ==========================================================================
* Typed out by harness/macro_bench.py.

.include spice/column.sp
.include spice/array.sp
.include spice/ctrl.sp
.include spice/wl_sense.sp
.include spice/nunas_macro.sp

* supplies
* The macro has its own source, so its energy excludes the bench's
* input buffers and output load.
vdd       vdd       0 {vdd}
vdd_bench vdd_bench 0 {vdd}

x1 clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 nunas_macro

* timestep control
* At the default truncation tolerance a read in the function bench at sf
* resolved the wrong way, and the wordline timing was 0.25 ns off. The
* sense latch's nodes hold less charge than chgtol, so only trtol keeps
* their steps short. In the sense testbench at tt, ss and sf, trtol=3 put
* sense enable within 13 ps of a run with 5 ps steps. The default was
* 47 ps off at sf.
.option trtol=3

* output load
cq0 q0 0 10f
xl0 q0 0 0 vdd_bench vdd_bench ql0 sky130_fd_sc_hd__inv_4
cq1 q1 0 10f
xl1 q1 0 0 vdd_bench vdd_bench ql1 sky130_fd_sc_hd__inv_4
cq2 q2 0 10f
xl2 q2 0 0 vdd_bench vdd_bench ql2 sky130_fd_sc_hd__inv_4
cq3 q3 0 10f
xl3 q3 0 0 vdd_bench vdd_bench ql3 sky130_fd_sc_hd__inv_4

.param clk_0=0 clk_1=0 clk_2=1 clk_3=1 clk_4=0 clk_5=0 clk_6=1 clk_7=1 clk_8=0 ce_0=0 ce_1=1 we_0=0 we_1=1 a0_0=0 a0_1=0 a1_0=0 a1_1=0 a1_2=1 a2_0=0 a3_0=0 a4_0=0 a5_0=0 d0_0=0 d0_1=0 d1_0=0 d1_1=0 d2_0=0 d2_1=0 d3_0=0 d3_1=0
* stimulus, each through a kit buffer
vclk clk_s 0 pwl(0.000n {vdd*clk_0} 10.000n {vdd*clk_1} 10.100n {vdd*clk_2} 20.000n {vdd*clk_3} 20.100n {vdd*clk_4} 30.000n {vdd*clk_5} 30.100n {vdd*clk_6} 40.000n {vdd*clk_7} 40.100n {vdd*clk_8})
xbclk clk_s 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
vce ce_s 0 pwl(0.000n {vdd*ce_0} 0.100n {vdd*ce_1})
xbce ce_s 0 0 vdd_bench vdd_bench ce sky130_fd_sc_hd__buf_2
vwe we_s 0 pwl(0.000n {vdd*we_0} 0.100n {vdd*we_1})
xbwe we_s 0 0 vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
va0 a0_s 0 pwl(0.000n {vdd*a0_0} 0.100n {vdd*a0_1})
xba0 a0_s 0 0 vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
va1 a1_s 0 pwl(0.000n {vdd*a1_0} 20.000n {vdd*a1_1} 20.100n {vdd*a1_2})
xba1 a1_s 0 0 vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
va2 a2_s 0 pwl(0.000n {vdd*a2_0})
xba2 a2_s 0 0 vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_2
va3 a3_s 0 pwl(0.000n {vdd*a3_0})
xba3 a3_s 0 0 vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_2
va4 a4_s 0 pwl(0.000n {vdd*a4_0})
xba4 a4_s 0 0 vdd_bench vdd_bench a4 sky130_fd_sc_hd__buf_2
va5 a5_s 0 pwl(0.000n {vdd*a5_0})
xba5 a5_s 0 0 vdd_bench vdd_bench a5 sky130_fd_sc_hd__buf_2
vd0 d0_s 0 pwl(0.000n {vdd*d0_0} 0.100n {vdd*d0_1})
xbd0 d0_s 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_2
vd1 d1_s 0 pwl(0.000n {vdd*d1_0} 0.100n {vdd*d1_1})
xbd1 d1_s 0 0 vdd_bench vdd_bench d1 sky130_fd_sc_hd__buf_2
vd2 d2_s 0 pwl(0.000n {vdd*d2_0} 0.100n {vdd*d2_1})
xbd2 d2_s 0 0 vdd_bench vdd_bench d2 sky130_fd_sc_hd__buf_2
vd3 d3_s 0 pwl(0.000n {vdd*d3_0} 0.100n {vdd*d3_1})
xbd3 d3_s 0 0 vdd_bench vdd_bench d3 sky130_fd_sc_hd__buf_2

* settled state: each cell's low node only
.ic v(x1.xarr.xcol0.xcell0_qb)=0
.ic v(x1.xarr.xcol4.xcell0_qb)=0
.ic v(x1.xarr.xcol8.xcell0_qb)=0
.ic v(x1.xarr.xcol12.xcell0_qb)=0
.ic v(x1.xarr.xcol1.xcell0_q)=0
.ic v(x1.xarr.xcol5.xcell0_q)=0
.ic v(x1.xarr.xcol9.xcell0_q)=0
.ic v(x1.xarr.xcol13.xcell0_q)=0
.ic v(x1.xarr.xcol2.xcell0_qb)=0
.ic v(x1.xarr.xcol6.xcell0_qb)=0
.ic v(x1.xarr.xcol10.xcell0_qb)=0
.ic v(x1.xarr.xcol14.xcell0_qb)=0
.ic v(x1.xarr.xcol3.xcell0_q)=0
.ic v(x1.xarr.xcol7.xcell0_q)=0
.ic v(x1.xarr.xcol11.xcell0_q)=0
.ic v(x1.xarr.xcol15.xcell0_q)=0
.ic v(x1.xarr.xcol0.xcell1_qb)=0
.ic v(x1.xarr.xcol4.xcell1_qb)=0
.ic v(x1.xarr.xcol8.xcell1_qb)=0
.ic v(x1.xarr.xcol12.xcell1_qb)=0
.ic v(x1.xarr.xcol1.xcell1_q)=0
.ic v(x1.xarr.xcol5.xcell1_q)=0
.ic v(x1.xarr.xcol9.xcell1_q)=0
.ic v(x1.xarr.xcol13.xcell1_q)=0
.ic v(x1.xarr.xcol2.xcell1_qb)=0
.ic v(x1.xarr.xcol6.xcell1_qb)=0
.ic v(x1.xarr.xcol10.xcell1_qb)=0
.ic v(x1.xarr.xcol14.xcell1_qb)=0
.ic v(x1.xarr.xcol3.xcell1_q)=0
.ic v(x1.xarr.xcol7.xcell1_q)=0
.ic v(x1.xarr.xcol11.xcell1_q)=0
.ic v(x1.xarr.xcol15.xcell1_q)=0
.ic v(x1.xarr.xcol0.xcell2_qb)=0
.ic v(x1.xarr.xcol4.xcell2_qb)=0
.ic v(x1.xarr.xcol8.xcell2_qb)=0
.ic v(x1.xarr.xcol12.xcell2_qb)=0
.ic v(x1.xarr.xcol1.xcell2_q)=0
.ic v(x1.xarr.xcol5.xcell2_q)=0
.ic v(x1.xarr.xcol9.xcell2_q)=0
.ic v(x1.xarr.xcol13.xcell2_q)=0
.ic v(x1.xarr.xcol2.xcell2_qb)=0
.ic v(x1.xarr.xcol6.xcell2_qb)=0
.ic v(x1.xarr.xcol10.xcell2_qb)=0
.ic v(x1.xarr.xcol14.xcell2_qb)=0
.ic v(x1.xarr.xcol3.xcell2_q)=0
.ic v(x1.xarr.xcol7.xcell2_q)=0
.ic v(x1.xarr.xcol11.xcell2_q)=0
.ic v(x1.xarr.xcol15.xcell2_q)=0
.ic v(x1.xarr.xcol0.xcell3_qb)=0
.ic v(x1.xarr.xcol4.xcell3_qb)=0
.ic v(x1.xarr.xcol8.xcell3_qb)=0
.ic v(x1.xarr.xcol12.xcell3_qb)=0
.ic v(x1.xarr.xcol1.xcell3_q)=0
.ic v(x1.xarr.xcol5.xcell3_q)=0
.ic v(x1.xarr.xcol9.xcell3_q)=0
.ic v(x1.xarr.xcol13.xcell3_q)=0
.ic v(x1.xarr.xcol2.xcell3_qb)=0
.ic v(x1.xarr.xcol6.xcell3_qb)=0
.ic v(x1.xarr.xcol10.xcell3_qb)=0
.ic v(x1.xarr.xcol14.xcell3_qb)=0
.ic v(x1.xarr.xcol3.xcell3_q)=0
.ic v(x1.xarr.xcol7.xcell3_q)=0
.ic v(x1.xarr.xcol11.xcell3_q)=0
.ic v(x1.xarr.xcol15.xcell3_q)=0
.ic v(x1.xarr.xcol0.xcell4_qb)=0
.ic v(x1.xarr.xcol4.xcell4_qb)=0
.ic v(x1.xarr.xcol8.xcell4_qb)=0
.ic v(x1.xarr.xcol12.xcell4_qb)=0
.ic v(x1.xarr.xcol1.xcell4_q)=0
.ic v(x1.xarr.xcol5.xcell4_q)=0
.ic v(x1.xarr.xcol9.xcell4_q)=0
.ic v(x1.xarr.xcol13.xcell4_q)=0
.ic v(x1.xarr.xcol2.xcell4_qb)=0
.ic v(x1.xarr.xcol6.xcell4_qb)=0
.ic v(x1.xarr.xcol10.xcell4_qb)=0
.ic v(x1.xarr.xcol14.xcell4_qb)=0
.ic v(x1.xarr.xcol3.xcell4_q)=0
.ic v(x1.xarr.xcol7.xcell4_q)=0
.ic v(x1.xarr.xcol11.xcell4_q)=0
.ic v(x1.xarr.xcol15.xcell4_q)=0
.ic v(x1.xarr.xcol0.xcell5_qb)=0
.ic v(x1.xarr.xcol4.xcell5_qb)=0
.ic v(x1.xarr.xcol8.xcell5_qb)=0
.ic v(x1.xarr.xcol12.xcell5_qb)=0
.ic v(x1.xarr.xcol1.xcell5_q)=0
.ic v(x1.xarr.xcol5.xcell5_q)=0
.ic v(x1.xarr.xcol9.xcell5_q)=0
.ic v(x1.xarr.xcol13.xcell5_q)=0
.ic v(x1.xarr.xcol2.xcell5_qb)=0
.ic v(x1.xarr.xcol6.xcell5_qb)=0
.ic v(x1.xarr.xcol10.xcell5_qb)=0
.ic v(x1.xarr.xcol14.xcell5_qb)=0
.ic v(x1.xarr.xcol3.xcell5_q)=0
.ic v(x1.xarr.xcol7.xcell5_q)=0
.ic v(x1.xarr.xcol11.xcell5_q)=0
.ic v(x1.xarr.xcol15.xcell5_q)=0
.ic v(x1.xarr.xcol0.xcell6_qb)=0
.ic v(x1.xarr.xcol4.xcell6_qb)=0
.ic v(x1.xarr.xcol8.xcell6_qb)=0
.ic v(x1.xarr.xcol12.xcell6_qb)=0
.ic v(x1.xarr.xcol1.xcell6_q)=0
.ic v(x1.xarr.xcol5.xcell6_q)=0
.ic v(x1.xarr.xcol9.xcell6_q)=0
.ic v(x1.xarr.xcol13.xcell6_q)=0
.ic v(x1.xarr.xcol2.xcell6_qb)=0
.ic v(x1.xarr.xcol6.xcell6_qb)=0
.ic v(x1.xarr.xcol10.xcell6_qb)=0
.ic v(x1.xarr.xcol14.xcell6_qb)=0
.ic v(x1.xarr.xcol3.xcell6_q)=0
.ic v(x1.xarr.xcol7.xcell6_q)=0
.ic v(x1.xarr.xcol11.xcell6_q)=0
.ic v(x1.xarr.xcol15.xcell6_q)=0
.ic v(x1.xarr.xcol0.xcell7_qb)=0
.ic v(x1.xarr.xcol4.xcell7_qb)=0
.ic v(x1.xarr.xcol8.xcell7_qb)=0
.ic v(x1.xarr.xcol12.xcell7_qb)=0
.ic v(x1.xarr.xcol1.xcell7_q)=0
.ic v(x1.xarr.xcol5.xcell7_q)=0
.ic v(x1.xarr.xcol9.xcell7_q)=0
.ic v(x1.xarr.xcol13.xcell7_q)=0
.ic v(x1.xarr.xcol2.xcell7_qb)=0
.ic v(x1.xarr.xcol6.xcell7_qb)=0
.ic v(x1.xarr.xcol10.xcell7_qb)=0
.ic v(x1.xarr.xcol14.xcell7_qb)=0
.ic v(x1.xarr.xcol3.xcell7_q)=0
.ic v(x1.xarr.xcol7.xcell7_q)=0
.ic v(x1.xarr.xcol11.xcell7_q)=0
.ic v(x1.xarr.xcol15.xcell7_q)=0
.ic v(x1.xarr.xcol0.xcell8_qb)=0
.ic v(x1.xarr.xcol4.xcell8_qb)=0
.ic v(x1.xarr.xcol8.xcell8_qb)=0
.ic v(x1.xarr.xcol12.xcell8_qb)=0
.ic v(x1.xarr.xcol1.xcell8_q)=0
.ic v(x1.xarr.xcol5.xcell8_q)=0
.ic v(x1.xarr.xcol9.xcell8_q)=0
.ic v(x1.xarr.xcol13.xcell8_q)=0
.ic v(x1.xarr.xcol2.xcell8_qb)=0
.ic v(x1.xarr.xcol6.xcell8_qb)=0
.ic v(x1.xarr.xcol10.xcell8_qb)=0
.ic v(x1.xarr.xcol14.xcell8_qb)=0
.ic v(x1.xarr.xcol3.xcell8_q)=0
.ic v(x1.xarr.xcol7.xcell8_q)=0
.ic v(x1.xarr.xcol11.xcell8_q)=0
.ic v(x1.xarr.xcol15.xcell8_q)=0
.ic v(x1.xarr.xcol0.xcell9_qb)=0
.ic v(x1.xarr.xcol4.xcell9_qb)=0
.ic v(x1.xarr.xcol8.xcell9_qb)=0
.ic v(x1.xarr.xcol12.xcell9_qb)=0
.ic v(x1.xarr.xcol1.xcell9_q)=0
.ic v(x1.xarr.xcol5.xcell9_q)=0
.ic v(x1.xarr.xcol9.xcell9_q)=0
.ic v(x1.xarr.xcol13.xcell9_q)=0
.ic v(x1.xarr.xcol2.xcell9_qb)=0
.ic v(x1.xarr.xcol6.xcell9_qb)=0
.ic v(x1.xarr.xcol10.xcell9_qb)=0
.ic v(x1.xarr.xcol14.xcell9_qb)=0
.ic v(x1.xarr.xcol3.xcell9_q)=0
.ic v(x1.xarr.xcol7.xcell9_q)=0
.ic v(x1.xarr.xcol11.xcell9_q)=0
.ic v(x1.xarr.xcol15.xcell9_q)=0
.ic v(x1.xarr.xcol0.xcell10_qb)=0
.ic v(x1.xarr.xcol4.xcell10_qb)=0
.ic v(x1.xarr.xcol8.xcell10_qb)=0
.ic v(x1.xarr.xcol12.xcell10_qb)=0
.ic v(x1.xarr.xcol1.xcell10_q)=0
.ic v(x1.xarr.xcol5.xcell10_q)=0
.ic v(x1.xarr.xcol9.xcell10_q)=0
.ic v(x1.xarr.xcol13.xcell10_q)=0
.ic v(x1.xarr.xcol2.xcell10_qb)=0
.ic v(x1.xarr.xcol6.xcell10_qb)=0
.ic v(x1.xarr.xcol10.xcell10_qb)=0
.ic v(x1.xarr.xcol14.xcell10_qb)=0
.ic v(x1.xarr.xcol3.xcell10_q)=0
.ic v(x1.xarr.xcol7.xcell10_q)=0
.ic v(x1.xarr.xcol11.xcell10_q)=0
.ic v(x1.xarr.xcol15.xcell10_q)=0
.ic v(x1.xarr.xcol0.xcell11_qb)=0
.ic v(x1.xarr.xcol4.xcell11_qb)=0
.ic v(x1.xarr.xcol8.xcell11_qb)=0
.ic v(x1.xarr.xcol12.xcell11_qb)=0
.ic v(x1.xarr.xcol1.xcell11_q)=0
.ic v(x1.xarr.xcol5.xcell11_q)=0
.ic v(x1.xarr.xcol9.xcell11_q)=0
.ic v(x1.xarr.xcol13.xcell11_q)=0
.ic v(x1.xarr.xcol2.xcell11_qb)=0
.ic v(x1.xarr.xcol6.xcell11_qb)=0
.ic v(x1.xarr.xcol10.xcell11_qb)=0
.ic v(x1.xarr.xcol14.xcell11_qb)=0
.ic v(x1.xarr.xcol3.xcell11_q)=0
.ic v(x1.xarr.xcol7.xcell11_q)=0
.ic v(x1.xarr.xcol11.xcell11_q)=0
.ic v(x1.xarr.xcol15.xcell11_q)=0
.ic v(x1.xarr.xcol0.xcell12_qb)=0
.ic v(x1.xarr.xcol4.xcell12_qb)=0
.ic v(x1.xarr.xcol8.xcell12_qb)=0
.ic v(x1.xarr.xcol12.xcell12_qb)=0
.ic v(x1.xarr.xcol1.xcell12_q)=0
.ic v(x1.xarr.xcol5.xcell12_q)=0
.ic v(x1.xarr.xcol9.xcell12_q)=0
.ic v(x1.xarr.xcol13.xcell12_q)=0
.ic v(x1.xarr.xcol2.xcell12_qb)=0
.ic v(x1.xarr.xcol6.xcell12_qb)=0
.ic v(x1.xarr.xcol10.xcell12_qb)=0
.ic v(x1.xarr.xcol14.xcell12_qb)=0
.ic v(x1.xarr.xcol3.xcell12_q)=0
.ic v(x1.xarr.xcol7.xcell12_q)=0
.ic v(x1.xarr.xcol11.xcell12_q)=0
.ic v(x1.xarr.xcol15.xcell12_q)=0
.ic v(x1.xarr.xcol0.xcell13_qb)=0
.ic v(x1.xarr.xcol4.xcell13_qb)=0
.ic v(x1.xarr.xcol8.xcell13_qb)=0
.ic v(x1.xarr.xcol12.xcell13_qb)=0
.ic v(x1.xarr.xcol1.xcell13_q)=0
.ic v(x1.xarr.xcol5.xcell13_q)=0
.ic v(x1.xarr.xcol9.xcell13_q)=0
.ic v(x1.xarr.xcol13.xcell13_q)=0
.ic v(x1.xarr.xcol2.xcell13_qb)=0
.ic v(x1.xarr.xcol6.xcell13_qb)=0
.ic v(x1.xarr.xcol10.xcell13_qb)=0
.ic v(x1.xarr.xcol14.xcell13_qb)=0
.ic v(x1.xarr.xcol3.xcell13_q)=0
.ic v(x1.xarr.xcol7.xcell13_q)=0
.ic v(x1.xarr.xcol11.xcell13_q)=0
.ic v(x1.xarr.xcol15.xcell13_q)=0
.ic v(x1.xarr.xcol0.xcell14_qb)=0
.ic v(x1.xarr.xcol4.xcell14_qb)=0
.ic v(x1.xarr.xcol8.xcell14_qb)=0
.ic v(x1.xarr.xcol12.xcell14_qb)=0
.ic v(x1.xarr.xcol1.xcell14_q)=0
.ic v(x1.xarr.xcol5.xcell14_q)=0
.ic v(x1.xarr.xcol9.xcell14_q)=0
.ic v(x1.xarr.xcol13.xcell14_q)=0
.ic v(x1.xarr.xcol2.xcell14_qb)=0
.ic v(x1.xarr.xcol6.xcell14_qb)=0
.ic v(x1.xarr.xcol10.xcell14_qb)=0
.ic v(x1.xarr.xcol14.xcell14_qb)=0
.ic v(x1.xarr.xcol3.xcell14_q)=0
.ic v(x1.xarr.xcol7.xcell14_q)=0
.ic v(x1.xarr.xcol11.xcell14_q)=0
.ic v(x1.xarr.xcol15.xcell14_q)=0
.ic v(x1.xarr.xcol0.xcell15_qb)=0
.ic v(x1.xarr.xcol4.xcell15_qb)=0
.ic v(x1.xarr.xcol8.xcell15_qb)=0
.ic v(x1.xarr.xcol12.xcell15_qb)=0
.ic v(x1.xarr.xcol1.xcell15_q)=0
.ic v(x1.xarr.xcol5.xcell15_q)=0
.ic v(x1.xarr.xcol9.xcell15_q)=0
.ic v(x1.xarr.xcol13.xcell15_q)=0
.ic v(x1.xarr.xcol2.xcell15_qb)=0
.ic v(x1.xarr.xcol6.xcell15_qb)=0
.ic v(x1.xarr.xcol10.xcell15_qb)=0
.ic v(x1.xarr.xcol14.xcell15_qb)=0
.ic v(x1.xarr.xcol3.xcell15_q)=0
.ic v(x1.xarr.xcol7.xcell15_q)=0
.ic v(x1.xarr.xcol11.xcell15_q)=0
.ic v(x1.xarr.xcol15.xcell15_q)=0
.param q0_start=1 q1_start=1 q2_start=1 q3_start=1
.ic v(x1.xout0.qi)={vdd*q0_start} v(x1.xout0.qbi)={vdd*(1-q0_start)}
.ic v(x1.xout1.qi)={vdd*q1_start} v(x1.xout1.qbi)={vdd*(1-q1_start)}
.ic v(x1.xout2.qi)={vdd*q2_start} v(x1.xout2.qbi)={vdd*(1-q2_start)}
.ic v(x1.xout3.qi)={vdd*q3_start} v(x1.xout3.qbi)={vdd*(1-q3_start)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* case w0
alterparam clk_0=0
alterparam clk_1=0
alterparam clk_2=1
alterparam clk_3=1
alterparam clk_4=0
alterparam clk_5=0
alterparam clk_6=1
alterparam clk_7=1
alterparam clk_8=0
alterparam ce_0=0
alterparam ce_1=1
alterparam we_0=0
alterparam we_1=1
alterparam a0_0=0
alterparam a0_1=0
alterparam a1_0=0
alterparam a1_1=0
alterparam a1_2=1
alterparam a2_0=0
alterparam a3_0=0
alterparam a4_0=0
alterparam a5_0=0
alterparam d0_0=0
alterparam d0_1=0
alterparam d1_0=0
alterparam d1_1=0
alterparam d2_0=0
alterparam d2_1=0
alterparam d3_0=0
alterparam d3_1=0
alterparam q0_start=1
alterparam q1_start=1
alterparam q2_start=1
alterparam q3_start=1
reset
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
tran 1n 52.0n 0 5n
let bad = abs(v(vdd)[0] - @vdd[dc]) gt 1e-3
let bad = bad + (v(x1.xarr.xcol0.vcell)[0] lt 0.5) + (v(x1.xarr.xcol0.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol1.vcell)[0] lt 0.5) + (v(x1.xarr.xcol1.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol2.vcell)[0] lt 0.5) + (v(x1.xarr.xcol2.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol3.vcell)[0] lt 0.5) + (v(x1.xarr.xcol3.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol4.vcell)[0] lt 0.5) + (v(x1.xarr.xcol4.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol5.vcell)[0] lt 0.5) + (v(x1.xarr.xcol5.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol6.vcell)[0] lt 0.5) + (v(x1.xarr.xcol6.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol7.vcell)[0] lt 0.5) + (v(x1.xarr.xcol7.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol8.vcell)[0] lt 0.5) + (v(x1.xarr.xcol8.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol9.vcell)[0] lt 0.5) + (v(x1.xarr.xcol9.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol10.vcell)[0] lt 0.5) + (v(x1.xarr.xcol10.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol11.vcell)[0] lt 0.5) + (v(x1.xarr.xcol11.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol12.vcell)[0] lt 0.5) + (v(x1.xarr.xcol12.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol13.vcell)[0] lt 0.5) + (v(x1.xarr.xcol13.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol14.vcell)[0] lt 0.5) + (v(x1.xarr.xcol14.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol15.vcell)[0] lt 0.5) + (v(x1.xarr.xcol15.vcell)[0] gt v(vdd)[0] + 0.05)
if bad gt 0
  echo "operating point not settled"
  quit 1
end
wrdata waves_w0.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
destroy all

* case w1
alterparam clk_0=0
alterparam clk_1=0
alterparam clk_2=1
alterparam clk_3=1
alterparam clk_4=0
alterparam clk_5=0
alterparam clk_6=1
alterparam clk_7=1
alterparam clk_8=0
alterparam ce_0=0
alterparam ce_1=1
alterparam we_0=0
alterparam we_1=1
alterparam a0_0=0
alterparam a0_1=1
alterparam a1_0=0
alterparam a1_1=0
alterparam a1_2=1
alterparam a2_0=0
alterparam a3_0=0
alterparam a4_0=0
alterparam a5_0=0
alterparam d0_0=0
alterparam d0_1=1
alterparam d1_0=0
alterparam d1_1=1
alterparam d2_0=0
alterparam d2_1=1
alterparam d3_0=0
alterparam d3_1=1
alterparam q0_start=0
alterparam q1_start=0
alterparam q2_start=0
alterparam q3_start=0
reset
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
tran 1n 52.0n 0 5n
let bad = abs(v(vdd)[0] - @vdd[dc]) gt 1e-3
let bad = bad + (v(x1.xarr.xcol0.vcell)[0] lt 0.5) + (v(x1.xarr.xcol0.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol1.vcell)[0] lt 0.5) + (v(x1.xarr.xcol1.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol2.vcell)[0] lt 0.5) + (v(x1.xarr.xcol2.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol3.vcell)[0] lt 0.5) + (v(x1.xarr.xcol3.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol4.vcell)[0] lt 0.5) + (v(x1.xarr.xcol4.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol5.vcell)[0] lt 0.5) + (v(x1.xarr.xcol5.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol6.vcell)[0] lt 0.5) + (v(x1.xarr.xcol6.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol7.vcell)[0] lt 0.5) + (v(x1.xarr.xcol7.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol8.vcell)[0] lt 0.5) + (v(x1.xarr.xcol8.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol9.vcell)[0] lt 0.5) + (v(x1.xarr.xcol9.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol10.vcell)[0] lt 0.5) + (v(x1.xarr.xcol10.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol11.vcell)[0] lt 0.5) + (v(x1.xarr.xcol11.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol12.vcell)[0] lt 0.5) + (v(x1.xarr.xcol12.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol13.vcell)[0] lt 0.5) + (v(x1.xarr.xcol13.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol14.vcell)[0] lt 0.5) + (v(x1.xarr.xcol14.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol15.vcell)[0] lt 0.5) + (v(x1.xarr.xcol15.vcell)[0] gt v(vdd)[0] + 0.05)
if bad gt 0
  echo "operating point not settled"
  quit 1
end
wrdata waves_w1.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
destroy all

* case r0
alterparam clk_0=0
alterparam clk_1=0
alterparam clk_2=1
alterparam clk_3=1
alterparam clk_4=0
alterparam clk_5=0
alterparam clk_6=1
alterparam clk_7=1
alterparam clk_8=0
alterparam ce_0=0
alterparam ce_1=1
alterparam we_0=0
alterparam we_1=0
alterparam a0_0=0
alterparam a0_1=1
alterparam a1_0=0
alterparam a1_1=0
alterparam a1_2=1
alterparam a2_0=0
alterparam a3_0=0
alterparam a4_0=0
alterparam a5_0=0
alterparam d0_0=0
alterparam d0_1=0
alterparam d1_0=0
alterparam d1_1=0
alterparam d2_0=0
alterparam d2_1=0
alterparam d3_0=0
alterparam d3_1=0
alterparam q0_start=0
alterparam q1_start=0
alterparam q2_start=0
alterparam q3_start=0
reset
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
tran 1n 52.0n 0 5n
let bad = abs(v(vdd)[0] - @vdd[dc]) gt 1e-3
let bad = bad + (v(x1.xarr.xcol0.vcell)[0] lt 0.5) + (v(x1.xarr.xcol0.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol1.vcell)[0] lt 0.5) + (v(x1.xarr.xcol1.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol2.vcell)[0] lt 0.5) + (v(x1.xarr.xcol2.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol3.vcell)[0] lt 0.5) + (v(x1.xarr.xcol3.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol4.vcell)[0] lt 0.5) + (v(x1.xarr.xcol4.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol5.vcell)[0] lt 0.5) + (v(x1.xarr.xcol5.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol6.vcell)[0] lt 0.5) + (v(x1.xarr.xcol6.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol7.vcell)[0] lt 0.5) + (v(x1.xarr.xcol7.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol8.vcell)[0] lt 0.5) + (v(x1.xarr.xcol8.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol9.vcell)[0] lt 0.5) + (v(x1.xarr.xcol9.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol10.vcell)[0] lt 0.5) + (v(x1.xarr.xcol10.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol11.vcell)[0] lt 0.5) + (v(x1.xarr.xcol11.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol12.vcell)[0] lt 0.5) + (v(x1.xarr.xcol12.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol13.vcell)[0] lt 0.5) + (v(x1.xarr.xcol13.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol14.vcell)[0] lt 0.5) + (v(x1.xarr.xcol14.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol15.vcell)[0] lt 0.5) + (v(x1.xarr.xcol15.vcell)[0] gt v(vdd)[0] + 0.05)
if bad gt 0
  echo "operating point not settled"
  quit 1
end
wrdata waves_r0.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
destroy all

* case r1
alterparam clk_0=0
alterparam clk_1=0
alterparam clk_2=1
alterparam clk_3=1
alterparam clk_4=0
alterparam clk_5=0
alterparam clk_6=1
alterparam clk_7=1
alterparam clk_8=0
alterparam ce_0=0
alterparam ce_1=1
alterparam we_0=0
alterparam we_1=0
alterparam a0_0=0
alterparam a0_1=0
alterparam a1_0=0
alterparam a1_1=0
alterparam a1_2=1
alterparam a2_0=0
alterparam a3_0=0
alterparam a4_0=0
alterparam a5_0=0
alterparam d0_0=0
alterparam d0_1=0
alterparam d1_0=0
alterparam d1_1=0
alterparam d2_0=0
alterparam d2_1=0
alterparam d3_0=0
alterparam d3_1=0
alterparam q0_start=1
alterparam q1_start=1
alterparam q2_start=1
alterparam q3_start=1
reset
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
tran 1n 52.0n 0 5n
let bad = abs(v(vdd)[0] - @vdd[dc]) gt 1e-3
let bad = bad + (v(x1.xarr.xcol0.vcell)[0] lt 0.5) + (v(x1.xarr.xcol0.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol1.vcell)[0] lt 0.5) + (v(x1.xarr.xcol1.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol2.vcell)[0] lt 0.5) + (v(x1.xarr.xcol2.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol3.vcell)[0] lt 0.5) + (v(x1.xarr.xcol3.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol4.vcell)[0] lt 0.5) + (v(x1.xarr.xcol4.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol5.vcell)[0] lt 0.5) + (v(x1.xarr.xcol5.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol6.vcell)[0] lt 0.5) + (v(x1.xarr.xcol6.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol7.vcell)[0] lt 0.5) + (v(x1.xarr.xcol7.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol8.vcell)[0] lt 0.5) + (v(x1.xarr.xcol8.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol9.vcell)[0] lt 0.5) + (v(x1.xarr.xcol9.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol10.vcell)[0] lt 0.5) + (v(x1.xarr.xcol10.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol11.vcell)[0] lt 0.5) + (v(x1.xarr.xcol11.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol12.vcell)[0] lt 0.5) + (v(x1.xarr.xcol12.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol13.vcell)[0] lt 0.5) + (v(x1.xarr.xcol13.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol14.vcell)[0] lt 0.5) + (v(x1.xarr.xcol14.vcell)[0] gt v(vdd)[0] + 0.05)
let bad = bad + (v(x1.xarr.xcol15.vcell)[0] lt 0.5) + (v(x1.xarr.xcol15.vcell)[0] gt v(vdd)[0] + 0.05)
if bad gt 0
  echo "operating point not settled"
  quit 1
end
wrdata waves_r1.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell) v(x1.xarr.xcol0.bl) v(x1.xarr.xcol0.blb) v(x1.xarr.xcol1.bl) v(x1.xarr.xcol1.blb) v(x1.xarr.xcol2.bl) v(x1.xarr.xcol2.blb) v(x1.xarr.xcol3.bl) v(x1.xarr.xcol3.blb) v(x1.xarr.xcol4.bl) v(x1.xarr.xcol4.blb) v(x1.xarr.xcol5.bl) v(x1.xarr.xcol5.blb) v(x1.xarr.xcol6.bl) v(x1.xarr.xcol6.blb) v(x1.xarr.xcol7.bl) v(x1.xarr.xcol7.blb) v(x1.xarr.xcol8.bl) v(x1.xarr.xcol8.blb) v(x1.xarr.xcol9.bl) v(x1.xarr.xcol9.blb) v(x1.xarr.xcol10.bl) v(x1.xarr.xcol10.blb) v(x1.xarr.xcol11.bl) v(x1.xarr.xcol11.blb) v(x1.xarr.xcol12.bl) v(x1.xarr.xcol12.blb) v(x1.xarr.xcol13.bl) v(x1.xarr.xcol13.blb) v(x1.xarr.xcol14.bl) v(x1.xarr.xcol14.blb) v(x1.xarr.xcol15.bl) v(x1.xarr.xcol15.blb) v(x1.sae) v(x1.dl0) v(x1.dlb0) v(x1.dl1) v(x1.dlb1) v(x1.dl2) v(x1.dlb2) v(x1.dl3) v(x1.dlb3) v(x1.hdr_b0) v(x1.tie_b0) v(x1.hdr_b1) v(x1.tie_b1) v(x1.hdr_b2) v(x1.tie_b2) v(x1.hdr_b3) v(x1.tie_b3)
destroy all

.endc
.end
