# ==========================================================================
# blocks.py  block decks of the model and their reading
# ==========================================================================
# Every deck here is typed by this script into the run folder. Each one
# includes the kit header and the cells that signoff hands the bench, and
# instantiates the blocks of spice/ by name. Decks that place ctrl include
# it and wl_sense as the testbenches do, so their kit cells are the
# extracted ones of the bench's netlist.

import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "harness"))

from macro_check import CheckError, read_waves  # noqa: E402

ROWS = 16
COLUMNS = 16
BITS = 4


class BlockError(Exception):
    pass


def replica_cells(netlist):
    """Replica cells of ctrl in a netlist: access devices from rbl, gated by rwl."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt ctrl\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise BlockError(f"{netlist} has no ctrl")
    cells = len(re.findall(r"^x\w+\s+rbl\s+rwl\s", body.group(0), re.MULTILINE | re.IGNORECASE))
    if cells == 0:
        raise BlockError(f"{netlist}: ctrl has no replica cell on rbl")
    return cells


# --------------------------------------------------------------------------
# Running ngspice
# --------------------------------------------------------------------------

def preamble(title, header, netlist, root=None):
    lines = [f"* {title}", "* Typed by model/blocks.py.", f".include {header}",
             f".include {netlist}"]
    if root is not None:
        lines += [f".include {pathlib.Path(root) / 'spice' / name}"
                  for name in ("ctrl.sp", "wl_sense.sp")]
    return lines + [""]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, ".endc", "", ".end", ""]


def run_deck(folder, name, lines):
    """Write and run one deck; return its log. Any ngspice error fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BlockError(f"{deck}: ngspice exited with {status}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "no such vector" in line:
            raise BlockError(f"{deck}: {line.strip()}")
    return text


def echoed(text, names):
    """Figures echoed as 'name = number', each of them present and finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for name in names:
        if name not in found:
            raise BlockError(f"no figure {name} in the log")
        if not math.isfinite(found[name]):
            raise BlockError(f"figure {name} is not a number")
    return found


def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_vecnames."""
    try:
        return read_waves(path, names or [], scale=None)
    except CheckError as error:
        raise BlockError(str(error)) from error


def crossing(time, wave, level, start, rising=True):
    """First time after start at which the wave passes level in one direction."""
    inside = np.nonzero(time >= start)[0]
    if inside.size < 2:
        return None
    above = wave[inside] >= level
    if rising:
        change = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        change = np.nonzero(above[:-1] & ~above[1:])[0]
    if change.size == 0:
        return None
    j = inside[change[0] + 1]
    t0, t1, v0, v1 = time[j - 1], time[j], wave[j - 1], wave[j]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


# --------------------------------------------------------------------------
# Netlist facts
# --------------------------------------------------------------------------

def cell_devices(netlist):
    """(instance, model, size) of each device of the bitcell, from the netlist.

    The size is the instance's parameters after the model, so that the left
    and right devices of a pair share one.
    """
    devices, inside = [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "bitcell":
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "xX":
            where = next((k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
            if where is None:
                raise BlockError(f"bitcell device {words[0]} has no kit model")
            devices.append((words[0].lower(), words[where], " ".join(words[where:])))
    if len(devices) != 6:
        raise BlockError(f"the bitcell holds {len(devices)} devices, not six")
    return devices


def wire_load(root, net):
    """A wire capacitance of spice/array.sp, e.g. 'wl0', in farads."""
    text = (pathlib.Path(root) / "spice" / "array.sp").read_text()
    match = re.search(rf"^c\w*\s+{net}\s+vss\s+(\d+(?:\.\d+)?)f\s*$", text, re.MULTILINE)
    if match is None:
        raise BlockError(f"spice/array.sp has no wire load on {net}")
    return float(match.group(1)) * 1e-15


def output_load(root):
    """The access testbench's load on q0: its capacitor line and gate line."""
    lines = (pathlib.Path(root) / "benches" / "access.sp").read_text().splitlines()
    cap = [line for line in lines if re.match(r"^cq0\s+q0\s+0\s+\S+$", line)]
    gate = [line for line in lines if re.match(r"^xl0\s+q0\s", line)]
    if len(cap) != 1 or len(gate) != 1:
        raise BlockError("benches/access.sp has no single output load on q0")
    return cap[0], gate[0]


def mismatch_header(header):
    """The kit header with the mismatch switch on."""
    text = pathlib.Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=[01]\s*$", text, re.MULTILINE):
        raise BlockError(f"{header} does not set MC_MM_SWITCH")
    if not re.search(r"^\.option .*\bseed=\d+", text, re.MULTILINE):
        raise BlockError(f"{header} sets no seed")
    return re.sub(r"^\.param MC_MM_SWITCH=[01]", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)


def delvto(device, model, path="xcell"):
    return f"@m.{path}.{device}.m{model}[delvto]"


# --------------------------------------------------------------------------
# Threshold spread of the cell's devices
# --------------------------------------------------------------------------
# Many bitcells with the kit's mismatch on. The kit draws every device's
# threshold shift (delvto) on its own, so the spread over the copies of one
# device is that device's sigma_Vt.

def threshold_sigmas(folder, header, netlist, copies=120):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = cell_devices(netlist)
    (folder / "mismatch_header.spice").write_text(mismatch_header(header))
    lines = preamble("threshold spread of the bitcell devices", "mismatch_header.spice", netlist)
    lines += ["vdd vdd 0 {vdd}", "vlow low 0 0", ""]
    lines += [f"xcell{k} low low low low vdd 0 bitcell" for k in range(copies)]
    body = ["op"]
    for k in range(copies):
        for device, model, _ in devices:
            body.append(f"let shift = {delvto(device, model, f'xcell{k}')}")
            body.append(f'echo "delvto {device} $&shift"')
    text = run_deck(folder, "mismatch", lines + [""] + control(body))

    shifts = {device: [] for device, _, _ in devices}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "delvto" and words[1] in shifts:
            shifts[words[1]].append(float(words[2]))
    for device, values in shifts.items():
        if len(values) != copies or not np.all(np.isfinite(values)):
            raise BlockError(f"{len(values)} threshold shifts of {device}, not {copies}")

    # devices of one size share their sigma, each about its own mean
    sigmas = {}
    for size in {size for _, _, size in devices}:
        members = [device for device, _, own in devices if own == size]
        spread = np.concatenate([np.asarray(shifts[d]) - np.mean(shifts[d]) for d in members])
        sigma = float(np.sqrt(np.sum(spread ** 2) / (spread.size - len(members))))
        if sigma <= 0:
            raise BlockError(f"devices {members} have no threshold spread; is mismatch on?")
        for device in members:
            sigmas[device] = sigma
    return [(device, model) for device, model, _ in devices], sigmas


# --------------------------------------------------------------------------
# Butterflies of the cell at the retention rail
# --------------------------------------------------------------------------
# The cell's rail and both bitlines sit on one held node at the rail, as in
# the hold and half-selected read testbenches. Each device's threshold is
# moved by +sigma and -sigma in turn.

def butterflies(folder, header, netlist, rail, vdd, devices, sigmas):
    step = rail / 100
    top = rail + step / 4
    lines = preamble("butterflies of the cell at the retention rail", header, netlist)
    lines += [
        f"vrail held 0 {rail:.6f}",
        "vwlc  wlc  0 0",
        "vdd   vdd  0 {vdd}",
        "xcell held held wlc held vdd 0 bitcell",
        "vforce force 0 0",
        "rforq  force xcell.q  1e15",
        "rforqb force xcell.qb 1e15",
        "",
    ]
    body = []
    for device, model in devices:
        body.append(f"let base_{device} = {delvto(device, model)}")

    cases = [("nominal", None, 0.0)]
    for device, _ in devices:
        cases += [(f"{device}_plus", device, sigmas[device]),
                  (f"{device}_minus", device, -sigmas[device])]
    models = dict(devices)
    files = {}
    for condition, wordline in (("hold", 0.0), ("read", vdd)):
        body.append(f"alter vwlc dc = {wordline:.6f}")
        for case, device, shift in cases:
            if device is not None:
                body.append(f"let shifted = base_{device} + {shift:.6e}")
                body.append(f"alter {delvto(device, models[device])} = $&shifted")
            name = f"{condition}_{case}"
            body += ["alter rforq = 1", "alter rforqb = 1e15",
                     f"dc vforce 0 {top:.6f} {step:.6f}",
                     f"wrdata {name}_q.txt v(xcell.q) v(xcell.qb)",
                     "alter rforq = 1e15", "alter rforqb = 1",
                     f"dc vforce 0 {top:.6f} {step:.6f}",
                     f"wrdata {name}_qb.txt v(xcell.q) v(xcell.qb)",
                     "alter rforqb = 1e15"]
            if device is not None:
                body.append(f"let shifted = base_{device}")
                body.append(f"alter {delvto(device, models[device])} = $&shifted")
            files[(condition, case)] = (pathlib.Path(folder) / f"{name}_q.txt",
                                        pathlib.Path(folder) / f"{name}_qb.txt")
    run_deck(folder, "butterfly", lines + control(body))
    return files


# --------------------------------------------------------------------------
# Leakage of the column's blocks against the rail
# --------------------------------------------------------------------------
# Sixteen cells in a checkerboard, the precharge and the mux leg draw from a
# swept rail, with the bitlines on the rail through the precharge and the
# data lines at VDD. The header sees the same rail through a follower, with
# its switch off and its tie closed onto its own rail, as every column's
# tie joins rails at one level in retention.

def leakage_sweep(folder, header, netlist, vdd):
    low, points = 0.3 * vdd, 70
    step = (vdd - low) / points
    lines = preamble("leakage of the column blocks and the header against the rail",
                     header, netlist)
    lines += [
        "vdd   vdd   0 {vdd}",
        "vrail rail  0 {vdd}",
        "vdl   dl    0 {vdd}",
        "vdlb  dlb   0 {vdd}",
        "vpre  pre_b 0 0",
        "vsel  sel   0 0",
        "vwl   wl    0 0",
        "",
        "xpre bl blb pre_b rail vdd precharge",
        "xmux bl blb dl dlb sel vdd vdd 0 colmux",
    ]
    for row in range(ROWS):
        lines.append(f"xcell{row} bl blb wl rail vdd 0 bitcell")
    lines.append("")
    # The low nodes are tied to ground by 1 kohm, as in the hold testbench,
    # because a fresh operating point at each sweep point can otherwise land
    # a cell at its metastable point.
    for row in range(ROWS):
        low_node, high_node = ("q", "qb") if row % 2 == 0 else ("qb", "q")
        lines.append(f".nodeset v(xcell{row}.{low_node})=0 v(xcell{row}.{high_node})={{vdd-0.8}}")
        lines.append(f"rlow{row} xcell{row}.{low_node} 0 1k")
    lines += [
        "",
        "vddh  vddh  0 {vdd}",
        "ehdr  hsrc  0 rail 0 1",
        "vhm   hsrc  hrail 0",
        "xhdr  vddh  0 hrail vddh 0 hrail header",
        "",
    ]
    cells = " ".join(f"v(xcell{row}.q) v(xcell{row}.qb)" for row in range(ROWS))
    body = [f"dc vrail {low:.6f} {vdd + step / 4:.6f} {step:.6f}",
            f"wrdata leakage.txt v(rail) i(vrail) i(vdd) i(vdl) i(vdlb) i(vhm) i(vddh) {cells}"]
    run_deck(folder, "leakage", lines + control(body))

    table = read_table(pathlib.Path(folder) / "leakage.txt",
                       ["v(rail)", "i(vrail)", "i(vdd)", "i(vdl)", "i(vdlb)", "i(vhm)", "i(vddh)"])
    rail = table["v(rail)"]
    for row in range(ROWS):
        split = np.abs(table[f"v(xcell{row}.q)"] - table[f"v(xcell{row}.qb)"]) / rail
        if np.min(split) < 0.9:
            raise BlockError(f"cell {row} of the leakage sweep is unresolved")
    # ngspice gives a source's current into its positive end
    return dict(rail_v=rail,
                column_rail_a=-table["i(vrail)"],
                column_vdd_a=-table["i(vdd)"],
                column_dataline_a=-(table["i(vdl)"] + table["i(vdlb)"]),
                header_rail_a=-table["i(vhm)"],
                header_vdd_a=-table["i(vddh)"])


# --------------------------------------------------------------------------
# Read current and detector trip
# --------------------------------------------------------------------------
# One restored cell holding q = 0 with its wordline up, against a swept
# bitline. The replica's detector (inv_2) sees the same sweep.

def read_sweep(folder, header, netlist, vdd):
    step = vdd / 100
    lines = preamble("read current of a cell and trip of the replica detector",
                     header, netlist)
    lines += [
        "vdd  vdd 0 {vdd}",
        "vwl  wl  0 {vdd}",
        "vbl  bl  0 {vdd}",
        "vblb blb 0 {vdd}",
        "xcell bl blb wl vdd vdd 0 bitcell",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
        "xdet bl 0 0 vdd vdd det sky130_fd_sc_hd__inv_2",
        "",
    ]
    body = [f"dc vbl 0 {vdd + step / 4:.6f} {step:.6f}",
            "wrdata read.txt v(bl) i(vbl) v(xcell.q) v(det)"]
    run_deck(folder, "read", lines + control(body))

    table = read_table(pathlib.Path(folder) / "read.txt", ["v(bl)", "i(vbl)", "v(xcell.q)", "v(det)"])
    bitline, output = table["v(bl)"], table["v(det)"]
    trip = crossing(bitline, output, vdd / 2, bitline[0], rising=False)
    if trip is None:
        raise BlockError("the detector never trips")
    if np.max(table["v(xcell.q)"]) > vdd / 4:
        raise BlockError("the read cell does not hold q = 0")
    return dict(bitline_v=bitline, read_a=-table["i(vbl)"], trip_v=trip)


# --------------------------------------------------------------------------
# Capacitances of the bitline, wordline and replica bitline
# --------------------------------------------------------------------------
# A small-signal source on each node in turn, at 10 MHz, where the node is
# a capacitance: C = Im(Y) / (2 pi f). The wordline is held at VDD/2, half
# way through its swing.

def capacitances(folder, header, netlist, root):
    frequency = 10e6
    dataline = wire_load(root, "dl0")
    wlo = " ".join(["wloff"] * (ROWS - 1))
    lines = preamble("bitline, wordline and replica bitline capacitance", header, netlist,
                     root)
    lines += [
        "vdd   vdd   0 {vdd}",
        "vhdr  hdr_b 0 0",
        "vpre  pre_b 0 {vdd}",
        "vsel  sel   0 {vdd}",
        "vselb sel_b 0 0",
        "vwlo  wloff 0 0",
        "vidle idle  0 {vdd}",
        "vwl   wl0   0 dc {vdd/2} ac 0",
        f"xcol wl0 {wlo} hdr_b vdd vdd sel sel_b pre_b dl dlb vdd 0 column",
        "vbl   xcol.bl 0 dc {vdd} ac 0",
        "",
        "* the other three legs on the data lines, and their wire",
    ]
    for leg in range(1, 4):
        lines.append(f"xleg{leg} idle idle dl dlb 0 vdd vdd 0 colmux")
    lines += [f"cdl  dl  0 {dataline:.4e}", f"cdlb dlb 0 {dataline:.4e}", "",
              "* control, idle",
              "xctrl 0 0 0 0 cpre cwlen chen ccsen csae cwen vdd 0 ctrl",
              "vrbl  xctrl.rbl 0 dc {vdd} ac 0", ""]
    body = []
    for name, source in (("bitline", "vbl"), ("wordline", "vwl"), ("replica", "vrbl")):
        body += [f"alter @{source}[acmag] = 1",
                 f"ac lin 1 {frequency:.3e} {frequency:.3e}",
                 f"let c_{name} = -imag(i({source})) / (2 * pi * {frequency:.3e})",
                 f'echo "c_{name} = $&c_{name}"',
                 f"alter @{source}[acmag] = 0"]
    text = run_deck(folder, "loads", lines + control(body))
    found = echoed(text, ["c_bitline", "c_wordline", "c_replica"])
    for name, value in found.items():
        if name.startswith("c_") and not 0 < value < 1e-12:
            raise BlockError(f"{name} = {value:.3e} F is not a node capacitance")
    return dict(bitline_f=found["c_bitline"], wordline_column_f=found["c_wordline"],
                wordline_wire_f=wire_load(root, "wl0"), replica_f=found["c_replica"])


# --------------------------------------------------------------------------
# Read path without the array
# --------------------------------------------------------------------------
# The macro's periphery from the clock pin to Q: clock buffer, registers,
# control with its replica, both predecoders, the wordline drivers, the
# column decoder, and per bit the sense amplifier, write driver and output
# latch. Each wordline is a capacitor of sixteen columns and its wire. Each
# data-line pair is a capacitor per side, and the read cell is a current
# source that follows the cell's read current against the data line and
# switches on as the wordline passes half way.

def read_path(folder, header, netlist, root, loads, read, vdd):
    schedule = json.loads((pathlib.Path(root) / "benches" / "access.json").read_text())
    cycle = next(c for c in schedule["cycles"] if c["kind"] == "read")
    if cycle["row"] != 0:
        raise BlockError("the read path models a read of row 0")
    edge = 2e-9
    stop = edge + schedule["sample_ns"] * 1e-9
    wordline = COLUMNS * loads["wordline_column_f"] + loads["wordline_wire_f"]
    cap_line, gate_line = output_load(root)
    picks = np.linspace(0, len(read["bitline_v"]) - 1, 21).round().astype(int)
    curve = ", ".join(f"{read['bitline_v'][k]:.4f}, {max(read['read_a'][k], 0.0):.4e}"
                      for k in picks)

    lines = preamble("read path from the clock pin to Q without the array", header, netlist,
                     root)
    lines += [
        "vdd       vdd       0 {vdd}",
        "vdd_bench vdd_bench 0 {vdd}",
        f"vclk clk_s 0 pwl(0 0 {edge:.4e} 0 {edge + 0.1e-9:.4e} {{vdd}})",
        "xbclk clk_s 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2",
        "vhigh high_s 0 {vdd}",
        "vlow  low_s  0 0",
        "xbce high_s 0 0 vdd_bench vdd_bench ce sky130_fd_sc_hd__buf_2",
        "xblo low_s  0 0 vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2",
        "",
        "* clock and registers, word 0",
        "xclk clk 0 0 vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4",
    ]
    lines += [f"xra{i} clk_i low 0 0 vdd vdd ar{i} sky130_fd_sc_hd__dfxtp_1" for i in range(6)]
    lines += [f"xrd{b} clk_i low 0 0 vdd vdd dr{b} drb{b} sky130_fd_sc_hd__dfxbp_1"
              for b in range(BITS)]
    lines += ["", "xctrl clk_i ce low wlany pre_b wlen hen csen sae wen vdd 0 ctrl",
              f"xws {' '.join(f'wl{row}' for row in range(ROWS))} wlany vdd 0 wl_sense", "",
              "* row decode",
              "xpda ar2 ar3 wlen pa0 pa1 pa2 pa3 vdd 0 predecoder",
              "xpdb ar4 ar5 wlen pb0 pb1 pb2 pb3 vdd 0 predecoder"]
    for row in range(ROWS):
        lines.append(f"xwl{row} pa{row % 4} pb{row // 4} wl{row} vdd 0 wl_driver")
        lines.append(f"cwl{row} wl{row} 0 {wordline:.4e}")
    lines += ["", "* column decode and precharge",
              "xcd ar0 ar1 hen csen hdr_b0 hdr_b1 hdr_b2 hdr_b3 tie_b0 tie_b1 tie_b2 tie_b3 "
              "sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 vdd 0 col_decoder"]
    lines += [f"xpre{c} vdd vdd pre_b vdd vdd precharge" for c in range(COLUMNS)]
    lines += [f"cpre pre_b 0 {wire_load(root, 'pre_b'):.4e}", "", "* data path"]
    for bit in range(BITS):
        value = (cycle["data"] >> bit) & 1
        # a cell holding 1 pulls dlb, a cell holding 0 pulls dl
        pulled = f"dlb{bit}" if value else f"dl{bit}"
        lines += [
            f"cdl{bit}  dl{bit}  0 {loads['bitline_f']:.4e}",
            f"cdlb{bit} dlb{bit} 0 {loads['bitline_f']:.4e}",
            f"bcell{bit} {pulled} 0 i = pwl(v({pulled}), {curve})"
            f" * (1 + tanh((v(wl0) - {vdd / 2:.4f}) / 0.05)) / 2",
            f"xwd{bit} dl{bit} dlb{bit} dr{bit} drb{bit} wen 0 write_driver",
            f"xsa{bit} dl{bit} dlb{bit} sae pre_b sq{bit} sqb{bit} vdd 0 sense_amp",
            f"xout{bit} sq{bit} sqb{bit} q{bit} vdd 0 out_latch",
            re.sub(r"\bq0\b", f"q{bit}", cap_line).replace("cq0", f"cq{bit}", 1),
            re.sub(r"\bq0\b", f"q{bit}", gate_line).replace("ql0", f"ql{bit}").replace("xl0", f"xl{bit}", 1),
        ]
        before = (cycle["q_before"] >> bit) & 1
        qi, qbi = ("{vdd}", "0") if before else ("0", "{vdd}")
        lines.append(f".ic v(xout{bit}.qi)={qi} v(xout{bit}.qbi)={qbi}")
    lines += ["", "* as the whole-macro decks", ".option trtol=3", ""]

    waves = ["v(clk)", "v(xctrl.go)", "v(wlen)", "v(pa0)", "v(wl0)", "v(xctrl.rwl)",
             "v(xctrl.rbl)", "v(xctrl.rdet)", "v(sae)"]
    waves += [f"v(sq{b})" for b in range(BITS)] + [f"v(sqb{b})" for b in range(BITS)]
    waves += [f"v(q{b})" for b in range(BITS)]
    body = [f"tran 0.1n {stop:.4e}", f"wrdata path.txt {' '.join(waves)}"]
    run_deck(folder, "path", lines + control(body))

    table = read_table(pathlib.Path(folder) / "path.txt", ["time"] + waves)
    return table, cycle, edge
