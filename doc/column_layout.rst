=======================
NUNAS Column Layout
=======================

1. Design
=========

One column of the array is drawn: sixteen 6T cells, the header (switch,
diode, tie and rail capacitor), the precharge and equaliser, and one leg
of the 4:1 multiplexer. It matches the subcircuit ``column`` of
spice/column.sp. layout/column.tcl draws it in Magic from the kit's device
generators (the ``sky130::*_draw`` procedures of sky130A.tcl) and plain
wiring paint, under ordinary logic rules, and writes
build/layout/column.gds (``make layout``). The same target places two
columns side by side (layout/column_pair.tcl,
build/layout/column_pair.gds) to check the shared edge and the coupling
across it. No GDS is committed.

The sizes of the layout of commit df93d21 are given below, from the
script's log and the GDS bounding boxes of ``make layout``.

=================  ===================  ==============================
Item               Size (um)            Note
=================  ===================  ==============================
Cell               9.51 x 2.50          23.8 um2
Column             9.51 x 52.745        cells 40.00, periphery 12.745
Bounding box       504.9 um2            n-well 0.345 um past row 15
Pair               19.02 x 52.745       two columns at 9.51 um pitch,
                                        bounding box 1009.8 um2
=================  ===================  ==============================

The column kept its pitch. It is 0.105 um taller than the layout of
commit 52e1544 (52.64 um, bounding box 503.9 um2), whose tie was one
upright 1.00 um finger. The 4.00 um tie is drawn as two 2.00 um fingers
turned by a quarter (Section 3), so the fingers' width runs across the
column. A scratch copy of the script with the two fingers upright passed
Magic's DRC at a column height of 54.025 um, because each finger's width
then adds to the height and the tie's gate poly needs 0.21 um to the
gates of the precharge and the switch.

Device sizes are variables at the top of the script (``tie_w``,
``tie_l``, ``tie_nf``, ``cap_w`` and ``cap_l`` for the tie and the rail
capacitor), and the rows below them follow the drawn devices. On the
upright one-finger tie of commit fddcfcd the column was drawn with tie
widths of 0.84 and 1.26 um and a tie length of 0.18 um, and on that
layout with capacitor widths of 2.50 and 3.50 um and capacitor lengths of
1.00 and 1.50 um, one change at a time. Each drawing passed Magic's DRC.
LVS was not run on them, as the schematic kept its sizes. A 4.00 um
capacitor fails DRC, because the substrate taps beside it are then
pushed within 0.27 um of the mux NMOS. A new size of the header diode is
one edit as well: its source sits under the vdd rail and its drain is
wired back to the vcell rail, so neither rail moves.

2. Cell
=======

Each device is a generator cell of its own. The script reads its contacts,
gate contacts and diffusion back from the cell's .mag file and places it by
the middle of its diffusion, because the generator draws a device with its
gate contact on one side only off its origin.

The left half of the cell holds the access device, the three pull-down
fingers and the pull-up. The right half is the same drawing turned by 180
degrees about the cell's centre, so the two halves are alike and bl and
blb see the same wiring. The two pull-ups share one vcell contact on the
centre line. Each storage node runs on metal 1 from its drains to the
other half's gate contacts, above the devices for q and below them for
qb. The three fingers of each pull-down are drawn as one three-finger
device of 1.0/0.18 um fingers, with their gate contacts joined by a bar of
poly, li and metal 1.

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
            periphery (pre_b, tie_b, hdr_b, sel, sel_b), the rail
            capacitor's gate wire, the vdd strap of the mux row
metal 2     vertical rails: bl, blb, vss (two), vdd (two), vcell, and
            dl, dlb below the cells, the tie's source bar
metal 3     wordlines, one across each cell's centre, and the tie line
==========  ========================================================

3. Periphery
============

Below row 0 the periphery holds, from the cells down: the equaliser, the
precharge device with pre_b above it, the tie_b line, the tie with an
n-well tap, the header switch with hdr_b below it, the diode, sel_b, the
mux PMOS under the bitline rails, sel, and the mux NMOS with the rail
capacitor between them. The PMOS rows share one n-well with the cells'
band. The precharge, equaliser, switch, mux legs and rail capacitor are
mirrored about the centre line. The diode and the tie are not, and both
sit off the bitline rails.

