* ==========================================================================
* col_decoder.sp  column select: header switches, ties and mux legs
* ==========================================================================

.subckt col_decoder a0 a1 hen csen hdr_b0 hdr_b1 hdr_b2 hdr_b3 tie_b0 tie_b1 tie_b2 tie_b3 sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 vdd vss

* address complements
xa0p  a0b      a0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa0n  a0b      a0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p  a1b      a1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n  a1b      a1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Each select k has n = !(hen & a) and s = !n. hen holds the selected
* switches closed through the precharge at close; csen gates only the mux
* legs, which a read opens at sense enable and a write once its wordline
* has fallen, so a write's switches outlast its legs.
*
* Break before make, in the circuit: tie_b = !(n & hdr_b) and
* hdr_b = !(s & tie_b). A select rises tie_b (the tie opens) through the
* first NAND, and only a high tie_b lets the second pull hdr_b low. At the
* end hdr_b rises first (s falls), and only a high hdr_b lets tie_b fall.
* Both NANDs have the stage count of the two inverters they replace, so
* the restore path gains only the tie line's load.
*
* hdr_b sees 20 um of switch gate and 16 fF of metal: its stacked 4 um
* NMOS pull it down as fast as the single 2 um inverter before it.
* tie_b sees four 4 um tie gates, the hdr_b NAND and 16 fF of metal: 4 um
* PMOS raise it in about 0.21 ns (10 to 90 %) at ss, 1.62 V, 0 C, as 3 um
* did with 1 um ties. sel and sel_b each see four legs (6.7 um of gate)
* and about 16 fF of metal. Their drivers are small, because the legs
* close long before the wordline and a read's split is already latched
* when they open, and each select's NAND loads csen.

* select 0
xn0a  n0       hen      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0b  n0       a0b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0c  n0       a1b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0d  n0       hen      s0a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn0e  s0a      a0b      s0b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn0f  s0b      a1b      vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs0p  s0       n0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0n  s0       n0       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tie_b = !(n & hdr_b)
xk0a  tie_b0   n0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk0b  tie_b0   hdr_b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk0c  tie_b0   n0       k0a    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk0d  k0a      hdr_b0   vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hdr_b = !(s & tie_b)
xh0a  hdr_b0   s0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh0b  hdr_b0   tie_b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh0c  hdr_b0   s0       h0a    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh0d  h0a      tie_b0   vss    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sel_b = !(s & csen), sel = !sel_b
xt0a  sel_b0   s0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0b  sel_b0   csen     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0c  sel_b0   s0       t0a    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0d  t0a      csen     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0p  sel0     sel_b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0n  sel0     sel_b0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* select 1
xn1a  n1       hen      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1b  n1       a0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1c  n1       a1b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1d  n1       hen      s1a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1e  s1a      a0       s1b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1f  s1b      a1b      vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1p  s1       n1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n  s1       n1       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tie_b = !(n & hdr_b)
xk1a  tie_b1   n1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1b  tie_b1   hdr_b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1c  tie_b1   n1       k1a    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1d  k1a      hdr_b1   vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hdr_b = !(s & tie_b)
xh1a  hdr_b1   s1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1b  hdr_b1   tie_b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1c  hdr_b1   s1       h1a    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh1d  h1a      tie_b1   vss    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sel_b = !(s & csen), sel = !sel_b
xt1a  sel_b1   s1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1b  sel_b1   csen     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1c  sel_b1   s1       t1a    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1d  t1a      csen     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1p  sel1     sel_b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1n  sel1     sel_b1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* select 2
xn2a  n2       hen      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2b  n2       a0b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2c  n2       a1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2d  n2       hen      s2a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2e  s2a      a0b      s2b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2f  s2b      a1       vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2p  s2       n2       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n  s2       n2       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tie_b = !(n & hdr_b)
xk2a  tie_b2   n2       vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2b  tie_b2   hdr_b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2c  tie_b2   n2       k2a    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2d  k2a      hdr_b2   vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hdr_b = !(s & tie_b)
xh2a  hdr_b2   s2       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2b  hdr_b2   tie_b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2c  hdr_b2   s2       h2a    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2d  h2a      tie_b2   vss    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sel_b = !(s & csen), sel = !sel_b
xt2a  sel_b2   s2       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2b  sel_b2   csen     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2c  sel_b2   s2       t2a    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2d  t2a      csen     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2p  sel2     sel_b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2n  sel2     sel_b2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* select 3
xn3a  n3       hen      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3b  n3       a0       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3c  n3       a1       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3d  n3       hen      s3a    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3e  s3a      a0       s3b    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3f  s3b      a1       vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs3p  s3       n3       vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n  s3       n3       vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tie_b = !(n & hdr_b)
xk3a  tie_b3   n3       vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3b  tie_b3   hdr_b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3c  tie_b3   n3       k3a    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3d  k3a      hdr_b3   vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hdr_b = !(s & tie_b)
xh3a  hdr_b3   s3       vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh3b  hdr_b3   tie_b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh3c  hdr_b3   s3       h3a    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh3d  h3a      tie_b3   vss    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sel_b = !(s & csen), sel = !sel_b
xt3a  sel_b3   s3       vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3b  sel_b3   csen     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3c  sel_b3   s3       t3a    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3d  t3a      csen     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3p  sel3     sel_b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3n  sel3     sel_b3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends col_decoder
