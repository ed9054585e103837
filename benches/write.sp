* ==========================================================================
* write.sp  write margin of one cell on a restored column
* ==========================================================================

.include spice/column.sp

* --------------------------------------------------------------------------
* Restored column
* --------------------------------------------------------------------------

* header switch on, tie open, precharge off, mux leg off, row 0 selected
vdd   vdd   0 {vdd}
vss   vss   0 0
vhdr  hdr_b 0 0
vpre  pre_b 0 {vdd}
vsel  sel   0 0
vselb sel_b 0 {vdd}
vdl   dl    0 {vdd}
vdlb  dlb   0 {vdd}
vwl   wl0   0 {vdd}
vwlo  wloff 0 0

xcol wl0 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wloff wloff wloff wloff hdr_b vdd tie sel sel_b pre_b dl dlb vdd vss column

* data pattern, low node only, cell 0 holding q = 1
.ic v(xcol.xcell0.qb)=0  v(xcol.xcell1.qb)=0  v(xcol.xcell2.q)=0  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0   v(xcol.xcell5.qb)=0  v(xcol.xcell6.q)=0  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0   v(xcol.xcell9.qb)=0  v(xcol.xcell10.q)=0 v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0  v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.qb)=0

* --------------------------------------------------------------------------
* Bitline ramps
* --------------------------------------------------------------------------
* bl falls and writes q = 0, returns, then blb falls and writes q = 1.
* A slow ramp stands in for the DC sweep. In signoff's HSPICE mode every DC
* point is solved afresh, and the cell jumps about 5 mV before its fold.
* Over 10 us the trip lags the fold by about 1 mV. The ramps end at -0.4 V,
* so a cell that needs a negative bitline gets a negative margin.

vbl  xcol.bl  0 pwl(0 {vdd} 20n {vdd} 10.02u -0.4 10.04u {vdd})
vblb xcol.blb 0 pwl(0 {vdd} 10.1u {vdd} 20.1u -0.4 20.12u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10n 20.2u
strcmp fresh "$curplot" "tran1"
if $fresh <> 0
  echo "write: transient did not run"
  quit 1
end
let vcell_min = vecmin(v(xcol.vcell))
echo "vcell_min_v = $&vcell_min"
wrdata curve_write.txt v(xcol.bl) v(xcol.blb) v(xcol.xcell0.q) v(xcol.xcell0.qb)
.endc

.end
