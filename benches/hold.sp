* ==========================================================================
* hold.sp  hold margin at the column's retention rail
* ==========================================================================

.include spice/column.sp

* --------------------------------------------------------------------------
* Column in retention
* --------------------------------------------------------------------------

* header switch off, tie closed, precharge on, mux leg off
vdd   vdd   0 {vdd}
vss   vss   0 0
vhdr  hdr_b 0 {vdd}
vpre  pre_b 0 0
vsel  sel   0 0
vselb sel_b 0 {vdd}
vwl   wloff 0 0

* data lines as the sense amplifier's precharge holds them
vdl   dl    0 {vdd}
vdlb  dlb   0 {vdd}

xcol wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wloff wloff wloff wloff hdr_b vss tie sel sel_b pre_b dl dlb vdd vss column

* data pattern and rail guess
* Each cell's low node starts at 0, and its high node, the rail and the
* bitlines start below the deepest retention rail expected. From zero,
* gmin stepping can leave cells at their metastable point, and so can a
* guess above the true rail.
.nodeset v(xcol.xcell0.q)=0  v(xcol.xcell1.qb)=0  v(xcol.xcell2.q)=0  v(xcol.xcell3.qb)=0
.nodeset v(xcol.xcell0.qb)={vdd-0.8} v(xcol.xcell1.q)={vdd-0.8} v(xcol.xcell2.qb)={vdd-0.8} v(xcol.xcell3.q)={vdd-0.8}
.nodeset v(xcol.xcell4.q)=0  v(xcol.xcell5.qb)=0  v(xcol.xcell6.q)=0  v(xcol.xcell7.qb)=0
.nodeset v(xcol.xcell4.qb)={vdd-0.8} v(xcol.xcell5.q)={vdd-0.8} v(xcol.xcell6.qb)={vdd-0.8} v(xcol.xcell7.q)={vdd-0.8}
.nodeset v(xcol.xcell8.q)=0  v(xcol.xcell9.qb)=0  v(xcol.xcell10.q)=0 v(xcol.xcell11.qb)=0
.nodeset v(xcol.xcell8.qb)={vdd-0.8} v(xcol.xcell9.q)={vdd-0.8} v(xcol.xcell10.qb)={vdd-0.8} v(xcol.xcell11.q)={vdd-0.8}
.nodeset v(xcol.xcell12.q)=0 v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.qb)=0
.nodeset v(xcol.xcell12.qb)={vdd-0.8} v(xcol.xcell13.q)={vdd-0.8} v(xcol.xcell14.qb)={vdd-0.8} v(xcol.xcell15.q)={vdd-0.8}
.nodeset v(xcol.vcell)={vdd-0.8} v(xcol.bl)={vdd-0.8} v(xcol.blb)={vdd-0.8}

* low-node ties
* Even so, about one sample in three hundred converged to a cell at its
* metastable point, whose crowbar current drags the rail down. Each low node
* is therefore tied to ground by 1 kohm. In the retention state a low node
* sits some ten nanovolts above ground on its pull-down, so the tie moves it
* by less than that and changes no leakage. The bench stops if the ties
* hold more than 1 uV in all.
rlow0  xcol.xcell0.q     0     1k
rlow1  xcol.xcell1.qb    0     1k
rlow2  xcol.xcell2.q     0     1k
rlow3  xcol.xcell3.qb    0     1k
rlow4  xcol.xcell4.q     0     1k
rlow5  xcol.xcell5.qb    0     1k
rlow6  xcol.xcell6.q     0     1k
rlow7  xcol.xcell7.qb    0     1k
rlow8  xcol.xcell8.q     0     1k
rlow9  xcol.xcell9.qb    0     1k
rlow10 xcol.xcell10.q    0     1k
rlow11 xcol.xcell11.qb   0     1k
rlow12 xcol.xcell12.q    0     1k
rlow13 xcol.xcell13.qb   0     1k
rlow14 xcol.xcell14.q    0     1k
rlow15 xcol.xcell15.qb   0     1k

* --------------------------------------------------------------------------
* Cell under test
* --------------------------------------------------------------------------

* rail and both bitlines on one held node, wordline off
vrail held 0 0
vwlc  wlc  0 0
xcell held held wlc held vdd vss bitcell

