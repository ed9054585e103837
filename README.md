# NUNAS 256-bit always-on SRAM macro

NUNAS is a 256-bit SRAM macro on SKY130 that keeps a power-management chip's sequencer and trim registers through sleep. It is organised as 64 words of 4 bits in a 16 by 16 array of 6T cells behind a 4:1 column multiplexer. Each column's cells and precharge draw from their own virtual rail (`vcell`), fed by a header of a diode-connected PMOS and a PMOS switch. An idle column settles about one subthreshold diode drop below VDD, which cuts the cells' leakage. The four columns of an access are restored to VDD before the wordline rises. Every other column's rail sits on a tie line that runs across the array, and the four restored rails join it again when the access ends, so the charge that they took from VDD refills the bitlines that the twelve half-selected cells emptied.

## 1. Block diagram

```
 CLK ─► clkbuf ─► A, D registers ─┬─► predecoder x2 ─► wl_driver x16 ─► WL[15:0] ─► wl_sense ─► wlany
                                  └─► col_decoder ─► hdr_b, tie_b, sel, sel_b (4 each)
 CE WE wlany ─► ctrl (self-timed, replica row and bitline) ─► pre_b wlen hen csen sae wen

   column x16: header with tie, precharge, 16 bitcells, mux leg   (array)
        │ tie line across the 16 columns
        │ dl/dlb per bit (4 pairs)
 D ─► write_driver x4 ─► dl/dlb ─► sense_amp x4 ─► out_latch x4 ─► Q[3:0]
```

Bit b of word A is stored in row A[5:2] and column 4b + A[1:0]. Every block is a hand-written SPICE subcircuit under spice/. The kit's standard cells in the macro (clock buffer, registers, control gates, delay cells and the wordline detector) and the testbenches' pin drivers and loads are simulated from the kit's own layouts, extracted with capacitance as the column is, so each of their devices has its junction areas and each of their nets its wiring. The levels `column`, `column_pair`, `array` and `nunas_macro` are typed out by spice/make_levels.py. The testbenches are ngspice decks under benches/; the Python that types out the whole-macro decks and measures the testbenches' waves is under harness/, the drawn column under layout/, the model under model/ and the logic under rtl/.

An access runs from the rising edge of CLK. The column decoder opens the ties of the four selected columns and then closes their header switches, which restore their rails while the precharge keeps the bitlines on them. The wordline rises after a restore delay of three kit delay cells. A replica row and a replica bitline of four cells trip within about 20 ps of the wordline. On a read this fires sense enable, opens the mux legs and ends the wordline. A write's wordline ends one delay cell later, and its mux legs open with it. Once every wordline is low again (`wlany` from `wl_sense`), the precharge turns on. The selected switches stay closed for two more delay cells, so the selected bitlines return to VDD, and then each switch opens and only after that does its tie close (break before make, in the column decoder).

One column is drawn in Magic from the kit's device generators (layout/column.tcl, `make layout`), checked by DRC and LVS in its own configuration (signoff/column.toml), and extracted with capacitance only. Every bench that instantiates the column simulates that extraction. The cell is 9.51 by 2.50 um and the column 9.51 by 52.745 um. Two abutted columns are drawn as well, for DRC and LVS across the shared edge and for the coupling between facing bitlines. doc/column_layout.rst gives the details.

![Drawn column, row 0 and the periphery on the right](doc/figures/column_layout.png)

## 2. Pins

The macro's pins are listed below. Inputs are registered on the rising edge of CLK, and every access completes within one 20 ns cycle.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, 50 MHz |
| CE | input | access enable for the cycle |
| WE | input | high for a write, low for a read |
| A[5:0] | input | word address, A[5:2] row, A[1:0] column within each bit group |
| D[3:0] | input | write data |
| Q[3:0] | output | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V, ground |

After power-up, give one rising edge of CLK with CE low before the first access. The access flop has no reset, and if it comes up set, the first edge clears it and an access on that edge is lost.

## 3. Results

