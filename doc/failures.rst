=====================================
NUNAS Design Failures and Their Fixes
=====================================

Each entry gives the failure as it was seen, its cause and the fix.

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model.

1. Sense enable before the bitline split
=========================================

The first cut fired ``sae`` one delay cell (0.37 ns at tt) after the
wordline enable. The wordline itself rises about 0.3 ns after ``wlen``
through the predecoder and the wordline driver, so the latch resolved on
a split of a few millivolts and a write-then-read returned the old word at
tt. Two delay cells fixed tt, but at ss, 1.62 V, 0 C the kit's
dlygate4sd3_1 runs faster relative to the decoders (0.3 ns against
0.37 ns at tt), ``sae`` came 0.2 ns after the wordline and every read
resolved the wrong way.

Fix: ``sae`` follows a replica of the row path and two replica cells that
discharge an 18 fF replica bitline. The replica trips when the real data
lines are split by about 0.2 V, at every corner, because it is built from
the same devices as the row and the cell. The access bench now reads
correctly at ss with 3.7 ns clock to Q (``signoff sim signoff/nunas.toml
access --corner ss``, run B later gave 3.59 ns).

2. Standalone operating point with initial conditions
=====================================================

``.nodeset`` on the 256 cells' low nodes made each Newton iteration of the
whole macro take 0.4 s against 12 ms in the transient, and a standalone
operating point took 86 s (a copy of the first function deck run by
ngspice alone, with ``rusage``). ngspice with SPARSE also spent 147 s on the
transient's own operating point with ``.ic``.

Fix: the whole-macro benches use ``.ic`` only, with KLU (``klu`` in the
``[spice]`` options), which brings the operating point to about 35 s. The
settled state is checked on the transient's first point and the cells'
states are read just before the first access.

3. ``meas`` output taken as figures
===================================

Every ``meas`` in a control block prints its result as ``name = value``,
and the sign-off tool takes each such line as a figure of the bench. The
first function bench printed over 700 of them.

Fix: the whole-macro decks write their waves with ``wrdata`` and a checking
script (benches/macro_check.py) measures them. The script has its own
tests.

4. Half-selected read margin at sf, 1.62 V, 0 C
===============================================

With pull-downs of 2.0/0.15 um and access devices of 0.42/0.15 um the
half-selected read margin at sf, 1.62 V, 0 C was 41.5 mV mean and 17.2 mV
sigma over 30 samples (``signoff sim signoff/nunas.toml read --corner sf
--at vdd=1.62 --at temp=0 --samples 30``), about -27 mV at four sigma, and one sample was
already monostable.

Fix: pull-downs of 3.0/0.18 um and access devices of 0.42/0.18 um. The
0.18 um bin also leaks five to ten times less than the 0.15 um and 0.25 um
bins of the kit's nfet_01v8. See the leakage split record of this folder.

5. Precharge released before the wordline fell
===============================================

``pre_b`` was released with ``acc`` through one buffer, while the wordline
falls through the predecoder and the wordline driver about 0.2 ns later.
For that time the emptied half-selected bitlines were reconnected to their
own rails with the wordline still high, and the rails dipped 52 mV (tt),
118 mV (ff) and 141 mV (fs) below the settled retention rail, read from
the waves of ``signoff sim signoff/nunas.toml function --corner CORNER``
at each corner. The function
testbench did not see it, because it read the rails only at the wordline's
rise.

Fix: ``pre_b`` is the OR of ``acc`` and the replica wordline, and the
checking script takes the lowest half-selected rail over the whole time a
wordline is up. The dip is now at most 4.3 mV (ss), and the energy of the
first access after a sleep fell from 7.14 pJ to 6.63 pJ (run B of the
README, CI on commit 0dfd108).

6. Restore margin lost to a smaller clock buffer
================================================

The clock buffer was changed from clkbuf_4 to clkbuf_2 to save energy
(16 fJ per access). The slower clock edge delays the address registers,
and with them the column decode and the restore, more than it delays
``go`` and the wordline. The restore margin of the first read after a
sleep at ss, 1.62 V, 0 C fell from 0.26 ns to 0.07 ns (``signoff sim
signoff/nunas.toml access --corner ss``, commit 4026ece against a copy of
it with clkbuf_4). No restore was violated, but fs, where the margin is
smallest, was not run with it.

Fix: the clock buffer is clkbuf_4 again (commit e2104ee). The half-size
replica row and bitline of the same commit stay, since they leave the
margin at 0.26 ns.
