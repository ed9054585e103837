# NUNAS 256-bit always-on SRAM macro

NUNAS is a 256-bit SRAM macro on SKY130 that keeps a power-management chip's sequencer and trim registers through sleep. It is organised as 64 words of 4 bits in a 16 by 16 array of 6T cells behind a 4:1 column multiplexer. Each column's cells and precharge draw from their own virtual rail (`vcell`), fed by a header of a diode-connected PMOS and a PMOS switch. An idle column settles about one subthreshold diode drop below VDD, which cuts the cells' leakage. The four columns of an access are restored to VDD before the wordline rises. After the wordline has fallen, every column's bitlines are lifted from VDD and only then reconnected to their rail, so the twelve half-selected columns never repay from their own rails the charge that their cells took.

## 1. Block diagram

```
 CLK ─► clkbuf ─► A, D registers ─┬─► predecoder x2 ─► wl_driver x16 ─► WL[15:0] ─► wl_sense ─► wlany
                                  └─► col_decoder ─► hdr_b, sel, sel_b (4 each)
 CE WE wlany ─► ctrl (self-timed, replica row and bitline) ─► pre_b lift_b wlen csen sae wen

   column x16: header, precharge and lift, 16 bitcells, mux leg   (array)
        │ dl/dlb per bit (4 pairs)
 D ─► write_driver x4 ─► dl/dlb ─► sense_amp x4 ─► out_latch x4 ─► Q[3:0]
```

Bit b of word A is stored in row A[5:2] and column 4b + A[1:0]. Every block is a hand-written SPICE subcircuit under spice/. The levels `column`, `column_pair`, `array` and `nunas_macro` are typed out by spice/make_levels.py.

An access runs from the rising edge of CLK. The selected headers restore their rails while the precharge keeps the bitlines on them, and the wordline rises after a restore delay of three kit delay cells. A replica row and a replica bitline of four cells trip about 20 ps after the wordline. On a read this fires sense enable, opens the mux legs and the selected headers, and ends the wordline. A write's wordline ends one delay cell later. Once every wordline is low again (`wlany` from `wl_sense`), `lift_b` drives every bitline to VDD for two delay cells, and then the precharge reconnects the bitlines to their rails and the access ends.

One column is drawn in Magic from the kit's device generators (layout/column.tcl, `make layout`), checked by DRC and LVS in its own configuration (signoff/column.toml), and extracted with capacitance only. Every bench that instantiates the column simulates that extraction. The cell is 9.51 by 2.50 um and the column 9.51 by 51.22 um. Two abutted columns are drawn as well, for DRC and LVS across the shared edge and for the coupling between facing bitlines. doc/column_layout.rst gives the details.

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

## 3. Results

The table gives every row of the specification with its limit and the figure measured so far. "Extracted column" means the hand-written netlists with the drawn column's capacitance-only extraction in place of spice/column.sp, "schematic" the netlists alone, and "model" the Python model (doc/model.rst). Run G is CI (`.ci/run`, which runs `signoff run` on signoff/nunas.toml and signoff/column.toml) on commit cb9f069 (2026-12-24), and run H the same on commit 5883710 (2026-12-25), each on a clean clone with an empty HOME. Run H gave the same figures as run G for every row that both ran. Its verdicts were SIGNOFF OPEN for nunas, with only energy_per_access missed, and SIGNOFF PASS for the column. Mismatch rows use 30 fixed-seed samples at each corner and condition. The datasheet (doc/datasheet.rst) gives the figures at the other corners.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, write-then-read errors | 0 bits | 0 of 216 checked bits | tt, 1.8 V, 27 C | extracted column | G |
| write_read, errors at every corner | 0 bits | 0 of 216 checked bits at each of tt, ss, ff, sf and fs | tt, ss, ff, sf, fs | extracted column | G |
| access_time, clock to Q | at most 6 ns | 3.33 ns (restore margin 0.13 ns) | ss, 1.62 V, 0 C | extracted column | G |
| retention_ratio | at most 40 % | 29.1 % (316.6 pA against 1086.6 pA, rail 1.307 V) | tt, 1.8 V, 70 C | extracted column | G |
| retention_ratio_stretch | at most 25 % | 29.1 %, unmet, gates nothing | tt, 1.8 V, 70 C | extracted column | G |
| hold margin, mean minus 4 sigma | at least 50 mV | 253.0 mV (worst mean 290.7 mV at sf 70 1.62, largest sigma 9.4 mV) | all, 1.62 V, 0 and 70 C | schematic cell, extracted column for the rail | G |
| half-selected read margin, mean minus 4 sigma | at least 30 mV | 52.2 mV (worst mean 101.7 mV at sf 0 1.62, largest sigma 12.4 mV) | all, 1.62 and 1.98 V, 0 and 70 C | schematic cell, extracted column for the rail | G |
| write margin, mean minus 4 sigma | at least 100 mV | 370.8 mV (mean 498.8 mV, sigma 32.0 mV) | ss, 1.62 V, 0 C | extracted column | G |
| sense_mismatch, read errors | 0 bits | 0 in 150 samples, smallest split at sense enable 616 mV | all, 30 samples each | extracted columns | G |
| energy_per_access | at most 4 pJ | 7.19 pJ, unmet (5.14 pJ inside a burst) | tt, 1.8 V, 27 C | extracted column | G |
| restore (project row), wordline before the rail is restored | 0 accesses | 0 at every corner, smallest margin 0.156 ns at ss | tt, ss, ff, sf, fs | extracted column | G |
| restore_crossing (project row) | 0 accesses | 0, margin 0.060 ns | ss, 1.98 V, 0 C | extracted column | G |
| model_access_agreement | at most 15 % | 3.0 % (model 2.482 ns against 2.559 ns) | tt, 1.8 V, 27 C | model against the extracted column | H |
| model_retention_ratio (project row) | at most 40 % | 28.7 % | tt, 1.8 V, 70 C | model | H |
| bist_bench, failed checks | 0 | 0 (19 cases, one named as not detectable) | none | logic | H |
| bist_reset, unknown outputs | 0 | 0 | none | logic | H |
| bist_setup_slack, bist_hold_slack, bist_route | at least 0 ns, 0 violations | setup 7.170 ns, hold 0.106 ns, 0 violations | slow, fast | routed self-test | H |

