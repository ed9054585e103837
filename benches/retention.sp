* ==========================================================================
* retention.sp  array leakage in retention against full vdd
* ==========================================================================

.include spice/column.sp
.include spice/array.sp

* --------------------------------------------------------------------------
* Held rails
* --------------------------------------------------------------------------
* Each rail that feeds the array from vdd is measured on its own. The
* sense amplifiers have a supply of their own, so only what their
* data-line precharge pushes into the array is counted.

vsupply  vdd   0     {vdd}
varray   vdd   avdd  0
vselb    vdd   selb  0
vheader  hdr   0     {vdd}
vsense   sadd  0     {vdd}

* --------------------------------------------------------------------------
* Array and data lines
* --------------------------------------------------------------------------

* wordlines, sel, pre_b, tie_b and sae low
xarr  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  hdr hdr hdr hdr  0 0 0 0  0 0 0 0  selb selb selb selb  0
+     dl0 dl1 dl2 dl3  dlb0 dlb1 dlb2 dlb3  avdd 0  array

xsense0  sdl0  sdlb0  0  0  sq0  sqb0  sadd  0  sense_amp
xsense1  sdl1  sdlb1  0  0  sq1  sqb1  sadd  0  sense_amp
xsense2  sdl2  sdlb2  0  0  sq2  sqb2  sadd  0  sense_amp
xsense3  sdl3  sdlb3  0  0  sq3  sqb3  sadd  0  sense_amp

* data-line ammeters
vdl0   sdl0   dl0   0
vdlb0  sdlb0  dlb0  0
vdl1   sdl1   dl1   0
vdlb1  sdlb1  dlb1  0
vdl2   sdl2   dl2   0
vdlb2  sdlb2  dlb2  0
vdl3   sdl3   dl3   0
vdlb3  sdlb3  dlb3  0

* --------------------------------------------------------------------------
* Stored pattern
* --------------------------------------------------------------------------
* Checkerboard, set on each cell's low node only, so that the pull-ups and
* headers and not a forced high node set every rail.

