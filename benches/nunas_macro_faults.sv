// ==========================================================================
// nunas_macro_faults.sv  macro view with one planted fault
// ==========================================================================

`timescale 1ns / 1ps

module nunas_macro_faulty #(
  parameter real CLOCK_TO_Q     = 4.8,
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
  output wire [3:0] Q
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
      $fatal(1, "nunas_macro_faulty: unknown fault class %0s", FAULT);
  end

  // --------------------------------------------------------------------------
  // Fault-free view
  // --------------------------------------------------------------------------

  logic       clock;
  logic [5:0] address;
  logic [3:0] data;

  nunas_macro #(.CLOCK_TO_Q(CLOCK_TO_Q)) macro (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .CLK(clock), .CE(CE), .WE(WE), .A(address), .D(data), .Q(Q));

  // --------------------------------------------------------------------------
  // Fault
  // --------------------------------------------------------------------------

  realtime written_at = 0.0;

  always @(negedge CLK)
    clock = CLK;

  // The view is clocked only after the fault has acted on its cells and
  // inputs, so that the fault sees the cells as they were before the edge.
  always @(posedge CLK) begin
    address = A;
    data    = D;

    if (CE === 1'b1 && !$isunknown({WE, A})) begin
      if (ALIAS_WORD && A == FAULT_WORD)
        address = 6'(OTHER_WORD);

      // write to the faulty cell
      if (WE && address == FAULT_WORD) begin
        if (TRANSITION && macro.memory[FAULT_WORD][FAULT_BIT] === !RISING
            && data[FAULT_BIT] === RISING)
          data[FAULT_BIT] = !RISING;
        if (STUCK_AT)
          data[FAULT_BIT] = VALUE;
        written_at = $realtime;
      end

      // A coupling acts after the write, so a victim in the aggressor's own
      // word ends at the forced or inverted level whatever was written to it.
      if (WE && (INVERSION || IDEMPOTENT) && address == AGGRESSOR_WORD
          && macro.memory[AGGRESSOR_WORD][AGGRESSOR_BIT] === !RISING
          && data[AGGRESSOR_BIT] === RISING) begin
        if (AGGRESSOR_WORD == FAULT_WORD)
          data[FAULT_BIT] = INVERSION ? !data[FAULT_BIT] : VALUE;
        else
          macro.memory[FAULT_WORD][FAULT_BIT] = INVERSION ? !macro.memory[FAULT_WORD][FAULT_BIT]
                                                          : VALUE;
      end

      // extra word
      if (WE && EXTRA_WORD && A == FAULT_WORD)
        macro.memory[OTHER_WORD] = D;

      // A stuck or decayed bit is set in the cell just before it is read. It
      // can stay there, because every later read until the next write to the
      // word would show the same level.
      if (!WE && address == FAULT_WORD
          && (STUCK_AT || DATA_LOSS && $realtime - written_at >= RETENTION))
        macro.memory[FAULT_WORD][FAULT_BIT] = VALUE;
    end

    clock = CLK;
  end

endmodule
