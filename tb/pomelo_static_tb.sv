`timescale 1ns / 1ps

module pomelo_static_tb;
  logic [9:0] code;
  logic range_hi;
  real vod;
  string params, out;
  int fd, rng, n;

  pomelo_dac dut (.code(code), .range_hi(range_hi), .vod(vod));

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out=");
    if (!$value$plusargs("range=%d", rng)) rng = 1;
    n = dut.load(params);
    if (n != 1026) $fatal(1, "expected 1026 parameters, read %0d", n);
    range_hi = rng[0];
    fd = $fopen(out, "w");
    for (int c = 0; c < 1024; c++) begin
      code = c[9:0];
      #1;
      $fdisplay(fd, "%0d %.9e", c, vod);
    end
    $fclose(fd);
    $finish;
  end
endmodule
