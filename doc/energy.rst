=========================
NUNAS Energy per Access
=========================

1. Result
=========

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model.

The average energy of W0, W1, R0 and R1, each the first access after a
sleep, is 6.21 pJ at tt, 1.8 V and 27 C, against the specification's 4 pJ
(run E10). Inside a burst the same accesses take 3.81 pJ. The row is
printed as unmet and stays on the pending list. The half-size replica
of attempt 7 was later taken out again (failure note 12), and CI on
commit 6704e71, with the full replica and the extracted column, gave
7.23 pJ. The runs are listed below.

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
===  ====================================================  =================

The burst window ends at 50 ns, between two time points of the simulator,
while the supply current carries the alternating ringing of the
trapezoidal rule (about 0.2 mA each way in the idle part of the cycle).
The interpolated end point moves the burst figure by up to about 0.2 pJ
from run to run, so burst figures are only compared to 0.3 pJ. The first
window starts and ends on breakpoints of the clock source and is not
affected.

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
