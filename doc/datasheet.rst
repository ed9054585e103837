=============================================
NUNAS 256-bit Always-On SRAM Macro, Datasheet
=============================================

1. Description
==============

NUNAS is a 256-bit static RAM macro for SKY130 that keeps the sequencer
program and trim registers of a power-management chip through sleep. It
stores 64 words of 4 bits in a 16 by 16 array of 6T cells behind a 4:1
column multiplexer, runs one access per cycle of a 50 MHz clock and needs
a single supply of 1.62 to 1.98 V.

The cells and precharge of each column draw from the column's own virtual
rail (``vcell``). A header of a diode-connected PMOS in parallel with a
PMOS switch feeds that rail from VDD. While a column is idle its switch is
open, and the rail settles about one subthreshold diode drop below VDD,
which cuts the leakage of its sixteen cells. An access closes the switches
of its four columns, and the wordline rises only after their rails are
back at VDD. Every column that is not selected keeps its rail on a tie
line that runs across the array, through a PMOS tie in its header. When
the access ends, the four restored rails rejoin that line, and the charge
that they took from VDD refills the bitlines that the twelve half-selected
cells emptied. Every rail then sits a little above the retention rail and
decays back over milliseconds.

Every access is timed from the rising edge of CLK by the control block.
A replica row and a replica bitline of four cells trip within about 20 ps
of the wordline. On a read they fire the sense amplifiers, open the mux legs
and end the wordline, so the read timing tracks the array at every corner.
A write's wordline ends one delay cell later, and its mux legs open with
it. A detector of the sixteen wordlines at the array's far end
(``wl_sense``) turns the precharge on once every wordline is low again.
The selected switches stay closed for two more delay cells, so the
selected bitlines return to VDD, and each tie closes only after its switch
has opened. The blocks are shown below.

::

   CLK -> clkbuf -> A, D registers --+--> predecoder x2 --> wl_driver x16 --> WL[15:0] --> wl_sense
                                     +--> col_decoder --> hdr_b, tie_b, sel, sel_b (4 each)
   CE, WE, wlany -> ctrl (self-timed, replica row and bitline) --> pre_b wlen hen csen sae wen

     column x16: header with tie, precharge, 16 bitcells, mux leg   (array)
          | tie line across the 16 columns
          | dl/dlb per bit (4 pairs)
   D -> write_driver x4 -> dl/dlb -> sense_amp x4 -> out_latch x4 -> Q[3:0]

Bit b of word A is held in row A[5:2] and column 4b + A[1:0]. Every block
is a hand-written SPICE subcircuit. One column is drawn and extracted
(section 5), and the other blocks are simulated from their schematic
netlists, with junction areas and estimated wire loads. The kit's
standard cells that the blocks use (clock buffer, registers, control
gates, delay cells and the wordline detector) are simulated from the
kit's own layouts, extracted with capacitance as the column is, so each
of their devices has its junction areas and each of their nets its
wiring. The pin drivers and output loads of every testbench are kit cells
taken the same way.

Each figure below names its source. "Extracted column" means the
hand-written netlists with the drawn column's capacitance-only extraction
in place of the column's schematic. "Schematic" means the hand-written
netlists alone. "Model" means the Python model of the model record, with parameters from
block simulations at the same corner. Section 7 lists the run behind
every figure.

2. Pins
=======

The macro's pins are listed below.

=========  =========  ==================================================
Pin        Direction  Function
=========  =========  ==================================================
CLK        input      clock, 50 MHz
CE         input      access enable for the cycle
WE         input      high for a write, low for a read
A[5:0]     input      word address, A[5:2] the row, A[1:0] the column
                      within each bit group
D[3:0]     input      write data
Q[3:0]     output     read data, held until the next read
VDD        supply     1.62 to 1.98 V
VSS        supply     ground
=========  =========  ==================================================

CE, WE, A and D are registered on the rising edge of CLK, and every
access completes within the 20 ns cycle. The operations are given below.

