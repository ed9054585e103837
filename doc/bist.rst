NUNAS March C- self-test
========================

The self-test (rtl/march_bist.sv) runs March C- over the 64 words of the
macro from the macro's own pins. It shares the macro's 50 MHz clock, issues
one access per cycle, and compares every read with the word it expects. It
stops on its own after three data backgrounds and holds the first failure
until the next start.

1. Ports
--------

The ports are listed below. The outputs to the macro connect to its pins of
the same name, and Q of the macro returns on ``q``.

================== ========= ==================================================
Port               Direction Function
================== ========= ==================================================
clk                input     the macro's clock, 50 MHz
rst_n              input     asynchronous reset, active low
start              input     starts a run, sampled on the rising edge in idle
q[3:0]             input     Q of the macro
ce                 output    to CE of the macro
we                 output    to WE of the macro
a[5:0]             output    to A of the macro
d[3:0]             output    to D of the macro, the expected word during reads
done               output    high from the end of a run until the next start
fail               output    high once a read differed from the expected word
fail_address[5:0]  output    address of the first failing read
fail_bits[3:0]     output    bits of the first failing read that differed
================== ========= ==================================================

A run takes about 1920 cycles (38.4 us at 50 MHz) from the start edge to done.

2. Algorithm
------------

March C- is applied once for each data background. The elements are listed
below, with D the background and D' its complement.

======= ========== ==================
Element Order      Operations
======= ========== ==================
M0      either     write D
M1      ascending  read D, write D'
M2      ascending  read D', write D
M3      descending read D, write D'
M4      descending read D', write D
M5      either     read D
======= ========== ==================

The backgrounds are 0000, 0101 and 0011. Within a word, every pair of bits
is at opposite values in at least one of them, so a coupling fault between
two bits of one word is sensitised as well as one between words. Each run
has 640 accesses per background (64 writes, 4 x 128 read-then-write and 64
reads).

3. Timing with the macro
------------------------

The self-test's outputs are registered on the rising edge of clk. The
macro registers them on the next rising edge and drives Q at most 6 ns later
(the specification's access time at the slow corner). The self-test compares
Q on the edge after that, 20 ns after the macro's edge, so a read's data has
14 ns to spare at 50 MHz. The routed self-test's slack at the slow and fast
corners is given in the self-test flow record.

4. Macro views
--------------

4.1 Behavioural view
~~~~~~~~~~~~~~~~~~~~

rtl/nunas_macro.sv is the macro's Verilog view. It has the macro's pins and
cycle timing: inputs are sampled on the rising edge of CLK, a write stores
D in that cycle, and a read drives Q after ``CLOCK_TO_Q`` (4.8 ns by
default, above the longest clock to Q of the datasheet, section 3.1). Q holds the last read until the next one. Q and the contents are
unknown at power-up, an access with an unknown CE, WE or address drives Q
unknown, and a possible write with an unknown address spoils the whole
array. The view has no fault parameter.

With SYNTHESIS defined the view drops the clock to Q delay and the checks
for unknown addresses. Yosys (read_slang) then maps it to 260 flops, 256
for the array and 4 for Q, and tests/test_bist.py checks that count.

4.2 Fault model
~~~~~~~~~~~~~~~

The testbench plants its faults in benches/nunas_macro_faults.sv, whose
module ``nunas_macro_faulty`` has the view's pins and ``CLOCK_TO_Q`` and
holds one instance of the view. On each rising edge of CLK it applies the
fault to the view's cells, address and data, and only then clocks the
view, so the fault sees the cells as they were before the edge. The fault
is off by default. The classes are given below.

====================== ==========================================================
FAULT                  Behaviour
====================== ==========================================================
none                   fault-free
stuck_at               one bit always reads VALUE
transition             one bit cannot make the transition set by RISING
coupling_inversion     a RISING transition of the aggressor bit inverts the victim
coupling_idempotent    a RISING transition of the aggressor bit forces VALUE
address_extra          a write to FAULT_WORD also writes OTHER_WORD
address_alias          FAULT_WORD reaches OTHER_WORD instead of its own cells
retention              the bit decays to VALUE RETENTION ns after its last write
====================== ==========================================================

5. Testbench
------------

benches/bist_tb.sv runs 19 self-tests side by side, each with its own fault
model, under one clock. Each case must end with done, report its first
failure at the right address and bit, hold it, clear it on a new start and
find the same again on a second run. A read whose Q is still unknown when
it is compared counts as a failed check. An address fault must be reported
at one of its two words with all four bits wrong, because it is first seen
in the 0000 background, where the two words differ in every bit after M1.

The cases and their results are listed below. They come from
``python3 harness/bist.py build/bist_check`` (Icarus Verilog 13), which
printed ``failures = 0`` and ``unknown_outputs = 0``. CI runs the same
command as the bist testbench of signoff/nunas.toml.

==== ========================= ======== ========= ==================
Case Name                      Reported Address   Bits
==== ========================= ======== ========= ==================
0    fault_free                pass     none      none
1    fault_free_q_6ns          pass     none      none
2    stuck_at_0                fail     37        0100
3    stuck_at_1_q_6ns          fail     5         0001
4    transition_up             fail     62        1000
5    transition_down           fail     1         0010
6    inversion_words_up        fail     40        1000
7    inversion_words_down      fail     9         0100
8    inversion_in_word         fail     33        0100
9    idempotent_words_up_0     fail     21        1000
10   idempotent_words_down_1   fail     3         0010
11   idempotent_in_word_0000   fail     15        1000
12   idempotent_in_word_0101   fail     44        0001
13   idempotent_in_word_0011   fail     7         0010
14   address_extra_up          fail     52        1111
15   address_extra_down        fail     2         1111
16   address_alias_up          fail     27        1111
17   address_alias_down        fail     45        1111
18   retention                 pass     none      none
==== ========================= ======== ========= ==================

Case 18 is a fault that March C- cannot detect. March C- has no pause
element, and no cell is read more than 253 cycles (5.1 us) after its last
write, while the fault model's cell loses its bit only after 100 us. The
case is named as not detectable and is not counted as a failure. It must
still pass the self-test, so that the stated reason is checked.

Cases 1 and 3 set ``CLOCK_TO_Q`` to 6 ns, the specification's limit at
the slow corner.

6. Reset test
-------------

benches/bist_reset_tb.sv counts every output bit of the self-test that is
unknown after reset, with the behavioural view as its macro. The outputs
are sampled just after reset is released and after each of the following
eight rising edges, with start and q unknown before release, in four
phases: at power-up, after a driven start, with reset asserted in the
middle of a march, and through a whole march after reset. The run above
gave 0 unknown bits in 1942 samples.

7. Planted fault
----------------

tests/faults/bist_background_bound.patch ends the march one background
early, so the 0011 background is never applied. A designer could make this
slip in the background counter's bound. The sign-off applies it to a copy
and expects the bist_bench row to fail. On a copy run by hand the testbench
gave ``failures = 1``, with case 13 (a coupling between bits 1 and 3 of one
word) passing the self-test.
