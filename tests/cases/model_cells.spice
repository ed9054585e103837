* model_cells.spice  cells as signoff hands them to the model testbench
.subckt header vdd vcell hdr_b
xdiode vcell vcell vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00
.ends header
.subckt bitcell bl blb wl vcell vdd vss
xpul q  qb vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur qb q  vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdl q  qb vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpdr qb q  vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xaxl bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaxr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell
