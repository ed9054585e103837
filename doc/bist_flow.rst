NUNAS self-test flow record
===========================

The March C- self-test (rtl/march_bist.sv) is placed and routed on
sky130hd by the stock OpenROAD-flow-scripts flow. flow/run_flow.sh runs the
flow from the RTL to the finished layout, times the routed design at the
slow and fast corners, checks its antennas and unrouted nets, and prints
``setup_slack_ns``, ``hold_slack_ns`` and ``violations`` for the
specification rows bist_setup_slack, bist_hold_slack and bist_route. The
flow bench of signoff/nunas.toml runs the same script.

1. Flow settings
----------------

The settings are held in flow/config.mk and flow/march_bist.sdc, and are
listed below.

===================== =======================================================
Setting               Value
===================== =======================================================
platform              sky130hd, OpenROAD 26Q2, Yosys 0.69
front end             slang, mapped for area at a 20 ns period
mapping Liberty       sky130_fd_sc_hd__tt_025C_1v80 (the platform's own)
corners               slow and fast, both repaired by the flow
clock                 clk, 20 ns (50 MHz), propagated after CTS
clock uncertainty     0.20 ns setup, 0.05 ns hold
derate                0.95 early and 1.05 late, on cells and nets
core utilisation      35 % at floorplan, placement density 0.60
core margin           2 um
repair margins        0.2 ns setup, 0.1 ns hold
cores                 1 (NUM_CORES = 1, openroad -threads 1)
===================== =======================================================

The two corners are given below. The flow repairs both at once. The
script then extracts the routed layout with OpenRCX and times each corner
in an OpenROAD session of its own, with only that corner's Liberty loaded.

====== ================================ ===================================
Corner Liberty                          Extraction rules
====== ================================ ===================================
slow   sky130_fd_sc_hd__ss_100C_1v60    rules.openrcx.sky130A.max.calibre
fast   sky130_fd_sc_hd__ff_n40C_1v95    rules.openrcx.sky130A.min.calibre
====== ================================ ===================================

2. Port constraints
-------------------

Every port delay counts from the mean clock arrival at the self-test's
registers, which stands for the clock at the macro's CLK pin on the same
tree. The SDC takes the reference from the sign-off's port-budget helper,
so it is the ideal clock before CTS and a register's clock pin after it.
The flow reads the SDC again once the tree is built (the POST_CTS_TCL hook,
flow/post_cts.tcl) and only then repairs setup and hold.

The delays are listed below. Every input is driven by a
sky130_fd_sc_hd__buf_4 and every output carries 20 fF.

=================================== ========== ========== =================
Ports                               Max (ns)   Min (ns)   Reason
=================================== ========== ========== =================
q[3:0] (input delay)                6.0        0.0        macro clock to Q
ce, we, a[5:0], d[3:0] (output)     0.5        -0.5       macro input registers
rst_n, start (input delay)          10.0       0.0        half the period
done, fail, fail_address, fail_bits 10.0       0.0        half the period
=================================== ========== ========== =================

Q is valid at most 6 ns after the macro's edge (the specification's access
time at the slow corner). For hold, Q is taken to change at the edge
itself. The macro registers CE, WE, A and D in sky130_fd_sc_hd flip-flops
behind a clkbuf_4 on CLK. Timed from their Liberty with input slews of 0.1
to 0.6 ns, an input must be valid 0.04 ns before the edge at CLK and held
0.42 ns after it at the slow corner (0.17 ns at the fast one). Both budgets
are rounded up to 0.5 ns. These requirements come from a hand run of
OpenSTA (``sta input_registers.tcl`` with each corner's Liberty, run folder
build/flow_a/macro_inputs) on a netlist of the macro's clock buffer and
input registers as in spice/nunas_macro.sp. That run is not part of the
flow.

3. Results
----------

The results below come from ``bash flow/run_flow.sh build/flow_a/run2``
(section 4). Slack is in ns, with the derates and uncertainties of
section 1.

====================== ========== ========== ========== ==========
Paths                  Slow setup Slow hold  Fast setup Fast hold
====================== ========== ========== ========== ==========
all (worst)            7.1699     0.4364     8.9148     0.1058
from q                 10.4375    0.8486     12.7811    0.2382
to ce, we, a, d        16.6280    1.6598     18.4269    0.2131
from rst_n, start      7.1699     0.4364     8.9148     0.1058
to done and failure    8.3752     1.1102     9.3343     0.3509
====================== ========== ========== ========== ==========

The worst setup path runs from start to the background register at the
slow corner, and the worst hold path from start to the state register at
the fast corner. The figures are therefore ``setup_slack_ns = 7.1699`` and
``hold_slack_ns = 0.1058``. Recovery and removal on rst_n are included in
setup and hold.

The violations are counted as follows, and add up to ``violations = 0``.

========================================================= =======
Check                                                     Count
========================================================= =======
detailed router DRC (the flow's final route DRC report)   0
antenna violations (check_antennas on the final layout)   0
signal nets with two or more pins and no wire             0
max slew, slow and fast corners                           0
max capacitance, slow and fast corners                    0
========================================================= =======

The size of the routed self-test is given below.

============================== ==============================
Quantity                       Value
============================== ==============================
cells after synthesis          287, of which 50 flip-flops
standard cells, routed         334, 2989 um2
tap cells                      80, 100 um2
hold buffers inserted at CTS   13
clock buffers                  5
die                            87.43 um x 87.43 um
core                           82.80 um x 81.60 um
core utilisation, routed       46 %
============================== ==============================

4. Runs
-------

Every figure above comes from ``bash flow/run_flow.sh build/flow_a/run2``,
run on 2026-12-24 on one core. It took 131 s of CPU time (120 s user and
11 s system) and 131 s of wall time, with at most 0.6 GB of memory. An
earlier run of the same scripts without the port lines of the timing logs,
in build/flow_a/run1, gave the same three figures.

``signoff sim signoff/nunas.toml flow --out build/flow_a/sim`` ran the
same script as the flow bench on the same day. It read
``setup_slack_ns = 7.1699``, ``hold_slack_ns = 0.1058`` and
``violations = 0``, and the rows bist_setup_slack, bist_hold_slack and
bist_route were met. It took 132 s of CPU time and 131 s of wall time.

The flow leaves 6_final.gds, but neither a KLayout DRC nor an LVS of it
was run, and ``signoff run`` was not run.
