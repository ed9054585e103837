* ==========================================================================
* ctrl.sp  self-timed access sequence from the clock edge
* ==========================================================================

.subckt ctrl clk ce we wlany pre_b wlen hen csen sae wen vdd vss

* access flop, cleared once the close has ended
* The clear leaves no state beyond the cycle, so no reset pin is needed.
* The flop takes CE only while go is low. At power-up go can come up high
* with the replica bitline empty, and no close would ever clear it; the
* next rising edge then clears it instead of starting an access.
xga   ce go_b vss vss vdd vdd ce_go sky130_fd_sc_hd__and2_1
xgo   clk ce_go end_b vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_1
xwe   clk we vss vss vdd vdd wer werb sky130_fd_sc_hd__dfxbp_1
xgi   go vss vss vdd vdd go_b sky130_fd_sc_hd__inv_1

* restore delay
* The wordline waits for the selected rails to reach vdd. The short third
* cell is for ss at 1.98 V and 0 C, where the delay cells run fast while
* the slow header lifts the rail by 0.5 V.
xd1a  go  vss vss vdd vdd t1  sky130_fd_sc_hd__dlygate4sd3_1
xd1b  t1  vss vss vdd vdd t2  sky130_fd_sc_hd__dlygate4sd3_1
xd1c  t2  vss vss vdd vdd d1  sky130_fd_sc_hd__dlygate4sd1_1

* column select
* hen holds the selected header switches closed, and their ties open, from
* the clock edge until go clears, after the close has restored their
* bitlines from vdd. csen holds the mux legs: a read opens them at sense
* enable, so the data lines keep the split they had and do not follow the
* bitlines down, and a write as its wordline falls, so the precharge
* refills only the bitlines before the switches open.
xhn   go vss vss vdd vdd hen sky130_fd_sc_hd__buf_2
xcs   go sae_b wend_b cl_b vss vss vdd vdd csen sky130_fd_sc_hd__and4_2

* wordline enable
* The wordline falls at sense enable on a read and one delay cell later on
* a write. cl_b keeps it from opening again once the precharge has reset
* the replica while go is still high.
xac   go d1 wend_b cl_b vss vss vdd vdd acc sky130_fd_sc_hd__and4_1
xwl   acc vss vss vdd vdd wlen sky130_fd_sc_hd__buf_2

* precharge release
* pre_b gates 16 column precharges and 4 data-line precharges (about
* 25 um of PMOS gate and 20 fF of metal). It is high (precharge off) from
* the wordline's rise until every wordline is low again at the array's far
* end (cl_b), so no precharge fights a cell that is still connected.
xpo   go d1 cl_b vss vss vdd vdd pre_i sky130_fd_sc_hd__and3_1
xpr   pre_i vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_4

* --------------------------------------------------------------------------
* replica row and bitline
* --------------------------------------------------------------------------
* sae follows a replica of the row path and replica cells discharging a
* short bitline, which tracks the real bitline split at every corner. The
* row stages are half the width of the real ones on half their load, which
* keeps their delay at half the energy.

* predecoder stage: NAND3 and inverter as in the predecoder
xr1a  rn1 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1b  rn1 vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1c  rn1 vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1d  rn1 wlen rs1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xr1e  rs1 vdd  rs2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xr1f  rs2 vdd  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xr1p  rpa rn1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1n  rpa rn1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half of four wordline-driver inputs and 40 um of metal
crpa  rpa vss 4f

* wordline driver stage: NAND2 and inverter as in wl_driver
xr2a  rn2 rpa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2b  rn2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2c  rn2 rpa rs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2d  rs3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p  rwl rn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xr2n  rwl rn2 vss vss sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half of the wordline metal (9 fF) and 30 access gates (13 fF)
* A heavier replica wordline delays sense enable but buys no margin: at
* 15, 20 and 24 fF the split's sigma over 30 samples grew faster than its
* mean (ss 316, 404 and 507 mV, sf sigma 49, 79 and 99 mV).
crwl  rwl vss 11f