.ic v(xarr.xcol0.xcell0_q)=0 v(xarr.xcol0.xcell1_qb)=0 v(xarr.xcol0.xcell2_q)=0 v(xarr.xcol0.xcell3_qb)=0
+   v(xarr.xcol0.xcell4_q)=0 v(xarr.xcol0.xcell5_qb)=0 v(xarr.xcol0.xcell6_q)=0 v(xarr.xcol0.xcell7_qb)=0
+   v(xarr.xcol0.xcell8_q)=0 v(xarr.xcol0.xcell9_qb)=0 v(xarr.xcol0.xcell10_q)=0 v(xarr.xcol0.xcell11_qb)=0
+   v(xarr.xcol0.xcell12_q)=0 v(xarr.xcol0.xcell13_qb)=0 v(xarr.xcol0.xcell14_q)=0 v(xarr.xcol0.xcell15_qb)=0
.ic v(xarr.xcol1.xcell0_qb)=0 v(xarr.xcol1.xcell1_q)=0 v(xarr.xcol1.xcell2_qb)=0 v(xarr.xcol1.xcell3_q)=0
+   v(xarr.xcol1.xcell4_qb)=0 v(xarr.xcol1.xcell5_q)=0 v(xarr.xcol1.xcell6_qb)=0 v(xarr.xcol1.xcell7_q)=0
+   v(xarr.xcol1.xcell8_qb)=0 v(xarr.xcol1.xcell9_q)=0 v(xarr.xcol1.xcell10_qb)=0 v(xarr.xcol1.xcell11_q)=0
+   v(xarr.xcol1.xcell12_qb)=0 v(xarr.xcol1.xcell13_q)=0 v(xarr.xcol1.xcell14_qb)=0 v(xarr.xcol1.xcell15_q)=0
.ic v(xarr.xcol2.xcell0_q)=0 v(xarr.xcol2.xcell1_qb)=0 v(xarr.xcol2.xcell2_q)=0 v(xarr.xcol2.xcell3_qb)=0
+   v(xarr.xcol2.xcell4_q)=0 v(xarr.xcol2.xcell5_qb)=0 v(xarr.xcol2.xcell6_q)=0 v(xarr.xcol2.xcell7_qb)=0
+   v(xarr.xcol2.xcell8_q)=0 v(xarr.xcol2.xcell9_qb)=0 v(xarr.xcol2.xcell10_q)=0 v(xarr.xcol2.xcell11_qb)=0
+   v(xarr.xcol2.xcell12_q)=0 v(xarr.xcol2.xcell13_qb)=0 v(xarr.xcol2.xcell14_q)=0 v(xarr.xcol2.xcell15_qb)=0
.ic v(xarr.xcol3.xcell0_qb)=0 v(xarr.xcol3.xcell1_q)=0 v(xarr.xcol3.xcell2_qb)=0 v(xarr.xcol3.xcell3_q)=0
+   v(xarr.xcol3.xcell4_qb)=0 v(xarr.xcol3.xcell5_q)=0 v(xarr.xcol3.xcell6_qb)=0 v(xarr.xcol3.xcell7_q)=0
+   v(xarr.xcol3.xcell8_qb)=0 v(xarr.xcol3.xcell9_q)=0 v(xarr.xcol3.xcell10_qb)=0 v(xarr.xcol3.xcell11_q)=0
+   v(xarr.xcol3.xcell12_qb)=0 v(xarr.xcol3.xcell13_q)=0 v(xarr.xcol3.xcell14_qb)=0 v(xarr.xcol3.xcell15_q)=0
.ic v(xarr.xcol4.xcell0_q)=0 v(xarr.xcol4.xcell1_qb)=0 v(xarr.xcol4.xcell2_q)=0 v(xarr.xcol4.xcell3_qb)=0
+   v(xarr.xcol4.xcell4_q)=0 v(xarr.xcol4.xcell5_qb)=0 v(xarr.xcol4.xcell6_q)=0 v(xarr.xcol4.xcell7_qb)=0
+   v(xarr.xcol4.xcell8_q)=0 v(xarr.xcol4.xcell9_qb)=0 v(xarr.xcol4.xcell10_q)=0 v(xarr.xcol4.xcell11_qb)=0
+   v(xarr.xcol4.xcell12_q)=0 v(xarr.xcol4.xcell13_qb)=0 v(xarr.xcol4.xcell14_q)=0 v(xarr.xcol4.xcell15_qb)=0
.ic v(xarr.xcol5.xcell0_qb)=0 v(xarr.xcol5.xcell1_q)=0 v(xarr.xcol5.xcell2_qb)=0 v(xarr.xcol5.xcell3_q)=0
+   v(xarr.xcol5.xcell4_qb)=0 v(xarr.xcol5.xcell5_q)=0 v(xarr.xcol5.xcell6_qb)=0 v(xarr.xcol5.xcell7_q)=0
+   v(xarr.xcol5.xcell8_qb)=0 v(xarr.xcol5.xcell9_q)=0 v(xarr.xcol5.xcell10_qb)=0 v(xarr.xcol5.xcell11_q)=0
+   v(xarr.xcol5.xcell12_qb)=0 v(xarr.xcol5.xcell13_q)=0 v(xarr.xcol5.xcell14_qb)=0 v(xarr.xcol5.xcell15_q)=0
.ic v(xarr.xcol6.xcell0_q)=0 v(xarr.xcol6.xcell1_qb)=0 v(xarr.xcol6.xcell2_q)=0 v(xarr.xcol6.xcell3_qb)=0
+   v(xarr.xcol6.xcell4_q)=0 v(xarr.xcol6.xcell5_qb)=0 v(xarr.xcol6.xcell6_q)=0 v(xarr.xcol6.xcell7_qb)=0
+   v(xarr.xcol6.xcell8_q)=0 v(xarr.xcol6.xcell9_qb)=0 v(xarr.xcol6.xcell10_q)=0 v(xarr.xcol6.xcell11_qb)=0
+   v(xarr.xcol6.xcell12_q)=0 v(xarr.xcol6.xcell13_qb)=0 v(xarr.xcol6.xcell14_q)=0 v(xarr.xcol6.xcell15_qb)=0
.ic v(xarr.xcol7.xcell0_qb)=0 v(xarr.xcol7.xcell1_q)=0 v(xarr.xcol7.xcell2_qb)=0 v(xarr.xcol7.xcell3_q)=0
+   v(xarr.xcol7.xcell4_qb)=0 v(xarr.xcol7.xcell5_q)=0 v(xarr.xcol7.xcell6_qb)=0 v(xarr.xcol7.xcell7_q)=0
+   v(xarr.xcol7.xcell8_qb)=0 v(xarr.xcol7.xcell9_q)=0 v(xarr.xcol7.xcell10_qb)=0 v(xarr.xcol7.xcell11_q)=0
+   v(xarr.xcol7.xcell12_qb)=0 v(xarr.xcol7.xcell13_q)=0 v(xarr.xcol7.xcell14_qb)=0 v(xarr.xcol7.xcell15_q)=0
.ic v(xarr.xcol8.xcell0_q)=0 v(xarr.xcol8.xcell1_qb)=0 v(xarr.xcol8.xcell2_q)=0 v(xarr.xcol8.xcell3_qb)=0
+   v(xarr.xcol8.xcell4_q)=0 v(xarr.xcol8.xcell5_qb)=0 v(xarr.xcol8.xcell6_q)=0 v(xarr.xcol8.xcell7_qb)=0
+   v(xarr.xcol8.xcell8_q)=0 v(xarr.xcol8.xcell9_qb)=0 v(xarr.xcol8.xcell10_q)=0 v(xarr.xcol8.xcell11_qb)=0
+   v(xarr.xcol8.xcell12_q)=0 v(xarr.xcol8.xcell13_qb)=0 v(xarr.xcol8.xcell14_q)=0 v(xarr.xcol8.xcell15_qb)=0
.ic v(xarr.xcol9.xcell0_qb)=0 v(xarr.xcol9.xcell1_q)=0 v(xarr.xcol9.xcell2_qb)=0 v(xarr.xcol9.xcell3_q)=0
+   v(xarr.xcol9.xcell4_qb)=0 v(xarr.xcol9.xcell5_q)=0 v(xarr.xcol9.xcell6_qb)=0 v(xarr.xcol9.xcell7_q)=0
+   v(xarr.xcol9.xcell8_qb)=0 v(xarr.xcol9.xcell9_q)=0 v(xarr.xcol9.xcell10_qb)=0 v(xarr.xcol9.xcell11_q)=0
+   v(xarr.xcol9.xcell12_qb)=0 v(xarr.xcol9.xcell13_q)=0 v(xarr.xcol9.xcell14_qb)=0 v(xarr.xcol9.xcell15_q)=0
.ic v(xarr.xcol10.xcell0_q)=0 v(xarr.xcol10.xcell1_qb)=0 v(xarr.xcol10.xcell2_q)=0 v(xarr.xcol10.xcell3_qb)=0
+   v(xarr.xcol10.xcell4_q)=0 v(xarr.xcol10.xcell5_qb)=0 v(xarr.xcol10.xcell6_q)=0 v(xarr.xcol10.xcell7_qb)=0
+   v(xarr.xcol10.xcell8_q)=0 v(xarr.xcol10.xcell9_qb)=0 v(xarr.xcol10.xcell10_q)=0 v(xarr.xcol10.xcell11_qb)=0
+   v(xarr.xcol10.xcell12_q)=0 v(xarr.xcol10.xcell13_qb)=0 v(xarr.xcol10.xcell14_q)=0 v(xarr.xcol10.xcell15_qb)=0
.ic v(xarr.xcol11.xcell0_qb)=0 v(xarr.xcol11.xcell1_q)=0 v(xarr.xcol11.xcell2_qb)=0 v(xarr.xcol11.xcell3_q)=0
+   v(xarr.xcol11.xcell4_qb)=0 v(xarr.xcol11.xcell5_q)=0 v(xarr.xcol11.xcell6_qb)=0 v(xarr.xcol11.xcell7_q)=0
+   v(xarr.xcol11.xcell8_qb)=0 v(xarr.xcol11.xcell9_q)=0 v(xarr.xcol11.xcell10_qb)=0 v(xarr.xcol11.xcell11_q)=0
+   v(xarr.xcol11.xcell12_qb)=0 v(xarr.xcol11.xcell13_q)=0 v(xarr.xcol11.xcell14_qb)=0 v(xarr.xcol11.xcell15_q)=0
.ic v(xarr.xcol12.xcell0_q)=0 v(xarr.xcol12.xcell1_qb)=0 v(xarr.xcol12.xcell2_q)=0 v(xarr.xcol12.xcell3_qb)=0
+   v(xarr.xcol12.xcell4_q)=0 v(xarr.xcol12.xcell5_qb)=0 v(xarr.xcol12.xcell6_q)=0 v(xarr.xcol12.xcell7_qb)=0
+   v(xarr.xcol12.xcell8_q)=0 v(xarr.xcol12.xcell9_qb)=0 v(xarr.xcol12.xcell10_q)=0 v(xarr.xcol12.xcell11_qb)=0
+   v(xarr.xcol12.xcell12_q)=0 v(xarr.xcol12.xcell13_qb)=0 v(xarr.xcol12.xcell14_q)=0 v(xarr.xcol12.xcell15_qb)=0
.ic v(xarr.xcol13.xcell0_qb)=0 v(xarr.xcol13.xcell1_q)=0 v(xarr.xcol13.xcell2_qb)=0 v(xarr.xcol13.xcell3_q)=0
+   v(xarr.xcol13.xcell4_qb)=0 v(xarr.xcol13.xcell5_q)=0 v(xarr.xcol13.xcell6_qb)=0 v(xarr.xcol13.xcell7_q)=0
+   v(xarr.xcol13.xcell8_qb)=0 v(xarr.xcol13.xcell9_q)=0 v(xarr.xcol13.xcell10_qb)=0 v(xarr.xcol13.xcell11_q)=0
+   v(xarr.xcol13.xcell12_qb)=0 v(xarr.xcol13.xcell13_q)=0 v(xarr.xcol13.xcell14_qb)=0 v(xarr.xcol13.xcell15_q)=0
.ic v(xarr.xcol14.xcell0_q)=0 v(xarr.xcol14.xcell1_qb)=0 v(xarr.xcol14.xcell2_q)=0 v(xarr.xcol14.xcell3_qb)=0
+   v(xarr.xcol14.xcell4_q)=0 v(xarr.xcol14.xcell5_qb)=0 v(xarr.xcol14.xcell6_q)=0 v(xarr.xcol14.xcell7_qb)=0
+   v(xarr.xcol14.xcell8_q)=0 v(xarr.xcol14.xcell9_qb)=0 v(xarr.xcol14.xcell10_q)=0 v(xarr.xcol14.xcell11_qb)=0
+   v(xarr.xcol14.xcell12_q)=0 v(xarr.xcol14.xcell13_qb)=0 v(xarr.xcol14.xcell14_q)=0 v(xarr.xcol14.xcell15_qb)=0
.ic v(xarr.xcol15.xcell0_qb)=0 v(xarr.xcol15.xcell1_q)=0 v(xarr.xcol15.xcell2_qb)=0 v(xarr.xcol15.xcell3_q)=0
+   v(xarr.xcol15.xcell4_qb)=0 v(xarr.xcol15.xcell5_q)=0 v(xarr.xcol15.xcell6_qb)=0 v(xarr.xcol15.xcell7_q)=0
+   v(xarr.xcol15.xcell8_qb)=0 v(xarr.xcol15.xcell9_q)=0 v(xarr.xcol15.xcell10_qb)=0 v(xarr.xcol15.xcell11_q)=0
+   v(xarr.xcol15.xcell12_qb)=0 v(xarr.xcol15.xcell13_q)=0 v(xarr.xcol15.xcell14_qb)=0 v(xarr.xcol15.xcell15_q)=0

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------
* Plots: tran1 in retention, tran2 at full vdd (hdr_b low), tran3 in
* retention with a tenfold gmin. Currents are averaged over the second
* half of each transient.

