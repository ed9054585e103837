* ==========================================================================
* energy.sp  energy of W0, W1, R0 and R1 after a sleep
* ==========================================================================
* Typed out by benches/macro_bench.py.

.include spice/column.sp
.include spice/array.sp
.include spice/nunas_macro.sp

* supplies
* The macro has its own source, so its energy excludes the bench's
* input buffers and output load.
vdd       vdd       0 {vdd}
vdd_bench vdd_bench 0 {vdd}

x1 clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 nunas_macro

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
.ic v(x1.xarr.xcol0.xcell0.qb)=0
.ic v(x1.xarr.xcol4.xcell0.qb)=0
.ic v(x1.xarr.xcol8.xcell0.qb)=0
.ic v(x1.xarr.xcol12.xcell0.qb)=0
.ic v(x1.xarr.xcol1.xcell0.q)=0
.ic v(x1.xarr.xcol5.xcell0.q)=0
.ic v(x1.xarr.xcol9.xcell0.q)=0
.ic v(x1.xarr.xcol13.xcell0.q)=0
.ic v(x1.xarr.xcol2.xcell0.qb)=0
.ic v(x1.xarr.xcol6.xcell0.qb)=0
.ic v(x1.xarr.xcol10.xcell0.qb)=0
.ic v(x1.xarr.xcol14.xcell0.qb)=0
.ic v(x1.xarr.xcol3.xcell0.q)=0
.ic v(x1.xarr.xcol7.xcell0.q)=0
.ic v(x1.xarr.xcol11.xcell0.q)=0
.ic v(x1.xarr.xcol15.xcell0.q)=0
.ic v(x1.xarr.xcol0.xcell1.qb)=0
.ic v(x1.xarr.xcol4.xcell1.qb)=0
.ic v(x1.xarr.xcol8.xcell1.qb)=0
.ic v(x1.xarr.xcol12.xcell1.qb)=0
.ic v(x1.xarr.xcol1.xcell1.q)=0
.ic v(x1.xarr.xcol5.xcell1.q)=0
.ic v(x1.xarr.xcol9.xcell1.q)=0
.ic v(x1.xarr.xcol13.xcell1.q)=0
.ic v(x1.xarr.xcol2.xcell1.qb)=0
.ic v(x1.xarr.xcol6.xcell1.qb)=0
.ic v(x1.xarr.xcol10.xcell1.qb)=0
.ic v(x1.xarr.xcol14.xcell1.qb)=0
.ic v(x1.xarr.xcol3.xcell1.q)=0
.ic v(x1.xarr.xcol7.xcell1.q)=0
.ic v(x1.xarr.xcol11.xcell1.q)=0
.ic v(x1.xarr.xcol15.xcell1.q)=0
.ic v(x1.xarr.xcol0.xcell2.qb)=0
.ic v(x1.xarr.xcol4.xcell2.qb)=0
.ic v(x1.xarr.xcol8.xcell2.qb)=0
.ic v(x1.xarr.xcol12.xcell2.qb)=0
.ic v(x1.xarr.xcol1.xcell2.q)=0
.ic v(x1.xarr.xcol5.xcell2.q)=0
.ic v(x1.xarr.xcol9.xcell2.q)=0
.ic v(x1.xarr.xcol13.xcell2.q)=0
.ic v(x1.xarr.xcol2.xcell2.qb)=0
.ic v(x1.xarr.xcol6.xcell2.qb)=0
.ic v(x1.xarr.xcol10.xcell2.qb)=0
.ic v(x1.xarr.xcol14.xcell2.qb)=0
.ic v(x1.xarr.xcol3.xcell2.q)=0
.ic v(x1.xarr.xcol7.xcell2.q)=0
.ic v(x1.xarr.xcol11.xcell2.q)=0
.ic v(x1.xarr.xcol15.xcell2.q)=0
.ic v(x1.xarr.xcol0.xcell3.qb)=0
.ic v(x1.xarr.xcol4.xcell3.qb)=0
.ic v(x1.xarr.xcol8.xcell3.qb)=0
.ic v(x1.xarr.xcol12.xcell3.qb)=0
.ic v(x1.xarr.xcol1.xcell3.q)=0
.ic v(x1.xarr.xcol5.xcell3.q)=0
.ic v(x1.xarr.xcol9.xcell3.q)=0
.ic v(x1.xarr.xcol13.xcell3.q)=0
.ic v(x1.xarr.xcol2.xcell3.qb)=0
.ic v(x1.xarr.xcol6.xcell3.qb)=0
.ic v(x1.xarr.xcol10.xcell3.qb)=0
.ic v(x1.xarr.xcol14.xcell3.qb)=0
.ic v(x1.xarr.xcol3.xcell3.q)=0
.ic v(x1.xarr.xcol7.xcell3.q)=0
.ic v(x1.xarr.xcol11.xcell3.q)=0
.ic v(x1.xarr.xcol15.xcell3.q)=0
.ic v(x1.xarr.xcol0.xcell4.qb)=0
.ic v(x1.xarr.xcol4.xcell4.qb)=0
.ic v(x1.xarr.xcol8.xcell4.qb)=0
.ic v(x1.xarr.xcol12.xcell4.qb)=0
.ic v(x1.xarr.xcol1.xcell4.q)=0
.ic v(x1.xarr.xcol5.xcell4.q)=0
.ic v(x1.xarr.xcol9.xcell4.q)=0
.ic v(x1.xarr.xcol13.xcell4.q)=0
.ic v(x1.xarr.xcol2.xcell4.qb)=0
.ic v(x1.xarr.xcol6.xcell4.qb)=0
.ic v(x1.xarr.xcol10.xcell4.qb)=0
.ic v(x1.xarr.xcol14.xcell4.qb)=0
.ic v(x1.xarr.xcol3.xcell4.q)=0
.ic v(x1.xarr.xcol7.xcell4.q)=0
.ic v(x1.xarr.xcol11.xcell4.q)=0
.ic v(x1.xarr.xcol15.xcell4.q)=0
.ic v(x1.xarr.xcol0.xcell5.qb)=0
.ic v(x1.xarr.xcol4.xcell5.qb)=0
.ic v(x1.xarr.xcol8.xcell5.qb)=0
.ic v(x1.xarr.xcol12.xcell5.qb)=0
.ic v(x1.xarr.xcol1.xcell5.q)=0
.ic v(x1.xarr.xcol5.xcell5.q)=0
.ic v(x1.xarr.xcol9.xcell5.q)=0
.ic v(x1.xarr.xcol13.xcell5.q)=0
.ic v(x1.xarr.xcol2.xcell5.qb)=0
.ic v(x1.xarr.xcol6.xcell5.qb)=0
.ic v(x1.xarr.xcol10.xcell5.qb)=0
.ic v(x1.xarr.xcol14.xcell5.qb)=0
.ic v(x1.xarr.xcol3.xcell5.q)=0
.ic v(x1.xarr.xcol7.xcell5.q)=0
.ic v(x1.xarr.xcol11.xcell5.q)=0
.ic v(x1.xarr.xcol15.xcell5.q)=0
.ic v(x1.xarr.xcol0.xcell6.qb)=0
.ic v(x1.xarr.xcol4.xcell6.qb)=0
.ic v(x1.xarr.xcol8.xcell6.qb)=0
.ic v(x1.xarr.xcol12.xcell6.qb)=0
.ic v(x1.xarr.xcol1.xcell6.q)=0
.ic v(x1.xarr.xcol5.xcell6.q)=0
.ic v(x1.xarr.xcol9.xcell6.q)=0
.ic v(x1.xarr.xcol13.xcell6.q)=0
.ic v(x1.xarr.xcol2.xcell6.qb)=0
.ic v(x1.xarr.xcol6.xcell6.qb)=0
.ic v(x1.xarr.xcol10.xcell6.qb)=0
.ic v(x1.xarr.xcol14.xcell6.qb)=0
.ic v(x1.xarr.xcol3.xcell6.q)=0
.ic v(x1.xarr.xcol7.xcell6.q)=0
.ic v(x1.xarr.xcol11.xcell6.q)=0
.ic v(x1.xarr.xcol15.xcell6.q)=0
.ic v(x1.xarr.xcol0.xcell7.qb)=0
.ic v(x1.xarr.xcol4.xcell7.qb)=0
.ic v(x1.xarr.xcol8.xcell7.qb)=0
.ic v(x1.xarr.xcol12.xcell7.qb)=0
.ic v(x1.xarr.xcol1.xcell7.q)=0
.ic v(x1.xarr.xcol5.xcell7.q)=0
.ic v(x1.xarr.xcol9.xcell7.q)=0
.ic v(x1.xarr.xcol13.xcell7.q)=0
.ic v(x1.xarr.xcol2.xcell7.qb)=0
.ic v(x1.xarr.xcol6.xcell7.qb)=0
.ic v(x1.xarr.xcol10.xcell7.qb)=0
.ic v(x1.xarr.xcol14.xcell7.qb)=0
.ic v(x1.xarr.xcol3.xcell7.q)=0
.ic v(x1.xarr.xcol7.xcell7.q)=0
.ic v(x1.xarr.xcol11.xcell7.q)=0
.ic v(x1.xarr.xcol15.xcell7.q)=0
.ic v(x1.xarr.xcol0.xcell8.qb)=0
.ic v(x1.xarr.xcol4.xcell8.qb)=0
.ic v(x1.xarr.xcol8.xcell8.qb)=0
.ic v(x1.xarr.xcol12.xcell8.qb)=0
.ic v(x1.xarr.xcol1.xcell8.q)=0
.ic v(x1.xarr.xcol5.xcell8.q)=0
.ic v(x1.xarr.xcol9.xcell8.q)=0
.ic v(x1.xarr.xcol13.xcell8.q)=0
.ic v(x1.xarr.xcol2.xcell8.qb)=0
.ic v(x1.xarr.xcol6.xcell8.qb)=0
.ic v(x1.xarr.xcol10.xcell8.qb)=0
.ic v(x1.xarr.xcol14.xcell8.qb)=0
.ic v(x1.xarr.xcol3.xcell8.q)=0
.ic v(x1.xarr.xcol7.xcell8.q)=0
.ic v(x1.xarr.xcol11.xcell8.q)=0
.ic v(x1.xarr.xcol15.xcell8.q)=0
.ic v(x1.xarr.xcol0.xcell9.qb)=0
.ic v(x1.xarr.xcol4.xcell9.qb)=0
.ic v(x1.xarr.xcol8.xcell9.qb)=0
.ic v(x1.xarr.xcol12.xcell9.qb)=0
.ic v(x1.xarr.xcol1.xcell9.q)=0
.ic v(x1.xarr.xcol5.xcell9.q)=0
.ic v(x1.xarr.xcol9.xcell9.q)=0
.ic v(x1.xarr.xcol13.xcell9.q)=0
.ic v(x1.xarr.xcol2.xcell9.qb)=0
.ic v(x1.xarr.xcol6.xcell9.qb)=0
.ic v(x1.xarr.xcol10.xcell9.qb)=0
.ic v(x1.xarr.xcol14.xcell9.qb)=0
.ic v(x1.xarr.xcol3.xcell9.q)=0
.ic v(x1.xarr.xcol7.xcell9.q)=0
.ic v(x1.xarr.xcol11.xcell9.q)=0
.ic v(x1.xarr.xcol15.xcell9.q)=0
.ic v(x1.xarr.xcol0.xcell10.qb)=0
.ic v(x1.xarr.xcol4.xcell10.qb)=0
.ic v(x1.xarr.xcol8.xcell10.qb)=0
.ic v(x1.xarr.xcol12.xcell10.qb)=0
.ic v(x1.xarr.xcol1.xcell10.q)=0
.ic v(x1.xarr.xcol5.xcell10.q)=0
.ic v(x1.xarr.xcol9.xcell10.q)=0
.ic v(x1.xarr.xcol13.xcell10.q)=0
.ic v(x1.xarr.xcol2.xcell10.qb)=0
.ic v(x1.xarr.xcol6.xcell10.qb)=0
.ic v(x1.xarr.xcol10.xcell10.qb)=0
.ic v(x1.xarr.xcol14.xcell10.qb)=0
.ic v(x1.xarr.xcol3.xcell10.q)=0
.ic v(x1.xarr.xcol7.xcell10.q)=0
.ic v(x1.xarr.xcol11.xcell10.q)=0
.ic v(x1.xarr.xcol15.xcell10.q)=0
.ic v(x1.xarr.xcol0.xcell11.qb)=0
.ic v(x1.xarr.xcol4.xcell11.qb)=0
.ic v(x1.xarr.xcol8.xcell11.qb)=0
.ic v(x1.xarr.xcol12.xcell11.qb)=0
.ic v(x1.xarr.xcol1.xcell11.q)=0
.ic v(x1.xarr.xcol5.xcell11.q)=0
.ic v(x1.xarr.xcol9.xcell11.q)=0
.ic v(x1.xarr.xcol13.xcell11.q)=0
.ic v(x1.xarr.xcol2.xcell11.qb)=0
.ic v(x1.xarr.xcol6.xcell11.qb)=0
.ic v(x1.xarr.xcol10.xcell11.qb)=0
.ic v(x1.xarr.xcol14.xcell11.qb)=0
.ic v(x1.xarr.xcol3.xcell11.q)=0
.ic v(x1.xarr.xcol7.xcell11.q)=0
.ic v(x1.xarr.xcol11.xcell11.q)=0
.ic v(x1.xarr.xcol15.xcell11.q)=0
.ic v(x1.xarr.xcol0.xcell12.qb)=0
.ic v(x1.xarr.xcol4.xcell12.qb)=0
.ic v(x1.xarr.xcol8.xcell12.qb)=0
.ic v(x1.xarr.xcol12.xcell12.qb)=0
.ic v(x1.xarr.xcol1.xcell12.q)=0
.ic v(x1.xarr.xcol5.xcell12.q)=0
.ic v(x1.xarr.xcol9.xcell12.q)=0
.ic v(x1.xarr.xcol13.xcell12.q)=0
.ic v(x1.xarr.xcol2.xcell12.qb)=0
.ic v(x1.xarr.xcol6.xcell12.qb)=0
.ic v(x1.xarr.xcol10.xcell12.qb)=0
.ic v(x1.xarr.xcol14.xcell12.qb)=0
.ic v(x1.xarr.xcol3.xcell12.q)=0
.ic v(x1.xarr.xcol7.xcell12.q)=0
.ic v(x1.xarr.xcol11.xcell12.q)=0
.ic v(x1.xarr.xcol15.xcell12.q)=0
.ic v(x1.xarr.xcol0.xcell13.qb)=0
.ic v(x1.xarr.xcol4.xcell13.qb)=0
.ic v(x1.xarr.xcol8.xcell13.qb)=0
.ic v(x1.xarr.xcol12.xcell13.qb)=0
.ic v(x1.xarr.xcol1.xcell13.q)=0
.ic v(x1.xarr.xcol5.xcell13.q)=0
.ic v(x1.xarr.xcol9.xcell13.q)=0
.ic v(x1.xarr.xcol13.xcell13.q)=0
.ic v(x1.xarr.xcol2.xcell13.qb)=0
.ic v(x1.xarr.xcol6.xcell13.qb)=0
.ic v(x1.xarr.xcol10.xcell13.qb)=0
.ic v(x1.xarr.xcol14.xcell13.qb)=0
.ic v(x1.xarr.xcol3.xcell13.q)=0
.ic v(x1.xarr.xcol7.xcell13.q)=0
.ic v(x1.xarr.xcol11.xcell13.q)=0
.ic v(x1.xarr.xcol15.xcell13.q)=0
.ic v(x1.xarr.xcol0.xcell14.qb)=0
.ic v(x1.xarr.xcol4.xcell14.qb)=0
.ic v(x1.xarr.xcol8.xcell14.qb)=0
.ic v(x1.xarr.xcol12.xcell14.qb)=0
.ic v(x1.xarr.xcol1.xcell14.q)=0
.ic v(x1.xarr.xcol5.xcell14.q)=0
.ic v(x1.xarr.xcol9.xcell14.q)=0
.ic v(x1.xarr.xcol13.xcell14.q)=0
.ic v(x1.xarr.xcol2.xcell14.qb)=0
.ic v(x1.xarr.xcol6.xcell14.qb)=0
.ic v(x1.xarr.xcol10.xcell14.qb)=0
.ic v(x1.xarr.xcol14.xcell14.qb)=0
.ic v(x1.xarr.xcol3.xcell14.q)=0
.ic v(x1.xarr.xcol7.xcell14.q)=0
.ic v(x1.xarr.xcol11.xcell14.q)=0
.ic v(x1.xarr.xcol15.xcell14.q)=0
.ic v(x1.xarr.xcol0.xcell15.qb)=0
.ic v(x1.xarr.xcol4.xcell15.qb)=0
.ic v(x1.xarr.xcol8.xcell15.qb)=0
.ic v(x1.xarr.xcol12.xcell15.qb)=0
.ic v(x1.xarr.xcol1.xcell15.q)=0
.ic v(x1.xarr.xcol5.xcell15.q)=0
.ic v(x1.xarr.xcol9.xcell15.q)=0
.ic v(x1.xarr.xcol13.xcell15.q)=0
.ic v(x1.xarr.xcol2.xcell15.qb)=0
.ic v(x1.xarr.xcol6.xcell15.qb)=0
.ic v(x1.xarr.xcol10.xcell15.qb)=0
.ic v(x1.xarr.xcol14.xcell15.qb)=0
.ic v(x1.xarr.xcol3.xcell15.q)=0
.ic v(x1.xarr.xcol7.xcell15.q)=0
.ic v(x1.xarr.xcol11.xcell15.q)=0
.ic v(x1.xarr.xcol15.xcell15.q)=0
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
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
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
wrdata waves_w0.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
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
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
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
wrdata waves_w1.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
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
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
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
wrdata waves_r0.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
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
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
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
wrdata waves_r1.txt v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd) v(clk) v(x1.wl0) v(x1.wl1) v(x1.wl2) v(x1.wl3) v(x1.wl4) v(x1.wl5) v(x1.wl6) v(x1.wl7) v(x1.wl8) v(x1.wl9) v(x1.wl10) v(x1.wl11) v(x1.wl12) v(x1.wl13) v(x1.wl14) v(x1.wl15) v(x1.xarr.xcol0.vcell) v(x1.xarr.xcol1.vcell) v(x1.xarr.xcol2.vcell) v(x1.xarr.xcol3.vcell) v(x1.xarr.xcol4.vcell) v(x1.xarr.xcol5.vcell) v(x1.xarr.xcol6.vcell) v(x1.xarr.xcol7.vcell) v(x1.xarr.xcol8.vcell) v(x1.xarr.xcol9.vcell) v(x1.xarr.xcol10.vcell) v(x1.xarr.xcol11.vcell) v(x1.xarr.xcol12.vcell) v(x1.xarr.xcol13.vcell) v(x1.xarr.xcol14.vcell) v(x1.xarr.xcol15.vcell)
destroy all

.endc
.end
