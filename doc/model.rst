=========================================================
NUNAS Model of Access Time, Retention Current and Margins
=========================================================

1. Model
========

The model is written in Python (model/nunas_model.py) and takes every
parameter from block decks that model/blocks.py types into the run folder
and runs with ngspice at the corner and condition of the run. The
testbench ``model`` (model/bench.py) runs these decks, evaluates the model
and prints its figures. Where the agreement row is judged (tt, 1.8 V,
27 C) it also runs the whole-macro access testbench, benches/access.sp
with harness/macro_check.py, on the netlist with the extracted column, and
prints the model's error against it. No parameter is typed in. The block
decks instantiate the cells of spice/ by name, and the wire loads and the
output load are read from spice/array.sp and benches/access.sp. Like the
testbenches, the decks take every kit standard cell from its extracted
layout, and include the control block and the wordline detector as
levels so that the kit cells inside them are the extracted ones.

1.1 Access time
---------------

Access time is the sum of five stages from the clock edge at the macro pin
to Q crossing VDD/2.

.. math::

   t_{access} = t_{wordline} + t_{bitline} + t_{enable} + t_{sense} + t_{output}

The sense amplifiers fire when the replica bitline in the control block
falls to the trip of its detector, so the read is timed by the replica
and not by the array's wordline. The wordline stage therefore ends at the
replica wordline, which is driven through copies of the predecoder and
wordline driver. It contains the clock buffer, the access flop, the
restore delay, the wordline enable and the row path. The bitline stage is
the fall of the replica bitline, its N cells discharging its capacitance
from VDD to the detector's trip:

.. math::

   t_{bitline} = \frac{C_{replica}}{N} \int_{V_{trip}}^{VDD} \frac{dV}{I_{read}(V)}

N is counted in the control block's netlist that the run simulates (four
cells), as the access devices between the replica bitline and the replica
wordline.

The enable stage runs from the trip through the detector and the enable
gates to ``sae``. The sense stage runs from ``sae`` to the sense
amplifier's output, and the output stage from there through the output
latch to Q, for the slowest of the four bits. Meanwhile the array's
bitline and data line (C_bitline) fall from the array's wordline to sense
enable by the split dV that solves

.. math::

   t_{sae} - t_{wl} = C_{bitline} \int_{VDD - dV}^{VDD} \frac{dV}{I_{read}(V)}

1.2 Retention current
---------------------

An idle column's rail settles where the header delivers what the column
leaks, with the header's switch off:

.. math::

   I_{header}(VDD - V_{rail}) = I_{column}(V_{rail})

I_column is the current that sixteen cells in a checkerboard, the
precharge and the mux leg draw from the rail, with the bitlines on the
rail through the precharge and the data lines at VDD, so the mux leg's
leakage from the data lines is netted out. The retention current of the
array is what its sixteen columns draw from VDD at that rail, through the
header, the n-wells and the data lines:

.. math::

   I_{retention} = 16 \left( I_{header,vdd} + I_{column,vdd} + I_{column,dataline} \right)_{V_{rail}}

The full-VDD current is the same sum with every rail at VDD, where the
column draws its rail current straight from the supply. The retention
share is their ratio.

1.3 Margin spread
-----------------

Each lobe of the cell's butterfly at the retention rail is taken as linear
in the threshold shifts of the six devices, so each lobe is Gaussian with

.. math::

   \sigma_{lobe}^2 = \sum_{i=1}^{6} \left( \frac{\partial M}{\partial V_{t,i}} \sigma_{V_t,i} \right)^2

where each term is half the change of the lobe between threshold shifts of
-sigma and +sigma of device i, all others nominal. The same terms give the
correlation of the two lobes. The margin is the smaller lobe, as in
harness/butterfly.py, and its mean and sigma follow Clark's moments of the
minimum of two correlated Gaussians. The figure of the specification is
the mean less four times the sigma. The hold margin is taken with the
wordline low, the half-selected read margin with it at VDD.

2. Parameters
=============

The decks of one run, in the order of the run, are listed below. Each is
kept in the run folder under ``blocks/`` with its log.

===============  ==============================================  ===========================
Deck             Circuit and analysis                            Parameters
===============  ==============================================  ===========================
leakage          16 bitcells, precharge and colmux on a swept    I_column, I_header and the
                 rail, the header on a follower of the same      supply paths against V_rail
                 rail, DC sweep from 0.3 VDD to VDD
mismatch         120 bitcells with the kit's mismatch on,        sigma_Vt of each device size
                 threshold shift (delvto) of each device
butterfly        one bitcell on a held rail, 13 pairs of         lobes at nominal and at
                 forced-node sweeps for hold and read            -sigma and +sigma of each
                                                                 device
read             one restored cell at q = 0 with its wordline    I_read(V), V_trip
                 up, and an inv_2 as the replica's detector,
                 against a swept bitline
loads            extracted column, three idle mux legs and the   C_bitline, C_wordline per
                 data-line wire, control block idle, AC at       column, C_replica
                 10 MHz, C = Im(Y) / 2 pi f
path             clock buffer, registers, control, both          stage times from the clock
                 predecoders, 16 wordline drivers, column        to the replica wordline,
                 decoder, precharge, sense amplifiers, write     enable, sense and output
                 drivers and output latches, with lumped
                 wordlines and data lines, transient
===============  ==============================================  ===========================

The kit switches its mismatch on through ``.param MC_MM_SWITCH=1`` in the
header that signoff writes for a run with samples, together with a fixed
``.option seed``. The mismatch deck takes the run's own header, sets the
switch to 1 and keeps the seed. Every device then draws its own threshold
shift, and the spread of the shifts over the copies is the device's
sigma_Vt. The left and right devices of a pair share one sigma, so each
sigma rests on 240 draws (about 5 % of statistical error). At tt the run
gave 17.2 mV for the pull-ups (0.42/0.30 um), 7.0 mV for the pull-downs
(3.0/0.18 um, three fingers) and 47.5 mV for the access devices
(0.42/0.18 um). The kit's mismatch expressions give 16.5, 7.1 and 44.3 mV
for these sizes. The access device is small and its mismatch is scaled up
by the kit's narrow-width and short-channel factors.

In the path deck each wordline is a capacitor of 16 times the column's
wordline capacitance and its wire, and each side of a data-line pair a
capacitor of C_bitline. The read cell is a current source on one side
that follows I_read against the data line and switches on as the array's
wordline passes VDD/2.

3. Figures against the transistor testbenches
=============================================

Runs M1, M2, M4 and M5 were made on the working tree of commit cb9f069
with the model's files added, before the refill was replaced by the lift.
Runs M6 and M9 were made on commit d801238, whose netlists are those of
the lift design (commit bd444bc). These runs simulated the kit's bare cell
netlists. Run X8 and CI run K3 were made on the tie design with every kit
cell from its extracted layout. The runs are listed below.

====  ================================================================  ===========================
Run   Command                                                           Run folder
====  ================================================================  ===========================
M1    ``signoff sim signoff/nunas.toml model --corner tt``              build/model_b/tt
M2    ``signoff sim signoff/nunas.toml model --corner tt --at           build/model_b/tt70
      temp=70``
M4    ``signoff sim signoff/nunas.toml model --corner C --at            build/model_b/hold_C
      vdd=1.62 --at temp=0,70 -j 2``, for C in tt ss ff sf fs
M5    as M2, on a copy of the tree with the planted fault               build/model_b/faultcopy/
                                                                        build/fault
M6    ``signoff sim signoff/nunas.toml model --corner tt``, both of     build/datasheet_d/model_tt
      its conditions (27 C and 70 C)
M9    as M4                                                             build/datasheet_d/model_hold_C
D2    ``signoff sim signoff/nunas.toml retention --corner               build/datasheet_d/retention
      tt,ss,ff,sf,fs --at temp=70 -j 3`` on commit bd444bc
G     CI run G (commit cb9f069)                                         build/signoff/nunas of
                                                                        that run
X8    ``signoff sim signoff/nunas.toml model --corner ss`` on commit    not kept
      8217e0e
K3    CI, ``.ci/run`` on a clean clone of commit 8217e0e                build/signoff/nunas of
                                                                        that run
====  ================================================================  ===========================

3.1 Access time
---------------

The model's stages at tt, 1.8 V and 27 C (CI run K3) are given below with
the whole-macro access testbench on the extracted column, run by the same
command.

=====================================================  =========
Stage                                                  Time (ns)
=====================================================  =========
wordline, clock pin to replica wordline                2.695
  clock buffer and access flop (clock to ``go``)       0.617
  restore delay and wordline enable (``go`` to         1.821
  ``wlen``)
  replica row (``wlen`` to replica wordline)           0.257
bitline, replica bitline to the detector's trip        0.027
enable, trip to ``sae``                                0.255
sense, ``sae`` to the sense amplifier's output         0.121
output, output latch to Q                              0.220
model access time                                      3.317
whole-macro access testbench, extracted column         3.427
error                                                  3.2 %
=====================================================  =========

The row is met (at most 15 %). The model is low by 110 ps. The bitline
stage is short, because four replica cells discharge 15.6 fF to the
detector's trip of 0.792 V, and the equation takes their full read
current from the moment the replica wordline passes VDD/2. The path deck,
which simulates the replica inside the control block, gives 0.070 ns for
the same fall and 3.360 ns from clock to Q. The half-size replica row
drives its wordline 59 ps ahead of the array's wordline.