The table gives every row of the specification and of the project with its limit and the figure measured. "Extracted column" means the hand-written netlists with the drawn column's capacitance-only extraction in place of spice/column.sp, "schematic" the netlists alone, and "model" the Python model (doc/model.rst). In every source the kit's standard cells are their extracted layouts. Run K3 is CI (`.ci/run`, which runs `signoff run` on signoff/nunas.toml and signoff/column.toml) on a clean clone of commit 8217e0e with an empty HOME. It ended SIGNOFF OPEN for nunas, with only the listed energy row missed, and SIGNOFF PASS for the column. Mismatch rows use 30 fixed-seed samples at each corner and condition. The datasheet (doc/datasheet.rst) gives the figures at the other corners.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, write-then-read errors | 0 bits | 0 of 216 checked bits | tt, 1.8 V, 27 C | extracted column | K3 |
| write_read, errors at every corner | 0 bits | 0 of 216 checked bits at each of tt, ss, ff, sf and fs | tt, ss, ff, sf, fs | extracted column | K3 |
| access_time, clock to Q | at most 6 ns | 4.61 ns (restore margin 0.91 ns) | ss, 1.62 V, 0 C | extracted column | K3 |
| access_time_tt (project row), clock to Q | at most 6 ns | 3.43 ns | tt, 1.8 V, 27 C | extracted column | K3 |
| retention_ratio | at most 40 % | 28.9 % (314.6 pA against 1087.0 pA, rail 1.308 V) | tt, 1.8 V, 70 C | extracted column | K3 |
| retention_ratio_stretch | at most 25 % | 28.9 %, unmet, gates nothing | tt, 1.8 V, 70 C | extracted column | K3 |
| hold margin, mean minus 4 sigma | at least 50 mV | 260.5 mV (worst mean 293.4 mV at sf 70 1.62, largest sigma 8.2 mV) | all, 1.62 V, 0 and 70 C | schematic cell, extracted column for the rail | K3 |
| half-selected read margin, mean minus 4 sigma | at least 30 mV | 60.7 mV (worst mean 107.0 mV at sf 0 1.62, largest sigma 11.6 mV at ff 0 1.62) | all, 1.62 and 1.98 V, 0 and 70 C | schematic cell, extracted column for the rail | K3 |
| write margin, mean minus 4 sigma | at least 100 mV | 363.9 mV (mean 489.7 mV, sigma 31.5 mV) | ss, 1.62 V, 0 C | extracted column | K3 |
| sense_mismatch, read errors | 0 bits | 0 in 150 samples | all, 30 samples each | extracted columns | K3 |
| energy_per_access | at most 4 pJ | 5.30 pJ, unmet (5.16 pJ inside a burst) | tt, 1.8 V, 27 C | extracted column | K3 |
| sense_mismatch_fs_low (project row) | 0 bits | 0 in 30 samples | fs, 1.62 V, 0 C | extracted columns | K3 |
| sense goals (project), split mean less 4 combined sigmas less the coupled step | at least 10 mV | 79.3 mV (worst mean 258.1 mV and split sigma 27.2 mV at sf, offset sigma 10.8 mV at fs, neighbour fall 1016 mV at sf); 69.3 mV at fs, 1.62 V | all, 30 samples each | extracted columns | K3 |
| sense_offset_mean, sense_offset_sigma (project rows) | within 10 mV, at most 25 mV | -1.1 to -0.1 mV, at most 10.8 mV | all, 30 samples each | schematic | K3 |
| halfsel_sag (project row), lowest half-selected rail below the settled rail | at most 17 mV | -0.9 mV (ss), every rail above its settled level | tt, ss, ff, sf, fs | extracted column | K3 |
| tie_settle (project row), spread of the sixteen rails before each edge | at most 5 mV | 2.25 mV (sf) | tt, ss, ff, sf, fs | extracted column | K3 |
| restore (project row), wordline before the rail is restored | 0 accesses | 0 at every corner, smallest margin 0.67 ns at ff | tt, ss, ff, sf, fs | extracted column | K3 |
| restore_crossing (project row) | 0 accesses | 0, margin 0.53 ns | ss, 1.98 V, 0 C | extracted column | K3 |
| model_access_agreement | at most 15 % | 3.2 % (model 3.317 ns against 3.427 ns) | tt, 1.8 V, 27 C | model against the extracted column | K3 |
| model_retention_ratio (project row) | at most 40 % | 28.8 % | tt, 1.8 V, 70 C | model | K3 |
| bist_bench, failed checks | 0 | 0 (19 cases, one named as not detectable) | none | logic | K3 |
| bist_reset, unknown outputs | 0 | 0 | none | logic | K3 |
| bist_setup_slack, bist_hold_slack, bist_route | at least 0 ns, 0 violations | setup 7.170 ns, hold 0.106 ns, 0 violations | slow, fast | routed self-test | K3 |
| neighbour_coupling (column's own row) | at most 120 mV | 97.5 mV for a 1.98 V fall of the facing bitline | tt | extracted pair of columns | K3 |

The access spacings that the tie must hold were run outside CI (run X10 of the datasheet: `make cases`, and the cases testbench at fs, 1.62 V, 0 C) on commit 8217e0e: a 50-access burst, accesses every other cycle for 40 cycles, accesses 64 cycles apart, a write after a run of 16 reads to one row, the first read after a 1 us sleep, and a burst of 50 writes of alternating words (25 and 29) on one column select. The table gives each run's read errors, the lowest half-selected rail below its settled level while a wordline is up (halfsel_sag, at most 17 mV, negative when every rail stayed above), the tied level and the rail spread before each edge, and the break-before-make violations and smallest margins of the tie.

| Condition | Errors | Checked bits | Half-selected sag (mV) | Tied level (mV) | Rail spread (mV) | Break-before-make violations | Tie margins, open / close (ps) | Restore violations |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 0 C | 0 | 268 | -0.85 | +55.9 to +189.1 | 0.07 | 0 | 111 / 230 | 0 |
| sf, 1.62 V, 0 C | 0 | 268 | -6.53 | +85.5 to +288.0 | 2.71 | 0 | 92 / 184 | 0 |
| fs, 1.98 V, 0 C | 0 | 268 | -3.02 | +14.5 to +50.3 | 0.00 | 0 | 71 / 141 | 0 |
| fs, 1.62 V, 0 C | 0 | 268 | -1.58 | +30.8 to +106.6 | 0.01 | 0 | 102 / 211 | 0 |

The first read after a sleep at the slow corner is drawn below, from the access testbench at ss, 1.62 V and 0 C (run X6 of the datasheet, commit 8217e0e). The selected column's tie opens before its rail is restored, the rail reaches VDD before the wordline rises, and once the selected switch has opened again its tie closes and the restored rail lifts the tied rails a little.

![First read after a sleep at ss](doc/figures/first_read_ss.png)

The present cell's leakage by path against its rail, at tt, 1.8 V and 70 C, is drawn below from the schematic cell (`signoff sim signoff/nunas.toml split --corner tt --at temp=70` on the netlists of commit cb9f069, run S of the datasheet). At a 1.3 V rail the cell leaks 1.17 pA, 28.0 % of its 4.19 pA at full rail, and the leakage split record gives the figures of the first cell beside it.

![Leakage split of one cell](doc/figures/leakage_split.png)

## 4. Status

Every part of the specification is built. The items that are not met are listed with their reasons in signoff/pending: the energy per access (5.30 pJ against 4 pJ), CI's wall and CPU time, the retention current at the 0 C crossings, which the retention testbench cannot give, and the corner crossings, which were run on the lift design and not again on the tie design. doc/ holds the leakage split and cell sizing, the retention and energy attempts, the model record, the self-test and its flow record, the design review table and a note on each design failure met.

The drawn column's own configuration, `signoff run signoff/column.toml`, ends SIGNOFF PASS in run K3 with no DRC error in the column or the abutted pair, an LVS match of both, a 100 mV data-line split 120 ps after the wordline at ss and no pull-down finger off its 1.0/0.18 um bin. The corner crossings were run with `make crossings` on commit bd444bc, the lift design (doc/crossings.rst).

The datasheet (doc/datasheet.rst) gives the pins, clock to Q, setup and hold, retention current, energy and cell margins at each corner, the layout and the self-test, with the run behind every figure.

## 5. Tools and commands

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45, Magic, Icarus Verilog 13, Yosys with its built-in slang front end, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with NumPy and pytest, and GNU make. The datasheet's plots need matplotlib. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim                          # function testbench at typical (make sim BENCH=access CORNER=ss)
make layout                       # the drawn column, build/layout/column.gds
make figure                       # doc/figures/column_layout.png from the layout
make test                         # generated files, Python tests and signoff run on each configuration
make flow                         # self-test routed and timed by the stock flow, build/flow
make crossings                    # shortest benches at the corner crossings, not in CI
make cases                        # access spacings of the tie at ss, sf and fs, not in CI
make pin-timing                   # setup and hold of the input pins through signoff sim, not in CI
```

`make signoff` runs `signoff run` on signoff/nunas.toml and on signoff/column.toml. `make pin-timing` runs the testbenches pin_setup and pin_hold of signoff/nunas.toml with `signoff sim` at every corner, setup at 1.62 V and hold at 1.62 and 1.98 V, each at 0 and 70 C, and writes the worst of each pin to build/pin_timing/table.md. In run X9 of the datasheet the setup runs took 39 minutes on two cores, and the hold runs 51 and 34 minutes in two parts that ran side by side on two cores each. No row of the specification reads those two testbenches, so `signoff run` leaves them out and CI does not run them. The layout's picture needs `$PYTHON_EXE`, a Python with the klayout module. CI runs `.ci/run`, which installs what it uses, runs `make test`, prints signoff/pending and its wall time, and fails unless every configuration's verdict is SIGNOFF OPEN or SIGNOFF PASS.

## 6. Function testbench at each corner

The function testbench runs the write-then-read pattern on the whole macro from the settled retention state: a 1 us sleep, the first read of the retention column, the other words of its row, a write and a read of a word in every row, 50 back-to-back accesses to word 37, the rest of its row, and a written word read after another 1 us sleep. The table gives its figures at each corner (run K3, extracted column).

| Corner | Errors | Checked bits | Retention rail (V) | Lowest half-selected rail (V) | Tied level against the retention rail (mV) | Rail spread (mV) | Tie margins, open / close (ps) | Neighbour's fall before sense enable (mV) | Restore margin (ns) | Wordline delay (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0 | 216 | 1.332 | 1.334 | +40.8 to +144.2 | 0.00 | 80 / 161 | 925 | 1.06 | 2.97 |
| ss, 1.62 V, 0 C | 0 | 216 | 1.130 | 1.131 | +54.9 to +189.8 | 0.06 | 111 / 230 | 972 | 0.95 | 3.88 |
| ff, 1.98 V, 70 C | 0 | 216 | 1.490 | 1.494 | +38.9 to +138.5 | 0.00 | 66 / 129 | 952 | 0.67 | 2.18 |
| sf, 1.62 V, 0 C | 0 | 216 | 1.050 | 1.056 | +84.8 to +287.9 | 2.25 | 92 / 184 | 1016 | 1.46 | 4.25 |
| fs, 1.98 V, 0 C | 0 | 216 | 1.565 | 1.568 | +13.2 to +50.3 | 0.00 | 70 / 142 | 967 | 0.84 | 2.38 |

The lowest half-selected rail is taken over every time a wordline is up. At every corner it stayed above the settled retention rail, by 0.9 mV (ss) to 6.5 mV (sf), where row halfsel_sag allows it to fall 17 mV below. At fs, 1.98 V and 0 C, where the tie has least margin, it stayed 3.1 mV above, 20.1 mV inside the limit. The tied level is the mean of the sixteen rails 0.1 ns before the next clock edge, less the settled rail, lowest and highest over the pattern. The rail spread is the largest difference between the sixteen rails at that time (row tie_settle, at most 5 mV). The tie margins are the time from the tie's opening to the switch's closing and from the switch's opening to the tie's closing, at 50 % of VDD, the smallest over the pattern. A margin of zero or less would count as an error. Every half-selected bitline is emptied by its cell at every corner (lowest -0.09 V), and the tie refills it from the restored rails. The neighbour's fall is that of the bitline of a half-selected column that faces a selected column, from the clock edge to sense enable, which the sense goals charge as coupling. The restore margin is the time from the selected rail reaching VDD - 50 mV to the wordline's rise, for the accesses after a sleep. The column held at the settled retention rail for 1 us is the first one read.

## 7. Cost

CI took 2649 s of wall time and 326 CPU-minutes on 8 cores in run K3, with the machine to itself, against 30 minutes and 75 CPU-minutes. The function testbench took 35 to 40 CPU-minutes at each of its five corners, the sense testbench about 20 s for each of its 180 samples, the offset testbench about 4 s for each of its 180, and the hold and read testbenches about 2.3 s for each of their 900 runs. The access, energy and retention testbenches, the model, the self-test's testbench and its flow add about 20 CPU-minutes. The three planted faults rerun only the access row, the self-test's testbench and the model's retention row. The configuration doubles every time-out, because the function testbench at sf ran past its 40 minutes in an earlier CI run. The simulation cost record (doc/cost.rst) lists the attempts to cut the cost. Both times are listed as unmet in signoff/pending.

## 8. Self-test

rtl/march_bist.sv runs March C- over the 64 words with the data backgrounds 0000, 0101 and 0011, from the macro's own pins and on its clock. rtl/nunas_macro.sv is the macro's behavioural Verilog view and has no fault parameter. The self-test's testbench plants its fault classes in its own model (benches/nunas_macro_faults.sv), which wraps that view. The self-test's ports are listed below, and the self-test record (doc/bist.rst) gives the algorithm, the testbench's cases and the reset test.

| Port | Direction | Function |
|---|---|---|
| clk | input | the macro's clock, 50 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a run, sampled on the rising edge in idle |
| q[3:0] | input | Q of the macro |
| ce, we | output | to CE and WE of the macro |
| a[5:0] | output | to A of the macro |
| d[3:0] | output | to D of the macro, the expected word during reads |
| done | output | high from the end of a run until the next start |
| fail | output | high once a read differed from the expected word |
| fail_address[5:0] | output | address of the first failing read |
| fail_bits[3:0] | output | bits of the first failing read that differed |
