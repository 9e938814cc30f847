`timescale 1ns / 1ps

module seq_reset;
  localparam real PERIOD = 50.0;
  localparam int WATCH_CYCLES = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [9:0] code_in = 10'bx;
  logic       range_in = 1'bx;
  wire  [9:0] code_out;
  wire        range_hi;
  wire        busy;

  logic [11:0] unknown = '0;
  int samples = 0;

  pomelo_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .code_in(code_in),
      .range_in(range_in),
      .code_out(code_out),
      .range_hi(range_hi),
      .busy(busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #(200 * PERIOD);
    $display("seq_reset time-out");
    $fatal(1);
  end

  // an output bit counts once, however often it is unknown
  task automatic sample;
    logic [11:0] outputs;
    outputs = {busy, range_hi, code_out};
    samples++;
    for (int i = 0; i < 12; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown output bit %0d (%b) at %0t ns", i, outputs[i], $time);
      end
  endtask

  initial begin
    // Reset is asserted before the first clock edge with every input unknown, so only the
    // asynchronous path can clear the outputs.
    #5 rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(posedge clk);
      #1 sample();
    end

    // release with known inputs; the hold, the first comparison and the restore follow
    @(negedge clk);
    code_in = 10'd300;
    range_in = 1'b0;
    rst_n = 1'b1;
    repeat (WATCH_CYCLES) begin
      @(posedge clk);
      #1 sample();
    end

    // a second reset from the high range, then a full sequence
    @(negedge clk);
    range_in = 1'b1;
    repeat (WATCH_CYCLES) begin
      @(posedge clk);
      #1 sample();
    end
    #3 rst_n = 1'b0;
    #1 sample();
    @(negedge clk);
    rst_n = 1'b1;
    repeat (WATCH_CYCLES) begin
      @(posedge clk);
      #1 sample();
    end

    if (samples != 3 * WATCH_CYCLES + 6) $fatal(1, "seq_reset took %0d samples", samples);
    $display("x_outputs = %0d", $countones(unknown));
    $display("seq_reset done");
    $finish(0);
  end
endmodule
