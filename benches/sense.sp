* ==========================================================================
* sense.sp  reads of one column slice through the control path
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

* held inputs: row 9 (A[5:2] = 1001), reads only, write data 0
vhigh high_s 0 {vdd}
vlow  low_s  0 0
xbhigh high_s 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow  low_s  0 0 vdd vdd low  sky130_fd_sc_hd__buf_2

* --------------------------------------------------------------------------
* Control and decode
* --------------------------------------------------------------------------

xclk  clk 0 0 vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xctrl clk_i ce low wlany pre_b wlen hen csen sae wen vdd 0 ctrl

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

xcol1 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 hdr_b1 tie_b1 tie sel1 sel_b1 pre_b dl dlb vdd 0 column
xcol2 0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 hdr_b2 tie_b2 tie sel2 sel_b2 pre_b dl dlb vdd 0 column

* the other 14 columns' rails on the tie line, about 258 fF each
crails tie 0 3.6p

* selects 0 and 3 by their mux legs alone
* Their columns take no part in either read but load the data lines with
* their off legs. Each full column costs a quarter of the run's netlist
* expansion, which dominates its CPU time.
xleg0 bl0 blb0 dl dlb sel0 sel_b0 vdd 0 colmux
xleg3 bl3 blb3 dl dlb sel3 sel_b3 vdd 0 colmux
cbl0  bl0  0 20f
cblb0 blb0 0 20f
cbl3  bl3  0 20f
cblb3 blb3 0 20f

xwd  dl dlb low high wen 0 write_driver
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

* gates of the other bits and columns
* The shared lines also drive fourteen more columns, three more sense
* amplifiers and write drivers, and three more wordline drivers on each
* used predecoder output. They are lumped here by their gate charge at tt,
* with the extracted wire of the two columns that selects 0 and 3 leave out.
* The wordline carries fourteen columns' gates and extracted wire
* (3.55 fF each). With the gates alone the slice's split at sense enable
* was 1.4 to 2.5 times the whole macro's.
cxwl9  wl9    0 50f
cxpa1  pa1    0 6f
cxpb2  pb2    0 6f
cxhdr0 hdr_b0 0 19f
cxhdr1 hdr_b1 0 12f
cxhdr2 hdr_b2 0 12f
cxhdr3 hdr_b3 0 19f
cxsel0 sel0   0 3f
cxsel1 sel1   0 3f
cxsel2 sel2   0 3f
cxsel3 sel3   0 3f
cxslb0 sel_b0 0 5f
cxslb1 sel_b1 0 5f
cxslb2 sel_b2 0 5f
cxslb3 sel_b3 0 5f
cxpre  pre_b  0 37f
cxtie0 tie_b0 0 8f
cxtie1 tie_b1 0 6f
cxtie2 tie_b2 0 6f
cxtie3 tie_b3 0 8f
cxsae  sae    0 21f
cxwen  wen    0 10f

* --------------------------------------------------------------------------
* Stored data
* --------------------------------------------------------------------------
* Row 9 holds 1 0 across selects 1 and 2, and every other cell of a
* column holds the complement of its row 9 cell, so that the unselected
* cells leak against the split. Each cell is set on its low node only.
* The output latch starts at 0, the complement of the first read.

.ic v(xcol1.xcell0.q)=0   v(xcol1.xcell1.q)=0   v(xcol1.xcell2.q)=0   v(xcol1.xcell3.q)=0
+   v(xcol1.xcell4.q)=0   v(xcol1.xcell5.q)=0   v(xcol1.xcell6.q)=0   v(xcol1.xcell7.q)=0
+   v(xcol1.xcell8.q)=0   v(xcol1.xcell9.qb)=0  v(xcol1.xcell10.q)=0  v(xcol1.xcell11.q)=0
+   v(xcol1.xcell12.q)=0  v(xcol1.xcell13.q)=0  v(xcol1.xcell14.q)=0  v(xcol1.xcell15.q)=0
.ic v(xcol2.xcell0.qb)=0  v(xcol2.xcell1.qb)=0  v(xcol2.xcell2.qb)=0  v(xcol2.xcell3.qb)=0
+   v(xcol2.xcell4.qb)=0  v(xcol2.xcell5.qb)=0  v(xcol2.xcell6.qb)=0  v(xcol2.xcell7.qb)=0
+   v(xcol2.xcell8.qb)=0  v(xcol2.xcell9.q)=0   v(xcol2.xcell10.qb)=0 v(xcol2.xcell11.qb)=0
+   v(xcol2.xcell12.qb)=0 v(xcol2.xcell13.qb)=0 v(xcol2.xcell14.qb)=0 v(xcol2.xcell15.qb)=0
.ic v(xout.qi)=0 v(xout.qbi)={vdd}

