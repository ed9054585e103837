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

Every block was run with its shortest testbench, as listed below.

============================================================  ===========  ===============================
Block                                                         Testbench    Figures taken
============================================================  ===========  ===============================
Cell                                                          hold         hold margin, rail
Cell                                                          read         half-selected read margin, rail
Cell                                                          write        write margin
Column (header, precharge, mux leg)                           retention    retention share, rail
Read path (control, decoders, sense amplifier, output latch)  sense        read errors, data-line split
                                                                           at sense enable
Whole macro                                                   access       clock to Q of the first read
                                                                           after a sleep, restore margin
============================================================  ===========  ===============================

2. Run
======

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model. All of them come from one run of
``make crossings`` on commit b7a4a31 of the ``crossings`` branch, made
outside CI on two cores. The target calls benches/crossings.py, which
runs one ``signoff sim`` for each testbench and crossing, for example::

    signoff sim signoff/nunas.toml hold --corner ss --at vdd=1.98 --at temp=0 \
        -j 2 --out build/crossings/hold/ss_1.98V_0C --samples 2

The script collects the figures that each run prints into
build/crossings/table.md, with the specification's limit beside them. A
run that misses a limit is recorded as a result. A run that gives none
of its figures is recorded with its log's message, and the script then
exits non-zero. The target is not part of ``make test``.

``signoff sim`` refuses ``--samples 1``, so the hold, read, write and
sense testbenches ran with ``--samples 2``, which draws the mismatch
samples of seeds 1 and 2. The table in section 3 gives seed 1. Seed 2 moved the hold
and write margins by at most 26 mV, the read margins by at most 16 mV
and the sense split by at most 68 mV, and it changed no conclusion. The
retention and access testbenches have no mismatch rows and ran once with
mismatch off.

Without ``--at``, the hold and read testbenches take their supply and
temperature from their rows. The title line of every run's deck
(``* run at ...``) was compared with the crossing by the script, and
every run used the crossing's process, supply and temperature.

The run took 1116 s of wall time and 1269 s of CPU time, summed over
``signoff`` and its ngspice runs. An access run took 52 to 85 s, a
retention run 19 to 55 s, a sense run with two samples 12 to 23 s, and
each hold, read and write run less than 5 s.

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
Limit             ≥ 50     ≥ 30     ≥ 100                      0                 ≤ 6.0
ss, 1.98 V, 0 C   499.9    331.6    692.5    failed   --       0        1365     2.18     0.019
ss, 1.62 V, 70 C  379.1    167.8    491.1    44.0     1.125    0        1016     3.54     0.267
ff, 1.62 V, 70 C  368.9    163.9    582.0    37.7     1.145    0        1079     2.57     0.423
ff, 1.98 V, 0 C   484.0    314.8    787.6    failed   --       0        1440     1.85     0.222
sf, 1.62 V, 70 C  268.9    115.2    654.5    59.4     1.028    0        1251     3.23     0.500
sf, 1.98 V, 0 C   389.4    258.5    847.9    failed   --       0        1594     2.17     0.249
sf, 1.98 V, 70 C  385.5    251.8    799.6    31.6     1.376    0        1410     2.14     0.188
fs, 1.62 V, 0 C   469.4    233.2    434.5    failed   --       0        881      3.21     0.733
fs, 1.62 V, 70 C  480.9    274.0    420.2    13.1     1.236    0        777      3.14     0.635
fs, 1.98 V, 70 C  592.0    412.4    592.9    13.0     1.585    0        987      2.22     0.392
================  =======  =======  =======  =======  =======  =======  =======  =======  ========

The columns are the hold margin, the half-selected read margin and the
write margin of the cell (seed 1), the retention current as a share of
the full-rail array and the mean retention rail of the 16 columns, the
read errors and the smallest data-line split at sense enable of the
sense testbench (seed 1), and the access time and restore margin of the
access testbench. The restore margin is the time from the selected rail
reaching VDD - 50 mV to the rise of the wordline.

Every figure that has a limit meets it. The smallest margins are a hold
margin of 268.9 mV and a read margin of 115.2 mV at sf, 1.62 V and 70 C,
and a write margin of 420.2 mV at fs, 1.62 V and 70 C. The longest access
time is 3.54 ns at ss, 1.62 V and 70 C. The sense testbench read both
values without error at every crossing, with at least 777 mV of split.

The specification's rows on hold margin already run at 1.62 V and both
temperatures at every process, and its rows on read margin at both
supplies and both temperatures, with 30 samples in CI. Their figures at
those crossings are repeated here at one sample so that the table is
complete.

The retention share row of the specification (at most 40 %) is set at
tt, 1.8 V and 70 C, so no limit is shown beside the crossings. Note that
the share is above 40 % at two of them, with 44.0 % at ss, 1.62 V and
70 C (212 pA against 481 pA at full rail) and 59.4 % at sf, 1.62 V and
70 C (664 pA against 1119 pA).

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
ss, 1.98 V, 0 C    1.477          70.2
ff, 1.98 V, 0 C    1.495          45.0
sf, 1.98 V, 0 C    1.398          32.5
fs, 1.62 V, 0 C    1.216          68.6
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

At ss, 1.98 V and 0 C the selected rail, starting from 1.477 V, reaches
VDD - 50 mV only 19 ps before the wordline rises. The access testbench
counts no restore violation, and the read is correct with an access time
of 2.18 ns. The margin is the smallest of the run. At the high supply the
wordline rises 1.48 ns after the clock, against 2.41 ns at ss, 1.62 V and
70 C, while the header still has to lift the rail by 0.50 V. The
specification has no row on the restore margin. The starting rail is the
0 C rail of section 4.1, so this margin carries the same uncertainty.

The same access testbench was run again at this crossing once the drawn
column's extraction and the half-size replica path were in the macro
(``signoff sim signoff/nunas.toml access --corner ss --at vdd=1.98 --at
temp=0`` on commit 959259e). The extracted rail carries 17 fF of wiring
against the 10 fF estimate, and the margin became -78 ps, with four
restore violations. The read was still correct (2.21 ns). A third, short
delay cell in the restore delay gave +136 ps at this crossing, but made the
function testbench fail at tt and sf (the failure notes of this folder,
entry 11), and was taken out again.

Those reads were lost to the simulator's default truncation tolerance
(failure note 12). With ``trtol=3`` in the whole-macro decks the two-cell
delay gave -81 ps at this crossing, and the third cell +60 ps with a
correct read in 2.20 ns (``signoff sim signoff/nunas.toml access --corner
ss --at vdd=1.98 --at temp=0`` on copies of the working tree after commit
49b6c78). The third cell is back in the restore delay, and the crossing
is the row restore_crossing of signoff/nunas.toml.

5. Not run
==========

The following were not run:

* ss at 1.98 V and 70 C, ff at 1.62 V and 0 C, and tt at any end of
  supply or temperature.
* Crossings of passives against transistors. The netlists hold no
  passive device of the PDK, so these become meaningful only with the
  extracted column.
* The function, energy and split testbenches.
* Mismatch beyond the two samples drawn at each crossing, and any
  mismatch in the retention and access testbenches.
* Extracted netlists and the model, which do not exist yet.
* Retention current at 0 C, which the testbench cannot resolve
  (section 4.1).
