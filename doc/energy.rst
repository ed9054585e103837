=========================
NUNAS Energy per Access
=========================

1. Result
=========

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model.

The average energy of W0, W1, R0 and R1, each the first access after a
sleep, is 6.63 pJ at tt, 1.8 V and 27 C, against the specification's 4 pJ.
Inside a burst the same accesses take 3.95 pJ. Run B: CI on commit
0dfd108. The row is printed as unmet
and stays on the pending list.

2. Where the energy goes
========================

The energy testbench was split by supply for one write and one read of the
first cut (delay-chain control, PD 2.0/0.15 um cell), on a scratch copy of
its deck. The table gives pJ per access.

================================  ==============  ==========
Supply                            First access    In a burst
================================  ==============  ==========
array (cells, headers, bitlines)  3.2             1.4 to 1.7
control and input registers       1.3             1.3 to 1.4
row and column decoders           1.1             1.1
sense amplifiers and latches      0.5             0.4 to 0.5
================================  ==============  ==========

The array's extra energy on the first access is the refill of all sixteen
rails from the retention rail to VDD. A column holds about 150 fF on its
rail, mostly the storage nodes and gates of its sixteen cells, so the
refill costs about 16 x 150 fF x 0.55 V x 1.8 V = 2.4 pJ. In a burst the
half-selected bitlines discharge fully in the wordline window and are
refilled from VDD each cycle.

3. Attempts
===========

Each run is ``signoff sim signoff/nunas.toml energy --corner tt``.

=====  ==============================================  =========  ========
No.    Design                                          First      Burst
                                                       (pJ)       (pJ)
=====  ==============================================  =========  ========
1      delay-chain control, PD 2.0/0.15 cell           6.12       4.14
2      delay-chain control, PD 3.0/0.18 cell           6.80       4.26
3      replica-timed control, PD 3.0/0.18 cell         7.14       4.52
4      as 3, read wordline closed at sense enable      6.91       4.26
5      as 3, precharge waits for the replica wordline  6.63       3.95
=====  ==============================================  =========  ========

Attempt 5 is the design (run B). It came from the review of the changed
plan, which found the precharge turning on before the wordline fell.
Attempt 4 was run on a scratch copy and not taken, because it changes the
read sequence and was not run through the function testbench. Meeting 4 pJ needs a refill that replaces only the
charge the half-selected bitlines lost, without lifting the rails to VDD,
and a lighter periphery. Both change the architecture.