* node forcing
* One resistor at a time is closed to 1 ohm. The open one stays at 1e15
* ohm, which draws no more than gmin.
vforce force 0 0
rforq  force xcell.q  1e15
rforqb force xcell.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* retention operating point
* A failed operating point leaves no new plot behind.
op
strcmp fresh "$curplot" "op1"
if $fresh <> 0
  echo "hold: no retention operating point"
  quit 1
end
let retention = v(xcol.vcell)
* cell by cell, since signoff renames xcol.xcellN.q to the extracted
* column's xcol.xcellN_q only where the name is written out
let gaps = vector(16)
let gaps[0] = abs(v(xcol.xcell0.q) - v(xcol.xcell0.qb)) / retention
let gaps[1] = abs(v(xcol.xcell1.q) - v(xcol.xcell1.qb)) / retention
let gaps[2] = abs(v(xcol.xcell2.q) - v(xcol.xcell2.qb)) / retention
let gaps[3] = abs(v(xcol.xcell3.q) - v(xcol.xcell3.qb)) / retention
let gaps[4] = abs(v(xcol.xcell4.q) - v(xcol.xcell4.qb)) / retention
let gaps[5] = abs(v(xcol.xcell5.q) - v(xcol.xcell5.qb)) / retention
let gaps[6] = abs(v(xcol.xcell6.q) - v(xcol.xcell6.qb)) / retention
let gaps[7] = abs(v(xcol.xcell7.q) - v(xcol.xcell7.qb)) / retention
let gaps[8] = abs(v(xcol.xcell8.q) - v(xcol.xcell8.qb)) / retention
let gaps[9] = abs(v(xcol.xcell9.q) - v(xcol.xcell9.qb)) / retention
let gaps[10] = abs(v(xcol.xcell10.q) - v(xcol.xcell10.qb)) / retention
let gaps[11] = abs(v(xcol.xcell11.q) - v(xcol.xcell11.qb)) / retention
let gaps[12] = abs(v(xcol.xcell12.q) - v(xcol.xcell12.qb)) / retention
let gaps[13] = abs(v(xcol.xcell13.q) - v(xcol.xcell13.qb)) / retention
let gaps[14] = abs(v(xcol.xcell14.q) - v(xcol.xcell14.qb)) / retention
let gaps[15] = abs(v(xcol.xcell15.q) - v(xcol.xcell15.qb)) / retention
let split = vecmin(gaps)
if split < 0.5
  echo "hold: a column cell is unresolved, split $&split of a $&retention V rail"
  quit 1
end
let tie = abs(v(xcol.xcell0.q))
let tie = tie + abs(v(xcol.xcell1.qb))
let tie = tie + abs(v(xcol.xcell2.q))
let tie = tie + abs(v(xcol.xcell3.qb))
let tie = tie + abs(v(xcol.xcell4.q))
let tie = tie + abs(v(xcol.xcell5.qb))
let tie = tie + abs(v(xcol.xcell6.q))
let tie = tie + abs(v(xcol.xcell7.qb))
let tie = tie + abs(v(xcol.xcell8.q))
let tie = tie + abs(v(xcol.xcell9.qb))
let tie = tie + abs(v(xcol.xcell10.q))
let tie = tie + abs(v(xcol.xcell11.qb))
let tie = tie + abs(v(xcol.xcell12.q))
let tie = tie + abs(v(xcol.xcell13.qb))
let tie = tie + abs(v(xcol.xcell14.q))
let tie = tie + abs(v(xcol.xcell15.qb))
if tie gt 1u
  echo "hold: the low-node ties hold $&tie V in all"
  quit 1
end
echo "rail_v = $&retention"
echo "split_min = $&split"

* sweep limits
* Vectors of the operating point go out of scope with the next analysis,
* so the limits are kept in variables. The top sits a quarter step past
* the rail to include it.
let step = retention / 100
let top = retention + step / 4
set rail = "$&retention"
set step = "$&step"
set top = "$&top"

* butterfly curves
* signoff runs ngspice in HSPICE mode, where every point of a DC sweep is
* a fresh operating point. The column is restored for the sweeps, so that
* it solves as easily as logic and plays no part in the curves.
alter vhdr dc = 0
alter vrail dc = $rail
alter rforq = 1
dc vforce 0 $top $step
wrdata curve_q.txt v(xcell.q) v(xcell.qb)
alter rforq = 1e15
alter rforqb = 1
dc vforce 0 $top $step
wrdata curve_qb.txt v(xcell.q) v(xcell.qb)
.endc

.end
