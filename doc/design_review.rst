=========================
NUNAS Design Review Table
=========================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table below keeps each finding with its
failing case, its severity, the fix taken in this project and the testbench
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Word 37 read every cycle at ss or fs. Each access empties a bitline
       of the twelve half-selected columns, the rail repays it and walks
       down to about 0.7 V, and the half-selected cells flip.
     - serious
     - At close, ``refill`` holds every ``hdr_b`` low for the precharge
       interval, so half-selected bitlines refill from VDD
       (spice/ctrl.sp, spice/col_decoder.sp).
     - function bench: 50 back-to-back accesses to word 37, figures
       ``halfsel_rail_min_v`` and ``halfsel_sag_mv`` at every wordline rise.
   * - R2
     - ``.ic`` on both cell nodes back-drives the rails to VDD, or no
       initial condition leaves cells unresolved and drawing crowbar current.
     - serious
     - Initial condition on each cell's low node only. Benches that hold
       cells print the smallest ``|q - qb| / vcell`` and count unresolved
       cells as errors.
     - function and access benches (``resolved_min``, ``unresolved_cells``,
       ``hold_rail_start_v``, ``hold_rail_end_v``); retention bench
       (``resolved_min``).
   * - R3
     - A write margin taken at the retention rail gets a write assist that
       real writes never get.
     - serious
     - The write testbench holds the cell on a restored column at VDD.
     - write bench, rows write_mean and write_sigma.
   * - R4
     - A sense enable that never fires leaves Q at the last word, and reads
       that all expect the same word score no errors.
     - serious
     - Every checked read follows a read that returns the complement word.
       Q must hold the complement just before the clock edge and the word
       15 ns after it. The checked bits are printed.
     - function bench (``checked_bits``); the planted fault
       tests/faults/sense_enable_pins.patch, which must fail function_tt.
   * - R5
     - A DC sweep with floating bitlines gives the hold margin as the read
       margin, precharge left on collapses the rail, and a short column
       sits too shallow.
     - serious
     - Each sample solves a full 16-cell column in retention, then holds
       ``vcell`` and both bitlines at that rail for the butterfly sweep.
       Margins are signed.
     - hold and read benches; tests/test_butterfly.py (known butterflies,
       both lobe orders, monostable cell, missing and garbled curves).
   * - R6
     - The pull-down and the 0-side access device fall only through DIBL,
       so the share may stay far above 40 %. Three paths were missing from
       the plan's count.
     - serious
     - Leakage split first, cell devices from the kit's low-leakage bins,
       every path from VDD counted (headers, precharge, data-line precharge
       through off mux legs, n-well junctions), absolute current reported.
       The share is still above the limit and is listed as pending.
     - retention bench; the leakage split and retention records of this
       folder.
   * - R7
     - A long access device against a minimum pull-up leaves no write
       margin.
     - serious
     - The read ratio comes from pull-down width (3.0 um against a 0.42 um
       access device). The pull-up is 0.42/0.30 um.
     - hold, read and write rows at their corners.
   * - R8
     - The plan had no CPU table and the function bench was too long.
     - serious
     - CPU table in the plan. The whole-macro benches here cost more than
       the table: the function bench takes 14 CPU-minutes per corner at tt
       against 8 in the table.
     - wall time printed by .ci/run.
   * - M1
     - The restore and the row decode were budgeted in parallel, but the
       wordline waits for the restore.
     - minor
     - The restore margin is measured at each access after a sleep.
     - access and function benches (``restore_margin_ns``,
       ``restore_violations``).
   * - M2
     - ngspice's default gmin exceeds the real junction leakage at 0 C.
     - minor
     - gmin is 1e-15 S in ``[spice]``. The retention bench checks that the
       rail moves less than 5 mV for a tenfold change.
     - retention bench (``gmin_shift_mv``, 0.06 mV at tt 70 C). Still
       open at 0 C: a scratch run of the same bench moved the rail 9 mV at
       tt and 29 mV at ss for the tenfold change, and 6 mV between 1e-15
       and 1e-17 at ss. The error deepens the rail, so the hold and read
       margins at 0 C are pessimistic by a few millivolts.
   * - M3
     - An energy window of four accesses at one address counts one restore
       in four.
     - minor
     - Each of W0, W1, R0 and R1 is the first access after a sleep,
       integrated over its whole cycle, with a burst figure beside it.
     - energy bench (``epa_pj``, ``burst_epa_pj``).
   * - M4
     - A restore from a sagged rail takes longer than from the settled rail.
     - minor
     - The refill of R1 removes the sag.
     - function bench (``restore_margin_ns`` after each sleep).

