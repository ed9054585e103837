=======================
NUNAS Column Layout
=======================

1. Design
=========

One column of the array is drawn: sixteen 6T cells, the header, the
precharge and equaliser, and one leg of the 4:1 multiplexer. It matches the
subcircuit ``column`` of spice/column.sp. layout/column.tcl draws it in
Magic from the kit's device generators (the ``sky130::*_draw`` procedures
of sky130A.tcl) and plain wiring paint, under ordinary logic rules, and
writes build/layout/column.gds (``make layout``). The GDS is not committed.

The sizes are given below.

=================  ===================  =============================
Item               Size (um)            Note
=================  ===================  =============================
Cell               9.51 x 2.50          23.8 um2
Column             9.51 x 51.14         cells 40.00, periphery 11.14
Bounding box       489.6 um2            taps and wells past both ends
=================  ===================  =============================

Device sizes are variables at the top of the script. A new size of the
header diode is one edit there (and in spice/header.sp): its source sits
under the vdd rail and its drain is wired back to the vcell rail, so
neither rail moves. Diodes of 0.42/0.15, 0.42/0.30, 0.42/0.50,
0.60/0.70, 0.42/1.00, 0.84/2.00 and 0.42/3.00 um were drawn and passed
DRC and LVS in a scratch copy.

2. Cell
=======

Each device is a generator cell of its own. The script reads its contacts,
gate contacts and diffusion back from the cell's .mag file and places it by
the middle of its diffusion, because the generator draws a device with its
gate contact on one side only off its origin.

The left half of the cell holds the access device, the three pull-down
fingers and the pull-up. The right half is the same drawing turned by 180
degrees about the cell's centre, so the two halves are alike and bl and
blb see the same wiring (both extract to 12.29 fF). The two pull-ups share
one vcell contact on the centre line. Each storage node runs on metal 1
from its drains to the other half's gate contacts, above the devices for q
and below them for qb. The three fingers of each pull-down are drawn as
one three-finger device of 1.0/0.18 um fingers, with their gate contacts
joined by a bar of poly, li and metal 1.

Neighbouring cells are mirrored about their common edge. The substrate taps
(vss) and the n-well taps (vdd) sit on that edge and are shared by both
cells, and the n-well runs as one band down the centre of the column. The
n-wells are tied to vdd only and the substrate to vss only.

The layers are used as follows.

==========  ========================================================
Layer       Use
==========  ========================================================
li          device contacts and gate-contact bars
metal 1     storage nodes, wordline jogs, control lines of the
            periphery (pre_b, hdr_b, sel, sel_b)
metal 2     vertical rails: bl, blb, vss (two), vdd (two), vcell, and
            dl, dlb below the cells
metal 3     wordlines, one across each cell's centre
==========  ========================================================

3. Periphery
============

Below row 0 the periphery holds, from the cells down: the equaliser, the
two precharge devices sharing their vcell contact (pre_b joins both rows),
a row of n-well taps that also joins the two vdd rails, the header switch
(two 2.0 um fingers with vcell in the middle) and the diode, the PMOS and
then the NMOS of the mux leg under the bitline rails, and substrate taps
joined on metal 1. The PMOS rows share one n-well with the cells' band.

4. Ports
========

Every port of ``.subckt column`` is labelled on metal in the top cell.

===============  ========  ========================================
Port             Layer     Place
===============  ========  ========================================
wl0 .. wl15      metal 3   left end of each cell's wordline
pre_b, hdr_b     metal 1   left end of the periphery's lines
sel, sel_b       metal 1   left end of the periphery's lines
dl, dlb          metal 2   bottom edge
vss              metal 2   bottom edge, right vss rail
vdd              metal 2   left vdd rail, beside the mux PMOS
===============  ========  ========================================

5. Checks
=========

``signoff run signoff/column.toml -j 1`` on commit a435634 ended
SIGNOFF PASS. Its checks gave the following.

===============  ===============================================
Check            Result
===============  ===============================================
drc              no violation, in the kit's KLayout deck and in
                 Magic's full rules (antenna and density not run)
lvs              169 devices and 24 ports match (the switch's two
                 fingers compare as one device)
pex              179.8 fF of wiring, capacitance only
read_split_time  57.5 ps (ff), 78.2 ps (tt), 120.0 ps (ss),
                 limit 500 ps
pulldown_bin     0 fingers off the 1.0/0.18 um bin
faults           the planted fault is caught by lvs
===============  ===============================================

The row read_split_time is printed by benches/column_read.sp. The
extracted column is restored (hdr_b low), precharge releases and the leg
closes, and the project's wordline driver raises wl15. Cell 15, the
farthest from the mux, holds 0 and every other cell the opposite. The
data lines carry the sense amplifier, the write driver and 11 fF of wire
and idle legs. The figure is the time from the wordline's 50 % point to a
100 mV split of dl and dlb, against the 0.5 ns of the access budget. Half
a nanosecond after the wordline the split is 842 mV at ss, and the cell's
low node rises by at most 61 mV (ff).

