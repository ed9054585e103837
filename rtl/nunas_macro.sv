// ==========================================================================
// nunas_macro.sv  behavioural view of the NUNAS macro
// ==========================================================================

`timescale 1ns / 1ps

module nunas_macro #(
  parameter real CLOCK_TO_Q     = 3.3,

  // Fault classes for testbenches only, all off by default
  parameter      FAULT          = "none",
  parameter int  FAULT_WORD     = 0,
  parameter int  FAULT_BIT      = 0,
  parameter int  AGGRESSOR_WORD = 0,
  parameter int  AGGRESSOR_BIT  = 0,
  parameter int  OTHER_WORD     = 0,
  parameter bit  RISING         = 1'b1,
  parameter bit  VALUE          = 1'b0,
  parameter real RETENTION      = 100000.0
) (
`ifdef USE_POWER_PINS
  inout  wire       VDD,
  inout  wire       VSS,
`endif
  input  wire       CLK,
  input  wire       CE,
  input  wire       WE,
  input  wire [5:0] A,
  input  wire [3:0] D,
  output reg  [3:0] Q
);

  // --------------------------------------------------------------------------
  // Fault selection
  // --------------------------------------------------------------------------

  localparam bit STUCK_AT    = FAULT == "stuck_at";
  localparam bit TRANSITION  = FAULT == "transition";
  localparam bit INVERSION   = FAULT == "coupling_inversion";
  localparam bit IDEMPOTENT  = FAULT == "coupling_idempotent";
  localparam bit EXTRA_WORD  = FAULT == "address_extra";
  localparam bit ALIAS_WORD  = FAULT == "address_alias";
  localparam bit DATA_LOSS   = FAULT == "retention";

  initial begin
    if (!(FAULT == "none" || STUCK_AT || TRANSITION || INVERSION || IDEMPOTENT
          || EXTRA_WORD || ALIAS_WORD || DATA_LOSS))
      $fatal(1, "nunas_macro: unknown fault class %0s", FAULT);
  end

  // --------------------------------------------------------------------------
  // Array
  // --------------------------------------------------------------------------

  // Contents and Q are unknown at power-up.
  reg [3:0] memory [0:63];
  realtime  written_at;

  initial begin
    Q          = 4'bx;
    written_at = 0.0;
  end

  // Transition and stuck-at faults act on the write. A coupling fault acts
  // after it, so a victim in the aggressor's own word ends at the forced or
  // inverted value whatever was written to it.
  task automatic store(input int word, input logic [3:0] data);
    logic [3:0] previous;

    previous = memory[word];

    if (word == FAULT_WORD) begin
      if (TRANSITION && previous[FAULT_BIT] === !RISING && data[FAULT_BIT] === RISING)
        data[FAULT_BIT] = !RISING;
      if (STUCK_AT)
        data[FAULT_BIT] = VALUE;
      written_at = $realtime;
    end

    memory[word] = data;

    if ((INVERSION || IDEMPOTENT) && word == AGGRESSOR_WORD
        && previous[AGGRESSOR_BIT] === !RISING && data[AGGRESSOR_BIT] === RISING)
      memory[FAULT_WORD][FAULT_BIT] = INVERSION ? !memory[FAULT_WORD][FAULT_BIT] : VALUE;
  endtask

  function automatic logic [3:0] fetch(input int word);
    logic [3:0] data;

    data = memory[word];
    if (word == FAULT_WORD) begin
      if (STUCK_AT)
        data[FAULT_BIT] = VALUE;
      if (DATA_LOSS && $realtime - written_at >= RETENTION)
        data[FAULT_BIT] = VALUE;
    end
    return data;
  endfunction

  // --------------------------------------------------------------------------
  // Access
  // --------------------------------------------------------------------------

  // An unknown control or address on an access may have written anywhere,
  // so it spoils the whole array as well as Q.
  always @(posedge CLK) begin
    if (CE === 1'b1 && WE === 1'b1 && !$isunknown(A)) begin
      if (ALIAS_WORD && A == FAULT_WORD)
        store(OTHER_WORD, D);
      else
        store(A, D);
      if (EXTRA_WORD && A == FAULT_WORD)
        store(OTHER_WORD, D);
    end else if (CE === 1'b1 && WE === 1'b0 && !$isunknown(A)) begin
      Q <= #(CLOCK_TO_Q) fetch(ALIAS_WORD && A == FAULT_WORD ? OTHER_WORD : A);
    end else if (CE !== 1'b0) begin
      Q <= #(CLOCK_TO_Q) 4'bx;
      if (WE !== 1'b0)
        for (int word = 0; word < 64; word++)
          memory[word] = 4'bx;
    end
  end

endmodule
