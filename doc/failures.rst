=====================================
NUNAS Design Failures and Their Fixes
=====================================

Each entry gives the failure as it was seen, its cause and the fix.

The figures of entries 1 to 5 come from the schematic netlists, with
junction areas and estimated wire loads. Entries 6 to 9 were met while the
column was drawn, and their figures come from Magic, the sign-off checks
and the extracted column. None comes from the model.

1. Sense enable before the bitline split
=========================================

The first cut fired ``sae`` one delay cell (0.37 ns at tt) after the
wordline enable. The wordline itself rises about 0.3 ns after ``wlen``
through the predecoder and the wordline driver, so the latch resolved on
a split of a few millivolts and a write-then-read returned the old word at
tt. Two delay cells fixed tt, but at ss, 1.62 V, 0 C the kit's
dlygate4sd3_1 runs faster relative to the decoders (0.3 ns against
0.37 ns at tt), ``sae`` came 0.2 ns after the wordline and every read
resolved the wrong way.

Fix: ``sae`` follows a replica of the row path and two replica cells that
discharge an 18 fF replica bitline. The replica trips when the real data
lines are split by about 0.2 V, at every corner, because it is built from
the same devices as the row and the cell. The access bench now reads
correctly at ss with 3.7 ns clock to Q (``signoff sim signoff/nunas.toml
access --corner ss``, run B later gave 3.59 ns).

2. Standalone operating point with initial conditions
=====================================================

``.nodeset`` on the 256 cells' low nodes made each Newton iteration of the
whole macro take 0.4 s against 12 ms in the transient, and a standalone
operating point took 86 s (a copy of the first function deck run by
ngspice alone, with ``rusage``). ngspice with SPARSE also spent 147 s on the
transient's own operating point with ``.ic``.

Fix: the whole-macro benches use ``.ic`` only, with KLU (``klu`` in the
``[spice]`` options), which brings the operating point to about 35 s. The
settled state is checked on the transient's first point and the cells'
states are read just before the first access.

3. ``meas`` output taken as figures
===================================

Every ``meas`` in a control block prints its result as ``name = value``,
and the sign-off tool takes each such line as a figure of the bench. The
first function bench printed over 700 of them.

Fix: the whole-macro decks write their waves with ``wrdata`` and a checking
script (harness/macro_check.py) measures them. The script has its own
tests.

4. Half-selected read margin at sf, 1.62 V, 0 C
===============================================

With pull-downs of 2.0/0.15 um and access devices of 0.42/0.15 um the
half-selected read margin at sf, 1.62 V, 0 C was 41.5 mV mean and 17.2 mV
sigma over 30 samples (``signoff sim signoff/nunas.toml read --corner sf
--at vdd=1.62 --at temp=0 --samples 30``), about -27 mV at four sigma, and one sample was
already monostable.

Fix: pull-downs of 3.0/0.18 um and access devices of 0.42/0.18 um. The
0.18 um bin also leaks five to ten times less than the 0.15 um and 0.25 um
bins of the kit's nfet_01v8. See the leakage split record of this folder.

5. Precharge released before the wordline fell
===============================================

``pre_b`` was released with ``acc`` through one buffer, while the wordline
falls through the predecoder and the wordline driver about 0.2 ns later.
For that time the emptied half-selected bitlines were reconnected to their
own rails with the wordline still high, and the rails dipped 52 mV (tt),
118 mV (ff) and 141 mV (fs) below the settled retention rail, read from
the waves of ``signoff sim signoff/nunas.toml function --corner CORNER``
at each corner. The function
testbench did not see it, because it read the rails only at the wordline's
rise.

Fix: ``pre_b`` is the OR of ``acc`` and the replica wordline, and the
checking script takes the lowest half-selected rail over the whole time a
wordline is up. The dip is now at most 4.3 mV (ss), and the energy of the
first access after a sleep fell from 7.14 pJ to 6.63 pJ (run B of the
README, CI on commit 0dfd108).

6. Restore margin lost to a smaller clock buffer
=========================================


