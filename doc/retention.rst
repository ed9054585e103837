==============================
NUNAS Retention Share Attempts
==============================

1. Result
=========

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model.

The retention share of the specification (at most 40 % of the full-rail
array at tt, 1.8 V and 70 C) is not met. The best figure with an
acceptable half-selected read margin is 46.7 %, with 1017 pA of retention
current for the 16-column array against 2176 pA at full VDD. The row is
printed as unmet and stays on the pending list.

2. Attempts
===========

Each attempt was run with the retention testbench at tt, 1.8 V and 70 C
(``signoff sim signoff/nunas.toml retention --corner tt --at temp=70``) and
the half-selected read testbench at sf, 1.62 V and 0 C with 30 mismatch
samples. The table lists them in order.

=====  ===============================  =======  =========  =========  ============
No.    Cell and header                  Rail     Retention  Share      Read margin
                                        (V)      (pA)       (%)        sf 0 C, mean
                                                                       / sigma (mV)
=====  ===============================  =======  =========  =========  ============
1      PD 2.0/0.15, AX 0.42/0.15,       1.258    2352       53.9       41.5 / 17.2
       diode 0.84/0.50
2      PD 3.0/0.18, AX 0.42/0.18,       1.294    1056       48.6       100.8 / 12.2
       diode 0.84/0.50
3      as 2, diode 0.42/1.00            1.246    1017       46.7       93.1 / 12.1
4      as 2, diode 0.42/2.00            1.212     988       45.4       81.6 / 11.3
=====  ===============================  =======  =========  =========  ============

An intermediate cell with PD 3.0/0.15 um and AX 0.42/0.25 um gave 57.7 %
and 4535 pA, because the 0.25 um bin of nfet_01v8 leaks about ten times
more than the 0.18 um bin. Attempt 3 is the design, and run B (CI on commit 0dfd108) gave the same
figures. Attempt 4 leaves about
36 mV of read margin at four sigma against the 30 mV limit, which is too
close for a first cut.

3. Why the share stays above 40 %
=================================

The cell's off pull-down carries about three quarters of its leakage at
full rail and falls only through drain-induced barrier lowering (about
2 % per 100 mV of drop, see the leakage split record). Every halving of the
diode deepens the drop by about 30 mV at 70 C and buys 1.3 % of share. The
share reaches 40 % only near a 0.85 V drop, where the half-selected read
margin at 1.62 V is negative. The n-well junctions, which stay at VDD,
add a floor of about 4 % to 9 %.

Other mechanisms (a source bias on the cells' ground, or bitlines parked
below the rail) change the architecture and were not tried.
