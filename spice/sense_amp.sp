* ==========================================================================
* sense_amp.sp  latch-type sense amplifier with data-line precharge
* ==========================================================================

.subckt sense_amp dl dlb sae pre_b q qb vdd vss

* data-line precharge and equalise
* Minimum width is enough. A write's data line, which its driver emptied,
* refills in about 1 ns at ss once the legs open, long before the next
* access, and a read's keeps the split it had at sense enable.
xpl  dl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr  dlb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe  dl  pre_b dlb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolation
* Opens as sae rises, so the latch resolves without the data-line load.
xil  sa  sae dl  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir  sab sae dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch
* 0.3 um channels halve the offset from threshold mismatch against
* minimum length, for little extra delay on a few femtofarads.
xnl  sa  sab tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.30 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnr  sab sa  tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.30 ad=0.435 as=0.435 pd=3.58 ps=3.58
xql  sa  sab vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr  sab sa  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2.0 um tail resolves the latch in about 0.35 ns at tt.
xtl  tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output gating
* q and qb stay low until sae, so the output latch sees one clean pulse.
xsp  saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn  saeb sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* q = !(sab | saeb)
* 1.26 um series PMOS drive the output latch's set input in one stage.
xq1 tq  sab  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xq2 q   saeb tq  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xq3 q   sab  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq4 q   saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* qb = !(sa | saeb)
xr1 tr  sa   vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xr2 qb  saeb tr  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xr3 qb  sa   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 qb  saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