The devices are listed below, with the width of one finger.

==============  ===================  =========  =======  ===================
Device          Model                W/L (um)   Fingers  Between (gate)
==============  ===================  =========  =======  ===================
Equaliser       pfet_01v8            0.42/0.15  1        bl, blb (pre_b)
Precharge       pfet_01v8            0.42/0.15  2        bl, blb to vcell
                                                         (pre_b)
Tie             pfet_01v8            2.00/0.15  2        vcell to tie (tie_b)
Switch          pfet_01v8_hvt        2.50/0.15  2        vdd to vcell (hdr_b)
Diode           pfet_01v8_hvt        0.42/1.00  1        vdd to vcell (vcell)
Rail capacitor  nfet_01v8            3.00/1.20  1        vss (vcell)
Mux PMOS, two   pfet_01v8_hvt        0.84/0.15  1 each   bl, blb to dl, dlb
                                                         (sel_b)
Mux NMOS, two   nfet_01v8            0.84/0.15  1 each   bl, blb to dl, dlb
                                                         (sel)
==============  ===================  =========  =======  ===================

The precharge is one two-finger device whose middle contact is the shared
vcell contact, and its outer contacts are wired on metal 1 to the bitline
rails.

The tie is one two-finger device turned by a quarter, like the rail
capacitor, so that its fingers run across the column and its three
contact rows lie along it. Its diffusion runs from 0.40 um left of the
centre line to 1.60 um right of it. The middle row is the shared drain
and takes a via onto the vcell rail. The outer rows are the two sources.
Each has a via onto a short metal 2 bar in the gap between the right vdd
and vss rails, which is the only gap near the centre wide enough for the
via landings, and the bar is stacked up to metal 3 at the row's centre.
The tie line is a 0.40 um metal 3 strip over the tie row, from edge to
edge. The two gate contacts sit at the right end of the fingers, joined
by a bar, and a metal 1 stub runs from the bar up to the tie_b line.
tie_b runs at the metal 1 spacing below the precharge, and the tie's
upper source via sits at the metal 1 spacing below tie_b. An n-well tap
in the left gap between the vdd and vss rails shares the row and is
joined to the left vdd rail on metal 2.

Magic extracts the tie as two pfet_01v8 devices of 2.0/0.15 um between
vcell and tie, and LVS compares them, as parallel fingers, with the
schematic's device of 4.0 um in two fingers (spice/header.sp).

The rail capacitor is turned by a quarter, so that its 3.00 um width runs
across the column between the two mux NMOS, below sel. Its gate is
contacted at both ends, and a metal 1 wire between the contact rows joins
both contacts to a via onto the vcell rail, which runs down to it past the
mux rows. Both contact rows are wired by vias to the vss rails and join
them. The mux NMOS take their gate contact on top, so sel runs between
the mux PMOS and the capacitor. A substrate tap on each side, joined to
its vss rail on metal 2, sits between the capacitor and the mux NMOS.

The two vdd rails are joined on metal 1 between the n-well taps of the mux
PMOS row. Without that strap, LVS finds the right half of the switch
reaching vdd only through the well, because no other metal of the column
joins the two rails.

pre_b, the tie line, the wordlines and the periphery's n-well run to both
edges of the column and join those of its neighbours. The tie_b, hdr_b,
sel and sel_b lines end 0.07 um inside each edge, because neighbouring
columns have different selects (Section 7).

4. Ports
========

Every port of ``.subckt column`` is labelled on metal in the top cell, in
the order ``wl0 .. wl15 hdr_b tie_b tie sel sel_b pre_b dl dlb vdd vss``.
The ports are placed as follows.

===============  ========  ========================================
Port             Layer     Place
===============  ========  ========================================
wl0 .. wl15      metal 3   left end of each cell's wordline
tie              metal 3   left end of the tie line
pre_b, tie_b     metal 1   left end of the periphery's lines
hdr_b            metal 1   left end of the periphery's line
sel, sel_b       metal 1   left end of the periphery's lines
dl, dlb          metal 2   bottom edge
vss              metal 2   bottom edge, right vss rail
vdd              metal 2   left vdd rail, beside the mux PMOS
===============  ========  ========================================

