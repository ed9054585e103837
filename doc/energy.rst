=========================
NUNAS Energy per Access
=========================

1. Result
=========

The average energy of W0, W1, R0 and R1, each the first access after a
sleep, is 4.47 pJ at tt, 1.8 V and 27 C on the extracted column of the
tie design, against the specification's 4 pJ (run E22, attempt 22).
Inside a burst the same accesses take 4.60 pJ. CI run K2, one commit
earlier with the A[5:4] predecoder ungated, gave 4.37 pJ. The row is printed as
unmet and stays on the pending list. The lift design before it took
5.06 pJ (CI run J3), and the tie took out 0.59 pJ. No half-selected rail
ends the first access lower than it started (the rails end 39 mV above
their start), so the testbench's rail check charges nothing.

Sections 2 to 4 of this record describe the design with the refill, whose
best figure was 6.21 pJ on the schematic column (7.19 pJ on the extracted
column in CI run G). Sections 5 to 7 describe the lift, and sections 8 to
10 the tie.

The runs are listed below.

===  ====================================================  =================
Run  Command                                               Commit
===  ====================================================  =================
B    CI, ``.ci/run``                                       0dfd108
E6   ``signoff sim signoff/nunas.toml energy --corner tt   376dcaf
     -j 3 --out build/en_base``
E7   as E6, ``--out build/en7``                            4026ece
E8   as E6, ``--out build/en8``                            copy of 482f04f
E9   as E6, ``--out build/en9``                            copy of f241441
E10  as E6, ``--out build/en10``                           dc4ef38
E11  ``signoff sim signoff/nunas.toml energy --corner tt   440433e
     --out build/en1``
E12  as E11, ``--out build/en2``                           copy of 440433e
E13  as E11, ``--out build/en3``                           66f7df9
E14  as E11, ``--out build/en4``                           8178383
E15  as E11, ``--out build/en_m1``                         622bbaf
E16  as E11, ``--out build/en_m2``                         copy of 1ff1e08
E17  as E11, ``--out build/en_m3``                         17aefc1
===  ====================================================  =================

Runs E11 to E14 simulated the extraction of the earlier drawn column with
the lift devices and the ``lift_b`` port typed into it, because the column
had not been drawn again yet. Runs E15 to E17 simulated the drawn column
with its lift.

2. Energy by block
==================

The energy testbench was split by supply on a scratch copy of the decks of
runs E6 and E7. Each block of the macro has its own source, and each
column's precharge takes its rail current through an ammeter, so the
header current divides into the bitlines' part and the rail's own part.
The n-wells of the array return 0.36 pJ while the rails rise, and that
return is taken off the rail refill. The table gives pJ for the first
access after a sleep, averaged over the four cases, with a target budget
that sums to 4.0 pJ.

=================================  =========  =========  ========
Block                              E6         E7         Target
=================================  =========  =========  ========
clock buffer and input registers   0.32       0.30       0.25
control, of which                  1.26       1.13       0.80
  precharge enable (``pre_b``)     0.33       0.33
  replica row and bitline          0.26       0.14
  delay cells                      0.21       0.21
  column and wordline enables      0.16       0.15
  sense and write enables          0.14       0.14
  flops and refill                 0.17       0.17
row decoders                       0.26       0.26       0.25
column decoder, of which           0.84       0.84       0.55
  ``hdr_b`` (four lines)           0.62       0.62
  ``sel`` and ``sel_b``            0.18       0.18
bitlines                           1.17       1.16       1.24
data lines                         0.46       0.47       0.30
rail refill                        1.92       1.91       0.48
sense amplifiers and latches       0.11       0.11       0.11
total                              6.34       6.19       3.98
=================================  =========  =========  ========

Three terms are set by the column and by the close-phase refill, and
neither changes in this design:

- Rail refill. The refill lifts all sixteen rails from the retention rail
  (1.33 V in this testbench) to VDD, about 120 fJ per column. Most of a
  rail's capacitance is the high storage node of its sixteen cells.
- Bitlines. A half-selected cell empties its 18 fF bitline within about
  0.3 ns of the wordline's rise, before sense enable, so the twelve
  half-selected bitlines swing fully whatever the wordline's width. With
  the lift of the idle bitlines to VDD this costs 1.16 pJ.
- ``hdr_b``. Each of the four lines carries 16 um of switch gate and
  16 fF of metal, and every line swings once per access because of the
  refill.

Together they take 3.7 pJ, which leaves 0.3 pJ for the clock, registers,
control, decoders, data lines and sense amplifiers, which take 2.5 pJ. The
row therefore cannot be met while the refill lifts every rail. The target
column assumes a refill that replaces only the charge the half-selected
bitlines lose, through the multiplexer legs from the data lines. That is a
change of the architecture and is not built. With it, the rail refill is
the four selected rails only, the twelve unselected ``hdr_b`` lines stay
high and the four ``sel_b`` lines swing instead. The target still needs
0.3 pJ less control energy and 0.17 pJ less data-line energy than today,
so it has no margin.

