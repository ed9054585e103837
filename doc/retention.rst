==============================
NUNAS Retention Share Attempts
==============================

1. Result
=========

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model.

The retention share of the specification (at most 40 % of the full-rail
array at tt, 1.8 V and 70 C) is met. The 16-column array draws 314 pA in
retention against 1082 pA at full VDD, a share of 29.0 %, with the idle
rail at 1.312 V. Run D: ``signoff sim signoff/nunas.toml retention
--corner tt --at temp=70`` on commit d0a6948.

The stretch row (at most 25 %) is not met. Its best figure with an
acceptable half-selected read margin is 27.2 % (section 3). The stretch
row gates nothing.

2. Attempts
===========

Each attempt was run with the retention testbench at tt, 1.8 V and 70 C
and the half-selected read testbench at sf, 1.62 V and 0 C with 30
mismatch samples. The table lists them in order. PD and AX are the
pull-down and access devices (W/L in um).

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
5      as 3, each PD three separate     1.303     358       31.7       102.5 / 10.7
       1.0/0.18 instances
6      as 3, each PD one 3.0/0.18       1.312     314       29.0       100.0 / 12.9
       device of three 1.0 um fingers
=====  ===============================  =======  =========  =========  ============

Attempts 1 to 4 came from the first macro. The retention figures of
attempt 5 were run on commit 376dcaf. Its read margin comes from a trial
on a copy of the first macro with only the pull-downs changed, and was not
run again here. Attempt 6 is the design (run D, and the read testbench
``signoff sim signoff/nunas.toml read --corner sf --at vdd=1.62 --at
temp=0`` on commit f84d3b7).

The share follows the kit's width bins, not the width. ngspice picks the
bin of nfet_01v8 by the width of one finger, so a 3.0 um pull-down drawn
as three 1.0 um fingers leaks as three 1.0 um devices (0.39 pA each at tt
70 C and 1.8 V) and not as one 3.0 um device (4.55 pA). The same cell with
single 3.0 um pull-downs gives 46.7 % (attempt 3), and with fingers
29.0 % (attempt 6). On a single device, w=3 nf=3 gave exactly three times
the on and off current of one 1.0 um device at tt. Attempt 6 shares the
diffusion between fingers, as the drawn cell does, so its junctions are
smaller than those of attempt 5. The drawn cell must keep 1.0 um fingers,
and its extracted netlist is checked for them.

3. Stretch attempts
===================

The stretch row was tried by deepening the rail with a weaker header
diode, keeping the cell of attempt 6. Each attempt changed only the
length of the diode in spice/header.sp on commit f84d3b7. The hold margin
is given at sf, 1.62 V and 0 C, the read margin at the same condition,
which is the worst of the read row's corners for this cell. The last
column is the read margin's mean less four times its sigma at that
condition alone.

=====  ===========  =======  =========  =========  =============  ===========
No.    Diode        Rail     Retention  Share      Read margin    Read margin
       (um)         (V)      (pA)       (%)        mean / sigma   4 sigma
                                                   (mV)           (mV)
=====  ===========  =======  =========  =========  =============  ===========
6      0.42/1.00    1.312    314        29.0       100.0 / 12.9   48.3
S1     0.42/2.00    1.280    304        28.0       88.3 / 12.7    37.4
S2     0.42/4.00    1.240    294        27.2       80.5 / 12.2    31.6
S3     0.42/8.00    1.220    289        26.7       71.3 / 12.2    22.5
=====  ===========  =======  =========  =========  =============  ===========

Each halving of the diode buys under 1 % of share and costs about 9 mV of
read margin. S2 keeps the read row by 1.6 mV at this condition alone,
which is too close, and S3 misses it. The stretch row would need about
six more halvings. The header diode stays at 0.42/1.00 um.

4. Where the remaining current goes
===================================

With the fingered pull-down, the off pull-down is no longer the largest
path of the cell. At full rail the cell's junctions and the off pull-up's
gate-induced drain leakage into the n-well take 2.56 pA of 4.19 pA (leakage
split record). The n-well junctions stay at VDD in retention and set a
floor that no header drop removes.