* rail guess
* A guess near the retention rail spares the operating point its gmin
* stepping, about 3 s of the run, at every corner but ss.
.nodeset v(xcol1.vcell)={vdd-0.55} v(xcol1.bl)={vdd-0.55} v(xcol1.blb)={vdd-0.55} v(tie)={vdd-0.55}
.nodeset v(xcol2.vcell)={vdd-0.55} v(xcol2.bl)={vdd-0.55} v(xcol2.blb)={vdd-0.55}
.nodeset v(bl0)={vdd-0.55} v(blb0)={vdd-0.55} v(bl3)={vdd-0.55} v(blb3)={vdd-0.55}

* timestep control
* At the default truncation tolerance the access ran up to 0.3 ns late at
* ss, and one sense amplifier resolved the other way than in a run with
* 10 ps steps. trtol=2 stays within 10 ps of that run at under a quarter
* of its cost.
.option trtol=2

.control
set num_threads=1

* A failed operating point must stop the run. The fallback to a transient
* from zero would leave the cells wherever its ramp ended.
optran 1 1 1 0 10u 0

save v(vdd) v(q) v(sae) v(dl) v(dlb) v(wl9) v(pre_b)
save v(hdr_b0) v(hdr_b1) v(hdr_b2) v(hdr_b3)
* Loops name the extracted column's flat nets (xcell0_q). signoff renames
* xcol0.xcell0.q to them only where the name is written out.
foreach c 1 2
  save v(xcol{$c}.vcell)
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcol{$c}.xcell{$r}_q) v(xcol{$c}.xcell{$r}_qb)
  end
end

tran 50p 41n 0 2n

* transient reached its end
strcmp fresh "$curplot" "tran1"
if $fresh <> 0
  echo "sense: the transient did not run"
  quit 1
end
let finish = vecmax(time)
if finish < 40.9n
  echo "sense: the transient stopped at $&finish s"
  quit 1
end

let supply = v(vdd)
let supply = supply[0]
let half   = supply / 2
set half   = "$&half"
let first  = time lt 4.9n
let k      = mean(first) * length(first) - 1
let last   = length(time) - 1

* --------------------------------------------------------------------------
* Settled state
* --------------------------------------------------------------------------
* Every rail must start below vdd, as the diode holds it, and stay put
* until the first access. The control path must start at rest.

let unsettled = 0
let rails     = vector(2)
let drifts    = vector(2)
foreach c 1 2
  let rail          = v(xcol{$c}.vcell)
  let rails[$c - 1]  = rail[0]
  let drifts[$c - 1] = abs(rail[k] - rail[0])
  let unsettled     = unsettled + (rail[0] gt supply - 0.1) + (rail[0] lt 0.5)
end
foreach c 0 1 2 3
  let select      = v(hdr_b{$c})
  let unsettled   = unsettled + (select[0] lt 0.9 * supply)
end
let unsettled = unsettled + (vecmax(drifts) gt 5m)
let rest      = v(sae)
let unsettled = unsettled + (rest[0] gt 0.1 * supply)
let rest      = v(wl9)
let unsettled = unsettled + (rest[0] gt 0.1 * supply)
let rest      = v(pre_b)
let unsettled = unsettled + (rest[0] gt 0.1 * supply)
if unsettled > 0
  echo "sense: the first point is not the settled retention state"
  print rails drifts
  quit 1