3. Attempts
===========

The table lists every design run through the energy testbench at tt.

=====  =======================================================  =====  =====  ===
No.    Design                                                   First  Burst  Run
                                                                (pJ)   (pJ)
=====  =======================================================  =====  =====  ===
1      delay-chain control, PD 2.0/0.15 cell                    6.12   4.14   B
2      delay-chain control, PD 3.0/0.18 cell                    6.80   4.26   B
3      replica-timed control, PD 3.0/0.18 cell                  7.14   4.52   B
4      as 3, read wordline closed at sense enable               6.91   4.26   B
5      as 3, precharge waits for the replica wordline           6.63   3.95   B
6      as 5, pull-downs as three 1.0/0.18 um fingers            6.34   3.93   E6
7      as 6, replica row and bitline at half width and load,    6.19   4.19   E7
       clock buffer clkbuf_2
8      as 7, a read clears ``go`` one delay cell after the      6.19   4.21   E8
       replica trips
9      as 7, refill input tied low (a bound, not a design)      3.30   3.57   E9
10     as 7, clock buffer clkbuf_4                              6.21   3.81   E10
=====  =======================================================  =====  =====  ===

Attempts 1 to 5 were run on the commits of the first cut and their figures
come from its records (run B is the latest of them). Attempt 10 is the
design. Attempt 7's clkbuf_2 cut the restore margin at ss to 0.07 ns (see
the failure notes), so the clock buffer went back to clkbuf_4 for 0.02 pJ. Attempt 8 closes the read wordline about 0.5 ns earlier and saves
nothing, because the bitlines and data lines have already swung by sense
enable. It was not taken. Attempt 9 leaves the half-selected rails with
the charge their bitlines took, which no design may do. It shows what is
left when the refill no longer lifts the rails. Repaying the lost charge
of the twelve half-selected columns from VDD adds at least 0.52 pJ to it,
and the refill through the multiplexer legs about 1.2 pJ.

5. The lift by block
====================

The testbench of run E17 was split by supply on a scratch copy of its deck,
each block on a source of its own, and the header switches of every column
on one more. The table gives pJ for the first access after a sleep,
averaged over the four cases, beside a budget that sums to 3.8 pJ.

=================================  =========  ==========
Block                              E17        Budget
=================================  =========  ==========
clock buffer and input registers   0.31       0.31
control, of which                  1.52       0.99
  precharge enable (``pre_b``)     0.33
  lift, its timer and latch        0.53
  replica row and bitline          0.16
  delay cells                      0.11
  flops                            0.12
  wordline, sense, write and       0.27
  column enables
row decoders and wordlines         0.40       0.40
wordline detector (``wl_sense``)   0.04       0.04
column decoder                     0.41       0.41
array, of which                    2.04       1.40
  header switches (four rails)     0.83       0.77
  lift, bitlines and wells         1.21       0.63
sense amplifiers and data lines    0.35       0.25
total                              5.06       3.80
=================================  =========  ==========

The budget's array figures are the least that this architecture can spend.
The four selected rails must be restored from the retention rail, which
costs 228 fF x 0.47 V x 1.8 V = 0.19 pJ each, 0.77 pJ in all (228 fF is
the charge that vdd gives an extracted column restored from 1.33 V with
its precharge on). The lift to
VDD lifts both bitlines of every half-selected column above their rail, 12
x 2 x 20 fF x 0.47 V x 1.8 V = 0.41 pJ, and the budget adds 0.22 pJ for a
0.5 V swing of the twelve bitlines on the 0 side. The array takes more,
because a half-selected cell empties its bitline within about 0.3 ns of the
wordline's rise at tt (section 7), and the lift then refills the whole
1.33 V from VDD: 12 x 20 fF x 1.33 V x 1.8 V = 0.57 pJ, with 0.26 pJ for
the selected bitlines of a write beside it.

6. Attempts with the lift
=========================

The table lists every design of the lift run through the energy testbench
at tt.

=====  =======================================================  =====  =====  ===
No.    Design                                                   First  Burst  Run
                                                                (pJ)   (pJ)
=====  =======================================================  =====  =====  ===
11     lift of pfet_01v8 0.42/0.15, refill removed, wordline    4.36   4.58   E11
       closed at sense enable, one ``hdr_b`` line per access
12     as 11, lift of pfet_01v8_hvt                             5.05   5.14   E12
13     as 12, precharge and data-line precharge at 0.42 um,     4.86   4.95   E13
       ``pre_b`` on buf_4, mux legs open at sense enable, four
       replica cells on 10 fF