5. Checks
=========

signoff/column.toml lists two cells, the column and the pair. signoff
checks DRC, LVS and the extraction of each. A deck bench simulates the
cells that it instantiates and a command bench reads the netlists of the
cells that its ``cell`` key names. So column_read and fingers run on the
column alone and coupling on the pair alone, and no row of the column is
run on the pair.

``signoff run signoff/column.toml -j 3`` on commit df93d21 ended SIGNOFF
PASS. Its checks gave the following.

===================  ===============================================
Check                Result
===================  ===============================================
drc                  no violation in either cell, in the kit's
                     KLayout deck and in Magic's full rules (antenna
                     and density not run)
lvs                  column: 107 devices and 26 ports match; pair:
                     214 devices and 30 ports match (parallel
                     fingers compare as one device)
pex                  column 189.1 fF, pair 375.4 fF of wiring,
                     capacitance only
read_split_time      57.29 ps (ff), 78.05 ps (tt), 119.99 ps (ss),
                     limit 500 ps
pulldown_bin         0 of 96 fingers off the 1.0/0.18 um bin
neighbour_coupling   97.5 mV, limit 120 mV (met, Section 7)
faults               the planted fault is caught by lvs
===================  ===============================================

The limit of neighbour_coupling is the coupling ratio that the macro's
sense goals take, 120 mV for a 1.98 V fall or 0.0606. The goals ask the
mean data-line split at sense enable, less four sigmas of the combined
spread of the split and the amplifier's offset, less this ratio times
the largest fall of a facing neighbour bitline before sense enable in the
function testbench, to leave at least 10 mV for the amplifier's mean
offset, at every corner and at fs, 1.62 V (the sense rows of
signoff/nunas.toml).

The row read_split_time is printed by benches/column_read.sp. The
extracted column is selected and restored, as after the restore step of
an access: tie_b is high, so the tie is open, and hdr_b is low. The tie
line is held at vdd by a source, the level of the column's own restored
rail, so the open tie passes no current. Precharge releases and the leg
closes, and the project's wordline driver raises wl15. Cell 15, the
farthest from the mux, holds 0 and every other cell the opposite. The
data lines carry the sense amplifier, the write driver and 11 fF of wire
and idle legs. The figure is the time from the wordline's 50 % point to a
100 mV split of dl and dlb, against the 0.5 ns of the access budget. Half
a nanosecond after the wordline the split is 851 mV at ss, and the cell's
low node rises by at most 61 mV (ff). The split comes 0.06 ps (ff) to
0.12 ps (ss) later than the 57.23, 77.97 and 119.87 ps of the 1.00 um tie
layout (commit 52e1544).

6. Extracted capacitance
========================

The extraction carries capacitance only. The table sums each net's
capacitance to every other net of the extracted column
(build/extracted/column.spice, written by ``make
build/layout/column_merged.spice`` on commit df93d21), with the capacitor
reader of harness/coupling.py. With the precharge on, vcell, bl and blb
are one node, and the capacitance between them drops out of its sum. The
figures of the 1.00 um tie come from the same target on commit 52e1544.

=====================  ==========  ============
Net                    Extracted   1.00 um tie
                       (fF)        (fF)
=====================  ==========  ============
bl                     12.66       12.62
blb                    12.67       12.63
vcell                  20.77       20.24
vcell, bl and blb      45.61       44.98
tie                    3.34        1.91
tie_b                  2.64        1.98
pre_b                  2.36        2.35
hdr_b                  1.98        1.97
dl, dlb                1.09        1.09
wl0                    2.53        2.53
xcell0_q               3.21        3.21
=====================  ==========  ============

These are wiring capacitances. The device capacitances, among them the
rail capacitor's gate (about 30 fF by spice/header.sp) and the tie's own
junctions, are in the kit's models and not in these sums. vcell gained
0.53 fF, because the tie's source rows lie on both sides of its drain
row, and vcell's coupling to the tie line rose from 0.24 to 0.83 fF. Of
each bitline's 12.66 fF, 0.39 fF is to tie_b and 0.64 fF to pre_b. The
tie sits on blb's side of the centre line, and blb carries 8 aF more than
bl.