====  ====  ==========================================================
CE    WE    Operation
====  ====  ==========================================================
0     x     none, every column stays in retention and Q holds
1     0     read of word A, Q changes within the clock to Q time
1     1     write of D to word A, Q holds
====  ====  ==========================================================

After power-up, give one rising edge of CLK with CE low before the first
access. The access flop has no reset, and if it comes up set, the first
edge clears it and an access on that edge is lost.

3. Timing
=========

3.1 Clock to Q
--------------

Clock to Q is taken from CLK to Q at 50 % of VDD on the first read after
a sleep, which is the slowest read because the selected rails must be
restored first. Each pin is driven through a kit buf_2, and each Q drives
10 fF and a kit inv_4. The specification limits clock to Q to 6 ns at ss,
1.62 V and 0 C. The table gives the access testbench's figure at each
corner, supply and temperature that was run. Source: extracted column,
runs X6 (0 and 27 C) and X6b (70 C).

======  ======  ======  ======  ======  ======  ======  ======
Corner  1.62 V  1.62 V  1.62 V  1.80 V  1.80 V  1.98 V  1.98 V
        0 C     27 C    70 C    0 C     27 C    0 C     27 C
        (ns)    (ns)    (ns)    (ns)    (ns)    (ns)    (ns)
======  ======  ======  ======  ======  ======  ======  ======
tt      4.30    4.40    4.23    3.43    3.43    2.80    2.77
ss      4.61    4.60    4.58    3.55    3.59    2.95    3.02
ff      3.54    3.40    3.46    2.76    2.78    2.37    2.41
sf      4.75    4.54    4.38    3.43    3.57    2.87    2.90
fs      4.31    4.19    4.23    3.34    3.30    2.77    2.84
======  ======  ======  ======  ======  ======  ======  ======

The longest clock to Q is 4.75 ns at sf, 1.62 V and 0 C, and the figure
of the specification's condition is 4.61 ns at ss. Every read in these
runs returned the right word. The behavioural view's ``CLOCK_TO_Q`` is
4.8 ns.

The selected rail must be within 50 mV of VDD before the wordline rises.
The time between the two, the restore margin, is given below for the same
runs. Source: extracted column, runs X6 and X6b.

======  ======  ======  ======  ======  ======  ======  ======
Corner  1.62 V  1.62 V  1.62 V  1.80 V  1.80 V  1.98 V  1.98 V
        0 C     27 C    70 C    0 C     27 C    0 C     27 C
        (ns)    (ns)    (ns)    (ns)    (ns)    (ns)    (ns)
======  ======  ======  ======  ======  ======  ======  ======
tt      1.35    1.49    1.32    1.05    1.06    0.79    0.74
ss      0.91    0.96    0.96    0.68    0.73    0.53    0.58
ff      1.06    0.93    0.99    0.72    0.74    0.58    0.62
sf      1.45    1.30    1.22    0.84    0.99    0.69    0.72
fs      1.52    1.44    1.42    1.07    1.05    0.84    0.89
======  ======  ======  ======  ======  ======  ======  ======

The smallest restore margin is 0.53 ns at ss, 1.98 V and 0 C, where the
delay cells run fast while the slow header still lifts the rail by about
0.5 V. That condition is a row of the specification (restore_crossing).
Note that the starting rail at 0 C is partly set by the simulator's gmin
(section 4.2), so margins at 0 C carry an uncertainty of tens of
millivolts in the rail.

The model's access time is compared with the extracted column at tt, as
below. The specification allows at most 15 % of error.

================================  ===============================  ======
Figure                            Value                            Source
================================  ===============================  ======
access time, tt, 1.80 V, 27 C     3.317 ns (run K3)                model
error against the extracted       3.2 % against 3.427 ns (K3)      model
column, tt
================================  ===============================  ======

3.2 Setup and hold
------------------