2. Second review of the plan
============================

A second reading of the plan and the specification gave three more cases.
Each was worked through the built design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A half-selected cell that flips on the first access after a sleep is
       never read before a later write overwrites it, so the function
       pattern misses lost data.
     - serious
     - Fixed. The pattern reads words 1 to 3 of row 0 right after the first
       access, and words 36, 38 and 39 right after the 50-access burst on
       word 37, before anything writes them, and counts every difference.
     - function bench; tests/test_macro_bench.py
       (``test_half_selected_words_are_read_before_any_write``).
   * - S2
     - The first read after a sleep starts with Q chosen by the solver, so
       a read path that does nothing can score no errors, and the access
       time can come out short.
     - serious
     - Fixed. The output latches start by initial condition at the
       complement of the first word read, Q is checked just before the
       clock edge, and the first read counts as checked. The access bench
       starts the same way and fails unless every Q bit toggles.
     - function and access benches; tests/test_macro_check.py
       (``test_q_already_at_the_word_is_an_error``,
       ``test_access_without_a_toggle_fails``).
   * - S3
     - The refill load left out the cells' storage nodes, so refilling all
       sixteen columns can exceed the energy limit.
     - serious
     - Still open and listed. The energy bench simulates the storage nodes
       and measures 6.6 pJ for the first access after a sleep, of which
       about 2.7 pJ is the refill of the sixteen rails. Energy was taken as
       a fourth constraint when the cell was sized (see the energy record).
       A refill that stops short of VDD changes the architecture and is not
       built yet.
     - energy bench, row energy_per_access (on the pending list).

3. Review of the changed plan
=============================

Every figure in this record comes from the schematic netlists, with
junction areas and estimated wire loads. None comes from an extracted
layout or from the model.

The first cut changed the plan in five points: the sense enable is timed
by a replica row and bitline, the sense amplifier and write driver gained
ports, input registers sit at the macro top, the cell and header took new
sizes, and the sleeps of the testbenches stop the clock. The changed plan
was reviewed from the specification, the plan and a list of these changes
alone, and the failing cases were worked through with separate decks. The
table keeps the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``pre_b`` came from ``acc`` through one buffer, while the wordline
       falls two gate stages later. For about 0.2 ns at close the emptied
       half-selected bitlines were reconnected to their own rails with the
       wordline still high. The function testbench only looked at the rails
       at the wordline's rise. Its own waves showed the rails dipping
       52 mV (tt), 40 mV (ss), 118 mV (ff) and 141 mV (fs) below the
       settled rail on the first access after a sleep.
     - serious
     - ``pre_b`` is now the OR of ``acc`` and the replica wordline, so
       precharge waits for the wordline to fall. The checking script takes
       the lowest half-selected rail over the whole time the wordline is
       up.
     - function bench, ``halfsel_rail_min_v`` and ``halfsel_sag_mv`` at
       every corner; tests/test_macro_check.py
       (``test_half_selected_dip_while_the_wordline_is_up_is_seen``).
   * - C2
     - The review's one-column operating point gave a retention share of
       70.6 %, not 46.7 %, and asked for an audit of the retention
       testbench.
     - serious
     - Audited. A one-cell deck that sums all four supplies gives 8.47 pA
       at full rail and 3.95 pA at a 1.25 V rail (46.6 %), as the retention
       and split testbenches do. About 2 pA of the full-rail figure is the
       off pull-up's gate-induced drain leakage from the n-well, which
       falls to 0.3 pA in retention. With ngspice's default gmin of
       1e-12 S every reverse-biased junction carries 1.8 pA and the share
       rises to about 62 %, which may explain part of the difference. The
       review's conclusion stands: the row is out of reach with a header
       drop alone and stays on the pending list.
     - retention testbench; the retention record of this folder.
   * - C3
     - The energy row is missed even without registers and sense
       amplifiers: 6.3 pJ for the first access after a sleep and 4.1 pJ in
       a burst.
     - serious
     - Still open and listed. C1's fix removed the precharge overlap and
       took the testbench from 7.14 pJ to 6.63 pJ after a sleep and from
       4.52 pJ to 3.95 pJ in a burst. Closing the read wordline at sense enable
       and a smaller header switch are the next steps (energy record).
     - energy testbench, row energy_per_access (on the pending list).
   * - C4
     - The written column of step 4 is read with its rail still near VDD,
       because the refill lifted it and it decays over milliseconds.
     - minor
     - Stated in the testbench, which now prints ``last_hold_rail_v``. The
       first read of the pattern covers a column held at the settled
       retention rail for 1 us.
     - function bench (``hold_rail_end_v``, ``last_hold_rail_v``).

