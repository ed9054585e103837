=====================
NUNAS Simulation Cost
=====================

1. Where the time goes
======================

CI runs every bench of signoff/nunas.toml at its corners and samples, and
the column's own configuration. The whole-macro benches dominate, because
every ngspice run evaluates all of the macro's MOSFETs at each Newton
iteration, active or idle. The kit's models give each instance its own
model card, so parsing and expansion also grow with the device count. The
table gives the cost of each bench in run F (commit 6704e71), estimated
from its run folders' times on 8 busy cores.

=========  ========================  =====  =============  ==============
Bench      Netlist                   Runs   Each           Total (CPU-min)
=========  ========================  =====  =============  ==============
function   whole macro               5      21 to 25 min   about 115
sense      four-column slice         150    17 s           44
read       one column and one cell   600    2.2 s          22
hold       one column and one cell   300    2.5 s          13
write      one cell                  30     3.4 s          2
others     access, energy, split,    about  2 to 5 min     about 8
           retention, fault, column  10
=========  ========================  =====  =============  ==============

A whole-macro run spends about 40 s on its operating point, which ngspice
reaches only by gmin stepping, and then about 86 accepted time points per
20 ns cycle at about 5.6 Newton iterations each. The pattern has 96 access
cycles.

2. Attempts
===========

Each attempt was measured on a short window of the function deck at sf:
the settled state, the 1 us sleep and eight accesses (1165 ns), run alone
by ``ngspice -b`` with ``rusage all``, several variants at once on the
8 cores. Only variants of one group are compared, because they shared the
machine alike.

===  ===============================  ==================================  ========
No.  Change                           Effect                              Kept
===  ===============================  ==================================  ========
1    planted circuit fault aimed at   the fault costs one access run       yes
     the access row                   (72 s), not a function rerun
2    sense bench reads twice          41 ns per sample                     yes
3    ngspice ``bypass=1``             load time -35 %, but the retention   no
                                      share fell to 8.24 % from
                                      29.14 % at tt and 70 C
4    pull-down fingers merged into    transient load 100.7 s to 69.3 s,    yes
     nf=3 devices in the simulated    run 202.6 s to 138.1 s; access at
     extraction                       ss 3.5888 ns against 3.5891 ns
5    nodesets on every high node,     operating point 256 against 258      no
     rail and bitline                 iterations
6    ``vntol=1e-5``, ``abstol=1e-10``  8972, 8875 and 8817 iterations     no
     or ``itl4=30``                   against 8817
7    ``trtol=3`` in the whole-macro   8817 against 6568 iterations         yes
     decks                            (+34 %), needed for correct reads
8    Gear integration, sense bench    450 time points and 13 ps against    no
     at sf                            437 and 8 ps for trapezoidal at
                                      ``trtol=3``
9    sense bench: selects 0 and 3 by  one sample at tt 16.0 s to 9.6 s,   yes
     their mux legs alone, the        of which netlist expansion 9.6 s
     columns' loads lumped            to 5.7 s
===  ===============================  ==================================  ========

Attempt 9 was measured with ``rusage all`` on one sample's deck at tt,
run alone by ``ngspice -b``, once before and once after the change, with
other work on the machine both times. With mismatch on, ngspice spends
more of a sense run on expanding the kit's device subcircuits than on the
transient (9.6 s against 6.0 s), and that time grows with the number of
devices. Two of the slice's four columns take part in neither read, so
only their mux legs stay, with their wordline, precharge, lift and header
loads lumped as capacitors.

Attempt 7 adds cost. At the default truncation tolerance the function
bench at sf lost a read, and its wordline timing was 0.25 ns off (failure
note 12). The sense bench keeps ``trtol=2``, which stayed within 7 ps of
a run with 5 ps steps at tt, ss and sf, where ``trtol=3`` was up to 13 ps
and 62 mV of split away.

3. Result
=========

