// ==========================================================================
// bist_reset_tb.sv  unknown outputs of the self-test after reset
// ==========================================================================

`timescale 1ns / 1ps

module bist_reset_tb;

  localparam int EDGES = 8;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'bx;
  logic       q_forced = 1'b1;
  logic [3:0] q_driven = 4'bx;

  always #10 clk = !clk;

  wire       ce, we, done, fail;
  wire [5:0] a, fail_address;
  wire [3:0] d, q, q_macro, fail_bits;

  // The testbench overrides Q while reset is asserted.
  assign q = q_forced ? q_driven : q_macro;

  march_bist bist (
    .clk(clk), .rst_n(rst_n), .start(start), .q(q), .ce(ce), .we(we), .a(a), .d(d),
    .done(done), .fail(fail), .fail_address(fail_address), .fail_bits(fail_bits));

  nunas_macro macro (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q_macro));

  // --------------------------------------------------------------------------
  // Counting
  // --------------------------------------------------------------------------

  int unknown_outputs = 0;
  int phase_unknown;
  int samples;

  function automatic int unknown_bits();
    logic [23:0] outputs;
    int count;

    outputs = {ce, we, a, d, done, fail, fail_address, fail_bits};
    count = 0;
    for (int i = 0; i < 24; i++)
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  task automatic sample();
    phase_unknown += unknown_bits();
    samples++;
  endtask

  // Reset is released between edges. The outputs are sampled just after
  // release and just after each of the following rising edges.
  task automatic release_and_count(input string phase, input logic start_after);
    phase_unknown = 0;
    samples = 0;
    @(negedge clk);
    #2;
    rst_n = 1'b1;
    start = start_after;
    q_forced = 1'b0;
    #1;
    sample();
    repeat (EDGES) begin
      @(posedge clk);
      #1;
      sample();
    end
    start = 1'b0;
    unknown_outputs += phase_unknown;
    $display("phase %-14s samples %2d  unknown bits %0d", phase, samples, phase_unknown);
  endtask

  // --------------------------------------------------------------------------
  // Phases
  // --------------------------------------------------------------------------

  initial begin
    // power-up with every input unknown
    repeat (3) @(posedge clk);
    release_and_count("power_up", 1'b0);

    // reset with start and Q driven high
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b1;
    q_forced = 1'b1;
    q_driven = 4'b1111;
    repeat (2) @(posedge clk);
    release_and_count("driven", 1'b1);

    // reset in the middle of a march, inputs unknown again
    repeat (300) @(posedge clk);
    #3;
    rst_n = 1'b0;
    start = 1'bx;
    q_forced = 1'b1;
    q_driven = 4'bx;
    repeat (2) @(posedge clk);
    release_and_count("mid_march", 1'b1);

    // a whole march after that reset
    phase_unknown = 0;
    samples = 0;
    while (done !== 1'b1 && samples < 2500) begin
      @(posedge clk);
      #1;
      sample();
    end
    unknown_outputs += phase_unknown;
    $display("phase %-14s samples %2d  unknown bits %0d", "march", samples, phase_unknown);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
