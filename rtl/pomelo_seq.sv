`timescale 1ns / 1ps

module pomelo_seq #(
    parameter int N1 = 8,  // park to switch, 400 ns at 20 MHz
    parameter int N2 = 6   // switch to restore, 300 ns at 20 MHz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code_in,
    input  logic       range_in,
    output logic [9:0] code_out,
    output logic       range_hi,
    output logic       busy
);
  localparam logic [9:0] MIDSCALE = 10'd512;
  localparam int CW = $clog2((N1 > N2 ? N1 : N2) + 1);

  typedef enum logic [1:0] {
    IDLE,
    PARK,
    SETTLE
  } state_t;

  state_t         state;
  logic   [CW-1:0] count;
  logic            request;
  logic [9:0]      code_q;
  logic [1:0]      rst_sync;
  logic            rst_q_n;

  // reset: asserted at once, released on the second clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_q_n = rst_sync[1];

  // Reset leaves the sequencer as just after a range switch (code parked, range_hi 0), so the first
  // comparison with the request is made N2 cycles after release, on the same path as at the end of
  // every sequence.
  always_ff @(posedge clk or negedge rst_q_n) begin
    if (!rst_q_n) begin
      state    <= SETTLE;
      count    <= CW'(N2 - 1);
      request  <= 1'b0;
      code_q   <= MIDSCALE;
      code_out <= MIDSCALE;
      range_hi <= 1'b0;
      busy     <= 1'b1;
    end else begin
      // Code and request take the same one-cycle register, so a code that arrives with a range request is
      // never driven in the old range.
      request <= range_in;
      code_q  <= code_in;

      case (state)
        IDLE:
          if (request != range_hi) begin
            state    <= PARK;
            count    <= CW'(N1 - 1);
            code_out <= MIDSCALE;
            busy     <= 1'b1;
          end else begin
            code_out <= code_q;
          end

        PARK:
          if (count == 0) begin
            state    <= SETTLE;
            count    <= CW'(N2 - 1);
            range_hi <= request;
          end else begin
            count <= count - 1'b1;
          end

        default:
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (request != range_hi) begin
            // a request that changed during the sequence starts the next one with the code still parked
            state <= PARK;
            count <= CW'(N1 - 1);
          end else begin
            state    <= IDLE;
            code_out <= code_q;
            busy     <= 1'b0;
          end
      endcase
    end
  end
endmodule
