// ==========================================================================
// march_bist.sv  March C- self-test of the NUNAS macro
// ==========================================================================

`timescale 1ns / 1ps

module march_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] q,
  output logic       ce,
  output logic       we,
  output logic [5:0] a,
  output logic [3:0] d,
  output logic       done,
  output logic       fail,
  output logic [5:0] fail_address,
  output logic [3:0] fail_bits
);

  // --------------------------------------------------------------------------
  // March state
  // --------------------------------------------------------------------------

  typedef enum logic [1:0] {IDLE, MARCH, FLUSH} state_t;

  state_t     state;
  logic [1:0] background;
  logic [2:0] element;
  logic [5:0] address;
  logic       second;

  // element 0 w0, 1 r0 w1, 2 r1 w0, 3 r0 w1, 4 r1 w0, 5 r0
  logic       single;
  logic       descending;
  logic       write;
  logic       inverse;
  logic       last_address;
  logic [3:0] pattern;

  assign single       = (element == 3'd0) || (element == 3'd5);
  assign descending   = element >= 3'd3;
  assign write        = (element == 3'd0) || second;
  assign inverse      = ((element == 3'd2) || (element == 3'd4)) ^ second;
  assign last_address = descending ? (address == 6'd0) : (address == 6'd63);

  // data backgrounds 0000, 0101, 0011
  always_comb begin
    case (background)
      2'd1:    pattern = 4'b0101;
      2'd2:    pattern = 4'b0011;
      default: pattern = 4'b0000;
    endcase
  end

  // --------------------------------------------------------------------------
  // Sequencer and macro inputs
  // --------------------------------------------------------------------------

  // d carries the expected word during reads too, so the compare stage
  // takes it from there and needs no copy of its own.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      background <= 2'd0;
      element    <= 3'd0;
      address    <= 6'd0;
      second     <= 1'b0;
      ce         <= 1'b0;
      we         <= 1'b0;
      a          <= 6'd0;
      d          <= 4'd0;
      done       <= 1'b0;
    end else begin
      ce <= 1'b0;
      we <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state      <= MARCH;
            background <= 2'd0;
            element    <= 3'd0;
            address    <= 6'd0;
            second     <= 1'b0;
            done       <= 1'b0;
          end
        end

        MARCH: begin
          ce <= 1'b1;
          we <= write;
          a  <= address;
          d  <= pattern ^ {4{inverse}};

          if (!single && !second) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            if (!last_address) begin
              address <= descending ? address - 6'd1 : address + 6'd1;
            end else if (element != 3'd5) begin
              element <= element + 3'd1;
              address <= (element >= 3'd2) ? 6'd63 : 6'd0;
            end else if (background != 2'd2) begin
              background <= background + 2'd1;
              element    <= 3'd0;
              address    <= 6'd0;
            end else begin
              state <= FLUSH;
            end
          end
        end

        // The last read is compared two edges after it was issued.
        default: begin
          if (!ce) begin
            state <= IDLE;
            done  <= 1'b1;
          end
        end
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Compare and first failure
  // --------------------------------------------------------------------------

  // The macro samples a read one edge after it is issued and drives Q up to
  // 6 ns later, so Q is compared at the edge after that.
  logic       check;
  logic [3:0] expected;
  logic [5:0] check_address;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check         <= 1'b0;
      expected      <= 4'd0;
      check_address <= 6'd0;
    end else begin
      check         <= ce && !we;
      expected      <= d;
      check_address <= a;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fail         <= 1'b0;
      fail_address <= 6'd0;
      fail_bits    <= 4'd0;
    end else if (state == IDLE && start) begin
      fail         <= 1'b0;
      fail_address <= 6'd0;
      fail_bits    <= 4'd0;
    end else if (check && !fail && q != expected) begin
      fail         <= 1'b1;
      fail_address <= check_address;
      fail_bits    <= q ^ expected;
    end
  end

endmodule
