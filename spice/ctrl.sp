* ==========================================================================
* ctrl.sp  self-timed access sequence from the clock edge
* ==========================================================================

.subckt ctrl clk ce we pre_b wlen csen refill sae wen vdd vss

* access flop, cleared by the end of its own delay chain
* The clear leaves no state beyond the cycle, so no reset pin is needed.
xgo   clk ce rst_b vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_1
xwe   clk we vss vss vdd vdd wer werb sky130_fd_sc_hd__dfxbp_1

* delay chain
* d1: restore of the selected rails before the wordline (0.75 ns at tt)
* d2: bitline split before sense enable (+0.75 ns, about 0.45 ns after
*     the wordline)
* d3: latch resolution before close (+0.75 ns)
xd1a  go  vss vss vdd vdd t1  sky130_fd_sc_hd__dlygate4sd3_1
xd1b  t1  vss vss vdd vdd d1  sky130_fd_sc_hd__dlygate4sd3_1
xd2a  d1  vss vss vdd vdd t2  sky130_fd_sc_hd__dlygate4sd3_1
xd2b  t2  vss vss vdd vdd d2  sky130_fd_sc_hd__dlygate4sd3_1
xd3a  d2  vss vss vdd vdd t3  sky130_fd_sc_hd__dlygate4sd3_1
xd3b  t3  vss vss vdd vdd d3  sky130_fd_sc_hd__dlygate4sd3_1
xrst  d3  vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1

* column select, from the clock edge
xcs   go  vss vss vdd vdd csen sky130_fd_sc_hd__buf_2

* wordline enable and precharge release
* pre_b gates 16 column precharges and 4 data-line precharges (about
* 45 um of PMOS gate and 20 fF of metal), so it has its own buf_8.
xac   go d1 vss vss vdd vdd acc sky130_fd_sc_hd__and2_1
xwl   acc vss vss vdd vdd wlen  sky130_fd_sc_hd__buf_2
xpr   acc vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_8

* sense enable, reads only
xsa   wer go d2 vss vss vdd vdd sae_i sky130_fd_sc_hd__and3b_1
xsb   sae_i vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* write enable, for the whole wordline window
xwa   go d1 wer vss vss vdd vdd wen_i sky130_fd_sc_hd__and3_1
xwb   wen_i vss vss vdd vdd wen sky130_fd_sc_hd__buf_4

* refill after close, while d2 is still high
xrf   go d2 vss vss vdd vdd rf_i sky130_fd_sc_hd__and2b_1
xrb   rf_i vss vss vdd vdd refill sky130_fd_sc_hd__buf_2

.ends ctrl
