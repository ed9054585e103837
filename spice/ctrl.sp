* ==========================================================================
* ctrl.sp  self-timed access sequence from the clock edge
* ==========================================================================

.subckt ctrl clk ce we pre_b wlen csen refill sae wen vdd vss

* access flop, cleared by the end of its own sequence
* The clear leaves no state beyond the cycle, so no reset pin is needed.
xgo   clk ce rst_b vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_1
xwe   clk we vss vss vdd vdd wer werb sky130_fd_sc_hd__dfxbp_1

* restore delay
* The wordline waits for the selected rails to reach vdd. d2 only times
* the refill after close. The short third cell is for ss at 1.98 V and
* 0 C, where the delay cells run fast while the slow header lifts the rail
* by 0.5 V. With two cells the wordline rose there 78 ps before the rail
* was within 50 mV of vdd.
xd1a  go  vss vss vdd vdd t1  sky130_fd_sc_hd__dlygate4sd3_1
xd1b  t1  vss vss vdd vdd t2  sky130_fd_sc_hd__dlygate4sd3_1
xd1c  t2  vss vss vdd vdd d1  sky130_fd_sc_hd__dlygate4sd1_1
xd2a  d1  vss vss vdd vdd d2  sky130_fd_sc_hd__dlygate4sd3_1

* column select, from the clock edge
xcs   go  vss vss vdd vdd csen sky130_fd_sc_hd__buf_2

* wordline enable and precharge release
* pre_b gates 16 column precharges and 4 data-line precharges (about
* 45 um of PMOS gate and 20 fF of metal), so it has its own buf_8.
* Precharge waits for the replica wordline to fall. Released with acc, it
* reconnected the emptied half-selected bitlines to their rails while the
* wordline was still high, and the rails dipped up to 140 mV at fs.
xac   go d1 vss vss vdd vdd acc sky130_fd_sc_hd__and2_1
xwl   acc vss vss vdd vdd wlen  sky130_fd_sc_hd__buf_2
xpo   acc rwl vss vss vdd vdd pre_i sky130_fd_sc_hd__or2_1
xpr   pre_i vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_8

* --------------------------------------------------------------------------
* replica row and bitline
* --------------------------------------------------------------------------
* A fixed delay from d1 fired the sense amplifiers 0.2 ns after the
* wordline at ss 0 C, where the kit's delay cells run faster than the
* decoders, and reads resolved the wrong way. sae therefore follows a
* replica of the row path and two replica cells discharging a short
* bitline, which tracks the real bitline split at every corner.

* predecoder stage: NAND3 and inverter as in the predecoder
xr1a  rn1 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1b  rn1 vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1c  rn1 vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1d  rn1 wlen rs1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xr1e  rs1 vdd  rs2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xr1f  rs2 vdd  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xr1p  rpa rn1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr1n  rpa rn1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four wordline-driver inputs and 40 um of metal
crpa  rpa vss 8f

* wordline driver stage: NAND2 and inverter as in wl_driver
xr2a  rn2 rpa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2b  rn2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2c  rn2 rpa rs3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2d  rs3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2p  rwl rn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xr2n  rwl rn2 vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wordline metal (9 fF) and the gates of 30 access devices (13 fF)
crwl  rwl vss 22f

* replica cells, each an access device on an always-on pull-down
* The pull-downs are fingered as in the cell, so they share its bin.
xc1a  rbl rwl rc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b  rc1 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc2a  rbl rwl rc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b  rc2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* replica bitline
* Two cells on 20 fF fall to the detector's trip in the time one cell
* splits the 40 fF of bitline and data line by about 0.2 V.
xrbp  rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl  rbl vss 18f
xdet  rbl vss vss vdd vdd rdet sky130_fd_sc_hd__inv_1

* --------------------------------------------------------------------------
* enables and end of access
* --------------------------------------------------------------------------

* sense enable, reads only
xsa   wer go rdet vss vss vdd vdd sae_i sky130_fd_sc_hd__and3b_1
xsb   sae_i vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* write enable, for the whole wordline window
xwa   go d1 wer vss vss vdd vdd wen_i sky130_fd_sc_hd__and3_1
xwb   wen_i vss vss vdd vdd wen sky130_fd_sc_hd__buf_4

* close: the latch resolves and a write settles before go clears
xd3a  rdet vss vss vdd vdd t3  sky130_fd_sc_hd__dlygate4sd3_1
xd3b  t3   vss vss vdd vdd d3  sky130_fd_sc_hd__dlygate4sd3_1
xrst  d3   vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1

* refill after close, while d2 is still high
xrf   go d2 vss vss vdd vdd rf_i sky130_fd_sc_hd__and2b_1
xrb   rf_i vss vss vdd vdd refill sky130_fd_sc_hd__buf_2

.ends ctrl
