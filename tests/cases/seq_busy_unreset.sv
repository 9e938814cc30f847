`timescale 1ns / 1ps

// pomelo_seq ports with busy left out of reset
module pomelo_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code_in,
    input  logic       range_in,
    output logic [9:0] code_out,
    output logic       range_hi,
    output logic       busy
);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_out <= 10'd512;
      range_hi <= 1'b0;
    end else begin
      code_out <= code_in;
      range_hi <= range_in;
    end
  end

  always_ff @(posedge clk) busy <= 1'b0;
endmodule