The review found no fault in the replica timing itself (the split at
``sae`` is 0.79 V to 1.47 V at every corner it ran), the restore interval,
the clearing of ``go``, the write window, the new ports or the changed
testbench sleeps.

4. Energy work
==============

Every figure in this section comes from the schematic netlists. The
table keeps the failures found while the energy per access was worked
on.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A clkbuf_2 clock buffer delays the address registers and the
       restore against the wordline. The restore margin of the first read
       after a sleep at ss, 1.62 V, 0 C fell from 0.26 ns to 0.07 ns.
     - serious
     - The clock buffer stays clkbuf_4 (spice/make_levels.py).
     - access bench at ss (``restore_margin_ns``); function bench at every
       corner (``restore_violations``).

5. Review of the first whole macro
==================================

The netlists, testbenches and waves of the first whole macro (commit
36f5ffd) were read at a design review, and the failing cases were run on
copies of it. The table keeps the findings, and the runs that cover them
are named in the last column. Every figure comes from the schematic
unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The retention share was held at 46.7 % by the width bin of the
       3.0/0.18 um pull-down, which leaks 4.55 pA at tt 70 C against
       0.39 pA for a 1.0/0.18 um device.
     - serious
     - Each pull-down is one 3.0/0.18 um device of three 1.0 um fingers,
       which ngspice bins by the finger. The share is 29.0 % on the
       schematic (retention record, run D) and the drawn cell keeps
       1.0 um fingers.
     - retention bench, row retention_ratio; the column configuration's
       row pulldown_bin on the extracted column; the hold and read rows
       at every corner.
   * - L2
     - Sense enable comes when the data lines are already split by more
       than 1 V, and the wordline stays up until close, so every bitline
       of the row swings almost fully.
     - serious
     - Still open and listed. The energy budget by supply shows that the
       half-selected bitlines empty within about 0.3 ns, before sense
       enable, so closing the wordline earlier saves nothing (attempt 8
       of the energy record). The refill that lifts every rail takes the
       rest. A refill through the multiplexer legs is proposed in the
       energy record and is not built.
     - energy bench, row energy_per_access (on the pending list); sense
       bench (``split_mv``, ``wl_to_sae_ns``).
   * - L3
     - CI took 178 CPU-minutes on 8 cores, and would take about 100
       minutes on 2 cores before the drawn column, the model and the flow.
     - serious
     - The planted circuit fault now fails the access row at ss, one
       run, in place of the function bench at tt. The sense bench reads
       twice from the settled retention state in place of four times.
       The cell's pull-downs are one instance each, not three, and the
       simulated extraction merges each pull-down's fingers into one
       nf=3 device. The whole-macro decks need ``trtol=3`` for correct
       reads, which costs about a third more. The rest is listed with the
       figures of the CI run (the simulation cost record).
     - the wall and CPU time that .ci/run prints.

