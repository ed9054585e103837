// ==========================================================================
// nunas_macro.sv  behavioural view of the NUNAS macro
// ==========================================================================

`timescale 1ns / 1ps

module nunas_macro #(
  parameter real CLOCK_TO_Q = 4.8
) (
`ifdef USE_POWER_PINS
  inout  wire        VDD,
  inout  wire        VSS,
`endif
  input  wire        CLK,
  input  wire        CE,
  input  wire        WE,
  input  wire  [5:0] A,
  input  wire  [3:0] D,
  output logic [3:0] Q
);

  // --------------------------------------------------------------------------
  // Array
  // --------------------------------------------------------------------------

  // Contents and Q are unknown at power-up.
  logic [3:0] memory [0:63];
  logic [3:0] read_data;

  // Synthesis takes every address as known. A test against x would be
  // folded to an arbitrary level there.
  function automatic bit known(input logic [5:0] address);
`ifdef SYNTHESIS
    return 1'b1;
`else
    return !$isunknown(address);
`endif
  endfunction

  // An unknown control or address on an access may have written anywhere,
  // so it spoils the whole array as well as Q.
  always @(posedge CLK) begin
    if (CE === 1'b1 && WE === 1'b1 && known(A)) begin
      memory[A] <= D;
    end else if (CE === 1'b1 && WE === 1'b0 && known(A)) begin
      read_data <= memory[A];
    end else if (CE !== 1'b0) begin
      read_data <= 4'bx;
      if (WE !== 1'b0)
        for (int word = 0; word < 64; word++)
          memory[word] <= 4'bx;
    end
  end

  // --------------------------------------------------------------------------
  // Output
  // --------------------------------------------------------------------------

  // Q holds the last read. The delay is a transport delay, so a clock to Q
  // longer than the clock period still shows every read.
`ifdef SYNTHESIS
  assign Q = read_data;
`else
  always @(read_data)
    Q <= #(CLOCK_TO_Q) read_data;
`endif

endmodule
