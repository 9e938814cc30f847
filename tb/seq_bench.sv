`timescale 1ns / 1ps

module seq_bench;
  localparam int N1 = 8;
  localparam int N2 = 6;
  localparam real PERIOD = 50.0;
  localparam int MAX_CYCLES = 4000;
  localparam logic [9:0] MIDSCALE = 10'd512;
  localparam real LSB_HI = 1.6 / 1024.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code_in = 10'd100;
  logic       range_in = 1'b0;
  wire  [9:0] code_out;
  wire        range_hi;
  wire        busy;
  real        vod;

  int failures = 0;
  int checks = 0;
  int seed = 20261221;
  int cycle = 0;

  pomelo_seq #(.N1(N1), .N2(N2)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .code_in(code_in),
      .range_in(range_in),
      .code_out(code_out),
      .range_hi(range_hi),
      .busy(busy)
  );

  pomelo_dac dac (
      .code(code_out),
      .range_hi(range_hi),
      .vod(vod)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL cycle %0d: %s (code_out %0d range_hi %b busy %b)", cycle, what, code_out, range_hi, busy);
    end
  endtask

  // inputs as sampled by each rising edge
  logic [9:0] code_at [0:MAX_CYCLES];
  logic range_at [0:MAX_CYCLES];

  // The monitor follows the sequence rule edge by edge: after a start (busy rising), the range is set
  // to the registered request N1 edges later and the code is restored N2 edges after that, unless the
  // request differs from range_hi again, which starts the next sequence with the code still parked.
  typedef enum {
    M_RESET,
    M_IDLE,
    M_PARK,
    M_SETTLE
  } mode_t;
  mode_t mode = M_RESET;
  int release_edges = 0;
  int switch_due, end_due;
  int park_cycle = -1, switch_cycle = -1, restore_cycle = -1, sequences = 0, chains = 0;
  logic range_before;
  real vod_before;

  always @(posedge clk) begin
    cycle++;
    if (cycle >= MAX_CYCLES) begin
      $display("seq_bench time-out at cycle %0d", cycle);
      $fatal(1);
    end
    code_at[cycle] = code_in;
    range_at[cycle] = range_in;
    range_before = range_hi;
    vod_before = vod;
    #1;

    if (!rst_n) begin
      mode = M_RESET;
      release_edges = 0;
      check(code_out == MIDSCALE && range_hi == 1'b0 && busy == 1'b1, "outputs in reset");
    end else begin
      case (mode)
        M_RESET: begin
          release_edges++;
          check(code_out == MIDSCALE && range_hi == 1'b0 && busy == 1'b1, "outputs held during reset release");
          if (release_edges == 2) begin
            mode = M_SETTLE;
            end_due = cycle + N2;
          end
        end

        M_IDLE:
          if (busy) begin
            check(range_at[cycle-1] != range_hi, "start without a request");
            check(code_out == MIDSCALE, "code parked at the start");
            check(range_hi == range_before, "range unchanged at the start");
            mode = M_PARK;
            park_cycle = cycle;
            switch_due = cycle + N1;
          end else begin
            check(range_at[cycle-1] == range_hi, "request differs from range_hi while idle");
            check(code_out == code_at[cycle-1], "code passes while idle");
          end

        M_PARK: begin
          check(busy == 1'b1 && code_out == MIDSCALE, "code parked before the switch");
          if (cycle < switch_due) begin
            check(range_hi == range_before, "range held until the switch");
          end else begin
            check(range_hi == range_at[cycle-1], "range set to the registered request");
            check(vod_before < LSB_HI && vod_before > -LSB_HI, "output at zero before the switch");
            if (range_hi != range_before) switch_cycle = cycle;
            mode = M_SETTLE;
            end_due = cycle + N2;
          end
        end

        M_SETTLE:
          if (cycle < end_due) begin
            check(busy == 1'b1 && code_out == MIDSCALE, "code parked after the switch");
            check(range_hi == range_before, "range held after the switch");
          end else if (range_at[cycle-1] != range_hi) begin
            check(busy == 1'b1 && code_out == MIDSCALE, "code still parked for the next sequence");
            check(range_hi == range_before, "range held into the next sequence");
            mode = M_PARK;
            switch_due = cycle + N1;
            chains++;
          end else begin
            check(busy == 1'b0, "busy falls at the restore");
            check(code_out == code_at[cycle-1], "user code restored");
            check(range_hi == range_before, "range unchanged at the restore");
            check(vod_before < LSB_HI && vod_before > -LSB_HI, "output at zero before the restore");
            mode = M_IDLE;
            restore_cycle = cycle;
            sequences++;
          end
      endcase
    end
  end

  // asynchronous assertion
  always @(negedge rst_n) begin
    #1;
    check(code_out == MIDSCALE && range_hi == 1'b0 && busy == 1'b1, "outputs at once on reset");
  end

  // stimulus, changed on the falling edge
  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic wait_idle(input int limit);
    int n = 0;
    @(negedge clk);
    while (mode != M_IDLE && n < limit) begin
      @(negedge clk);
      n++;
    end
    check(mode == M_IDLE, "sequencer idle in time");
  endtask

  task automatic random_codes(input int n);
    repeat (n) begin
      @(negedge clk);
      code_in = 10'($random(seed));
    end
  endtask

  // One request from idle: start on the edge after the one that registers it, switch N1 later,
  // restore N2 after that.
  task automatic request(input logic level);
    int sampled;
    @(negedge clk);
    range_in = level;
    code_in = 10'($random(seed));
    sampled = cycle + 1;
    cycles(2);
    check(mode != M_IDLE, "sequence started");
    wait_idle(N1 + N2 + 10);
    check(park_cycle == sampled + 1, "start one edge after the request is registered");
    check(switch_cycle == sampled + 1 + N1, "switch N1 edges after the start");
    check(restore_cycle == sampled + 1 + N1 + N2, "restore N2 edges after the switch");
    check(range_hi == level, "range_hi follows the request");
  endtask

  initial begin
    int previous;

    // reset with range_in held at 0
    cycles(3);
    rst_n = 1'b1;
    wait_idle(N2 + 10);
    check(range_hi == 1'b0 && sequences == 1 && switch_cycle == -1, "no sequence after reset with range_in 0");
    random_codes(40);

    // single requests, both ways
    request(1'b1);
    random_codes(20);
    request(1'b0);
    random_codes(20);

    // a code that arrives with the request is never driven in the old range
    @(negedge clk);
    range_in = 1'b1;
    code_in = 10'd1023;
    @(negedge clk);
    check(code_out != 10'd1023, "new code held back with its request");
    wait_idle(N1 + N2 + 10);
    check(range_hi == 1'b1 && code_out == 10'd1023, "new code restored in the new range");

    // request reversed before the switch: range_hi never moves
    @(negedge clk);
    range_in = 1'b0;
    cycles(3);
    range_in = 1'b1;
    wait_idle(N1 + N2 + 10);
    check(range_hi == 1'b1 && switch_cycle < park_cycle, "no switch after a reversal before the switch");
    random_codes(10);

    // request reversed after the switch: the next sequence follows with the code parked
    previous = chains;
    @(negedge clk);
    range_in = 1'b0;
    cycles(N1 + 3);
    range_in = 1'b1;
    wait_idle(2 * (N1 + N2) + 10);
    check(range_hi == 1'b1 && chains == previous + 1, "chained sequence ends in the last request");
    random_codes(10);

    // back-to-back requests
    request(1'b0);
    request(1'b1);
    request(1'b0);
    random_codes(10);

    // reset in mid-sequence with the request held at 1: the sequence is run again after release
    @(negedge clk);
    range_in = 1'b1;
    cycles(4);
    #7 rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    wait_idle(N2 + N1 + N2 + 10);
    check(range_hi == 1'b1, "request served after a reset in mid-sequence");
    random_codes(10);

    // reset from the high range with range_in held at 0
    @(negedge clk);
    range_in = 1'b0;
    #3 rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    wait_idle(N2 + 10);
    check(range_hi == 1'b0, "low range after a reset with range_in 0");
    random_codes(10);

    // random requests and codes
    repeat (400) begin
      @(negedge clk);
      code_in = 10'($random(seed));
      if (($random(seed) & 15) == 0) range_in = ~range_in;
    end
    range_in = range_hi;
    wait_idle(4 * (N1 + N2) + 10);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("seq_bench done");
    $finish(0);
  end
endmodule