Setup and hold of CE, WE, A and D are taken at the pins against CLK, both
at 50 % of VDD. A capture passes when the register's output makes exactly
one transition, to the right value, and its clock to Q is at most 10 %
longer than with the input settled 3.5 ns before the edge. Setup is the
latest passing change of the input before the edge, and hold the earliest
passing change after it. A negative setup means the input may change
after the edge at the pin, because the clock reaches the registers through
the macro's clkbuf_4.

The figures come from the input path alone, in the testbenches pin_setup
and pin_hold of signoff/nunas.toml (harness/pin_timing.py). Each is run by
signoff once for every corner and condition, and its decks include the
model header and the cell netlist that signoff supplies for that run. The
deck holds the pins' kit buffers as in the access testbench, the clkbuf_4
with all twelve registers it drives in the macro (six dfxtp_1 for A, four
dfxbp_1 for D, the dfrtp_1 of CE and the dfxbp_1 of WE), and the
predecoders, column decoder, write drivers and control gates that those
registers drive, with every enable held low. The clock buffer, the
registers and the control gates are kit cells placed in the deck as the
macro and the control block place them, each from its extracted layout.
A change of the control block's ports therefore does not reach the deck,
but a change of its gates on the CE and WE registers must be copied into
it. The decoders and write drivers are connected by port name, and a port
that the deck does not expect stops the run. A0 and D0 stand for their
buses, since every bit has the same register and almost the same load.
Both input edges are searched by bisection to 2 ps. Source: schematic
decoders and extracted kit cells, run X9.

Setup is given at 1.62 V and hold at 1.62 and 1.98 V, each at 0 and
70 C, at all five corners, as ``make pin-timing`` runs them. No row of
the specification reads the two testbenches, so ``signoff run`` and CI
leave them out. At the pins, hold follows the delay of the macro's clock
buffer, so it is longest at the low supply and the slow corner. The table
gives the worst of each pin over the corners, supplies, temperatures and
input edges.

=======  =========  ==========================  =========  ==========================
Pin      Setup      Where                       Hold       Where
         (ns)                                   (ns)
=======  =========  ==========================  =========  ==========================
A[5:0]   0.025      sf, 1.62 V, 0 C, falling    0.200      ss, 1.62 V, 0 C, falling
D[3:0]   0.025      sf, 1.62 V, 0 C, falling    0.200      ss, 1.62 V, 0 C, falling
CE       0.225      sf, 1.62 V, 0 C, falling    0.060      fs, 1.62 V, 0 C, falling
WE       0.025      sf, 1.62 V, 0 C, falling    0.200      ss, 1.62 V, 0 C, falling
=======  =========  ==========================  =========  ==========================

An input must therefore be stable from 225 ps before to 200 ps after the
rising edge of CLK at the pins. CE reaches the access flop through an
and2, so that a flop that powers up set is cleared by the next edge
(section 2), and that gate's delay adds to CE's setup and takes from its
hold.

The figures of each corner are given below, each the worst of the four
pins, both temperatures and both input edges.

======  ===========  ==============  ==============
Corner  Setup,       Hold,           Hold,
        1.62 V (ns)  1.62 V (ns)     1.98 V (ns)
======  ===========  ==============  ==============
tt      0.112        0.155           0.108
ss      0.166        0.200           0.130
ff      0.074        0.134           0.102
sf      0.225        0.173           0.117
fs      0.051        0.197           0.135
======  ===========  ==============  ==============

A, D and WE differ by at most 7 ps at any condition, and every setup
figure above is CE's. The registers' own clock to Q with a settled input
was 0.33 to 0.85 ns for A, D and WE and 0.41 to 1.00 ns for CE in these
runs.

4. Electrical characteristics
=============================

4.1 Operating conditions
------------------------

The macro is specified for a supply of 1.62 to 1.98 V and a temperature
of 0 to 70 C. It is characterised at the five corners below, and at the
conditions that each section names.

======  =======  =======  =======  =========  ======================================
Corner  Process  VDD (V)  Temp     Res, cap   Case
                          (C)