The tie line of one column carries 3.34 fF, of which 0.85 fF is to vss,
0.82 fF to vdd, 0.83 fF to the column's own vcell and 0.40 fF to tie_b.
The source rows and their metal 2 bar add 1.43 fF to the 1.91 fF of the
strip over the 1.00 um tie. The array's tie line is sixteen such strips,
about 53 fF of wiring before the ties' source junctions. The array's
other wire loads (spice/array.sp) overlap the part of their wires that
the extracted columns carry, so the array is somewhat pessimistic.

Magic writes an area of 20.78 um2 and a perimeter of 179.2 um for the
rail capacitor's source, far more than the 0.87 um2 that is drawn. The
source and the body are both on vss, so that junction carries no current
and loads no signal.

7. Abutted pair
===============

layout/column_pair.tcl loads the drawn column and places it twice,
turned alike, at the pitch of its bounding box (9.51 um), as columns 0
and 1 of the array. It draws nothing of the column again. It copies the
column's port labels into its top cell with the names of
spice/column_pair.sp, which spice/make_levels.py types out from the same
column lines as spice/array.sp. The ports are listed below.

=================================  ========================================
Port                               Labelled in
=================================  ========================================
wl0 .. wl15, pre_b, tie            left column, joined across the edge
hdr_b0, tie_b0, sel0, sel_b0       left column
hdr_b1, tie_b1, sel1, sel_b1       right column
dl0, dlb0                          both columns, joined by the level above
vdd, vss                           both columns, joined by the level above
=================================  ========================================

The configuration names dl0, dlb0, vdd and vss as joined, since the data
lines and rails of the two columns meet only in the array's wiring. The
tie lines of the two columns meet at the shared edge, so ``tie`` needs no
such entry, and LVS finds it as one port. The array's decoder drives each
column's tie_b, hdr_b, sel and sel_b apart, and LVS finds them apart in
the pair. How the array reaches each column's own lines is not drawn.

A half-selected column discharges one of its bitlines by up to VDD while
the selected neighbour's split is sensed. The facing bitlines are blb of
the left column and bl of the right one, whose metal 2 rails lie 1.51 um
apart (1.77 um between centres) over 51.4 um. The victim is read through
its closed leg, so it carries the data line as well, taken as 12 fF: the
8 fF of data-line wire of spice/array.sp and about 4 fF of diffusion of
the four legs, the sense amplifier and the write driver. The bitline's
own device diffusion is left out, which overstates the figure.
harness/coupling.py reads the pair's extraction and gives the following
at 1.98 V, the highest supply, in the run on commit df93d21.

========================================  ==========
Figure                                    Value
========================================  ==========
Coupling of the facing bitlines           1.224 fF
Victim bitline, extracted total           12.86 fF
Victim with the data-line load            24.86 fF
coupling_mv                               97.5 mV
Limit                                     120 mV
========================================  ==========

The facing bitlines themselves are the largest coupling between a bitline
of one column and any net of the other. The next is 2.5 aF (tie_b of the
other column). harness/coupling.py counts tie_b with its own column and
the tie line as shared. The coupling rose by 3 aF from the 1.2215 fF of
the 1.00 um tie layout (commit 52e1544), whose rails were 0.105 um
shorter.

The row is met with 22.5 mV to spare. On the same victim the limit is
reached at 1.51 fF. Any further change at the column's edge must be
checked against this row. A shield cannot be drawn, because the cells
leave 0.4 um of metal 2 between the wordline stubs of two neighbours,
short of a shield rail with its spacing on both sides (0.42 um).

8. Pull-down fingers
====================

The kit's off current of nfet_01v8 follows its width bin, so each
pull-down finger must stay a 1.0/0.18 um device after extraction. The
extraction of commit df93d21 holds 96 pull-down fingers, six in each of
the 16 cells, each with w=1 and l=0.18, and no merged device.
harness/finger_check.py counts them and the row pulldown_bin of
signoff/column.toml holds the count of fingers off the bin at 0 in every
run.