14     as 13, sense enable through nand3 and inv_4              4.84   4.92   E14
15     as 14, on the drawn column                               4.98   5.07   E15
16     as 15, replica row at half width and load                4.90   4.98   E16
17     as 16, lift devices at 0.84 um                           5.06   5.12   E17
=====  =======================================================  =====  =====  ===

Attempt 11 is not a design. Its standard-threshold lift devices leaked past
the header, so every rail settled at 1.79 V and nothing was restored
(failure notes, entry 13). Attempt 17 is the design. Its lift devices are
twice as wide as in attempt 16 because a 0.42 um device left an emptied
bitline 44 mV below its rail at ss (failure notes, entry 14). The figures
of attempts 16 and 17 differ mainly because the stronger lift now reaches
VDD on every bitline.

7. Why the row stays out of reach
=================================

Three attempts of the lift architecture (14, 16 and 17) miss the row by
0.8 to 1.1 pJ, and the analysis below shows why no variant of it can meet
4 pJ.

- The half-selected bitlines empty within about 0.3 ns of the wordline's
  rise at tt (1.40 V to 0.23 V between 2.0 and 2.3 ns after the clock in
  a rerun of run E13's deck that saved the bitlines). The replica trips about 20 ps after the wordline, but
  sense enable and the wordline's fall through the predecoders and the
  wordline drivers take another 0.7 ns. A wordline closed early enough to
  save half of that charge would have to fall within 0.15 ns of its rise.
- A lift from VDD cannot stop at the rail's level, because no reference of
  that level exists outside the rail. It therefore lifts both bitlines of
  every half-selected column to VDD, 0.41 pJ above what their rails need.
  A lift that stops below VDD (a diode or a timed pulse) leaves some corner
  short, as the design review's cases E2 and E3 and failure note 14 show.
- The restore of the four selected rails (0.77 pJ at least) and the
  periphery (clock, registers, decoders and sense amplifiers, 1.5 pJ) leave
  1.7 pJ for the control path and the half-selected columns together.
  The half-selected columns alone need at least 0.8 pJ with a full swing.

The best figure of this architecture is 5.06 pJ with a lift that reaches
VDD at every corner (attempt 17), and 4.84 pJ with the weaker lift of
attempt 14, which fell short at ss.


8. The tie by block
===================

In the tie design each column's rail joins a tie line through a PMOS
that opens only while the column is selected. The four rails restored by
an access rejoin the line at close and repay the charge that the twelve
half-selected bitlines lost, so nothing but the four selected columns is
paid from VDD. The lift devices, ``lift_b`` and the lift's timer and latch
are gone.

The testbenches of runs E19 and E21 were split by supply on scratch copies
of their decks, each block on an ammeter of its own (the split script is
not part of the project). The table gives pJ for the first access after a
sleep, averaged over the four cases, beside a budget that sums to 3.6 pJ.
The tie's own block is the four ``tie_b`` drivers and their lines. The tie
devices and the tie line move charge between rails and draw nothing from
VDD.

=================================  =====  =====  ========
Block                              E19    E21    Budget
=================================  =====  =====  ========
clock buffer and input registers   0.31   0.31   0.28
control, of which                  1.26   1.32   1.00
  precharge enable (``pre_b``)     0.36   0.36
  delay cells                      0.19   0.22
  replica row and bitline          0.16   0.16
  flops                            0.13   0.14
  close latch and other gates      0.11   0.14
  wordline, sense, write and       0.31   0.30
  column enables
row decoders and wordlines         0.33   0.33   0.33
wordline detector (``wl_sense``)   0.04   0.04   0.04
column decoder, of which           0.50   0.51   0.45
  ``hdr_b`` (one line)             0.19   0.19
  ``sel`` and ``sel_b``            0.23   0.23
tie (one ``tie_b`` line)           0.14   0.18   0.10
array (four restored rails,        1.11   1.16   1.00
selected bitlines, wells)
data lines and their precharge     0.44   0.42   0.30
sense amplifiers and latches       0.11   0.11   0.10
total                              4.23   4.37   3.60
=================================  =====  =====  ========

The array takes 1.29 pJ on a write and 1.03 pJ on a read (run E21). The
four selected rails must be lifted from the retention rail to VDD, which
costs 4 x 258 fF x 0.47 V x 1.8 V = 0.87 pJ (228 fF of the extracted
column with its precharge on and about 30 fF of rail capacitor), and a
write's selected cells empty one bitline each, 4 x 20 fF x 1.8 V x 1.8 V
= 0.26 pJ. The data lines' 0.42 pJ is paid on reads as well: their
precharge refills the selected bitlines through the mux legs at the start
of the access, the latch nodes of the sense amplifiers through the
isolation devices at close, and the split at sense enable.

9. Attempts with the tie
========================

The table lists every design of the tie run through the energy testbench
at tt.

=====  =======================================================  =====  =====  ===
No.    Design                                                   First  Burst  Run
                                                                (pJ)   (pJ)
=====  =======================================================  =====  =====  ===
18     tie of 1.0/0.15 um, 4 um header switch, 30 fF rail       4.41   4.54   E18
       capacitor, close latch, two-cell close timer
19     as 18, 5 um switch, A[5:4] predecoder ungated, select    4.23   4.39   E19
       drivers at 1 um, one-cell close timer
20     as 19, ``wlen`` on buf_1, access flop gated by ``go``,   4.25   4.40   E20
       write's mux legs open as its wordline falls
21     as 20, tie of 4.0/0.15 um, ``tie_b`` drivers at 4 um,    4.37   4.51   E21
       two-cell close timer
22     as 21, both predecoders gated by ``wlen`` on buf_2       4.47   4.60   E22
=====  =======================================================  =====  =====  ===

The runs are listed below. Each is ``signoff sim signoff/nunas.toml
energy --corner tt`` on the commit given.

===  ============================================================
Run  Commit
===  ============================================================
E18  scratch copy of 8104800 with the tie typed into the extracted
     column
E19  52e1544
E20  copy of 52e1544 with the control of f4b62d5 and a one-cell
     close timer
E21  bab9f75
E22  copy of 7185359 with the predecoders of 0cc6320
===  ============================================================

Attempt 22 is the design. Its A[5:4] predecoder is gated again because
the ungated one doubled the spread of the split at sense enable at sf
(failure notes, entry 19). Attempt 19 was the lowest, but with a 1 um tie
the sixteen rails were still 38 mV apart at the next edge at sf, 1.62 V,
0 C, and with one delay cell a written bitline was 110 mV short of VDD
when its switch opened at ss, 1.62 V, 0 C (design review, V2 and V3).
Fixing both cost 0.13 pJ, of which 0.04 pJ is the heavier ``tie_b`` line,
0.04 pJ the second delay cell and 0.05 pJ the longer restore of the
selected bitlines.

10. Why the row stays out of reach
==================================

Four designs of the tie (attempts 18 to 21) miss the row by 0.23 to
0.41 pJ. The array's part is near its floor: 1.16 pJ against 0.87 pJ for
the four rails and 0.13 pJ on average for the written bitlines. The rest
of the macro takes 3.21 pJ, and under 4 pJ it may take 2.84 pJ.

- The rail capacitor (about 0.1 pJ) keeps the burst level at fs, 1.98 V,
  0 C above the retention rail (design review, U2). Without it the burst
  settled 35 mV under the rail, against the half-selected sag limit of
  17 mV.
- The tie width and the second delay cell (0.13 pJ together) keep the
  sixteen rails within 5 mV at the next edge and return the selected
  bitlines to VDD before their switches open.
- The largest blocks of the periphery are already at minimum size:
  ``pre_b`` swings about 112 fF of precharge gates and wire, the row
  decoders the wordline and its driver, and ``sel`` and ``sel_b`` four
  mux legs each. The changes left, clocking the data registers only on
  writes (about 0.03 pJ), taking out the column equalisers (about
  0.05 pJ of ``pre_b``) and smaller buffers on ``pre_b`` and the selects,
  add up to about 0.15 pJ.

Meeting the row would need the rail's own capacitance to shrink. Most of
it is the high storage node of the sixteen cells, whose pull-down fingers
are set by the half-selected read margin and the retention share. The
best figure of a tie design that keeps every other requirement is
4.47 pJ (attempt 22). Attempt 21 gave 4.37 pJ but missed the sense goal
at sf. Attempt 19 reached 4.23 pJ but left the rails apart
at sf.

11. Kit cells from their layouts
================================

The figures of sections 8 to 10 were simulated with the kit's bare
standard-cell netlists, which have no junction areas and no wiring. With
every kit cell taken from its extracted layout, and the sense-enable
detector and gate on an inv_2 and a nand3_2, the energy testbench gave
5.30 pJ for the first access after a sleep and 5.16 pJ inside a burst
(writes 5.33 and 5.55 pJ, reads 5.18 and 5.14 pJ, CI run K3 on commit
8217e0e), against 4.47 pJ in attempt 22. No half-selected rail ended the
first access lower than it started. Only the kit cells and the two
resized gates changed, so the 0.83 pJ is theirs: the junctions and wiring
of the cells in the control block, the registers, the clock buffer and
the wordline detector. The testbench does not split it by block. The row
stays out of reach for the reasons of section 10, now from 5.30 pJ, and
no circuit change was made for it.