======  =======  =======  =======  =========  ======================================
tt      tt       1.80     27       nominal    typical
ss      ss       1.62     0        high       slow and cold, headroom and access time
ff      ff       1.98     70       low        fast and hot, leakage and retention
sf      sf       1.62     0        nominal    weak access against a strong pull-up
fs      fs       1.98     0        nominal    strong access, weak pull-up, deep rail
======  =======  =======  =======  =========  ======================================

4.2 Retention current
---------------------

The retention current is the current of the sixteen columns' cells,
headers and precharge, and of the data lines, with every column in
retention. It is compared with the same array held at full VDD. The
specification limits the share to 40 % at tt, 1.8 V and 70 C, with a
stretch goal of 25 %. The table gives the retention testbench at each
process at 70 C and the corner's supply. Source: extracted column, run D2
on the lift design. On the tie design CI run K3 gave 314.6 pA against
1087.0 pA at tt, a share of 28.9 % with the rail at 1.308 V. The ties
join rails at one level in retention, and closing or opening them changed
the current at tt, 70 C by 0.03 % in a trial of the design review (NUNAS
Design Review Table, section 7). The other corners were not run again.

======  =======  =========  =========  =========  ========
Corner  VDD (V)  Retention  Full rail  Share (%)  Rail (V)
                 (pA)       (pA)
======  =======  =========  =========  =========  ========
tt      1.80     316        1085       29.1       1.308
ss      1.62     214        486        44.0       1.117
ff      1.98     678        2626       25.8       1.495
sf      1.62     665        1123       59.2       1.026
fs      1.98     594        4156       14.3       1.606
======  =======  =========  =========  =========  ========

The specification's row (28.9 % at tt on the tie design) is met, and the
stretch goal is not. The share is above 40 % at ss and sf, both at 1.62 V, as it was at
the crossings of those processes at 1.62 V and 70 C (NUNAS Corner
Crossings, section 3). In this kit's corner files sf makes the nfet fast
and the pfet slow, so the cell's leakage at sf is carried by the off
pull-down and the 0-side access device. These keep zero gate voltage and
no body bias when the rail drops, and fall only through drain-induced
barrier lowering. With a 1.6 V cell rail at sf, 1.62 V and 70 C one cell
leaks 2.12 pA in its pull-down, 1.05 pA in its access device, 0.05 pA in
its pull-up and 1.00 pA in its junctions (schematic cell, the split
testbench at that condition on commit 622bbaf). The pull-up, which the
drop does cut by decades, carries too little to matter (NUNAS Leakage
Split and Cell Sizing, section 4). The retention current
is highest at ff, 678 pA. No retention figure is given at 0 C, because
there the column's leakage falls to the order of the simulator's gmin
currents and the testbench stops on its own check (NUNAS Corner
Crossings, section 4.1).

The figure below gives one cell's leakage by path against its rail at tt,
1.8 V and 70 C, with the 40 % line drawn on the cell's full-rail total.
At the 1.3 V of a retention rail the cell leaks 1.17 pA, 28.0 % of its
4.19 pA at full rail. The junctions of the cell, the n-well junctions and
the off pull-up's drain leakage into the n-well are the largest path at
full rail, and the n-wells stay at VDD in retention. Source: schematic cell
(``signoff sim signoff/nunas.toml split --corner tt --at temp=70``, run
folder build/datasheet_c/split_tt_70C).

.. image:: figures/leakage_split.png

The model's retention figures at tt, 1.8 V and 70 C are given below.

================================  =====================================  ======
Figure                            Value                                  Source
================================  =====================================  ======
retention current, tt, 70 C       311.8 pA, rail 1.313 V (run M6)        model
retention share, tt, 70 C         28.8 % of 1081 pA (run M6)             model
================================  =====================================  ======

4.3 Energy per access
---------------------

The energy per access is the energy drawn from the macro's own supply,
averaged over a write of 0, a write of 1, a read of 0 and a read of 1.
The first access after a sleep includes the restore of its rails. Inside
a burst of accesses the rails have not decayed yet. The specification
limits the average to 4 pJ at tt, 1.8 V and 27 C. The table gives both
figures at three corners. Source: extracted column, CI run K3 at tt and
run X7 at ss and ff.