The clock buffer was changed from clkbuf_4 to clkbuf_2 to save energy
(16 fJ per access). The slower clock edge delays the address registers,
and with them the column decode and the restore, more than it delays
``go`` and the wordline. The restore margin of the first read after a
sleep at ss, 1.62 V, 0 C fell from 0.26 ns to 0.07 ns (``signoff sim
signoff/nunas.toml access --corner ss``, commit 4026ece against a copy of
it with clkbuf_4). No restore was violated, but fs, where the margin is
smallest, was not run with it.

Fix: the clock buffer is clkbuf_4 again (commit e2104ee). The half-size
replica row and bitline of the same commit stay, since they leave the
margin at 0.26 ns.
=======
7. Device drawn off its origin
==============================

The kit's MOS generator centres a device only when it draws gate contacts
on both sides. With contacts on one side only, the diffusion lies off the
cell's origin (0.21 um for the pull-up). The first cut placed
every device by its origin, the two pull-ups of each cell landed 0.42 um
apart in y and no longer shared their vcell contact, and Magic's DRC of the
cell found poly and contact spacing errors.

Fix: layout/column.tcl reads each device's contacts, gate contacts and
diffusion back from its .mag file and places the device by the middle of
its diffusion.

8. Bitlines shorted through the equaliser's wiring
==================================================

The wires from the equaliser and the precharge devices to the bitline
rails took the sign of the rail's position twice, so each side's wire was
drawn to the other side's rail, across the whole column. The first
``signoff extract signoff/column.toml column`` found bl, blb and vcell as
one net, with the two precharge devices shorted out.

Fix: each side's wire ends on its own rail (bl on the left, blb on the
right). The extraction then matched the schematic.

9. Diode source via at short lengths
====================================

