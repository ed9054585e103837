* ==========================================================================
* write_time.sp  write window of one column slice
* ==========================================================================

.include spice/column.sp
.include spice/ctrl.sp
.include spice/wl_sense.sp

* --------------------------------------------------------------------------
* Supply and stimulus
* --------------------------------------------------------------------------

vdd vdd 0 {vdd}

* clock, rising at 5 and 25 ns
* The edge at 0.2 ns, with CE still low, is the one that the datasheet asks
* for after power-up. The access flop has no reset, and under some mismatch
* samples the operating point left it near its metastable point, from
* which it set itself before the first access.
vclk clk_s 0 pwl(0 0 0.2n 0 0.3n {vdd} 0.6n {vdd} 0.7n 0 5n 0 5.1n {vdd}
+ 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* access enable
vce ce_s 0 pwl(0 0 1n 0 1.1n {vdd})
xbce ce_s 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2

* column select 1, then 2
* The slice has no input registers, so the address changes at the falling
* edges while the decoders are idle.
va0 a0_s 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
va1 a1_s 0 pwl(0 0 15n 0 15.1n {vdd})
xba0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2

* held inputs: row 9 (A[5:2] = 1001), writes only
vhigh high_s 0 {vdd}
vlow  low_s  0 0
xbhigh high_s 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow  low_s  0 0 vdd vdd low  sky130_fd_sc_hd__buf_2

* --------------------------------------------------------------------------
* Control and decode
* --------------------------------------------------------------------------

xclk  clk 0 0 vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xctrl clk_i ce high wlany pre_b wlen hen csen sae wen vdd 0 ctrl

* row path
xpda high low wlen pa0 pa1 pa2 pa3 vdd 0 predecoder
xpdb low high wlen pb0 pb1 pb2 pb3 vdd 0 predecoder
xwl9 pa1 pb2 wl9 vdd 0 wl_driver
xws 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 wlany vdd 0 wl_sense

* unused predecoder outputs
cpa0 pa0 0 2f
cpa2 pa2 0 2f
cpa3 pa3 0 2f
cpb0 pb0 0 2f
cpb1 pb1 0 2f
cpb3 pb3 0 2f

xcd a0 a1 hen csen hdr_b0 hdr_b1 hdr_b2 hdr_b3 tie_b0 tie_b1 tie_b2 tie_b3
+ sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 vdd 0 col_decoder

* --------------------------------------------------------------------------
* Bit slice
* --------------------------------------------------------------------------

xcol0 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 hdr_b0 tie_b0 tie sel0 sel_b0 pre_b dl dlb vdd 0 column
xcol1 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 hdr_b1 tie_b1 tie sel1 sel_b1 pre_b dl dlb vdd 0 column
xcol2 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 hdr_b2 tie_b2 tie sel2 sel_b2 pre_b dl dlb vdd 0 column
xcol3 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 hdr_b3 tie_b3 tie sel3 sel_b3 pre_b dl dlb vdd 0 column

* the other 12 columns' rails on the tie line, about 258 fF each
crails tie 0 3.1p

* write data 0 to select 1, then 1 to select 2, each the complement of
* what the cell holds
vd d_s 0 pwl(0 0 15n 0 15.1n {vdd})
vdb db_s 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
xbd d_s 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbdb db_s 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
xwd  dl dlb d db wen 0 write_driver
xsa  dl dlb sae pre_b sq sqb vdd 0 sense_amp
xout sq sqb q vdd 0 out_latch

* output load
cq    q 0 10f
xload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_4

* wire loads of the array
cwl9  wl9    0 9f
chdr0 hdr_b0 0 16f
chdr1 hdr_b1 0 16f
chdr2 hdr_b2 0 16f
chdr3 hdr_b3 0 16f
csel0 sel0   0 16f
csel1 sel1   0 16f
csel2 sel2   0 16f
csel3 sel3   0 16f
cslb0 sel_b0 0 16f
cslb1 sel_b1 0 16f
cslb2 sel_b2 0 16f
cslb3 sel_b3 0 16f
cpre  pre_b  0 20f
ctie0 tie_b0 0 16f
ctie1 tie_b1 0 16f
ctie2 tie_b2 0 16f
ctie3 tie_b3 0 16f
cdl   dl     0 8f
cdlb  dlb    0 8f

* gates of the other three bits
* The shared lines also drive twelve more columns, three more sense
* amplifiers and write drivers, and three more wordline drivers on each
* used predecoder output. They are lumped here by their gate charge at tt,
* and the wordline also by twelve columns' extracted wire (2.55 fF each).
cxwl9  wl9    0 43f
cxpa1  pa1    0 6f
cxpb2  pb2    0 6f
cxhdr0 hdr_b0 0 12f
cxhdr1 hdr_b1 0 12f
cxhdr2 hdr_b2 0 12f
cxhdr3 hdr_b3 0 12f
cxsel0 sel0   0 3f
cxsel1 sel1   0 3f
cxsel2 sel2   0 3f
cxsel3 sel3   0 3f
cxslb0 sel_b0 0 5f
cxslb1 sel_b1 0 5f
cxslb2 sel_b2 0 5f
cxslb3 sel_b3 0 5f
cxpre  pre_b  0 27f
cxtie0 tie_b0 0 6f
cxtie1 tie_b1 0 6f
cxtie2 tie_b2 0 6f
cxtie3 tie_b3 0 6f
cxsae  sae    0 21f
cxwen  wen    0 10f

* --------------------------------------------------------------------------
* Stored data
* --------------------------------------------------------------------------
* Row 9 holds 0 1 0 1 across selects 0 to 3, and every other cell of a
* column holds the complement of its row 9 cell, so that the unselected
* cells leak against the split. Each cell is set on its low node only.
* The output latch starts at 0, the complement of the first read.

.ic v(xcol0.xcell0.qb)=0  v(xcol0.xcell1.qb)=0  v(xcol0.xcell2.qb)=0  v(xcol0.xcell3.qb)=0
+   v(xcol0.xcell4.qb)=0  v(xcol0.xcell5.qb)=0  v(xcol0.xcell6.qb)=0  v(xcol0.xcell7.qb)=0
+   v(xcol0.xcell8.qb)=0  v(xcol0.xcell9.q)=0   v(xcol0.xcell10.qb)=0 v(xcol0.xcell11.qb)=0
+   v(xcol0.xcell12.qb)=0 v(xcol0.xcell13.qb)=0 v(xcol0.xcell14.qb)=0 v(xcol0.xcell15.qb)=0
.ic v(xcol1.xcell0.q)=0   v(xcol1.xcell1.q)=0   v(xcol1.xcell2.q)=0   v(xcol1.xcell3.q)=0
+   v(xcol1.xcell4.q)=0   v(xcol1.xcell5.q)=0   v(xcol1.xcell6.q)=0   v(xcol1.xcell7.q)=0
+   v(xcol1.xcell8.q)=0   v(xcol1.xcell9.qb)=0  v(xcol1.xcell10.q)=0  v(xcol1.xcell11.q)=0
+   v(xcol1.xcell12.q)=0  v(xcol1.xcell13.q)=0  v(xcol1.xcell14.q)=0  v(xcol1.xcell15.q)=0
.ic v(xcol2.xcell0.qb)=0  v(xcol2.xcell1.qb)=0  v(xcol2.xcell2.qb)=0  v(xcol2.xcell3.qb)=0
+   v(xcol2.xcell4.qb)=0  v(xcol2.xcell5.qb)=0  v(xcol2.xcell6.qb)=0  v(xcol2.xcell7.qb)=0
+   v(xcol2.xcell8.qb)=0  v(xcol2.xcell9.q)=0   v(xcol2.xcell10.qb)=0 v(xcol2.xcell11.qb)=0
+   v(xcol2.xcell12.qb)=0 v(xcol2.xcell13.qb)=0 v(xcol2.xcell14.qb)=0 v(xcol2.xcell15.qb)=0
.ic v(xcol3.xcell0.q)=0   v(xcol3.xcell1.q)=0   v(xcol3.xcell2.q)=0   v(xcol3.xcell3.q)=0
+   v(xcol3.xcell4.q)=0   v(xcol3.xcell5.q)=0   v(xcol3.xcell6.q)=0   v(xcol3.xcell7.q)=0
+   v(xcol3.xcell8.q)=0   v(xcol3.xcell9.qb)=0  v(xcol3.xcell10.q)=0  v(xcol3.xcell11.q)=0
+   v(xcol3.xcell12.q)=0  v(xcol3.xcell13.q)=0  v(xcol3.xcell14.q)=0  v(xcol3.xcell15.q)=0
.ic v(xout.qi)=0 v(xout.qbi)={vdd}

* rail guess
* A guess near the retention rail spares the operating point its gmin
* stepping, about 3 s of the run, at every corner but ss.
.nodeset v(xcol0.vcell)={vdd-0.55} v(xcol0.bl)={vdd-0.55} v(xcol0.blb)={vdd-0.55} v(tie)={vdd-0.55}
.nodeset v(xcol1.vcell)={vdd-0.55} v(xcol1.bl)={vdd-0.55} v(xcol1.blb)={vdd-0.55}
.nodeset v(xcol2.vcell)={vdd-0.55} v(xcol2.bl)={vdd-0.55} v(xcol2.blb)={vdd-0.55}
.nodeset v(xcol3.vcell)={vdd-0.55} v(xcol3.bl)={vdd-0.55} v(xcol3.blb)={vdd-0.55}

* timestep control
* At the default truncation tolerance the access ran up to 0.3 ns late at
* ss, and one sense amplifier resolved the other way than in a run with
* 10 ps steps. trtol=2 stays within 10 ps of that run at under a quarter
* of its cost.
.option trtol=2

.control
set num_threads=1

* A failed operating point must stop the run.
optran 1 1 1 0 10u 0

save v(vdd) v(wl9) v(wen) v(xcol1.xcell9_q) v(xcol1.xcell9_qb) v(xcol2.xcell9_q) v(xcol2.xcell9_qb)
tran 50p 41n 0 2n

strcmp fresh "$curplot" "tran1"
if $fresh <> 0
  echo "write_time: the transient did not run"
  quit 1
end
let finish = vecmax(time)
if finish < 40.9n
  echo "write_time: the transient stopped at $&finish s"
  quit 1
end
let supply = v(vdd)
let half = supply[0] / 2
set half = "$&half"

* --------------------------------------------------------------------------
* Writes
* --------------------------------------------------------------------------
* Write n follows the clock edge at 5 + 20 (n - 1) ns. The cell flips when
* its two nodes cross, and the margin is the time from there to the fall
* of the wordline, which ends the write.

let margins = vector(2)
let flips   = vector(2)
let windows = vector(2)
let errors  = 0
foreach n 1 2
  let edge = 5n + 20n * ($n - 1)
  let check = edge + 15n
  set check = "$&check"
  let t_rise = -1
  let t_fall = -1
  let t_flip = -1
  meas tran t_rise when v(wl9)=$half rise=$n > /dev/null
  meas tran t_fall when v(wl9)=$half fall=$n > /dev/null
  if $n eq 1
    meas tran t_flip when v(xcol1.xcell9_q)=v(xcol1.xcell9_qb) td=$&edge > /dev/null
    meas tran kept find v(xcol1.xcell9_qb) at=$check > /dev/null
  else
    meas tran t_flip when v(xcol2.xcell9_q)=v(xcol2.xcell9_qb) td=$&edge > /dev/null
    meas tran kept find v(xcol2.xcell9_q) at=$check > /dev/null
  end
  let missed = (t_rise lt edge) + (t_fall lt t_rise) + (t_fall gt check)
  if missed > 0
    echo "write_time: write $n has no wordline in its cycle"
    quit 1
  end
  if (t_flip lt edge) + (kept lt $half) > 0
    let errors = errors + 1
    let t_flip = check
  end
  let margins[$n - 1] = 1e9 * (t_fall - t_flip)
  let flips[$n - 1]   = 1e9 * (t_flip - t_rise)
  let windows[$n - 1] = 1e9 * (t_fall - t_rise)
end

let write_margin_ns = vecmin(margins)
let flip_ns   = vecmax(flips)
let window_ns = vecmin(windows)
echo "errors = $&errors"
echo "write_margin_ns = $&write_margin_ns"
echo "flip_ns = $&flip_ns"
echo "window_ns = $&window_ns"
.endc

.end