======  =======  ========  ==================  ===============
Corner  VDD (V)  Temp (C)  First access (pJ)   In a burst (pJ)
======  =======  ========  ==================  ===============
tt      1.80     27        5.30                5.16
ss      1.62     0         4.30                4.14
ff      1.98     70        6.70                6.26
======  =======  ========  ==================  ===============

The row is not met and is on the pending list. The four selected rails
are restored from the retention rail (about 0.87 pJ), a write's selected
cells empty one bitline each, and the rest is the periphery of clock,
registers, control, decoders, data lines and sense amplifiers. The tie
refills the twelve emptied half-selected bitlines from the charge of the
four restored rails, with nothing from VDD (NUNAS Energy per Access,
sections 8 to 11). No half-selected rail ends the first access lower
than it started, so the testbench's rail check charges nothing. Energy
was not run at sf and fs. Note that the burst window ends between two
time points of the simulator, so the burst figure is good to about
0.3 pJ.

4.4 Cell margins
----------------

The hold margin is the static noise margin of a cell at the column's
retention rail. The half-selected read margin is that of a cell whose
wordline is up while its column sits at the retention rail, and the write
margin is taken on a column restored to VDD. Each is simulated over 30
fixed-seed mismatch samples at each condition, and the specification
judges the worst mean less four times the largest sigma. The limits are
50 mV (hold), 30 mV (read) and 100 mV (write). The table gives, at each
corner, the lowest mean less four sigma over the conditions that were run.
Hold runs at 1.62 V, 0 and 70 C, read at 1.62 and 1.98 V, 0 and 70 C,
and write at ss, 1.62 V and 0 C only. Source: schematic cell at the
extracted column's rail (hold and read), extracted column (write), CI run
J3.

======  ==================  ==================  ==================
Corner  Hold (mV)           Read (mV)           Write (mV)
======  ==================  ==================  ==================
tt      369.5 (70 C)        140.6 (1.62 V 0 C)  not run
ss      371.3 (70 C)        133.3 (1.62 V 0 C)  366.1
ff      361.7 (0 C)         125.7 (1.62 V 0 C)  not run
sf      261.6 (70 C)        53.0 (1.62 V 0 C)   not run
fs      462.8 (0 C)         210.9 (1.62 V 0 C)  not run
======  ==================  ==================  ==================

The specification's figures, the worst mean less four times the largest
sigma over every condition, are given below from CI run K3 on the tie
design. The table above and the figure below are of the lift design (CI
run J3).

============  ==========  =========================  =========  ========
Margin        Worst mean  Largest sigma              4 sigma    Limit
              (mV)        (mV)                       (mV)       (mV)
============  ==========  =========================  =========  ========
hold          293.4       8.22 (sf, 1.62 V, 0 C)     260.5      50
read          107.0       11.57 (ff, 1.62 V, 0 C)    60.7       30
write         489.7       31.47 (ss, 1.62 V, 0 C)    363.9      100
============  ==========  =========================  =========  ========

Every margin meets its limit. The read margin is smallest at sf, 1.62 V
and 0 C, the corner with the lowest retention rail (section 4.5). Its
largest sigma, at fs, 1.62 V and 70 C, grew from 12.4 mV (CI run G, before
the lift) to 16.9 mV in the lift design, and its figure fell from 52.2 mV
to 37.7 mV, because the lift devices leaked from VDD into each idle
column's bitlines and rail with their own mismatch. In the tie design the
worst mean is 107.0 mV (sf, 1.62 V, 0 C) and the largest sigma 11.6 mV
(ff, 1.62 V, 0 C), so the figure is back at 60.7 mV (CI run K3). The
half-selected rail's allowed sag (row halfsel_sag, 17 mV) is derived from
the lift design's figure and was kept. The figure below draws the 30 samples of each margin at the
condition with the lowest mean less four sigma, on a normal probability
scale, with the fitted normal line carried to four sigma and the limit
as a dashed line. Source: as in the table, CI run J3 (commit 49a8aed).