The header diode's source was first wired to the vdd rail by a metal 1
jog. At 0.50 um of length the jog's via landed 0.105 um from the source's
own contact, a metal 1 spacing error (found in a scratch copy while
checking that the diode's size is one edit).

Fix: the diode is placed with its source contact under the vdd rail and
its drain wired back to the vcell rail. Diodes from 0.15 to 3.0 um long
and 0.42 to 0.84 um wide then passed DRC and LVS.

10. Cell nodes lost in the extracted column
===========================================

The extracted column is flat, and its nets are named xcell0_q where the
schematic has xcell0.q. signoff renames a node only where it is written
out under an instance of the deck's own top level. The hold bench, which
names the cells in a loop (``xcol.xcell{$k}.q``), failed on the extracted
column with ``RHS ... invalid``, and the whole-macro decks reach the cells
through the array, where no renaming applies. The retention bench also
probed the header and precharge devices by name, which the extraction
renumbers.

Fix: the hold and read benches write each cell's node out, so they run on
both netlists. The whole-macro decks (harness/macro_bench.py), the
retention bench and the sense bench's loops name the extracted nets
directly. The retention bench now prints the array supply's current
(headers and n-wells) and the data-line current in place of the
device-by-device split.

11. Restore violated at the slow, high-supply crossing
======================================================

With the extracted column in place, the access testbench at ss, 1.98 V and
0 C (a crossing, not a corner) raised the wordline 78 ps before the
selected rail was within 50 mV of VDD, on each of the four selected
columns. At the high supply the kit's delay cells run fast, while the slow
header still lifts the rail by 0.5 V into 17 fF more wiring than the
schematic's estimate. The read itself was correct.

A third, short delay cell (dlygate4sd1_1) in the restore delay of
spice/ctrl.sp gave +136 ps at the crossing and +154 ps at ss, 1.62 V and
0 C. The function testbench then failed at tt and sf in CI (commit
524d319): one read at tt (word 2, the last read before the second sleep)
and one at sf (word 5, the first read after the writes) left Q unchanged
in all four bits. The same testbench at tt with the two-cell delay, on a
copy of the same commit, read every word correctly. The cause was not
found before the end of this work, and its waves hold no control signal.

The third cell was taken out again. Both failures later proved to come
from the simulator's truncation tolerance (entry 12). With ``trtol=3`` in
the whole-macro decks and the two-cell delay, the crossing's margin was
-81 ps, and the function testbench at ss, 1.62 V and 0 C also counted four
restore violations (-57 ps), which the default tolerance had hidden behind
0.25 ns of delay error. The third cell went back in. On a copy of the
working tree after commit 49b6c78 it gave +60 ps at the crossing, +133 ps
in the access testbench at ss, and 0 errors in the function testbench at
tt and sf (restore margins 0.46 and 0.54 ns). CI run G (commit cb9f069)
then gave 0 errors and 0 restore violations at all five corners, with
the smallest restore margin 0.156 ns at ss, and 0 violations at the
crossing (ss, 1.98 V, 0 C, margin 0.060 ns).

12. Reads lost at sf on the extracted column
============================================

The replica row and bitline were halved to save energy (attempt 7 of the
energy record) and checked by the function testbench at tt on the
schematic column only. With the extracted column in place, CI on commit
574bc27 found six reads at sf, 1.62 V and 0 C that left Q unchanged in all
four bits (24 errors), in bursts after writes and reads. The sense
testbench, which reads twice from the settled retention state, passed at
sf, and the function testbench passed at tt, ss, ff and fs.

The replica row and bitline went back to their full size and two cells,
as in the first macro, which passed the function testbench at every
corner on the schematic column. CI on commit 6704e71 then found one such
read at sf (word 0 after word 62), which the next checked read counts
again (8 errors). The cause was not isolated in that run, because its
saved waves held no control signal.

A rerun at sf on a copy of commit 49b6c78 saved the control path (sae, go,
d1, the replica bitline, pre_b, the data lines and the sense outputs). It
gave the same 8 errors. In the failing read dlb fell and dl stayed at VDD,
as they should, but every sense amplifier latched the previous read's value.
ngspice took steps of 0.12 to 0.2 ns around sense enable, as long as the
whole rise of sae. The sense latch's nodes hold less charge than the
simulator's chgtol, so the truncation error check did not shorten the steps
there. The restore delay's output d1 also came 0.25 ns later than in the
cycle before, with the same input, so the wordline rose late and the split
at sense enable was only about 0.35 V.

The same deck with ``trtol=2`` read every word correctly (0 of 216 bits).
Its wordline rose 0.25 ns earlier in the failing cycle, the split at sense
enable was 0.43 V, and the largest wordline delay of the pattern was
2.58 ns against 2.84 ns. The failure was therefore the simulator's
integration at the default truncation tolerance, not the circuit. The
sense testbench had been set to ``trtol=2`` for the same reason before the
macro existed.

The whole-macro decks (function, access and energy) now set ``trtol=3``.
In the sense testbench at tt, ss and sf it put sense enable within 13 ps
of a run with 5 ps steps, against 47 ps at the default (sf). In CI run G
(commit cb9f069) the function testbench read all 216 checked bits
correctly at every corner on the extracted column, sf included.

13. Lift devices leaking past the header
========================================

The lift was first written with pfet_01v8 0.42/0.15 devices from vdd to
each bitline. In retention the precharge ties the bitlines to ``vcell``,
so the lift's off current reached the rail past the diode header. At tt
and 27 C the energy testbench's settled rails sat at 1.79 V instead of
1.33 V, and a design review trial of the retention testbench at tt, 1.8 V
and 70 C gave a share of 94.3 % with a 1.786 V rail. The cause is the same
as for the mux leg's PMOS, whose high threshold was chosen for this path.

The lift devices are pfet_01v8_hvt. The retention testbench then gave
28.99 % on the column with the lift added by hand, and 29.12 % on the drawn
column (``signoff sim signoff/nunas.toml retention --corner tt --at
temp=70`` on commit 622bbaf, extracted column).

14. Lift too weak at the slow corner
====================================

With 0.42/0.15 um high-threshold lift devices the function testbench at ss,
1.62 V and 0 C read every bit, but an emptied half-selected bitline
reached only 1.22 V at the end of the lift, 44 mV below its rail, which an
earlier access had lifted. Reconnected through the precharge, it took
charge back from the rail. The rail stayed above its settled level, so no
row failed, but the lift did not return what the access had taken.

The lift devices are 0.84 um, which take 20 fF from 0 V to 50 mV below vdd
in 0.9 ns at ss, 1.62 V, 0 C, inside the 1.2 ns of the two delay cells
that time the lift. The larger gate load and the full lift cost 0.16 pJ
of energy per access (attempt 15 of the energy record).

15. Restore margin lost to a faster wordline enable
===================================================

When the wordline enable was rebuilt as a nand3 and an inv_2, so that the
wordline would fall sooner after sense enable, its rise also came sooner.
The access testbench's restore margin at ss, 1.62 V, 0 C fell from
0.13 ns to 0.05 ns, and at ss, 1.98 V, 0 C, the restore_crossing row's
condition, to 7 ps. The column select had become an and2_1 at the same
time, which delayed the restore.

The wordline enable went back to the and3 and buf_2 of the first macros
and the column select became an and2_2. The margins were then 0.168 ns
and 0.086 ns. The half-selected bitlines empty within about 0.3 ns of the
wordline's rise at tt whatever the wordline's width, so the faster fall
had saved nothing (energy record, section 4).

16. Wordline opened twice in one access
=======================================

The first cut of the tie took the lift's timer out of ``ctrl`` and ended
the wordline window with the replica alone. At close the precharge turned
on, reset the replica bitline, and ``wend_b`` rose again while ``go`` was
still high, so the selected wordline rose a second time before the access
ended. Every bit still read correctly at tt, but the energy testbench gave
6.12 pJ, because the second pulse emptied the half-selected bitlines
again after they had been refilled (energy testbench at tt on the
working tree before commit 80453db).

The close is now a latch in ``ctrl``. It is set once a wordline has been
seen high in this access and every wordline is low again after the
window, and it is cleared only when ``go`` clears. The wordline enable and
the precharge release both take ``cl_b``, so the replica's reset can no
longer reopen the window.

17. Restore margin lost with a 4 um header switch
=================================================

With the tie each selected rail carries the 30 fF rail capacitor as well
as its cells and bitlines, and the tie must open before the switch closes.
With the 4 um switch of the lift design the access testbench at ss,
1.98 V, 0 C gave a restore margin of -0.050 ns on a scratch copy of
commit 8104800: the wordline rose before
the selected rail was within 50 mV of VDD (at ss, 1.62 V, 0 C it was
+0.031 ns).

The switch is 5 um, drawn in the column. The margins became 0.167 ns and
0.081 ns at the two conditions (access testbench at ss on a copy of
commit 8104800 with the 5 um switch drawn), and the column configuration
still ended SIGNOFF PASS.

18. Restore margin lost to an ungated predecoder
================================================

Only the A[3:2] predecoder is gated by ``wlen`` since the wordline needs
both, which halves the load on ``wlen``. Its buf_2 then raised the
wordline 40 to 70 ps sooner, and the restore margin fell to 0.096 ns at
ss, 1.62 V, 0 C and 0.037 ns at ss, 1.98 V, 0 C (access testbench on
commit 52e1544). ``wlen`` is now driven by
a buf_1 on its halved load, which restores the earlier timing and saves
the buffer's own energy. With the 4 um tie of the finished column the
access testbench gave margins of 0.166 ns and 0.084 ns and a clock to Q
of 3.38 ns at ss (``signoff sim signoff/nunas.toml access --corner ss`` on
commit bab9f75), against 0.085 ns at ss, 1.98 V, 0 C in the lift design.
The ungated predecoder was later gated again (entry 19), with the buf_2.

19. Split at sense enable spread by the ungated predecoder
==========================================================

With the A[5:4] predecoder ungated, CI run K2 (commit 7185359) failed the
sense goal sense_margin_4sigma_mv with -8.3 mV against 10 mV. The split at
sense enable had a sigma of 58.5 mV at sf over 30 samples, against
29.1 mV in run J3, while its worst mean rose to 300.6 mV (ss). The
wordline then rose through the A[3:2] predecoder alone, and no longer
tracked the replica row, whose stage carries both enables. Opening the
read's mux legs at sense enable instead of at the replica's trip changed
neither figure (sigma 77 mV in 16 samples at sf).

Both predecoders are gated by ``wlen`` again, on its buf_2. The sense
testbench at every corner gave a sigma of 43.5 mV at sf and a worst mean
of 280.8 mV at ss, so the goal comes to about 30 mV, and the access
testbench at ss gave 3.38 ns with restore margins of 0.172 ns and
0.076 ns (``signoff sim signoff/nunas.toml sense --corner
tt,ss,ff,sf,fs`` and ``access --corner ss`` on a copy of commit 7185359
with the change). The function testbench was not run again on it.

20. Kit cells simulated without junctions or wiring
===================================================

The kit's standard-cell netlists give device sizes only, with no junction
areas and no wiring capacitance, and every testbench and block deck of the
model took them in that form. The model took its stage times from those
decks, so it agreed with the access testbench (2.506 ns against 2.579 ns
at tt, 2.8 %, ``signoff sim signoff/nunas.toml model --corner tt`` on
commit 3684b0a) while both ran short of a macro whose kit cells carry
their own load. With every kit cell taken from the kit's layout, extracted
with capacitance as the column is, the access testbench gave 3.431 ns at
tt (``access --corner tt`` on commit 0eb0e00), and the model of commit
3684b0a was 27.0 % low against it. The control block's stages grew most:
clock to ``go`` from 0.394 to 0.600 ns and ``go`` to ``wlen`` from 1.209
to 1.817 ns in the model's path deck.

Fix: each kit cell has an entry in signoff/nunas.toml that takes its
extracted layout, in the testbenches and in the model's decks alike. The
control block and the wordline detector, which are built of kit cells,
are included by the decks as levels, because a listed block hides the
layout of the cells inside it. The model then gave 3.394 ns against
3.431 ns, 1.1 % (``model --corner tt`` on commit 0eb0e00), with no change
to its equations.

21. Split at sense enable spread by the slower enable chain
===========================================================

With the extracted kit cells, sense enable came 51 to 134 ps later after
the wordline than with the bare netlists (sense testbench without
mismatch), and the split at sense enable rose to a worst mean of 490 mV
(tt) with a sigma of 110 mV at sf over 30 samples (``sense --corner
tt,ss,ff,sf,fs`` with the netlists and decks of commit 0eb0e00). The sense
goal came to about -24 mV against 10 mV. Sense enable was latest at sf
(432 ps after the wordline), where the cells are fast and the enable
chain's rising edges, through slow PMOS, are slow. There the split rose
by 4 mV for each picosecond of sense-enable timing, and its sigma was
more than twice that of any corner but ss.

Fix: the detector is an inv_2, and the sense-enable gate a nand3_2 that
takes ``rdet`` on its input next to the output. At ss and sf, 1.62 V,
sense enable came 430 ps and 311 ps after the wordline, and the split
became 268.2 mV (sigma 20.8 mV) and 258.3 mV (sigma 26.3 mV) over 30
samples (``sense --corner ss,sf --at vdd=1.62`` on a copy of commit
0eb0e00 with the change). CI run K3 on commit 8217e0e gave a worst mean
of 258.1 mV and a largest sigma of 27.2 mV, both at sf, and a sense goal
of 79.3 mV. In trials with a 5 fF replica capacitor the split's
sigma at sf was 62.1 mV with the inv_1 and 23.3 mV with the inv_2, so the
detector's PMOS set most of the spread. The 10 fF capacitor was kept.

22. Access flop left near its metastable point
==============================================

In the trials of entry 21 on copies of commit 0eb0e00, the operating
point of the sense testbench left the access flop near its metastable
point in 4 of 300 mismatch samples with the 5 fF replica capacitor and in
1 of 60 with 2 fF. ``go`` started at 0.35 V and 0.04 V in the two that
were traced, and the flop set itself 1.6 ns and about 4 ns later, before
the first clock edge. The selected rails were then restored before the
first read, and the testbench stopped on its settled-state check. The
macro has no reset, so the same state can follow a real power-up.

Fix: the sense and write-time testbenches give one clock edge with CE low
before the first access, which the datasheet now asks for after
power-up. The two traced samples then started settled and read
correctly.
