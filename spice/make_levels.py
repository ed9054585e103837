#!/usr/bin/env python3
# ==========================================================================
# make_levels.py  types out the column, array and macro netlists
# ==========================================================================
"""Write spice/column.sp, spice/column_pair.sp, spice/array.sp and spice/nunas_macro.sp."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
ROWS = 16
COLUMNS = 16
SELECTS = 4
BITS = 4


def banner(name, text):
    rule = "* " + "=" * 74
    return [rule, f"* {name}  {text}", rule, f"* Typed out by spice/make_levels.py.", ""]


def column():
    wls = " ".join(f"wl{r}" for r in range(ROWS))
    lines = banner("column.sp", "sixteen cells with header, precharge and mux leg")
    lines += [
        f".subckt column {wls} hdr_b tie_b tie sel sel_b pre_b dl dlb vdd vss",
        "",
        "xheader vdd vss vcell hdr_b tie_b tie header",
        "xpre    bl blb pre_b vcell vdd precharge",
        "xmux    bl blb dl dlb sel sel_b vdd vss colmux",
        "",
        "* cells, row 0 nearest the mux",
    ]
    for r in range(ROWS):
        lines.append(f"xcell{r:<2} bl blb wl{r:<2} vcell vdd vss bitcell")
    lines += [
        "",
        "* No wire loads: the drawn column (layout/column.tcl) is extracted,",
        "* and its extraction carries the bitline and rail capacitance.",
        "",
        ".ends column",
    ]
    return lines


def column_instance(c):
    """Column c of the array, which holds bit c/4 at select c%4."""
    wls = " ".join(f"wl{r}" for r in range(ROWS))
    k, b = c % SELECTS, c // SELECTS
    return f"xcol{c:<2} {wls} hdr_b{k} tie_b{k} tie sel{k} sel_b{k} pre_b dl{b} dlb{b} vdd vss column"


def pair():
    wls = " ".join(f"wl{r}" for r in range(ROWS))
    lines = banner("column_pair.sp", "columns 0 and 1 of the array, abutted")
    lines += [
        f".subckt column_pair {wls} hdr_b0 tie_b0 sel0 sel_b0 hdr_b1 tie_b1 sel1 sel_b1 tie pre_b dl0 dlb0 vdd vss",
        "",
        "* drawn by layout/column_pair.tcl, for the neighbour coupling",
        column_instance(0),
        column_instance(1),
        "",
        ".ends column_pair",
    ]
    return lines


def array_ports():
    return (
        [f"wl{r}" for r in range(ROWS)]
        + [f"hdr_b{k}" for k in range(SELECTS)]
        + [f"tie_b{k}" for k in range(SELECTS)]
        + [f"sel{k}" for k in range(SELECTS)]
        + [f"sel_b{k}" for k in range(SELECTS)]
        + ["pre_b"]
        + [f"dl{b}" for b in range(BITS)]
        + [f"dlb{b}" for b in range(BITS)]
        + ["vdd", "vss"]
    )


def array():
    wls = " ".join(f"wl{r}" for r in range(ROWS))
    lines = banner("array.sp", "sixteen columns with row and select wiring")
    lines += [f".subckt array {' '.join(array_ports())}", ""]
    lines.append("* column c holds bit c/4 at select c%4")
    for c in range(COLUMNS):
        lines.append(column_instance(c))
    lines += [
        "",
        "* wire loads",
        "* Wordlines cross 16 columns (45 um of metal 1 strap). Select, header,",
        "* tie gate and precharge lines run the array's width plus the decoder's",
        "* (about 80 um). Data lines pass four columns (40 um). The tie line is",
        "* drawn in each column, where it abuts the next column's, so its metal is",
        "* in the extraction.",
    ]
    for r in range(ROWS):
        lines.append(f"cwl{r:<2} wl{r:<2} vss 9f")
    for k in range(SELECTS):
        lines.append(f"chdr{k}  hdr_b{k} vss 16f")
        lines.append(f"ctie{k}  tie_b{k} vss 16f")
        lines.append(f"csel{k}  sel{k}   vss 16f")
        lines.append(f"cselb{k} sel_b{k} vss 16f")
    lines.append("cpre   pre_b   vss 20f")
    for b in range(BITS):
        lines.append(f"cdl{b}   dl{b}    vss 8f")
        lines.append(f"cdlb{b}  dlb{b}   vss 8f")
    lines += ["", ".ends array"]
    return lines


def macro():
    addr = " ".join(f"a{i}" for i in range(6))
    data = " ".join(f"d{b}" for b in range(BITS))
    outs = " ".join(f"q{b}" for b in range(BITS))
    lines = banner("nunas_macro.sp", "256-bit always-on SRAM macro")
    lines += [f".subckt nunas_macro clk ce we {addr} {data} {outs} vdd vss", ""]

    lines += ["* clock and input registers",
              "* A clkbuf_2 here saves 16 fJ per access but its slower edge delays",
              "* the address registers against go, and cut the restore margin at ss",
              "* from 0.26 ns to 0.07 ns.",
              "xclk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4"]
    for i in range(6):
        lines.append(f"xra{i} clk_i a{i} vss vss vdd vdd ar{i} sky130_fd_sc_hd__dfxtp_1")
    for b in range(BITS):
        lines.append(f"xrd{b} clk_i d{b} vss vss vdd vdd dr{b} drb{b} sky130_fd_sc_hd__dfxbp_1")
    lines.append("")

    lines += ["* control",
              "xctrl clk_i ce we wlany pre_b wlen hen csen sae wen vdd vss ctrl", ""]

    lines += ["* row decode",
              "* Both predecoders are gated by wlen. With the A[5:4] lines ungated the",
              "* split at sense enable spread twice as wide at sf, 1.62 V, 0 C.",
              "xpda ar2 ar3 wlen pa0 pa1 pa2 pa3 vdd vss predecoder",
              "xpdb ar4 ar5 wlen pb0 pb1 pb2 pb3 vdd vss predecoder"]
    for r in range(ROWS):
        lines.append(f"xwl{r:<2} pa{r % 4} pb{r // 4} wl{r:<2} vdd vss wl_driver")
    lines.append(f"xws {' '.join(f'wl{r}' for r in range(ROWS))} wlany vdd vss wl_sense")
    lines.append("")

    hdr = " ".join(f"hdr_b{k}" for k in range(SELECTS))
    tie = " ".join(f"tie_b{k}" for k in range(SELECTS))
    sel = " ".join(f"sel{k}" for k in range(SELECTS))
    selb = " ".join(f"sel_b{k}" for k in range(SELECTS))
    lines += ["* column decode",
              f"xcd ar0 ar1 hen csen {hdr} {tie} {sel} {selb} vdd vss col_decoder", ""]

    lines += ["* array", f"xarr {' '.join(array_ports())} array", ""]

    lines.append("* data path")
    for b in range(BITS):
        lines.append(f"xwd{b}  dl{b} dlb{b} dr{b} drb{b} wen vss write_driver")
        lines.append(f"xsa{b}  dl{b} dlb{b} sae pre_b sq{b} sqb{b} vdd vss sense_amp")
        lines.append(f"xout{b} sq{b} sqb{b} q{b} vdd vss out_latch")
    lines += ["", ".ends nunas_macro"]
    return lines


def main():
    for name, make in (("column", column), ("column_pair", pair), ("array", array), ("nunas_macro", macro)):
        (HERE / f"{name}.sp").write_text("\n".join(make()) + "\n")


if __name__ == "__main__":
    main()