.. image:: figures/margins.png

The model's margin figures are given below.

================================  ======================================  ======
Figure                            Value                                   Source
================================  ======================================  ======
hold margin, mean less 4 sigma    276.4 mV at sf, 1.62 V, 70 C (M4, M9)   model
read margin, mean less 4 sigma    69.3 mV at sf, 1.62 V, 0 C (M4, M9)     model
write margin, mean less 4 sigma   not modelled                            model
================================  ======================================  ======

4.5 Function and read path
--------------------------

The function testbench runs a write-then-read pattern on the whole macro
from the settled retention state. It sleeps 1 us, reads the retention
column first, reads the rest of its row, writes and reads a word in every
row, makes 50 back-to-back accesses to word 37, and reads a written word
after a second 1 us sleep. The table gives its figures at each corner,
with the smallest restore margin of the reads after a sleep and the
longest delay from CLK to a wordline. Source: extracted column, CI run K3.

======  ======  =======  ==========  ================  ========  ========  =========
Corner  Errors  Checked  Retention   Lowest half-      Rail      Restore   Wordline
                bits     rail (V)    selected rail     spread    margin    delay
                                     (V)               (mV)      (ns)      (ns)
======  ======  =======  ==========  ================  ========  ========  =========
tt      0       216      1.332       1.334             0.00      1.06      2.97
ss      0       216      1.130       1.131             0.06      0.95      3.88
ff      0       216      1.490       1.494             0.00      0.67      2.18
sf      0       216      1.050       1.056             2.25      1.46      4.25
fs      0       216      1.565       1.568             0.00      0.84      2.38
======  ======  =======  ==========  ================  ========  ========  =========

No half-selected rail fell below its settled level while a wordline was
up, and the sixteen rails were within 2.25 mV of each other before every
edge (sf), against 17 mV and 5 mV allowed. The access spacings of the tie
were run outside CI by ``make cases`` (run X10, README section 3).

The sense testbench reads one bit slice of the extracted column through
the real timing path under mismatch, 30 samples at each corner and 30 more
at fs, 1.62 V. It returned no read error in 180 samples in CI run K3. The
split at sense enable has a mean of 258.1 mV (sf) to 295.0 mV (fs) over
the corners and a sigma of 20.6 mV (ss) to 27.2 mV (sf), and a mean of
257.5 mV with a sigma of 30.0 mV at fs, 1.62 V. The amplifier's input
offset, from a testbench of its own, has a sigma of 9.6 to 10.8 mV and a
mean within 1.2 mV of zero. The facing bitline of a half-selected
neighbour falls by up to 1.02 V before sense enable (function testbench,
sf), and couples at most 0.0606 of that into the split (the drawn pair,
section 5). The worst mean less four sigmas of the split and the offset
combined, less that step, is 79.3 mV, and 69.3 mV at fs, 1.62 V, against
10 mV.

The first read after a sleep at ss, 1.62 V and 0 C is drawn below, with
the restore level and the access limit as lines. The selected column's
tie opens first (``tie_b`` rises), and its rail reaches VDD before the
wordline rises. Q0 rises and Q1 falls from the previous word 4.61 ns after
CLK. The half-selected column's cell empties one of its bitlines, which
then refills from the column's rail through the precharge, and once the
selected switch has opened its tie closes (``tie_b`` falls) and the
restored rail lifts the tied rails a little. Source: extracted column,
run X6 (commit 8217e0e), the access testbench at ss.

.. image:: figures/first_read_ss.png

5. Layout
=========

One column is drawn in Magic from the kit's device generators: sixteen
cells, the header with its tie and rail capacitor, the precharge and
equaliser, and one leg of the multiplexer. The sizes of the layout of
commit df93d21 are given below (``make layout``). The periphery and the
macro's floorplan are not drawn.