CI run G (``.ci/run`` on a clean clone of commit cb9f069 with an empty
HOME, 8 cores) took 1433 s of wall time and 9985 CPU-seconds (166
CPU-minutes). The wall time meets the 30 minutes. The CPU time misses the
75 CPU-minutes and stays on the pending list. The table gives the share of
each bench, from its run folders' times.

=========  =====  =============  ===============
Bench      Runs   Each           Total (CPU-min)
=========  =====  =============  ===============
function   5      20 to 22 min   108
sense      150    12 s           30
read       600    1.3 s          13
hold       300    1.7 s          8
write      30     1.7 s          1
others     7      1 to 2.5 min   about 7
=========  =====  =============  ===============

The function testbench alone exceeds the budget. Its five corners are
required by the write_read row on the extracted column, and each run
simulates 96 accesses of the whole macro. From run F (commit 6704e71) to
run G the whole CI went from 204 to 166 CPU-minutes.

CI run H (commit 5883710) added the model's testbench, the self-test's
testbench and its flow, and the two planted faults that go with them. It
took 1423 s of wall time and 10259 CPU-seconds (170 CPU-minutes). The flow
takes about 2.2 CPU-minutes and the model about 1.3.

CI run J3 (commit 49a8aed, the lift design) took 1324 s of wall time and
9093 CPU-seconds (151 CPU-minutes) on a clean clone with an empty HOME on
8 cores. It adds the offset testbench (180 samples), 30 sense samples at
fs, 1.62 V and the abutted pair of columns, and it gained attempt 9. The
table gives the share of each bench, from its run folders' times.

=========  =====  =============  ===============
Bench      Runs   Each           Total (CPU-min)
=========  =====  =============  ===============
function   5      about 19 min   97
sense      180    about 6 s      19
read       600    1.2 s          12
hold       300    1.5 s          8
offset     180    1.7 s          6
others     about  1 to 3 min     about 9
           10
=========  =====  =============  ===============

The CPU time still misses the 75 CPU-minutes and stays on the pending
list. The two CI runs before J3 on this design, J1 and J2, took 164 and
166 CPU-minutes, with the crossings and other runs sharing the machine,
so their times are not compared here.


4. The tie design
=================

The function testbench of the tie design takes longer than that of the
lift design on the machine of this work. With every core busy, its runs
at tt, ss, ff and fs took 37.5 CPU-minutes each, and the run at sf went
past the bench's time-out of 40 minutes and failed its rows (CI run K1,
commit 3d6eba8, stopped after the function testbench). Run alone with a
few other jobs, the lift design's function testbench at tt (commit
25d30df) took 26 minutes and 13940 time points, against 13568 for the tie
design at tt (commit 52e1544), so the tie does not add time points. The lift design took
about 19 CPU-minutes a corner in run J3. The difference lies in the
machine's speed and load on the day, which the records cannot separate.

The configuration now doubles every time-out (``patience = 2`` in
signoff/nunas.toml), which changes no figure and no check. A time-out
still fails its rows.

CI run K2 (``.ci/run`` on a clean clone of commit 7185359 with an empty
HOME, 8 cores) took 4386 s of wall time and 345 CPU-minutes. It
shared the machine with four runs of the cases testbench (``make cases``
and the case at fs, 1.62 V, 0 C) for the whole of its length, so its
times are not a measure of CI alone. Both the wall time (against 30
minutes and the 27.8 minutes of the lift design) and the CPU time
(against 75 CPU-minutes) are listed as unmet in signoff/pending.

CI run K3 (``.ci/run`` on a clean clone of commit 8217e0e with an empty
HOME, 8 cores, with the machine to itself) took 2649 s of wall time and
326 CPU-minutes. Every kit cell is there simulated from its extracted
layout. The function testbench took 35 to 40 minutes at each corner, run
together, and the sense testbench about 20 s a sample. Without mismatch
and three runs at a time, the sense testbench took 16 s at tt and 19 s
at sf with the bare cell netlists (commit 3684b0a) and 19 s at both with
the extracted cells (commit 0eb0e00), so the extracted cells add little
to the cost.