The parameters at tt were a read current of 152.4 uA at a bitline at VDD,
a detector trip of 0.792 V, C_replica 15.6 fF, C_bitline 32.7 fF for the
bitline and data line of one side, and 60.8 fF per wordline. The split at
sense enable comes out as 1.17 V, against a mean of 0.28 V over the 30
samples of the sense testbench at tt and 0.29 V in the whole-macro access
testbench (both CI run K3). The lumped data line has no mux leg between
bitline and data line and takes the read current as a step, so it
overstates the split. The split is printed for comparison and does not
enter the access time.

At ss, 1.62 V and 0 C the model gives 4.419 ns (run X8: wordline 3.462,
bitline 0.038, enable 0.392, sense 0.198, output 0.329 ns) against
4.614 ns of the access testbench in CI run K3, 4.2 % low. No row judges
the model at ss.

3.2 Retention current
---------------------

The model's retention figures at tt, 1.8 V and 70 C (run M6) are compared
below with the retention testbench on the extracted column in run D2.

=========================  =====  =================
Figure                     Model  Retention testbench
=========================  =====  =================
idle rail (V)              1.313  1.308
retention current (pA)     311.8  315.6
full-VDD current (pA)      1081   1085
retention share (%)        28.8   29.1
=========================  =====  =================

The model's column now carries the lift devices in its precharge block,
and its retention current rose by 1.3 pA against run M2 on the design
with the refill (310.5 pA). At 27 C the model gives a rail of 1.333 V,
32.0 pA against 541.9 pA and a share of 5.9 % (run M6). No row judges
the share at 27 C.

3.3 Margins
-----------

The hold margin at the retention rail is compared below with the hold
testbench's 30 mismatch samples at each of its conditions (run G, all at
1.62 V). The model's rail is its own rail solution, and the testbench's
rail is the mean of its samples' rails. The model's columns come from run
M4, on the design with the refill. Run M9 on the lift design gave the same
hold and read figures at four sigma to the digits given here (for example
276.4 mV of hold margin at sf, 70 C and 69.3 mV of read margin at sf,
0 C), and the samples of CI run G are from the design with the refill.

=========  ========  ========  ============  ============  ===========  ===========
Condition  Rail (V)  Rail (V)  Mean (mV)     Mean (mV)     Sigma (mV)   Sigma (mV)
           model     samples   model         samples       model        samples
=========  ========  ========  ============  ============  ===========  ===========
tt 0 C     1.143     1.138     403.2         399.8         5.8          7.0
tt 70 C    1.137     1.126     400.8         394.7         5.9          7.3
ss 0 C     1.131     1.128     405.8         401.8         5.6          6.7
ss 70 C    1.126     1.115     403.1         395.3         5.7          6.9
ff 0 C     1.147     1.131     399.2         390.1         5.7          8.1
ff 70 C    1.146     1.129     398.9         389.1         5.6          8.1
sf 0 C     1.050     1.029     309.8         298.9         5.9          9.4
sf 70 C    1.028     1.012     299.7         290.7         5.8          8.3
fs 0 C     1.216     1.214     487.5         486.2         6.3          6.9
fs 70 C    1.237     1.226     501.5         492.7         5.7          8.2
=========  ========  ========  ============  ============  ===========  ===========

The model's mean is 1 to 11 mV high, and most of it follows from its
rail, which lies up to 21 mV above the samples' mean rail. In the samples
the margin moves by 0.37 to 0.48 mV for each mV of rail. The model's
sigma is 9 to 38 % low. The model holds the rail at its nominal value,
while in the testbench the rail of each sample moves with the mismatch of
its column and header, by 7 to 14 mV sigma. That shift moves both lobes
together, by 3 to 6 mV sigma, and it also explains why the samples' lobes
are uncorrelated or slightly positively correlated (-0.14 to +0.26) where
the model gives about -0.07. The model's hold figure at the worst
condition, sf 70 C, is 299.7 - 4 x 5.8 = 276.4 mV, against
290.7 - 4 x 8.3 = 257.3 mV from the samples. Both are far above the row's 50 mV.

The half-selected read margin agrees more closely, because its rail term
is smaller against its cell terms. At sf, 1.62 V, the model gives a mean
of 109.7 mV and a sigma of 10.1 mV at 0 C (samples 101.7 and 10.7 mV), and
114.6 and 10.2 mV at 70 C (samples 108.8 and 10.8 mV).

At tt, 1.8 V and 27 C (run M1), where no row judges the margins, the model
gives a hold margin of 467.8 mV with a sigma of 5.7 mV (444.9 mV at four
sigma) and a read margin of 285.7 mV with a sigma of 7.9 mV (254.2 mV).

3.4 The tie design
------------------