The first read after a sleep at the slow corner is drawn below, from the access testbench at ss, 1.62 V and 0 C in run G. The selected rail is restored before the wordline rises, and the half-selected rail is refilled at close.

![First read after a sleep at ss](doc/figures/first_read_ss.png)

The present cell's leakage by path against its rail, at tt, 1.8 V and 70 C, is drawn below from the schematic cell (`signoff sim signoff/nunas.toml split --corner tt --at temp=70` on the netlists of commit cb9f069, run S of the datasheet). At a 1.3 V rail the cell leaks 1.17 pA, 28.0 % of its 4.19 pA at full rail, and the leakage split record gives the figures of the first cell beside it.

![Leakage split of one cell](doc/figures/leakage_split.png)

## 4. Status

Every part of the specification is built. The rows that are not met are listed with their reasons in signoff/pending: the energy per access, CI's CPU time, and the retention current at the 0 C crossings, which the retention testbench cannot give. doc/ holds the leakage split and cell sizing, the retention and energy attempts, the model record, the self-test and its flow record, the design review table and a note on each design failure met.

The drawn column's own configuration, `signoff run signoff/column.toml`, ends SIGNOFF PASS in runs G and H with no DRC error, an LVS match, a 100 mV data-line split 120 ps after the wordline at ss and no pull-down finger off its 1.0/0.18 um bin. The corner crossings were run once with `make crossings` (doc/crossings.rst).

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
make pin-timing                   # setup and hold of the input pins through signoff sim, not in CI
```

`make signoff` runs `signoff run` on signoff/nunas.toml and on signoff/column.toml. `make pin-timing` runs the testbenches pin_setup and pin_hold of signoff/nunas.toml with `signoff sim` at every corner, setup at 1.62 V and hold at 1.62 and 1.98 V, each at 0 and 70 C, and writes the worst of each pin to build/pin_timing/table.md. It took 40.5 minutes on two cores in run P4 of the datasheet. No row of the specification reads those two testbenches, so `signoff run` leaves them out and CI does not run them. The layout's picture needs `$PYTHON_EXE`, a Python with the klayout module. CI runs `.ci/run`, which installs what it uses, runs `make test`, prints signoff/pending and its wall time, and fails unless every configuration's verdict is SIGNOFF OPEN or SIGNOFF PASS.

## 6. Function testbench at each corner

The function testbench runs the write-then-read pattern on the whole macro from the settled retention state: a 1 us sleep, the first read of the retention column, the other words of its row, a write and a read of a word in every row, 50 back-to-back accesses to word 37, the rest of its row, and a written word read after another 1 us sleep. The table gives its figures at each corner (run G, extracted column).

| Corner | Errors | Checked bits | Retention rail (V) | Lowest half-selected rail (V) | Restore margin (ns) | Wordline delay (ns) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0 | 216 | 1.332 | 1.317 | 0.46 | 2.00 |
| ss, 1.62 V, 0 C | 0 | 216 | 1.130 | 1.113 | 0.16 | 2.46 |
| ff, 1.98 V, 70 C | 0 | 216 | 1.489 | 1.479 | 0.27 | 1.51 |
| sf, 1.62 V, 0 C | 0 | 216 | 1.049 | 1.033 | 0.54 | 2.74 |
| fs, 1.98 V, 0 C | 0 | 216 | 1.565 | 1.552 | 0.37 | 1.63 |

The lowest half-selected rail is taken over every time a wordline is up, and falls at most 17 mV below the settled rail (ss). The restore margin is the time from the selected rail reaching VDD - 50 mV to the wordline's rise, for the accesses after a sleep. The written word read after the second sleep still has its rail near VDD (1.59 V at ss), because the refill at close lifts every rail and it decays over milliseconds. The column held at the settled retention rail for 1 us is the first one read.

## 7. Cost

CI took 1423 s of wall time and 170 CPU-minutes on 8 cores in run H (1433 s and 166 CPU-minutes in run G), against 30 minutes and 75 CPU-minutes. The function testbench takes 20 to 22 CPU-minutes at each of its five corners on the extracted column (108 in all), the sense testbench about 12 s for each of its 150 samples, and the hold and read testbenches about 1.5 s for each of their 900 runs. The model, the self-test's testbench and its flow add about 4 CPU-minutes. The three planted faults rerun only the access row, the self-test's testbench and the model's retention row (68 s together). The simulation cost record (doc/cost.rst) lists the attempts to cut it. The CPU time is listed as unmet in signoff/pending.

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
