`timescale 1ns / 1ps

module pomelo_model_tb #(
    parameter real STEP_NS = 0.05
);
  logic [9:0] code;
  logic range_hi;
  real vod, vocm;
  string params, dynamics, out, finals, codes, mode;
  int fd, rng, n;
  real period_ns;

  pomelo_dac #(.STEP_NS(STEP_NS)) dut (.code(code), .range_hi(range_hi), .vod(vod), .vocm(vocm));

  // 0 -> 1023 and, 2.5 us later, 1023 -> 0, as the transistor step; samples a quarter step off the model's own
  task automatic full_scale_step;
    int labels;
    real rise, fall;
    if (!$value$plusargs("finals=%s", finals)) $fatal(1, "no +finals=");
    $fdisplay(fd, "time vod vocm");
    fork
      begin
        #500 code = 10'd1023;
        rise = $realtime;
        #2500 code = 10'd0;
        fall = $realtime;
      end
      begin
        #(0.25 * dut.STEP_NS);
        repeat (55000) begin
          $fdisplay(fd, "%.6e %.12e %.9e", $realtime * 1e-9, vod, vocm);
          #0.1;
        end
      end
    join
    labels = $fopen(finals, "w");
    $fdisplay(labels, "final_1023 %.12e", dut.code_value(10'd1023, range_hi));
    $fdisplay(labels, "final_0 %.12e", dut.code_value(10'd0, range_hi));
    $fdisplay(labels, "edge_rise %.12e", rise * 1e-9);
    $fdisplay(labels, "edge_fall %.12e", fall * 1e-9);
    $fclose(labels);
  endtask

  // one code a line from +codes=, each held +period_ns=; vod sampled at the end of each hold
  task automatic sine_record;
    int src, value;
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "no +codes=");
    if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "no +period_ns=");
    src = $fopen(codes, "r");
    if (src == 0) $fatal(1, "cannot open %s", codes);
    while ($fscanf(src, "%d\n", value) == 1) begin
      if (value < 0 || value > 1023) $fatal(1, "code %0d out of range", value);
      code = value[9:0];
      #(period_ns - dut.STEP_NS / 4);
      $fdisplay(fd, "%.12e", vod);
      #(dut.STEP_NS / 4);
    end
    if (!$feof(src)) $fatal(1, "unreadable line in %s", codes);
    $fclose(src);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=");
    if (!$value$plusargs("dynamics=%s", dynamics)) $fatal(1, "no +dynamics=");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out=");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=");
    if (!$value$plusargs("range=%d", rng)) rng = 1;
    range_hi = rng[0];
    code = 10'd0;
    n = dut.load(params);
    n = dut.load_dynamics(dynamics);
    #1;
    fd = $fopen(out, "w");
    if (mode == "step") full_scale_step;
    else if (mode == "sine") sine_record;
    else $fatal(1, "unknown +mode=%s", mode);
    $fclose(fd);
    $finish;
  end
endmodule
