// pomelo_dac: real-number model of the pomelo-dac core, for chip simulations.
//
// Static part (this file, so far): the code -> output transfer, from the two ladders' simulated outputs.
//   ladder[code] = LP(code) - LN(code)     the two r2r_ladder outputs on shared references, from DC runs of every
//                                          code at the corner in use (model/inl_bench.py); the current drawn through
//                                          the shared references' source resistance depends on the whole code, so
//                                          the output is not a sum of bit steps, and the model keeps one value per
//                                          code rather than one weight per bit
//   vod = g(range_hi) * ladder[code]
//   g(1) = g_hi (ideal 1: the string (Ra + Rb) over the ladder's R), g(0) = g_lo (ideal 1/2: Rb over (R + Ra))
// load() reads the parameters from a file. Until then the ladder is ideal: LP - LN = -0.8 V + 1.6 V * code / 1024
// (VREFP - VREFN = 0.8 V, the N ladder's references swapped).
// The dynamic part (slew, loop bandwidth, poles) is not modelled yet: vod follows the code at once.
`timescale 1ns / 1ps

module pomelo_dac (
    input  logic [9:0] code,
    input  logic       range_hi,
    output real        vod
);
  real g_hi = 1.0, g_lo = 0.5;
  real ladder [0:1023];

  initial begin
    for (int c = 0; c < 1024; c++) ladder[c] = -0.8 + 1.6 * c / 1024.0;
  end

  // Read the parameters from a file of 1026 numbers, one a line: g_hi, g_lo, then ladder[0] .. ladder[1023].
  // Returns the number of values read; a missing or unreadable value stops the simulation with an error.
  function automatic int load(input string path);
    int fd, n;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pomelo_dac: cannot open %s", path);
    for (int k = 0; k < 1026; k++) begin
      n = $fscanf(fd, "%f\n", v);
      if (n != 1) $fatal(1, "pomelo_dac: value %0d of %s is missing or unreadable", k, path);
      if (k == 0) g_hi = v;
      else if (k == 1) g_lo = v;
      else ladder[k-2] = v;
    end
    $fclose(fd);
    return 1026;
  endfunction

  always @* begin
    if ($isunknown(code) || $isunknown(range_hi)) vod = 0.0;
    else vod = (range_hi ? g_hi : g_lo) * ladder[code];
  end
endmodule