9. Planted fault
================

tests/faults/pulldown_finger_open.patch leaves the first pull-down
finger's drain of every half-cell off the storage node, a loop that
starts one drain too late. Each half-cell then holds on two fingers, and the
first pulls a floating contact to vss. The patch was taken again against
the script of commit df93d21, and the run on that commit caught it with
LVS (99 nfet_01v8 in the layout against 67 in the schematic, counting
parallel fingers as one).

10. Back in the array
=====================

signoff/nunas.toml lists ``column`` as a [[cell]] with its layout, so every
bench that instantiates the column simulates the extracted netlist in place
of the deck's copy of spice/column.sp. The extracted column's nets are flat
(xcell0_q, not xcell0.q), so the whole-macro decks, the retention bench
and loops in the sense bench name them so.

The macro's configuration simulates the extraction with each pull-down's
three fingers merged into one device of nf=3 (build/layout/column_merged.spice).
``make`` writes it with layout/merge_fingers.py from the netlist of
``signoff extract signoff/column.toml column``, and the cell's ``extracted``
key in signoff/nunas.toml names it. The kit's models bin such a device by
its 1.0 um finger, as they bin the schematic's cell. ``make
build/layout/column_merged.spice`` on commit df93d21 merged 66 fingers, so
the merged column has 107 devices instead of 173. The switch and the tie
each become one device of nf=2, as in spice/header.sp. The column's own
configuration keeps Magic's netlist, so pulldown_bin still counts the
separate fingers.

The tie's 2.0/0.15 um fingers were checked in ngspice with the kit's
models as signoff includes them, at sf, 1.62 V, 0 C with the gate at 0 V
and the drain at 1.05 V. The device of 4.0 um in two fingers passes
299.7 uA, once as written in spice/header.sp and once as merged, against
307.9 uA for two separate 2.0 um devices as in Magic's netlist. The
column's own benches therefore see a tie 2.7 % stronger than the
macro's.

The benches of signoff/nunas.toml take the column with the ports of
Section 4. Of them, only the access bench has run on the layout of commit
df93d21, at ss (``signoff sim signoff/nunas.toml access --corner ss``).
The results are given below, against the same run on commit 52e1544.

==========================================  ===========  ===========
Figure at ss, 0 C                           4.0 um tie   1.0 um tie
==========================================  ===========  ===========
Access time, 1.62 V                         3.30 ns      3.32 ns
Restore margin, 1.62 V                      0.099 ns     0.096 ns
Restore margin, 1.98 V                      0.028 ns     0.037 ns
Restore violations, both supplies           0            0
==========================================  ===========  ===========

The restore margin is the time by which the selected rail is within
50 mV of VDD before the wordline rises. At 1.98 V it lost 9 ps. hdr_b
falls only once tie_b has risen, and in a deck of the column decoder
alone at ss, 1.62 V, 0 C, with four tie gates and four switches on its
lines, hdr_b fell 10 ps later with the 4 um ties and NAND PMOS than with
the 1 um ties and 3 um PMOS. The rail spread before the next clock edge at sf,
1.62 V, 0 C was not measured on this layout.

11. What was run
================

The commands for the present layout were run on commit df93d21, on at
most three cores:

- ``make all``, which drew the column and the pair and wrote the merged
  extraction.
- ``signoff run signoff/column.toml -j 3`` (SIGNOFF PASS), for the
  figures of Sections 5 to 9.
- ``make figure``, for the picture in the NUNAS datasheet.
- ``python3 -m pytest -q tests`` (248 passed).
- ``signoff sim signoff/nunas.toml access --corner ss``, for Section 10.

``make all``, the column's sign-off run and the access run were repeated
on commit 52e1544 for the figures of the 1.00 um tie. The capacitance
sums of Section 6 and the cross-edge couplings of Section 7 were taken
over the netlists of those runs. The tie and capacitor sizes of Section 1
and the upright two-finger tie were drawn in scratch copies of the script
and checked with Magic's DRC only. The tie's model check and the column
decoder's deck of Section 10 were separate ngspice decks.
