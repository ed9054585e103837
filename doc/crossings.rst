======================
NUNAS Corner Crossings
======================

1. Crossings
============

The macro is specified for a supply of 1.62 to 1.98 V and a temperature
of 0 to 70 C. The configuration holds five corners inside that range
(tt at 1.8 V and 27 C, ss and sf at 1.62 V and 0 C, ff at 1.98 V and 70 C,
fs at 1.98 V and 0 C). Before the corners count as closed, the
specification asks for each block's shortest testbench to be run once,
outside CI, at the crossings that the ranges allow. The ten crossings
below were run. None of them is a corner of the configuration.

=======  =======  ===========  ==========================================
Process  VDD (V)  Temp (C)     Case
=======  =======  ===========  ==========================================
ss       1.98     0            slow and cold at the high supply
ss       1.62     70           slow and hot
ff       1.62     70           fast and hot at the low supply
ff       1.98     0            fast and cold
sf       1.62     70           skewed, low supply and hot
sf       1.98     0            skewed, high supply and cold
sf       1.98     70           skewed, high supply and hot
fs       1.62     0            skewed, low supply and cold
fs       1.62     70           skewed, low supply and hot
fs       1.98     70           skewed, high supply and hot
=======  =======  ===========  ==========================================

Each crossing keeps the resistor and capacitor setting of its process
corner (high for ss, low for ff). The netlists contain no resistor or
capacitor of the PDK, only fixed wire-load capacitors, so that setting
changes no figure in this record.

Every block was run with its shortest testbench, as listed below. The
writes at fs and 1.62 V, where this kit's slow nfet access device and
write driver meet its fast pfet pull-up while the delay cells run near
typical, also ran the write window over 30 mismatch samples and the
whole function pattern, at 0 and 70 C.

============================================================  ===========  ===============================
Block                                                         Testbench    Figures taken
============================================================  ===========  ===============================
Cell                                                          hold         hold margin, rail
Cell                                                          read         half-selected read margin, rail
Cell                                                          write        write margin
Column (header, precharge and lift, mux leg)                  retention    retention share, rail
Read path (control, decoders, sense amplifier, output latch)  sense        read errors, data-line split
                                                                           at sense enable
Whole macro                                                   access       clock to Q of the first read
                                                                           after a sleep, restore margin
Write path (control, decoders, write driver, mux leg)         write_time   write window against the
                                                                           cell's flip, fs at 1.62 V
Whole macro                                                   function     write-then-read errors, fs at
                                                                           1.62 V
============================================================  ===========  ===============================

2. Run
======

Every figure of this record is of the lift design (commit bd444bc). The
crossings were not run again on the tie design, because the cases
testbench and CI took the machine for the rest of that work. The tie's
own least-margin crossing, fs at 1.62 V and 0 C, was run with the cases
testbench (README, section 6).