.control
set num_threads=1

* A failed operating point must stop the run. The default fallback to a
* transient op would leave the rails wherever its ramp ended.
optran 1 1 1 0 10u 0

* probes
save v(vdd) i(varray) i(vselb) i(vheader)
save i(vdl0) i(vdlb0) i(vdl1) i(vdlb1) i(vdl2) i(vdlb2) i(vdl3) i(vdlb3)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xarr.xcol{$c}.vcell)
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarr.xcol{$c}.xcell{$r}_q) v(xarr.xcol{$c}.xcell{$r}_qb)
  end
end

let gmin_shifted = 10 * $gmin

foreach run retention full shifted

  * hdr_b and gmin
  strcmp is_full $run full
  strcmp is_shifted $run shifted
  if $is_full = 0
    alter vheader dc = 0
  end
  if $is_shifted = 0
    alter vheader dc = $supply
    option gmin = $&gmin_shifted
  end

  tran 1n 100n

  * transient reached its end
  let finish = -1
  let finish = vecmax(time)
  if finish < 99n
    echo "retention: the $run transient did not run"
    quit 1
  end
  let last   = length(time) - 1
  let window = time ge 50n
  let held   = v(vdd)
  let held   = held[last]
  set supply = "$&held"

  * rails and cells
  let rails      = 0 * vector(16)
  let drifts     = 0 * vector(16) + 1
  let resolution = 0 * vector(256)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let rail       = v(xarr.xcol{$c}.vcell)
    let rails[$c]  = rail[last]
    let drifts[$c] = vecmax(window * abs(rail - rail[last]))
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q  = v(xarr.xcol{$c}.xcell{$r}_q)
      let qb = v(xarr.xcol{$c}.xcell{$r}_qb)
      let resolution[16 * $c + $r] = abs(q[last] - qb[last]) / rail[last]
    end
  end
  let drift_uv = 1e6 * vecmax(drifts)
  let resolved = vecmin(resolution)

  * A cell left near q = qb draws crowbar current and hides the share. A
  * drift of 10 uV in 50 ns is about 15 pA into a 70 fF column.
  if resolved < 0.9
    echo "retention: an unresolved cell in the $run run, |q - qb| / vcell = $&resolved"
    quit 1
  end
  if drift_uv > 10
    echo "retention: a rail still moves in the $run run, by $&drift_uv uV"
    quit 1
  end

  * paths from vdd
  * The extracted columns' devices are renumbered, so the headers and
  * precharge are not probed one by one. The array supply carries the
  * headers and the n-well junctions.
  let dataline = i(vdl0) + i(vdlb0) + i(vdl1) + i(vdlb1) + i(vdl2) + i(vdlb2) + i(vdl3) + i(vdlb3)
  let control  = i(vselb)
  if $is_full ne 0
    let control = control - i(vheader)
  end
  let array    = i(varray)
  let total    = array + dataline + control

  let dataline_a  = -1
  let control_a   = -1
  let array_a     = -1
  let total_a     = -1
  meas tran dataline_a  avg dataline  from=50n to=100n > /dev/null
  meas tran control_a   avg control   from=50n to=100n > /dev/null
  meas tran array_a     avg array     from=50n to=100n > /dev/null
  meas tran total_a     avg total     from=50n to=100n > /dev/null
  if array_a <= 0 or total_a <= 0
    echo "retention: $run currents of the wrong sign"
    quit 1
  end
  if dataline_a = -1 or control_a = -1
    echo "retention: $run currents not measured"
    quit 1
  end

