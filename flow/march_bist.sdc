# ==========================================================================
# march_bist.sdc  Constraints of the March C- self-test
# ==========================================================================

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------

set memory_inputs  [get_ports {q[*]}]
set memory_outputs [get_ports {ce we a[*] d[*]}]
set host_inputs    [get_ports {rst_n start}]
set host_outputs   [get_ports {done fail fail_address[*] fail_bits[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port budgets count from the mean clock arrival at the registers, which
# stands for the macro's own clock pin on the same tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Q is valid at most 6 ns after the edge, the read access limit at the
# slow corner. For hold it is taken to change at the edge itself, which
# leaves the macro's clock-to-Q unclaimed.
set_input_delay  {*}$outside -max 6.0 $memory_inputs
set_input_delay  {*}$outside -min 0.0 $memory_inputs

# The macro registers CE, WE, A and D in sky130_fd_sc_hd flip-flops behind
# a clkbuf_4 on its CLK pin. Timed from their Liberty with input slews of
# 0.1 to 0.6 ns, an input must be valid 0.04 ns before the edge at CLK and
# stay 0.42 ns after it at the slow corner (0.17 ns at the fast one). Both
# budgets are rounded up to 0.5 ns.
set_output_delay {*}$outside -max  0.5 $memory_outputs
set_output_delay {*}$outside -min -0.5 $memory_outputs

# The host drives start and releases rst_n from a register on clk, and
# takes done and the failure record into one. Each side gets half the
# period.
set_input_delay  {*}$outside -max 10.0 $host_inputs
set_input_delay  {*}$outside -min  0.0 $host_inputs
set_output_delay {*}$outside -max 10.0 $host_outputs
set_output_delay {*}$outside -min  0.0 $host_outputs
