* ==========================================================================
* col_decoder.sp  column select, mux legs and header switches
* ==========================================================================

.subckt col_decoder a0 a1 en hdr_b0 hdr_b1 hdr_b2 hdr_b3 sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 vdd vss

* address complements
xa0p  a0b      a0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa0n  a0b      a0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p  a1b      a1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n  a1b      a1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Each select k has n = !(en & a), sel = !n and sel_b = !sel for the four
* mux legs, and hdr_b = !!n for the four header switches, so the selected
* headers close for the whole access. sel and sel_b each see four legs (6.7 um of gate) and
* about 16 fF of metal. hdr_b sees 16 um of switch gate and 16 fF of
* metal, and its 2 um NMOS pulls it down in about 60 ps at tt.

* select 0
xn0a  n0       en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0b  n0       a0b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0c  n0       a1b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0d  n0       en       s0a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn0e  s0a      a0b      s0b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn0f  s0b      a1b      vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs0p  sel0     n0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0n  sel0     n0       vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0p  sel_b0   sel0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt0n  sel_b0   sel0     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh0a  g0       n0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh0c  g0       n0       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0p  hdr_b0   g0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh0n  hdr_b0   g0       vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* select 1
xn1a  n1       en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1b  n1       a0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1c  n1       a1b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1d  n1       en       s1a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1e  s1a      a0       s1b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1f  s1b      a1b      vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1p  sel1     n1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n  sel1     n1       vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p  sel_b1   sel1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n  sel_b1   sel1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1a  g1       n1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh1c  g1       n1       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1p  hdr_b1   g1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1n  hdr_b1   g1       vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* select 2
xn2a  n2       en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2b  n2       a0b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2c  n2       a1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2d  n2       en       s2a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2e  s2a      a0b      s2b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2f  s2b      a1       vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2p  sel2     n2       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n  sel2     n2       vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p  sel_b2   sel2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2n  sel_b2   sel2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2a  g2       n2       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh2c  g2       n2       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p  hdr_b2   g2       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2n  hdr_b2   g2       vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* select 3
xn3a  n3       en       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3b  n3       a0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3c  n3       a1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3d  n3       en       s3a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3e  s3a      a0       s3b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3f  s3b      a1       vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs3p  sel3     n3       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n  sel3     n3       vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p  sel_b3   sel3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3n  sel_b3   sel3     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh3a  g3       n3       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh3c  g3       n3       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3p  hdr_b3   g3       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh3n  hdr_b3   g3       vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends col_decoder