6. Review of the lift redesign
==============================

The close-phase refill, which lifted all sixteen rails after every access,
was replaced by a lift of the half-selected bitlines from VDD, and sense
enable and the wordline's fall were moved to the replica's trip. The cases
below were found by a review of the built macro before the change. Each
row gives what the lift design does with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A budget that counts the refill below its real cost, and a window
       that credits a rail that has not recovered.
     - serious
     - The energy testbench checks that each half-selected rail ends the
       first access no lower than it started, within 5 mV, and charges
       any larger fall at 228 fF x dV x VDD. The budget counts the
       restore and the lift at their computed cost (energy record,
       section 5).
     - energy testbench (``halfsel_rail_fall_mv``, ``rail_deficit_pj``);
       tests/test_macro_check.py (``test_rail_deficit_*``).
   * - E2
     - A refill on every Nth access lets the second access meet a rail
       near 0.82 V at sf, 1.62 V.
     - serious
     - Not used. Every access lifts every column's bitlines.
     - function testbench, row halfsel_sag at every corner; ``make
       cases`` (burst, every other cycle, 64 cycles apart).
   * - E3
     - A fixed refill pulse delivers what a PMOS allows, not what was
       lost.
     - serious
     - The lift drives the bitlines to VDD, which no corner can overshoot,
       for two delay cells, and the 0.84 um devices reach 50 mV below VDD
       from 0 V within 0.9 ns at ss, 1.62 V, 0 C (failure notes, entry
       14).
     - function testbench (``halfsel_bitline_min_v``, row halfsel_sag);
       ``make cases`` at ss, sf and fs.
   * - E4
     - A split sized on the amplifier's offset alone ignores the cell's
       and the replica's spread and the neighbours' coupling.
     - serious
     - Rows on the split at sense enable (mean and sigma over 30 samples
       at every corner and at fs, 1.62 V) and on the amplifier's offset
       (a testbench of its own), and a goal that the mean split less four
       sigmas of their combined spread, less the step that a falling
       neighbour couples in, leaves 10 mV for the mean offset. The step
       is the coupling ratio of an extraction of two abutted columns (at
       most 0.0606, a row of the column's own configuration) times the
       neighbour's fall before sense enable (function testbench).
     - sense, offset and function testbenches, goals
       sense_margin_4sigma_mv and sense_margin_4sigma_fs_low_mv; the
       column configuration's row neighbour_coupling.
   * - E5
     - A timed write window is shortest where writes are slowest, fs at
       1.62 V.
     - serious
     - The write wordline falls one delay cell after the replica trips,
       and the replica's nfet cells slow down with the write at fs. The
       window was checked over 30 mismatch samples at fs, 1.62 V, 0 and
       70 C, and a write-then-read at the same conditions was added to
       the crossings.
     - ``make crossings`` (write_time and function at fs, 1.62 V).

The changed plan was then reviewed twice by a reviewer who had only the
specification and the plan, first as planned and then with the changes
made after the first review. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The planned lift of pfet_01v8 leaks past the header in retention.
       Trial at tt, 1.8 V, 70 C: rail 1.786 V and a share of 94.3 %.
     - serious
     - The lift devices are pfet_01v8_hvt (29.12 % on the drawn column).
     - retention testbench, row retention_ratio; failure notes, entry 13.
   * - F2
     - The read wordline falls 0.66 ns after the replica trips, and the
       half-selected bitlines are empty 0.4 ns after the wordline's rise.
       The plan's own formula then gives 4.30 pJ, and the trial 4.99 pJ.
     - serious
     - None that meets the row. The energy row stays on the pending list
       with its attempts and the analysis (energy record, sections 6
       and 7).
     - energy testbench, row energy_per_access.
   * - F3
     - At ff, 1.98 V, 0 C pre_b passed VDD - 0.45 V 50 ps before lift_b,
       so the lift and the precharge overlapped.
     - minor
     - The precharge release is interlocked with the lift:
       pre_i = go & d1 | !lift_b.
     - function testbench at every corner (``halfsel_sag_mv``).
   * - F4
     - The five access spacings as separate runs would add 65 to 75
       CPU-minutes to CI.
     - minor
     - One pattern (benches/cases.sp) run by ``make cases`` at ss, sf and
       fs, outside CI.
     - ``make cases``, recorded in the README.
   * - G1
     - The split and offset rows had samples but no corners, so signoff
       ran them at tt alone and the goal held at tt only.
     - serious
     - Every such row names the five corners.
     - sense and offset testbenches in CI.
   * - G2
     - The slice's wordline carried only the other columns' gates, so its
       split at sense enable was 1.4 to 2.5 times the whole macro's (ss:
       408 to 578 mV against 208 to 277 mV).
     - serious
     - The slice's wordline carries fourteen columns' gates and extracted
       wire (50 fF). The access testbench prints the macro's split at
       sense enable (``split_mv``) beside it.
     - sense testbench; access testbench at ss.
   * - G3
     - The budget took the half-selected swing as small, but every
       half-selected bitline falls to 0 V at every corner.
     - serious
     - Budget rewritten with the full swing (energy record, section 5).
     - energy testbench.
   * - G4
     - At ss, 1.98 V, 0 C a 0.42 um lift left an emptied bitline at
       1.434 V against a 1.483 V rail. Only the equaliser's pair average
       kept the rail rising.
     - minor
     - Lift devices at 0.84 um (failure notes, entry 14).
     - function testbench at ss; ``make cases`` at ss.
   * - G5
     - The rail check's 197 fF was measured with floating bitlines, but
       the diode refills the bitlines too.
     - minor
     - 228 fF, measured with the precharge on.
     - energy testbench.
   * - G6
     - Comments in spice/sense_amp.sp and spice/ctrl.sp gave the old
       device sizes.
     - minor
     - Mended.
     - none.
   * - J1
     - The first CI run of the lift design (run J1) gave the sense goal
       105.7 mV against its 130 mV: a worst mean split of 265.5 mV (ss),
       less four times the largest split sigma (29.1 mV, sf) and four
       times the largest offset sigma (10.8 mV, fs), added in line, with
       120 mV set aside for the coupling of a neighbour that falls by
       the whole supply. A second run (J2) with 4 fF more on the replica
       wordline raised the mean to 315.6 mV but the sf sigma to 49.1 mV,
       and the goal stayed short (114.5 mV). At 20 and 24 fF the sigma
       grew faster still.
     - serious
     - The replica wordline is back at 11 fF. The goal takes four sigmas
       of the combined spread, the root of the sum of the two variances,
       since the split's and the amplifier's mismatch are independent,
       and the coupling as the coupling ratio of the drawn pair (at most
       0.0606) times the largest fall of a facing neighbour bitline
       before sense enable, which the function testbench now prints
       (1.25 to 1.39 V in run J2).
     - goals sense_margin_4sigma_mv and sense_margin_4sigma_fs_low_mv;
       row neighbour_drop; tests/test_macro_check.py
       (``test_neighbour_drop_*``).
   * - J2
     - In the same run the offset testbench's mean was 7.2 mV at ss,
       against its 10 mV bound. A decision that came later than 1 ns
       after sense enable counted as a 0.
     - minor
     - The amplifier has 2 ns to decide (mean -1.3 mV against 7.3 mV on
       the same 10 samples at ss).
     - row sense_offset_mean.
   * - J3
     - In the same run the planted sense-enable fault gave no access
       figure, because the access testbench's new split measure stopped
       when sense enable never rose, so the fault was not caught.
     - serious
     - A read without sense enable prints ``sense_fired = 0`` and no
       split, and is still charged the whole window.
     - the planted fault tests/faults/sense_enable_pins.patch;
       tests/test_macro_check.py.
   * - J4
     - In the same run the read row's worst mean less four largest
       sigmas fell to 37.7 mV (16.9 mV sigma at fs, 1.62 V, 70 C), so
       the half-selected rail may fall only 17.6 mV before that row is
       lost, not the 50.8 mV first derived.
     - minor
     - Row halfsel_sag at 17 mV. The function testbench gave at most
       2.5 mV.
     - row halfsel_sag at every corner.

