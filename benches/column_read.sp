* ==========================================================================
* column_read.sp  data-line split of one read through the mux leg
* ==========================================================================

.include spice/column.sp
.include spice/wl_driver.sp
.include spice/sense_amp.sp
.include spice/write_driver.sp

* --------------------------------------------------------------------------
* Supply and stimulus
* --------------------------------------------------------------------------
* The column is selected and restored from the start, as after the
* restore step of an access: its tie is open (tie_b high) and its switch
* closed (hdr_b low). Precharge releases and the leg closes at 1 ns, and
* the row select reaches the wordline driver at 2 ns. The tie line is held
* at vdd, the level of this column's restored rail, so the open tie passes
* no current.

vdd vdd 0 {vdd}
vtie tie 0 {vdd}

vhdr  hdr_s  0 0
vpre  pre_s  0 pwl(0 0 1n 0 1.05n {vdd})
vsel  sel_s  0 pwl(0 0 1n 0 1.05n {vdd})
vselb selb_s 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vrow  row_s  0 pwl(0 0 2n 0 2.05n {vdd})
vhigh high_s 0 {vdd}
vlow  low_s  0 0

xbhdr  hdr_s  0 0 vdd vdd hdr_b sky130_fd_sc_hd__buf_4
xbpre  pre_s  0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbtie  high_s 0 0 vdd vdd tie_b sky130_fd_sc_hd__buf_4
xbsel  sel_s  0 0 vdd vdd sel   sky130_fd_sc_hd__buf_4
xbselb selb_s 0 0 vdd vdd sel_b sky130_fd_sc_hd__buf_4
xbrow  row_s  0 0 vdd vdd pb    sky130_fd_sc_hd__buf_2
xbhigh high_s 0 0 vdd vdd pa    sky130_fd_sc_hd__buf_2
xblow  low_s  0 0 vdd vdd low   sky130_fd_sc_hd__buf_2

* --------------------------------------------------------------------------
* Column, row 15 read
* --------------------------------------------------------------------------
* Row 15 is the farthest from the mux. The other rows' wordlines are held
* low, as their drivers hold them.

xwl15 pa pb wl15 vdd 0 wl_driver

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 hdr_b tie_b tie sel sel_b pre_b dl dlb vdd 0 column

* cell 15 holds q = 0 and every other cell the opposite, so that the idle
* cells' access devices leak against the split
.ic v(xcol.xcell15.q)=0
.ic v(xcol.xcell0.qb)=0  v(xcol.xcell1.qb)=0  v(xcol.xcell2.qb)=0  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.qb)=0  v(xcol.xcell5.qb)=0  v(xcol.xcell6.qb)=0  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.qb)=0  v(xcol.xcell9.qb)=0  v(xcol.xcell10.qb)=0 v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.qb)=0 v(xcol.xcell13.qb)=0 v(xcol.xcell14.qb)=0

* --------------------------------------------------------------------------
* Data lines
* --------------------------------------------------------------------------
* Sense amplifier (sae low) and write driver (wen low) of the bit. Each
* data line also carries its wire past four columns and the three idle
* legs: 8 fF as in the array and about 1 fF of extracted leg each.

xsa dl dlb low pre_b sq sqb vdd 0 sense_amp
xwd dl dlb low low low 0 write_driver
cdl  dl  0 11f
cdlb dlb 0 11f

.control
set num_threads=1

* A failed operating point must stop the run.
optran 1 1 1 0 10u 0

save v(vdd) v(wl15) v(dl) v(dlb) v(xcol.bl) v(xcol.blb) v(xcol.vcell)
save v(xcol.xcell15.q) v(xcol.xcell15.qb)

tran 5p 5n

strcmp fresh "$curplot" "tran1"
if $fresh <> 0
  echo "column_read: the transient did not run"
  quit 1
end
let finish = vecmax(time)
if finish < 4.99n
  echo "column_read: the transient stopped at $&finish s"
  quit 1
end

let supply = v(vdd)
let supply = supply[0]
let half   = supply / 2
set half   = "$&half"
let last   = length(time) - 1

* restored start: rail and both data lines at vdd, cell resolved
let rail  = v(xcol.vcell)
let q     = v(xcol.xcell15.q)
let qb    = v(xcol.xcell15.qb)
let start = (rail[0] lt supply - 0.01) + (qb[0] - q[0] lt 0.9 * supply)
if start > 0
  echo "column_read: the column does not start restored with cell 15 holding 0"
  quit 1
end

* wordline edge and splits half a nanosecond later
let wordline = -1
meas tran wordline when v(wl15)=$half rise=1 > /dev/null
if wordline < 0
  echo "column_read: the wordline did not rise"
  quit 1
end
let sample = wordline + 0.5n
set sample = "$&sample"
let data_split = v(dlb) - v(dl)
let bit_split  = v(xcol.blb) - v(xcol.bl)
let split_v    = -1
let bitline_v  = -1
meas tran split_v   find data_split at=$sample > /dev/null
meas tran bitline_v find bit_split  at=$sample > /dev/null

* time from the wordline to a 100 mV data-line split
let reached = -1
meas tran reached when data_split=0.1 rise=1 > /dev/null
if reached < 0
  echo "column_read: the data lines never split by 100 mV"
  quit 1
end

* The read must not disturb the cell.
if q[last] gt 0.2 * supply
  echo "column_read: the read lifted q of cell 15 to $&q[last] V"
  quit 1
end

let split_mv    = 1e3 * split_v
let bitline_mv  = 1e3 * bitline_v
let split_ps    = 1e12 * (reached - wordline)
let q_peak_mv   = 1e3 * vecmax(q)
echo "split_mv = $&split_mv"
echo "bitline_mv = $&bitline_mv"
echo "split_ps = $&split_ps"
echo "q_peak_mv = $&q_peak_mv"
.endc

.end