=============  =================  =====================================
Item           Size (um)          Note
=============  =================  =====================================
cell           9.51 x 2.50        23.8 um2
column         9.51 x 52.745      cells 40.00, periphery 12.745
bounding box   504.9 um2          n-well 0.345 um past row 15
=============  =================  =====================================

The column's own configuration passed on commit df93d21 with no DRC marker
and an LVS match in the column and in two abutted columns, 189.1 fF of
extracted wiring in the column and no pull-down finger off its
1.0/0.18 um bin. A wordline of the farthest row gave a 100 mV split on the
data lines within 57 ps (ff) to 120 ps (ss), against 500 ps allowed. The
facing bitlines of two abutted columns couple by 1.22 fF, a step of
97.5 mV on the victim for a 1.98 V fall of its neighbour, against 120 mV
allowed. NUNAS Column Layout gives the details. The drawing is shown
below, row 0 and the periphery on the right. It was drawn by ``make
figure`` from the layout of commit df93d21. The layers and ports are
given in NUNAS Column Layout.

.. image:: figures/column_layout.png

6. Self-test
============

The March C- self-test (rtl/march_bist.sv) tests the macro from its own
pins. It runs on the macro's clock, issues one access per cycle, compares
every read with the word it expects and keeps the first failure until the
next start. Its ports are listed below.

=================  =========  ===============================================
Port               Direction  Function
=================  =========  ===============================================
clk                input      the macro's clock
rst_n              input      asynchronous reset, active low
start              input      starts a run, sampled on a rising edge in idle
q[3:0]             input      from Q of the macro
ce                 output     to CE of the macro
we                 output     to WE of the macro
a[5:0]             output     to A of the macro
d[3:0]             output     to D of the macro, the expected word in reads
done               output     high from the end of a run to the next start
fail               output     high once a read has differed
fail_address[5:0]  output     address of the first failing read
fail_bits[3:0]     output     bits of the first failing read that differed
=================  =========  ===============================================

A run applies March C- once for each of the data backgrounds 0000, 0101
and 0011. The elements are given below, with D the background and D' its
complement. Every pair of bits within a word takes opposite values in at
least one background.

=======  ==========  ==================
Element  Order       Operations
=======  ==========  ==================
M0       ascending   write D
M1       ascending   read D, write D'
M2       ascending   read D', write D
M3       descending  read D, write D'
M4       descending  read D', write D
M5       descending  read D
=======  ==========  ==================

Each element that reads and writes spends two cycles on a word. A
background takes 640 accesses, and a run about 1920 cycles (38.4 us at
50 MHz). The self-test's outputs are registered, the macro registers them
on the next edge, and Q is compared on the edge after that. A read's data
therefore has 20 ns less the macro's clock to Q to reach the compare
register.

The routed self-test's figures are given below. The flow times it at the
slow and fast Liberty corners with a 5 % derate.

====================================  =================================
Figure                                Value
====================================  =================================
setup slack, slow corner              7.170 ns (run T) 
setup slack, fast corner              8.915 ns (run T) 
hold slack, slow corner               0.436 ns (run T) 
hold slack, fast corner               0.106 ns (run T) 
routing and design-rule violations    0 (run T) 
area                                  2989 um2 in 334 cells, core 82.80 by 81.60 um (run T) 
====================================  =================================

7. Conditions and runs
======================

CI run K3 is ``.ci/run`` on a clean clone of commit 8217e0e with an empty
HOME, on the tie design with every kit cell simulated from its extracted
layout. It ended SIGNOFF OPEN for the macro, with only
energy_per_access missed, and SIGNOFF PASS for the column. Runs X6 to X10
were made on the same commit, and their run folders were not kept. Runs
D2, J3, M4, M6, M9, S, S2 and T were made on earlier designs, with the
kit's bare cell netlists, and are kept only for figures that pass through
no kit cell (retention, leakage and cell margins, the model's retention
and margins) or come from the logic flow. The sections say so where their
figures are kept.

The runs are listed below. C stands for a corner.