Every figure in this record comes from the drawn column's extraction
where a testbench holds the column (retention, sense, access, write_time,
function, and the column's rail in hold and read), and from the
schematic netlists of the other blocks. None comes from the model. All of
them come from one run of ``make crossings`` with ``CROSSINGS_CORES=2``
on commit bd444bc, made outside CI. The target calls harness/crossings.py,
which runs one ``signoff sim`` for each testbench and crossing, for
example::

    signoff sim signoff/nunas.toml hold --corner ss --at vdd=1.98 --at temp=0 \
        -j 2 --out build/crossings/hold/ss_1.98V_0C --samples 2

The script collects the figures that each run prints into
build/crossings/table.md, with the specification's limit beside them. A
run that misses a limit is recorded as a result. A run that gives none
of its figures is recorded with its log's message, and the script then
exits non-zero. The target is not part of ``make test``. The script of
this run still headed its table "Schematic netlists", which it no longer
is; the heading was mended after the run.

``signoff sim`` refuses ``--samples 1``, so the hold, read, write and
sense testbenches ran with ``--samples 2``, which draws the mismatch
samples of seeds 1 and 2. The table in section 3 gives seed 1. The
write-window testbench ran 30 samples at each of its two crossings. The
retention, access and function testbenches have no mismatch there and
ran once with mismatch off.

The offset testbench's window was lengthened after this run, which no
testbench of this record runs. Every other netlist and testbench of the
run is that of the design as it stands.

The run took 4364 s of wall time and 4778 s of CPU time, summed over
``signoff`` and its ngspice runs. An access run took 52 to 107 s, a
retention run 23 to 74 s, a sense run with two samples 12 to 21 s, a
write-window run of 30 samples about 220 s on two cores, a function run
1051 to 1384 s, and each hold, read and write run less than 7 s.

Four sense runs and one function run ended with exit code 1 although
every figure was printed. ``signoff sim`` there judged rows on two
samples, and read a split sigma below 1 mV or a sag below 1 mV as a
figure without its unit's prefix. The rows now take those figures as
printed.

3. Results
==========

The table gives the main figures at each crossing. The first row holds
the specification's limits where a row applies. The hold, read and sense
rows cover every process. The write and access rows are written for the
slow corner at 1.62 V and 0 C, and their limits are shown for
comparison. The margin rows are judged on the mean less four sigma of 30
samples, so one sample against the row's limit shows only that the cell
works with room to spare.

================  =======  =======  =======  =======  =======  =======  =======  =======  ========
Crossing          Hold     Read     Write    Share    Rail     Errors   Split    Access   Restore
                  (mV)     (mV)     (mV)     (%)      (V)      (bits)   (mV)     (ns)     (ns)
================  =======  =======  =======  =======  =======  =======  =======  =======  ========
Limit             >= 50    >= 30    >= 100                     0                 <= 6.0
ss, 1.98 V, 0 C   537.6    375.6    699.6    failed   --       0        350.9    2.21     0.085
ss, 1.62 V, 70 C  411.5    208.5    499.1    44.0     1.117    0        302.9    3.38     0.187
ff, 1.62 V, 70 C  413.2    222.8    589.0    38.0     1.150    0        279.8    2.62     0.414
ff, 1.98 V, 0 C   528.7    367.2    796.9    failed   --       0        330.1    1.81     0.230
sf, 1.62 V, 70 C  310.7    119.5    660.7    59.3     1.026    0        281.7    3.16     0.395
sf, 1.98 V, 0 C   433.6    279.1    847.9    failed   --       0        341.6    2.14     0.184
sf, 1.98 V, 70 C  429.8    263.8    800.3    31.7     1.375    0        346.4    2.20     0.217
fs, 1.62 V, 0 C   505.5    279.6    440.5    failed   --       0        312.8    3.23     0.702
fs, 1.62 V, 70 C  525.6    332.6    426.8    14.3     1.261    0        325.1    3.22     0.736
fs, 1.98 V, 70 C  623.2    456.3    602.4    14.3     1.606    0        361.3    2.19     0.397
================  =======  =======  =======  =======  =======  =======  =======  =======  ========

The columns are the hold margin, the half-selected read margin and the
write margin of the cell (seed 1), the retention current as a share of
the full-rail array and the mean retention rail of the 16 columns, the
read errors and the smallest data-line split at sense enable of the
sense testbench (seed 1), and the access time and restore margin of the
access testbench. The restore margin is the time from the selected rail
reaching VDD - 50 mV to the rise of the wordline.

Every figure that has a limit meets it. The smallest margins are a hold
margin of 310.7 mV and a read margin of 119.5 mV at sf, 1.62 V and 70 C,
and a write margin of 426.8 mV at fs, 1.62 V and 70 C. The longest access
time is 3.38 ns at ss, 1.62 V and 70 C. The sense testbench read both
values without error at every crossing, with at least 279.8 mV of split.

The writes at fs and 1.62 V are given below. The write margin here is the
time from the cell's flip to the fall of the wordline, which ends the
write, over the 30 samples of the write-window testbench. The function
testbench ran its whole pattern once at each temperature.

=========  =======  ==========  ==========  ========  ==========  =========  ===========
Crossing   Errors   Margin      Margin      Smallest  Mean less   Longest    Function
           (of 60)  mean (ns)   sigma (ns)  (ns)      4 sigma     flip (ns)  errors
                                                      (ns)
=========  =======  ==========  ==========  ========  ==========  =========  ===========
fs, 0 C    0        0.871       0.029       0.798     0.756       0.499      0 of 216
fs, 70 C   0        0.833       0.035       0.767     0.693       0.576      0 of 216
=========  =======  ==========  ==========  ========  ==========  =========  ===========

The wordline stays up for at least 1.26 ns after its rise, and the
slowest of the 60 cells flips within 0.58 ns of it, so the write ends at
least 0.69 ns after the flip at four sigma. The function pattern at both
temperatures read all 216 checked bits right, and its half-selected
rails fell at most 1.7 mV below their settled level.

The specification's rows on hold margin already run at 1.62 V and both
temperatures at every process, and its rows on read margin at both
supplies and both temperatures, with 30 samples in CI. Their figures at
those crossings are repeated here at one sample so that the table is
complete.

The retention share row of the specification (at most 40 %) is set at
tt, 1.8 V and 70 C, so no limit is shown beside the crossings. Note that
the share is above 40 % at two of them, with 44.0 % at ss, 1.62 V and
70 C (214 pA against 486 pA at full rail) and 59.3 % at sf, 1.62 V and
70 C (665 pA against 1123 pA). At sf the nfet's leakage, which the rail's
drop hardly cuts, carries the cell's current (NUNAS Leakage Split and
Cell Sizing, section 4).