* replica cells, each an access device on an always-on pull-down
* The pull-downs are fingered as in the cell, so they share its bin.
xc1a  rbl rwl rc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b  rc1 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc2a  rbl rwl rc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b  rc2 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc3a  rbl rwl rc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b  rc3 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc4a  rbl rwl rc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b  rc4 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=0.18 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* replica bitline
* Four cells on 10 fF trip the detector within about 20 ps of the real
* wordline's rise, so sense enable follows the wordline by the delay of
* the detector, nand3 and inv_4, and the split at sae is set by that delay
* (a mean of 258 to 295 mV over the corners in the sense testbench).
* The detector's output rises through its PMOS, which is slow at sf while
* the cells are fast, so sae came late there and the split spread. With a
* trial 5 fF replica capacitor the split's sigma at sf was 62 mV on an
* inv_1 and 23 mV on an inv_2.
xrbp  rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl  rbl vss 10f
xdet  rbl vss vss vdd vdd rdet sky130_fd_sc_hd__inv_2

* --------------------------------------------------------------------------
* enables and end of the wordline
* --------------------------------------------------------------------------

* sense enable, reads only
* rdet takes input A, next to the output, since the stack below it is
* already on when it rises.
xsa   rdet go werb vss vss vdd vdd sae_b sky130_fd_sc_hd__nand3_2
xsb   sae_b vss vss vdd vdd sae sky130_fd_sc_hd__inv_4

* end of the wordline: rdet on a read, rdet one delay cell later on a write
* At fs, 1.62 V, where the slow nfet meets the fast pull-up, the write
* wordline stays up at least 1.26 ns and the slowest of 60 mismatch
* samples flips within 0.58 ns (0 and 70 C). The replica's nfet cells slow
* down with the write there.
xwd   rdet vss vss vdd vdd rdw sky130_fd_sc_hd__dlygate4sd3_1
xwo   werb rdw rdet vss vss vdd vdd wend_b sky130_fd_sc_hd__o21ai_1

* write enable, while the wordline is enabled
xwa   acc wer vss vss vdd vdd wen_i sky130_fd_sc_hd__and2_1
xwb   wen_i vss vss vdd vdd wen sky130_fd_sc_hd__buf_4

* --------------------------------------------------------------------------
* close and end of access
* --------------------------------------------------------------------------

* wordline seen high in this access, cleared while go is low
xls1  go_b wlx vss vss vdd vdd wlseen sky130_fd_sc_hd__nor2_1
xls2  wlany wlseen vss vss vdd vdd wlx sky130_fd_sc_hd__nor2_1

* close, latched until go clears
* cl_b falls once every wordline is low again after the window, and turns
* the precharge on. The precharge resets the replica, so the close is held
* by a latch and not by the window's own end. The selected switches stay
* closed for two delay cells, the clear of go and the column decoder after
* the precharge turns on. With one cell a written bitline was still 110 mV
* under vdd at ss, 1.62 V, 0 C when its switch opened, and the tie repaid
* the rest. end_b then clears go, hen falls, each selected switch opens
* and only then does its tie close.
xlw   wlany wend_b vss vss vdd vdd wlow sky130_fd_sc_hd__nor2_1
xdn   wlow wlseen vss vss vdd vdd done sky130_fd_sc_hd__and2_1
xcl1  go_b cl_b vss vss vdd vdd cl sky130_fd_sc_hd__nor2_1
xcl2  done cl vss vss vdd vdd cl_b sky130_fd_sc_hd__nor2_1
xl1   cl_b vss vss vdd vdd t4 sky130_fd_sc_hd__dlygate4sd3_1
xl2   t4 vss vss vdd vdd end_b sky130_fd_sc_hd__dlygate4sd3_1

.ends ctrl
