=======================================
NUNAS Leakage Split and Cell Sizing
=======================================

1. Leakage split of one cell
============================

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model.

The cell's leakage was split by path before the cell and the header were
sized. The testbench (benches/split.sp) holds one cell storing 1 with its
bitlines at ``vcell`` and its n-well at 1.8 V, and sweeps ``vcell`` from
1.8 V down to 1.0 V at tt, 1.8 V and 70 C. The cell for this run had
pull-ups of pfet_01v8 0.42/0.30 um, pull-downs of nfet_01v8 2.0/0.15 um
and access devices of nfet_01v8 0.42/0.15 um. The table gives the
currents in pA and the share of the full-rail total.

Run: ``signoff sim signoff/nunas.toml split --corner tt --at temp=70``,
first cell.

======  =========  ===========  =========  ===========  ========  =======
vcell   pull-down  pull-up      access 0   junctions    total     share
(V)     (pA)       (pA)         (pA)       (pA)         (pA)      (%)
======  =========  ===========  =========  ===========  ========  =======
1.8     13.0       0.79         0.61       2.59         17.01     100
1.6     --         --           --         --           12.96     76
1.5     --         --           --         --           11.61     68
1.4     --         --           --         --           10.49     62
1.3     --         --           --         --            9.53     56
1.2     --         --           --         --            8.66     51
1.1     --         --           --         --            7.87     46
1.0     6.33       0.003        0.28       0.53          7.14     42
======  =========  ===========  =========  ===========  ========  =======

The off pull-down carried three quarters of the first cut's leakage at
full rail. It keeps zero gate voltage and no body bias in retention, so it
falls only through drain-induced barrier lowering, by about 2 % per 100 mV
of drop. The pull-up falls by two decades over the same range but was
small to begin with. With that cell a 40 % share needed ``vcell`` near
0.95 V at tt 70 C, more than one diode drop. The way out was the width
bin of the pull-down, not a deeper rail (section 2).

The same testbench was run again on the chosen cell (section 3), whose
pull-downs are 3.0/0.18 um devices of three 1.0 um fingers. The remainder
column is the total less the four channel currents: the drain junctions of
the cell, the n-well junctions and the off pull-up's gate-induced drain
leakage into the n-well. Run E: ``signoff sim signoff/nunas.toml split
--corner tt --at temp=70`` on commit c34c209.
doc/figures/leakage_split.png draws the whole sweep from the same command
run again on the netlists of commit cb9f069 (run S of the datasheet),
which gave the same figures at 1.3 V.

======  =========  ===========  =========  ===========  ========  =======
vcell   pull-down  pull-up      access 0   remainder    total     share
(V)     (pA)       (pA)         (pA)       (pA)         (pA)      (%)
======  =========  ===========  =========  ===========  ========  =======
1.8     0.76       0.79         0.076      2.56         4.19      100
1.3     0.53       0.018        0.053      0.57         1.17      28.0
1.0     0.42       0.003        0.041      0.51         0.97      23.0
======  =========  ===========  =========  ===========  ========  =======

The fingered pull-down leaks a sixth of the single 3.0 um device, and the
remainder is now the largest path at full rail. It falls by a factor of
4.5 at a 0.5 V drop, because the off pull-up's drain leakage into the
n-well goes with the rail.

2. Device bins
==============

The kit's nfet_01v8 is binned in length and width, and its off current does
not fall monotonically with length. The table gives the off current per um
of width at tt, 70 C and 1.8 V drain voltage.

=========  =============  =============  =============
W (um)     L = 0.15 um    L = 0.18 um    L = 0.20 um
=========  =============  =============  =============
0.42       1.46 pA/um     0.18 pA/um     0.97 pA/um
1.0        3.17 pA/um     0.25 pA/um     0.36 pA/um
2.0        6.51 pA/um     1.09 pA/um     1.32 pA/um
3.0        8.08 pA/um     1.64 pA/um     1.90 pA/um
=========  =============  =============  =============

At W = 0.42 um the 0.25 um bin leaks 2.9 pA/um, sixteen times the 0.18 um
bin. Run: a scratch ngspice deck of single devices at the tt corner,
generated from the model header of the retention testbench.

3. Chosen cell and drop window
==============================

The cell takes its pull-downs and access devices from the 0.18 um bin. The
half-selected read ratio comes from pull-down width (3.0 um against a
0.42 um access device), and each pull-down is drawn as three 1.0 um
fingers, which ngspice bins by the finger. The 1.0 um bin leaks
0.39 pA per device at tt 70 C against 4.55 pA for one 3.0 um device
(Notes on signoff, ngspice and the kits, section 5). The header diode is 0.42/1.00 um, which
sets the retention drop to about 0.49 V at tt 70 C. A weaker diode buys
under 1 % of share per halving and costs about 9 mV of read margin at sf,
1.62 V, 0 C, the condition that sets the read row.

The figures of the chosen cell and header are below (run D of the
retention record and the read testbench at sf on commit f84d3b7).

=======================================  ==========================
Figure                                   Value
=======================================  ==========================
retention rail, tt 1.8 V 70 C            1.312 V (0.49 V drop)
retention current, 16 columns            314 pA (29.0 % of 1082 pA)
half-selected read margin, sf 1.62 V 0 C 100.0 mV mean, 12.9 mV sigma
=======================================  ==========================

The retention attempts and their figures are in the retention record of
this folder.

4. Share at the skewed corner sf
================================

In this kit's corner files ``sf`` makes nfet_01v8 fast and pfet_01v8 slow.
Its parameters shift the nfet's vth0 by -27 mV and u0 by +5 %, and the
pfet's vth0 by -37 mV (a larger threshold magnitude) and u0 by -10 %. The
cell's leakage at sf is therefore carried by its NMOS paths. The table
gives the split of one cell at sf, 1.62 V and 70 C. Run: ``signoff sim
signoff/nunas.toml split --corner sf --at vdd=1.62 --at temp=70
--schematic`` on commit 622bbaf, schematic cell.

======  =========  =======  =========  =========  =======  =======
vcell   pull-down  pull-up  access 0   remainder  total    share
(V)     (pA)       (pA)     (pA)       (pA)       (pA)     (%)
======  =========  =======  =========  =========  =======  =======
1.8     2.42       0.36     1.20       2.02       5.99     100
1.6     2.12       0.05     1.05       1.00       4.22     70.4
1.3     1.70       0.004    0.85       0.55       3.11     51.9
1.0     1.33       0.0005   0.67       0.51       2.51     41.9
======  =========  =======  =========  =========  =======  =======

The off pull-down and the 0-side access device keep zero gate voltage and
no body bias when the rail drops, so they fall only through drain-induced
barrier lowering, by about a third over a 0.6 V drop. The pull-up, which
the drop does cut by decades, carries under a tenth of the total at sf.
This is why the array's retention share is 59 % at sf, 1.62 V and 70 C
(NUNAS Datasheet, section 4.2), while it is 29 % at tt.

Two changes of the pull-up were tried on copies of the netlists at tt,
1.8 V and 70 C, and neither helps. Pull-up n-wells on ``vcell`` raised the
share from 29.1 % to 41.6 %, because the pull-ups lose their reverse body
bias. High-threshold pull-ups left the retention current unchanged (307 pA
against 317 pA). Within a design that only lowers the cell's rail, the
NMOS paths set the floor of the share at sf.

