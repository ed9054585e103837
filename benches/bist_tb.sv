// ==========================================================================
// bist_tb.sv  self-checking testbench of the March C- self-test
// ==========================================================================

`timescale 1ns / 1ps

module bist_tb;

  localparam int CASES       = 19;
  localparam int CYCLE_LIMIT = 2500;
  localparam int HOLD_CYCLES = 50;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  always #10 clk = !clk;

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  string      name           [CASES];
  string      fault          [CASES];
  int         fault_word     [CASES];
  int         fault_bit      [CASES];
  int         other_word     [CASES];

  logic       done           [CASES];
  logic       fail           [CASES];
  logic [5:0] fail_address   [CASES];
  logic [3:0] fail_bits      [CASES];
  int         unknown_reads  [CASES];

  // Each case is a self-test and a macro with one planted fault. A read
  // whose Q is still unknown when it is compared would pass the self-test
  // unseen, so the testbench counts those itself.
`define CASE(INDEX, NAME, CLASS, WORD, BIT, AGGRESSOR_WORD_, AGGRESSOR_BIT_, OTHER, RISE, FORCED, DELAY) \
  if (1) begin \
    wire       ce, we; \
    wire [5:0] a; \
    wire [3:0] d, q; \
    logic      reading = 1'b0; \
    march_bist bist ( \
      .clk(clk), .rst_n(rst_n), .start(start), .q(q), .ce(ce), .we(we), .a(a), .d(d), \
      .done(done[INDEX]), .fail(fail[INDEX]), .fail_address(fail_address[INDEX]), \
      .fail_bits(fail_bits[INDEX])); \
    nunas_macro_faulty #( \
      .CLOCK_TO_Q(DELAY), .FAULT(CLASS), .FAULT_WORD(WORD), .FAULT_BIT(BIT), \
      .AGGRESSOR_WORD(AGGRESSOR_WORD_), .AGGRESSOR_BIT(AGGRESSOR_BIT_), \
      .OTHER_WORD(OTHER), .RISING(RISE), .VALUE(FORCED)) macro ( \
      .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q)); \
    initial begin \
      name[INDEX]          = NAME; \
      fault[INDEX]         = CLASS; \
      fault_word[INDEX]    = WORD; \
      fault_bit[INDEX]     = BIT; \
      other_word[INDEX]    = OTHER; \
      unknown_reads[INDEX] = 0; \
    end \
    always @(posedge clk) begin \
      if (reading && $isunknown(q)) \
        unknown_reads[INDEX]++; \
      reading <= ce === 1'b1 && we === 1'b0; \
    end \
  end

  // The fault's cell is the victim, or for an address fault the faulty
  // address. Rise is the transition that fails or that triggers a coupling,
  // and value the stuck or forced level.
  //     index name                      class                  word bit aggr abit other rise value Q delay
  `CASE( 0, "fault_free",               "none",                  0,  0,   0,  0,    0,  1,   0,    3.3)
  `CASE( 1, "fault_free_q_6ns",         "none",                  0,  0,   0,  0,    0,  1,   0,    6.0)
  `CASE( 2, "stuck_at_0",               "stuck_at",             37,  2,   0,  0,    0,  1,   0,    3.3)
  `CASE( 3, "stuck_at_1_q_6ns",         "stuck_at",              5,  0,   0,  0,    0,  1,   1,    6.0)
  `CASE( 4, "transition_up",            "transition",           62,  3,   0,  0,    0,  1,   0,    3.3)
  `CASE( 5, "transition_down",          "transition",            1,  1,   0,  0,    0,  0,   0,    3.3)
  `CASE( 6, "inversion_words_up",       "coupling_inversion",   40,  3,  12,  1,    0,  1,   0,    3.3)
  `CASE( 7, "inversion_words_down",     "coupling_inversion",    9,  2,  50,  0,    0,  0,   0,    3.3)
  `CASE( 8, "inversion_in_word",        "coupling_inversion",   33,  2,  33,  0,    0,  1,   0,    3.3)
  `CASE( 9, "idempotent_words_up_0",    "coupling_idempotent",  21,  3,  20,  3,    0,  1,   0,    3.3)
  `CASE(10, "idempotent_words_down_1",  "coupling_idempotent",   3,  1,  58,  2,    0,  0,   1,    3.3)
  `CASE(11, "idempotent_in_word_0000",  "coupling_idempotent",  15,  3,  15,  2,    0,  1,   0,    3.3)
  `CASE(12, "idempotent_in_word_0101",  "coupling_idempotent",  44,  0,  44,  1,    0,  1,   1,    3.3)
  `CASE(13, "idempotent_in_word_0011",  "coupling_idempotent",   7,  1,   7,  3,    0,  0,   0,    3.3)
  `CASE(14, "address_extra_up",         "address_extra",        17,  0,   0,  0,   52,  1,   0,    3.3)
  `CASE(15, "address_extra_down",       "address_extra",        60,  0,   0,  0,    2,  1,   0,    3.3)
  `CASE(16, "address_alias_up",         "address_alias",         8,  0,   0,  0,   27,  1,   0,    3.3)
  `CASE(17, "address_alias_down",       "address_alias",        45,  0,   0,  0,   30,  1,   0,    3.3)
  `CASE(18, "retention",                "retention",            30,  1,   0,  0,    0,  1,   0,    3.3)

`undef CASE

  // --------------------------------------------------------------------------
  // Expected results
  // --------------------------------------------------------------------------

  // March C- has no pause element. No cell is read more than 253 cycles
  // (5.1 us) after its last write, and the model's cell loses its data
  // only after 100 us.
  function automatic string blind_reason(int index);
    if (fault[index] == "retention")
      return "March C- has no pause, so no read comes 100 us after a write";
    return "";
  endfunction

  // A fault named as not detectable must indeed pass the self-test, or the
  // reason given for it is wrong. An address fault is first seen in the solid background, where the two
  // words differ in every bit.
  function automatic bit as_expected(int index, logic found, logic [5:0] address,
                                     logic [3:0] bits);
    if (fault[index] == "none" || blind_reason(index) != "")
      return found === 1'b0 && address === 6'd0 && bits === 4'd0;
    if (fault[index] == "address_extra" || fault[index] == "address_alias")
      return found === 1'b1 && bits === 4'b1111
             && (address === 6'(fault_word[index]) || address === 6'(other_word[index]));
    return found === 1'b1 && address === 6'(fault_word[index])
           && bits === 4'(1 << fault_bit[index]);
  endfunction

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  int         failed   [CASES];
  logic       first_fail    [CASES];
  logic [5:0] first_address [CASES];
  logic [3:0] first_bits    [CASES];

  function automatic bit all_done();
    for (int i = 0; i < CASES; i++)
      if (done[i] !== 1'b1)
        return 1'b0;
    return 1'b1;
  endfunction

  // Inputs change on the falling edge, away from the self-test's own edge.
  task automatic run_to_done();
    int cycles;

    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!all_done() && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  int failures;

  initial begin
    for (int i = 0; i < CASES; i++)
      failed[i] = 0;

    // reset, then the first run
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    run_to_done();

    for (int i = 0; i < CASES; i++) begin
      first_fail[i]    = fail[i];
      first_address[i] = fail_address[i];
      first_bits[i]    = fail_bits[i];
      if (done[i] !== 1'b1)
        failed[i]++;
      if (!as_expected(i, fail[i], fail_address[i], fail_bits[i]))
        failed[i]++;
    end

    // done and the first failure hold
    repeat (HOLD_CYCLES) @(negedge clk);
    for (int i = 0; i < CASES; i++)
      if (done[i] !== 1'b1 || fail[i] !== first_fail[i]
          || fail_address[i] !== first_address[i] || fail_bits[i] !== first_bits[i])
        failed[i]++;

    // a new start clears them, and the rerun finds the same
    start = 1'b1;
    @(negedge clk);
    for (int i = 0; i < CASES; i++)
      if (done[i] !== 1'b0 || fail[i] !== 1'b0 || fail_address[i] !== 6'd0
          || fail_bits[i] !== 4'd0)
        failed[i]++;
    start = 1'b0;
    run_to_done();

    for (int i = 0; i < CASES; i++) begin
      if (done[i] !== 1'b1 || fail[i] !== first_fail[i]
          || fail_address[i] !== first_address[i] || fail_bits[i] !== first_bits[i])
        failed[i]++;
      if (unknown_reads[i] != 0)
        failed[i]++;
    end

    // report
    failures = 0;
    for (int i = 0; i < CASES; i++) begin
      $write("case %2d  %-25s done %b  fail %b  address %2d  bits %b  ", i, name[i],
             done[i], first_fail[i], first_address[i], first_bits[i]);
      if (failed[i] == 0 && blind_reason(i) != "")
        $display("not detectable: %0s", blind_reason(i));
      else if (failed[i] == 0)
        $display("pass");
      else begin
        $display("FAIL %0d checks", failed[i]);
        failures += failed[i];
      end
    end
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