The second review found no failing read, write or sequence. It checked by
trial that opening the mux legs and the selected headers at sense enable
leaves the floating rail with no discharge path, that the offset
testbench's 10 kohm pull gives the same offset within 2 mV as a floating
source, a 30 fF load or another common mode, and that the write window at
fs, 1.62 V, 0 and 70 C leaves at least 0.786 ns over 30 samples.

7. Review of the tie
====================

The lift was replaced by a tie of the column rails. Each column's rail
joins a tie line across the array through a PMOS that is open only while
the column is selected, so the four rails restored by an access repay the
charge that the twelve half-selected bitlines lost. The lift design was
reviewed before the change (T1 to T3), the planned tie once by reading
(U1 to U3, and a rough trial T4), and the tie as built once more by a
reviewer who had only the specification and the changed plan (V1 to V4).
The reviewer ran trials on a copy of commit 52e1544, and the fixes were
then checked with the runs below.

=====  ==============================================================  ========
Run    Command                                                          Commit
=====  ==============================================================  ========
N1     ``signoff sim signoff/nunas.toml function --corner C`` for C     52e1544
       in tt, ss, ff and fs (sf stopped at the bench's 40 minutes on
       a machine shared by ten runs)
N2     ``signoff sim signoff/nunas.toml energy --corner sf --at         copy of
       vdd=1.62 --at temp=0``, first write only, tie width edited in    52e1544
       the extracted column (1, 2 and 4 um)