The model's column carries the tie device in its header. In retention
the ties join rails at one level, so the model's leakage sweep holds the
header's tie closed onto its own rail and counts no current through it.
The access stages are taken from the block decks of the present netlists,
so the tie's wait before the restore enters the restore delay stage.
In CI run K3 the model gave a retention share of 28.8 % at tt, 70 C
against 28.9 % (314.6 pA against 1087.0 pA) of the retention testbench.

4. Cost
=======

Run M1 took 80 s of CPU time for its two conditions. The condition at
27 C, with the whole-macro access deck, took about 66 s, of which the
access deck took 51 s. The condition at 70 C took 14 s (run M2),
and each condition of run M4 about 14 s. The largest block decks are the
path deck (5.1 s) and the mismatch deck (2.9 s for 720 devices).
In CI the model testbench runs at tt, 27 C for the agreement row and at
tt, 70 C for its retention row, and the planted fault reruns the latter
(17 s in run M5), about 1.6 CPU-minutes in all.

5. Planted fault
================

The fault tests/faults/pulldown_single_finger.patch drops ``nf=3`` from
both pull-downs of spice/bitcell.sp. Width, length and diffusion stay the
same, but the kit bins each pull-down by the width of its single 3.0 um
finger, which leaks several times more when off than three 1.0 um
fingers. On the patched copy (run M5), the model's rail falls from
1.312 V to 1.248 V, its retention current rises from 310.5 pA to
969.6 pA and its full-VDD current from 1081 pA to 2134 pA, and the share
rises from 28.7 % to 45.4 %. The row model_retention_ratio (at most 40 %
at tt, 70 C) fails. The drawn column is not touched, so the testbenches on
the extracted column would not see this slip. LVS of the column against
its schematic would.

6. Retention yield
==================

A cell fails to hold at the retention rail if either lobe of its hold
butterfly closes. Each lobe is taken as Gaussian, with the model's mean
and sigma, and the two lobes close on opposite threshold shifts, so their
probabilities add:

.. math::

   P_{cell} = \Phi\left(-\frac{\mu_{q0}}{\sigma_{q0}}\right) + \Phi\left(-\frac{\mu_{q1}}{\sigma_{q1}}\right),
   \qquad P_{array} = 1 - (1 - P_{cell})^N

The worst condition of the hold row is sf, 1.62 V and 70 C, where each
lobe of the model has a mean of 303.9 mV and a sigma of 7.2 mV, 42 sigma
from failing (run M4). The probabilities are given below as powers of ten,
also with the lobes' means and sigmas taken from the 30 samples of run G
at the same condition (294.4 mV and 7.2 mV, 296.2 mV and 10.5 mV, 28
sigma). Both columns come from ``python3 model/hold_yield.py
build/model_b/hold_sf/spec/model/sf_temp_70.0_vdd_1.62/command.log
build/model_b/ci_g/hold/sf_temp_70_vdd_1.62_sample_*``, where
build/model_b/ci_g holds the post.log files of run G's hold samples.

====================  ===============  ===============
Array                 P_array, model   P_array, samples
====================  ===============  ===============
one cell              1e-390           1e-176
256-bit macro         1e-387           1e-173
64 kbit               1e-385           1e-171
1 Mbit                1e-383           1e-170
====================  ===============  ===============

No array of any practical size is expected to lose a bit through the
static hold margin at the retention rail. These tails lie 28 to 42 sigma
out, far beyond what any sample set can check, so the figures only say
that the hold margin is not what limits retention. Defects, leakage
outliers and a rail that sags below its static value would set the real
limit.

The Gaussian assumption was checked against the 30 hold samples of run G
at each of the ten conditions, with the same script at each condition.
The sample skewness of the lobes lies between -0.52 and +0.24 and their
excess kurtosis between -0.73 and -0.21, against standard errors of 0.43
and 0.83 for 30 samples. No lobe departs from a Gaussian by more than 1.3
standard errors of its skewness or 0.9 of its kurtosis. All twenty
kurtosis values are negative, but they are not independent tests, because
every condition uses the same 30 seeds, and the estimator reads about 0.2
low at this sample size. Thirty samples test the shape only out to about
two sigma, so the tails remain an assumption.

7. Assumptions
==============

The model rests on the following assumptions, each of which was checked
only as far as section 3 reports.

- The replica row tracks the array's row, and the replica sets sense
  enable at every corner.
- The replica's cells conduct their DC read current from the moment the
  replica wordline passes VDD/2 (the main error of the access time).
- Capacitances are small-signal values at 10 MHz, with the bitlines at VDD
  and the wordline at VDD/2.
- The leakage of the column is that of its schematic blocks, without the
  extracted column's wiring, and the data lines sit at VDD in retention.
- Each lobe of the butterfly is linear in the six threshold shifts, the
  kit's mismatch acts through the threshold shift alone, and the
  retention rail is fixed at its nominal value.