end

* cells resolved before the first access, and kept to the end
let resolution = vector(32)
let flipped    = 0
foreach c 1 2
  let rail = v(xcol{$c}.vcell)
  let odd  = $c eq 1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let true_node = v(xcol{$c}.xcell{$r}_q)
    let comp_node = v(xcol{$c}.xcell{$r}_qb)
    let resolution[16 * $c - 16 + $r] = abs(true_node[k] - comp_node[k]) / rail[k]
    let stored  = ($r eq 9) eq odd
    let flipped = flipped + ((true_node[last] gt comp_node[last]) ne stored)
  end
end
let resolved_min = vecmin(resolution)
if resolved_min < 0.5
  echo "sense: a cell is unresolved at the start, |q - qb| / vcell = $&resolved_min"
  quit 1
end

* --------------------------------------------------------------------------
* Reads
* --------------------------------------------------------------------------
* Read n follows the clock edge at 5 + 20 (n - 1) ns and returns 1, then 0.
* Q must hold the complement 50 ps before the edge and the data 15 ns
* after it. The split is taken towards the data, so a wrong split is
* negative. Vectors made here must not take a saved node's name (q, sae,
* dl), because v(name) in meas would then read the vector.

let splits  = vector(2)
let sensing = vector(2)
let resolve = vector(2)
let errors  = 0
foreach n 1 2
  let data  = ($n eq 1) + ($n eq 3)
  let edge  = 5n + 20n * ($n - 1)
  let early = edge - 50p
  let check = edge + 15n
  set early = "$&early"
  set check = "$&check"

  let q_before = -1
  let q_after  = -1
  let t_sae    = -1
  let t_wl     = -1
  let dl_sae   = -1
  let dlb_sae  = -1
  meas tran q_before find v(q) at=$early > /dev/null
  meas tran q_after  find v(q) at=$check > /dev/null
  meas tran t_sae    when v(sae)=$half rise=$n > /dev/null
  meas tran t_wl     when v(wl9)=$half rise=$n > /dev/null
  meas tran dl_sae   find v(dl)  when v(sae)=$half rise=$n > /dev/null
  meas tran dlb_sae  find v(dlb) when v(sae)=$half rise=$n > /dev/null
  let missed = (q_before eq -1) + (q_after eq -1) + (dl_sae eq -1) + (dlb_sae eq -1)
  let missed = missed + (t_sae lt edge) + (t_sae gt check) + (t_wl lt edge) + (t_wl gt check)
  if missed > 0
    echo "sense: read $n has no sense enable or wordline in its cycle"
    quit 1
  end

  let wrong  = ((q_after gt half) ne data) + ((q_before gt half) eq data)
  let errors = errors + (wrong gt 0)
  let splits[$n - 1]  = 1000 * (2 * data - 1) * (dl_sae - dlb_sae)
  let sensing[$n - 1] = 1e9 * (t_sae - t_wl)

  * A Q that never moves is charged the whole window.
  let t_q = check
  if wrong eq 0
    let t_q = -1
    meas tran t_q when v(q)=$half cross=1 td=$early > /dev/null
  end
  let resolve[$n - 1] = 1e9 * (t_q - t_sae)
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

let split_mv       = vecmin(splits)
let split_read1_mv = splits[0]
let split_read0_mv = splits[1]
let wl_to_sae_ns   = vecmin(sensing)
let resolve_ns     = vecmax(resolve)
let rail_v         = vecmin(rails)

echo "errors = $&errors"
echo "checked_bits = 2"
echo "split_mv = $&split_mv"
echo "split_read1_mv = $&split_read1_mv"
echo "split_read0_mv = $&split_read0_mv"
echo "wl_to_sae_ns = $&wl_to_sae_ns"
echo "resolve_ns = $&resolve_ns"
echo "resolved_min = $&resolved_min"
echo "rail_v = $&rail_v"
echo "flipped_cells = $&flipped"
.endc

.end
