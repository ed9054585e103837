* ==========================================================================
* out_latch.sp  set-reset output latch and Q driver
* ==========================================================================

.subckt out_latch s r q vdd vss

* qi = !(r | qbi)
* Series PMOS at four times the NMOS width balance the two-high stack;
* each node drives only the other gate and the output inverter.
xa1 ta  r   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa2 qi  qbi ta  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa3 qi  r   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4 qi  qbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* qbi = !(s | qi)
xb1 tb  s   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb2 qbi qi  tb  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb3 qbi s   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4 qbi qi  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* Load is 10 fF and one inv_4 input (about 9 fF).
xqp q qbi vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn q qbi vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends out_latch