N3     ``signoff sim signoff/nunas.toml energy --corner ss --at         copy of
       vdd=1.62 --at temp=0``, selected bitlines when the switch        f4b62d5
       turns off
N4     power-up trial: the write_time slice at tt with go forced high,  copy of
       the close latch and the wordline-seen latch low and the          52e1544,
       replica bitline empty, CE high at four edges                     access
                                                                        flop of
                                                                        f4b62d5
K2     CI, ``.ci/run`` on a clean clone with an empty HOME              7185359
=====  ==============================================================  ========

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A half-selected cell draws 149 uA at tt and empties its 20 fF
       bitline in about 0.2 ns. An access device of L = 1.0 um is only 2.8
       times slower, and its bin leaks 1.13 pA at tt, 70 C against
       0.13 pA at L = 0.18 um.
     - serious
     - The access device stays 0.42/0.18 um. The half-selected bitlines
       are taken as emptied on every access, and the tie refills them
       from the restored rails.
     - function testbench, ``halfsel_bitline_min_v`` (emptied at every
       corner) and row halfsel_sag, run K2.
   * - T2
     - A diode-connected lift ends 0.25 V under the rail at ss, 1.62 V,
       0 C and 0.08 V over it at ff.
     - serious
     - Not used. The tie needs no reference level.
     - row halfsel_sag at every corner, run K2.
   * - T3
     - The lift spends 0.53 pJ in its control and 1.2 pJ in the array
       against 0.57 pJ for the emptied charge, while the charge that
       restored the four selected rails is left on them.
     - serious
     - The tie. The lift devices, ``lift_b`` and the lift's timer and
       latch are gone.
     - energy testbench (energy record, section 8), run K2.
   * - U1
     - With the selected switches opened at sense enable, each selected
       cell empties a bitline that then refills from the tie, and a read
       burst settles 32 to 137 mV under the retention rail.
     - serious
     - ``hen`` holds the selected switches closed until ``go`` clears,
       two delay cells after the precharge turns on (see V2).
     - function testbench, ``tied_level_min_mv`` and row halfsel_sag at
       every corner, run K2.
   * - U2
     - A burst at fs, 1.98 V, 0 C settles within a millivolt of the
       retention rail by the plan's count, and a rough trial settled 35 mV
       under it.
     - serious
     - A MOS capacitor of nfet_01v8 3.0/1.2 um (about 30 fF) on each
       rail, drawn in the column.
     - function testbench at fs, ``halfsel_sag_mv`` 0.14 mV and a lowest
       tied level of +8.9 mV (run N1), row halfsel_sag, run K2.
   * - U3
     - The tie line and the write's longer switch window bring the tie to
       about 3.8 pJ against 3.6 pJ.
     - minor
     - Ties switched per column select, so one ``tie_b`` line moves per
       access, and the tie budgeted as a block.
     - energy record, section 8.
   * - T4
     - A rough trial of the tie on the lift design gave 4.19 pJ and a
       restore margin of 0.049 ns at ss, 1.98 V, 0 C, and settled 35 mV
       under the rail at fs without the rail capacitor.
     - minor
     - The rail capacitor of U2 and a 5 um header switch (failure notes,
       entry 17).
     - row restore_crossing, run K2.
   * - V1
     - At power-up the access flop can come up set with the close latch
       and the wordline-seen latch clear and the replica bitline empty.
       The precharge is then held off, the replica never trips, and every
       access is dropped while CE stays high (the reviewer's trial at tt:
       no wordline in four edges).
     - serious
     - The access flop takes CE and not ``go`` (and2), so a set flop is
       cleared by the next rising edge and costs one cycle.
     - run N4: no wordline after the first edge, and a wordline of
       1.82 V after each of the next three.
   * - V2
     - The selected switch opened before its bitlines were back at VDD:
       a written bitline was 140 to 150 mV short at ss, 1.62 V, 0 C, and
       the tie repaid the rest. The precharge was also refilling the data
       lines through the mux legs.
     - minor
     - A write's mux legs open as its wordline falls (``csen`` takes
       ``wend_b``), and the selected switches stay closed for two delay
       cells after the close instead of one.
     - run N3: the lowest written bitline 34 to 38 mV under VDD when the
       switch turns off (106 to 119 mV with one delay cell).
   * - V3
     - With a 1.0 um tie the sixteen rails were 38 mV apart at the next
       edge after the first access from a sleep at sf, 1.62 V, 0 C, and
       11 mV at ss. Nothing checked it.
     - minor
     - A 4.0 um tie (two 2 um fingers), drawn in the column, and the
       ``tie_b`` drivers at 4 um. Run N2 gave 8.2 mV with 2 um and
       1.6 mV with 4 um. The project row tie_settle holds the spread
       under 5 mV at every corner.
     - row tie_settle, run K2.
   * - V4
     - Comments in the column decoder and the control and the changed
       plan's note disagreed with the netlists (switch gate width, tie
       line load, close timer).
     - minor
     - Comments corrected.
     - read again after the change.

The reviewer also checked break before make at seven corners on a slice
with ammeters in the tie and the switch (the switch current fell below
1 uA 190 to 370 ps before the tie conducted 1 uA), select changes at ff
and ss with the A[5:4] predecoder ungated (no glitch on another select,
unselected wordlines at most 34 mV), and the retention current with the
ties closed and open (315.74 pA against 315.82 pA at tt, 70 C, a change
of 0.03 %). A write burst of alternating words on one select rose toward
the burst level at ss, sf and fs with no sag.

8. Later findings
=================

Two faults were found after the tie was built, each outside a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Kit cells simulated without junctions or wiring: clock to Q at tt
       3.43 ns against 2.58 ns, model 27 % low.
     - serious
     - Every kit cell from its extracted layout, sense enable resized.
     - rows access_time_tt, model_access_agreement, run K3.
   * - Y2
     - A write on the first edge after power-up was lost with the access
       flop set (whole macro, tt).
     - minor
     - One edge with CE low before the first access, in the datasheet
       and README.
     - documents only.