6. Extracted capacitance
========================

The extraction carries capacitance only. The column netlist lost its
estimated 10 fF loads on bl, blb and vcell. The table sums each net's
capacitance to every other net of the extracted column.

=============  ==========  =========
Net            Extracted   Estimate
               (fF)        (fF)
=============  ==========  =========
bl             12.29       10
blb            12.29       10
vcell          17.12       10
dl, dlb        1.00        none
wl0            2.55        none
xcell0_q       3.21        none
=============  ==========  =========

The array's own wire loads (spice/array.sp) are unchanged. Its wordline,
select and data-line estimates now overlap the part of those wires that the
extracted columns carry, so the array is somewhat pessimistic.

7. Pull-down fingers
====================

The kit's off current of nfet_01v8 follows its width bin, so each
pull-down finger must stay a 1.0/0.18 um device after extraction. The
extraction holds 96 pull-down fingers, six in each of the 16 cells, each
with w=1 and l=0.18, and no merged device. The same holds in the netlist
that the access bench simulated (build/lay_access). benches/finger_check.py
counts them and the row pulldown_bin of signoff/column.toml holds the
count of fingers off the bin at 0 in every run.

8. Planted fault
================

tests/faults/pulldown_finger_open.patch leaves the first pull-down
finger's drain of every half-cell off the storage node, a loop that
starts one drain too late. Each half-cell then holds on two fingers, and the
first pulls a floating contact to vss. signoff run caught it with LVS (98
nfet_01v8 in the layout against 66 in the schematic, counting parallel
fingers as one).

9. Back in the array
====================

signoff/nunas.toml lists ``column`` as a [[cell]] with its layout, so every
bench that instantiates the column simulates the extracted netlist in place
of the deck's copy of spice/column.sp (checked in the runs' cells.spice).
The extracted column's nets are flat (xcell0_q, not xcell0.q), so the
whole-macro decks, the retention bench and loops in the sense bench name
them so, and they no longer run on the column's schematic. The retention
bench no longer splits header and precharge current device by device,
because the extracted devices are renumbered. It prints the array supply's
current (headers and n-wells) and the data-line current.

The macro's configuration simulates the extraction with each pull-down's
three fingers merged into one device of nf=3 (build/layout/column_merged.spice).
``make`` writes it with layout/merge_fingers.py from the netlist of
``signoff extract signoff/column.toml column``, and the cell's ``extracted``
key in signoff/nunas.toml names it. The kit's models bin such a device by
its 1.0 um finger, as they bin the schematic's cell. The merged column has
105 devices instead of 170 and the whole macro 2658 MOSFETs instead of
3682, so each Newton iteration of a whole-macro bench takes about a third
less time. The column's own configuration keeps Magic's netlist, so
pulldown_bin still counts the separate fingers. On the merged column the
access bench gave 3.5888 ns at ss (3.5891 ns on separate fingers, run F)
and the retention bench 29.14 % at tt and 70 C (29.08 %).

The figures below come from the extracted column with every other block
as its schematic.

==========================  =========  ===================  ==============
Figure                      Value      Corner               Limit
==========================  =========  ===================  ==============
access.tacc_ns              3.589 ns   ss, 1.62 V, 0 C      at most 6 ns
retention.ratio_pct         29.08 %    tt, 1.8 V, 70 C      at most 40 %
retention.retention_pa      316.4 pA   tt, 1.8 V, 70 C      none
retention.full_pa           1088 pA    tt, 1.8 V, 70 C      none
function.errors             0 of 216   tt, 1.8 V, 27 C      0
==========================  =========  ===================  ==============

At tt the function bench's settled retention rail was 1.329 V, the
restore margin 0.32 ns and the largest wordline delay 1.98 ns, and the
half-selected rails sagged by at most 0.5 mV. It ran on the layout of
commit 62d8e0f, whose header diode was wired the other way round (source
jogged to the vdd rail); the access and retention figures are from the
final layout.

The retention share was 31.7 % on the schematic, with the estimated
diffusion areas of one finger per device. The drawn fingers share their
drain and source diffusions, and the cause of the lower extracted share
was not analysed further.

10. What was run
================

The commands were, each on one core:

- ``signoff run signoff/column.toml -j 1`` (the whole column
  configuration, with its fault).
- ``signoff sim signoff/nunas.toml access --corner ss -j 1 --out
  build/lay_access``.
- ``signoff sim signoff/nunas.toml retention --corner tt --at temp=70 -j 1
  --out build/lay_ret``.
- ``signoff sim signoff/nunas.toml function --corner tt -j 1 --out
  build/lay_fn`` (about 21 CPU-minutes).
- ``signoff sim signoff/nunas.toml hold --corner tt -j 2 --out
  build/lay_hold`` (the hold margin on the extracted column's rail).

The function bench was not run at ss, ff, sf or fs, and the energy, sense,
read and write benches were not run on the extracted column. The whole
``signoff run signoff/nunas.toml`` was not run here.