===  ==================================================================
Run  Command and run folder
===  ==================================================================
K3   ``.ci/run`` on a clean clone of commit 8217e0e, as above
X6   ``signoff sim signoff/nunas.toml access --corner C --at
     vdd=1.62,1.80,1.98 --at temp=0,27 -j 2`` for each corner
X6b  ``signoff sim signoff/nunas.toml access --corner tt,ss,ff,sf,fs
     --at vdd=1.62 --at temp=70 -j 2``
X7   ``signoff sim signoff/nunas.toml energy --corner ss,ff -j 2``
X9   ``signoff sim signoff/nunas.toml pin_setup --corner tt,ss,ff,sf,fs
     --at vdd=1.62 --at temp=0,70 -j 1`` and ``pin_hold`` at the same
     corners ``--at vdd=1.62,1.98 --at temp=0,70 -j 1``, in two parts,
     then ``python3 harness/pin_timing.py table`` on their folder
X10  ``make cases`` and ``signoff sim signoff/nunas.toml cases --corner
     fs --at vdd=1.62 --at temp=0``
J3   ``.ci/run`` on a clean clone of commit 49a8aed (lift design)
D2   ``signoff sim signoff/nunas.toml retention --corner tt,ss,ff,sf,fs
     --at temp=70 -j 3 --out build/datasheet_d/retention`` on commit
     bd444bc (lift design)
M6   ``signoff sim signoff/nunas.toml model --corner tt
     --out build/datasheet_d/model_tt`` (model record, section 3)
M9   ``signoff sim signoff/nunas.toml model --corner C --at vdd=1.62
     --at temp=0,70 -j 2 --out build/datasheet_d/model_hold_C``
S2   ``signoff sim signoff/nunas.toml split --corner sf --at vdd=1.62
     --at temp=70 --schematic --out build/split_sf70`` on commit 622bbaf
S    ``signoff sim signoff/nunas.toml split --corner tt --at temp=70
     --out build/datasheet_c/split_tt_70C`` on commit cb9f069
T    ``bash flow/run_flow.sh build/flow_a/run2`` (self-test flow
     record, section 3)
===  ==================================================================

The table gives the run behind each figure.

==========================================  =====  ==========================
Figure                                      Run    Source
==========================================  =====  ==========================
clock to Q, restore margin                  X6,    extracted column
                                            X6b
setup and hold                              X9     schematic, extracted kit
                                                   cells
retention current, tt                       K3     extracted column
retention current, every corner             D2     extracted column, lift
                                                   design
leakage split and its figure                S      schematic cell
leakage split at sf                         S2     schematic cell
energy at tt                                K3     extracted column
energy at ss and ff                         X7     extracted column
cell margins (specification's figures)      K3     schematic cell, extracted
                                                   column (section 4.4)
cell margins by corner and their figure     J3     as above, lift design
function and sense testbenches              K3     extracted column
access spacings                             X10    extracted column
first read figure                           X6     extracted column
column checks                               K3     extracted column
model access time and error                 K3     model, extracted column
model retention current and share           M6     model, lift design
model hold and read margins                 M4,    model
                                            M9
self-test slack, violations and area        T      flow
column sizes and picture                    none   layout of commit df93d21
==========================================  =====  ==========================

The testbenches' measures of setup and hold have their tests in
tests/test_pin_timing.py.

The plots are drawn by doc/plots.py, run by hand from the project's root
as follows. The leakage split figure is that of run S, drawn earlier from
the same cell.

::

   python3 doc/plots.py first-read RUN/spec/access/ss_temp_0.0_vdd_1.62 \
       "run X6, commit 8217e0e"
   python3 doc/plots.py margins build/signoff/nunas/spec "CI run J3, commit 49a8aed"

RUN stands for the run folder of run X6 at ss. The following were not
run: retention current at 0 C, energy at sf and fs, and the write margin
away from ss, 1.62 V and 0 C. The setup and hold figures come from the
input registers and their loads alone, not from the whole macro.