4. Failures and near misses
===========================

4.1 Retention at 0 C
--------------------

The retention testbench stopped at all four crossings at 0 C, with the
deck's own check ``retention: the rail moves by 5 mV or more for a
tenfold gmin`` and ngspice exit code 1. No retention current or share
exists at those crossings. The rail at the configured gmin of 1e-15 S
and its shift for a tenfold gmin were printed before the check stopped
the run, and are given below as they were printed.

=================  =============  ============
Crossing           Rail (V)       Shift (mV)
=================  =============  ============
ss, 1.98 V, 0 C    1.477          69.9
ff, 1.98 V, 0 C    1.496          44.9
sf, 1.98 V, 0 C    1.398          32.3
fs, 1.62 V, 0 C    1.219          70.6
=================  =============  ============

The shift shows that at 0 C the column's leakage falls to the order of
the currents that ngspice's gmin conductances carry, so the rail is set
partly by the simulator and not by the devices alone. The retention row is set at 70 C and
is not affected. The hold, read, sense and access testbenches start from
the same settled rail at 0 C without such a check, so their figures at
0 C rest on a rail that is uncertain by tens of millivolts. The same
applies at the three corners of the configuration at 0 C, where the
retention testbench is not run.

4.2 Restore margin at ss, 1.98 V and 0 C
----------------------------------------

The restore margin is smallest at ss, 1.98 V and 0 C, 85 ps in this run,
where the delay cells run fast while the slow header still lifts the rail
by about 0.5 V. The condition is the row restore_crossing of
signoff/nunas.toml. A faster wordline enable tried during the lift work
cut it to 7 ps (failure notes, entry 15), and was not kept.

In the first run of this record, on the schematic column of commit
b7a4a31, the margin was 19 ps. On the extracted column with two restore
delay cells it became -78 ps at first and -81 ps with ``trtol=3``, with
restore violations, and a third, short delay cell gave +60 ps (failure
notes, entries 11 and 12). The third cell is in the restore delay since.

5. Not run
==========

The following were not run:

* ss at 1.98 V and 70 C, ff at 1.62 V and 0 C, and tt at any end of
  supply or temperature.
* Crossings of passives against transistors. The netlists hold no
  passive device of the PDK, and the drawn column's extraction holds only
  capacitance, so such a crossing has nothing to act on.
* The energy, split, offset and cases testbenches at the crossings.
* Mismatch beyond the two samples drawn at each crossing, but for the
  write window, and any mismatch in the retention, access and function
  testbenches.
* The model at the crossings.
* Retention current at 0 C, which the testbench cannot resolve
  (section 4.1).
