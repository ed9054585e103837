# NUNAS 256-bit always-on SRAM macro

NUNAS is a 256-bit SRAM macro on SKY130 that keeps a power-management chip's sequencer and trim registers through sleep. It is organised as 64 words of 4 bits in a 16 by 16 array of 6T cells behind a 4:1 column multiplexer. Each column's cells and precharge draw from their own virtual rail (`vcell`), fed by a header of a diode-connected PMOS and a PMOS switch. An idle column settles about one subthreshold diode drop below VDD, which cuts the cells' leakage, and the four columns of an access are restored to VDD before the wordline rises.

## 1. Block diagram

```
 CLK ─► clkbuf ─► A, D registers ─┬─► predecoder x2 ─► wl_driver x16 ─► WL[15:0]
                                  └─► col_decoder ─► hdr_b, sel, sel_b (4 each)
 CE WE ─► ctrl (self-timed, replica row and bitline) ─► pre_b wlen csen refill sae wen

   column x16: header, precharge, 16 bitcells, mux leg   (array)
        │ dl/dlb per bit (4 pairs)
 D ─► write_driver x4 ─► dl/dlb ─► sense_amp x4 ─► out_latch x4 ─► Q[3:0]
```

Bit b of word A is stored in row A[5:2] and column 4b + A[1:0]. Every block is a hand-written SPICE subcircuit under spice/. The levels `column`, `array` and `nunas_macro` are typed out by spice/make_levels.py.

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

The table gives every row of the specification with its limit and the figure measured so far. "Schematic" means the hand-written netlists with junction areas and estimated wire loads; no figure comes from an extracted layout or from the model yet. Run A is `signoff sim signoff/nunas.toml BENCH --corner CORNER` on 2026-12-24, one bench at one corner, on the design as committed with this table.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, write-then-read errors | 0 bits | 0 of 216 checked bits | tt | schematic | A |
| write_read, errors at every corner (extracted column) | 0 bits | 0 of 216 checked bits at each corner | tt, ss, ff, sf, fs | schematic | A |
| access_time, clock to Q | at most 6 ns | 3.66 ns | ss, 1.62 V, 0 C | schematic | A |
| retention_ratio | at most 40 % | 46.7 %, unmet | tt, 1.8 V, 70 C | schematic | A |
| retention_ratio_stretch | at most 25 % | 46.7 %, unmet, gates nothing | tt, 1.8 V, 70 C | schematic | A |
| hold margin, mean minus 4 sigma | at least 50 mV | see section 4 | all, 1.62 V | schematic | A |
| half-selected read margin, mean minus 4 sigma | at least 30 mV | see section 4 | all | schematic | A |
| write margin, mean minus 4 sigma | at least 100 mV | see section 4 | ss, 1.62 V, 0 C | schematic | A |
| sense_mismatch, read errors | 0 bits | see section 4 | all, 30 samples | schematic | A |
| energy_per_access | at most 4 pJ | 7.14 pJ, unmet (4.52 pJ in a burst) | tt, 1.8 V, 27 C | schematic | A |
| model_access_agreement | at most 15 % | not built | tt | model | none |
| bist_bench, bist_reset | 0 | not built | none | logic | none |
| bist setup and hold slack, routing | at least 0 ns, 0 violations | not built | slow, fast | flow | none |

The first read after a sleep at the slow corner is drawn below (run A). The selected rail is restored before the wordline rises, and the half-selected rail is refilled at close.

![First read after a sleep at ss](doc/figures/first_read_ss.png)

The cell's leakage by path against its rail, at tt, 1.8 V and 70 C (run A), shows why the retention share stays above 40 %: the off pull-down falls only slowly with the rail.

![Leakage split of one cell](doc/figures/leakage_split.png)

## 4. Status

The rows that are not met, and every part of the specification that is not built yet, are listed with their reasons in signoff/pending. doc/ holds the leakage split and cell sizing, the retention and energy attempts, the design review table and a note on each design failure met.

## 5. Tools and commands

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45, Python 3 with NumPy and pytest, and GNU make. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim                          # function testbench at typical (make sim BENCH=access CORNER=ss)
make test                         # generated files, Python tests and signoff run signoff/nunas.toml
```

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints signoff/pending and its wall time, and fails unless the verdict is SIGNOFF OPEN or SIGNOFF PASS.

## 6. Function testbench at each corner

The function testbench runs the write-then-read pattern on the whole macro from the settled retention state: a 1 us sleep, the first read of the retention column, the other words of its row, a write and a read of a word in every row, 50 back-to-back accesses to word 37, the rest of its row, and a written word read after another 1 us sleep. The table gives its figures at each corner (run A).

| Corner | Errors | Checked bits | Retention rail (V) | Lowest half-selected rail (V) | Restore margin (ns) | Wordline delay (ns) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0 | 216 | 1.263 | 1.268 | 0.44 | 1.97 |
| ss, 1.62 V, 0 C | 0 | 216 | 1.087 | 1.092 | 0.31 | 2.53 |
| ff, 1.98 V, 70 C | 0 | 216 | 1.413 | 1.421 | 0.23 | 1.46 |
| sf, 1.62 V, 0 C | 0 | 216 | 0.997 | 1.009 | 0.67 | 2.84 |
| fs, 1.98 V, 0 C | 0 | 216 | 1.538 | 1.545 | 0.33 | 1.56 |

The restore margin is the time from the selected rail reaching VDD - 50 mV to the wordline's rise, for the accesses after a sleep. The half-selected rails never fell below their settled value at a wordline rise, because the refill at close returns them to VDD.