end

* --------------------------------------------------------------------------
* Rails and gmin
* --------------------------------------------------------------------------

let runs_drift    = vector(3)
let runs_resolved = vector(3)
let runs_drift[0]    = tran1.drift_uv
let runs_drift[1]    = tran2.drift_uv
let runs_drift[2]    = tran3.drift_uv
let runs_resolved[0] = tran1.resolved
let runs_resolved[1] = tran2.resolved
let runs_resolved[2] = tran3.resolved

let vcell_drift_uv = vecmax(runs_drift)
let resolved_min   = vecmin(runs_resolved)
let gmin_shift_mv  = 1e3 * vecmax(abs(tran3.rails - tran1.rails))
let vcell_mean_v   = mean(tran1.rails)
let vcell_min_v    = vecmin(tran1.rails)
let vcell_max_v    = vecmax(tran1.rails)
let vcell_full_v   = vecmin(tran2.rails)

echo "vcell_mean_v = $&vcell_mean_v"
echo "vcell_min_v = $&vcell_min_v"
echo "vcell_max_v = $&vcell_max_v"
echo "vcell_full_v = $&vcell_full_v"
echo "vcell_drift_uv = $&vcell_drift_uv"
echo "resolved_min = $&resolved_min"
echo "gmin_shift_mv = $&gmin_shift_mv"

if gmin_shift_mv >= 5
  echo "retention: the rail moves by 5 mV or more for a tenfold gmin"
  quit 1
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

let ratio_pct     = 100 * tran1.total_a / tran2.total_a
let retention_pa  = 1e12 * tran1.total_a
let full_pa       = 1e12 * tran2.total_a
let array_pa      = 1e12 * tran1.array_a
let dataline_pa   = 1e12 * tran1.dataline_a
let control_pa    = 1e12 * tran1.control_a
let array_pct     = 100 * array_pa / retention_pa
let dataline_pct  = 100 * dataline_pa / retention_pa

echo "ratio_pct = $&ratio_pct"
echo "retention_pa = $&retention_pa"
echo "full_pa = $&full_pa"
echo "array_pa = $&array_pa"
echo "dataline_pa = $&dataline_pa"
echo "control_pa = $&control_pa"
echo "array_pct = $&array_pct"
echo "dataline_pct = $&dataline_pct"
.endc

.end
