`timescale 1ns / 1ps

module pomelo_dac #(
    parameter real STEP_NS = 0.05
) (
    input  logic [9:0] code,
    input  logic       range_hi,
    output real        vod,
    output real        vocm
);
  // static transfer: vod = g(range_hi) * ladder[code]
  // ladder[code] is LP - LN of the two r2r_ladder outputs on shared references, one value per code, because the
  // references' source resistance carries a code-dependent current and the outputs are no sum of bit weights.
  // g(1) = g_hi, ideally (Ra + Rb) / R = 1; g(0) = g_lo, ideally Rb / (R + Ra) = 1/2.
  real g_hi = 1.0, g_lo = 0.5;
  real ladder [0:1023];

  // dynamic part, index 1 for the high range and 0 for the low one
  real slew_v_per_us;      // stage 1 into its Miller cap, per output: (Itail/2) / Cc
  real fc_mhz [0:1];       // loop crossover wc = 2 pi fc, the closed loop's dominant pole
  real tau_lead_ns [0:1];  // feedback network's lead, Ra Ca = Rb Cb
  real tau_lag_ns [0:1];   // summing node's lag: ladder and string resistance on the node's capacitance
  real tau_out_ns [0:1];   // amplifier's output pole: stage 2 into the string, CM sense and 2 pF
  real vocm_v [0:1];       // output common mode
  bit dynamic = 0;

  real target;             // the code's DC value, u
  real err;                // summing-node error e, scaled to the output
  real ramp;               // stage 1's integrator: the output before the output pole
  bit settled = 1;
  event retarget;

  initial begin
    for (int c = 0; c < 1024; c++) ladder[c] = -0.8 + 1.6 * c / 1024.0;
    vocm_v[0] = 0.9;
    vocm_v[1] = 0.9;
  end

  // 1026 numbers, one a line: g_hi, g_lo, ladder[0] .. ladder[1023]; returns the count read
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

  // "name value" lines, each of the names below exactly once; until this is called vod follows the code at once
  function automatic int load_dynamics(input string path);
    string names [11];
    int seen [11];
    int fd, n, k;
    string name;
    real v;
    names[0] = "slew_v_per_us";
    names[1] = "fc_hi_mhz";
    names[2] = "fc_lo_mhz";
    names[3] = "tau_lead_hi_ns";
    names[4] = "tau_lead_lo_ns";
    names[5] = "tau_lag_hi_ns";
    names[6] = "tau_lag_lo_ns";
    names[7] = "tau_out_hi_ns";
    names[8] = "tau_out_lo_ns";
    names[9] = "vocm_hi_v";
    names[10] = "vocm_lo_v";
    for (k = 0; k < 11; k++) seen[k] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pomelo_dac: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, v);
      if (n == -1) break;
      if (n != 2) $fatal(1, "pomelo_dac: unreadable line in %s", path);
      for (k = 0; k < 11 && names[k] != name; k++);
      if (k == 11) $fatal(1, "pomelo_dac: unknown parameter %s in %s", name, path);
      seen[k]++;
      case (k)
        0: slew_v_per_us = v;
        1: fc_mhz[1] = v;
        2: fc_mhz[0] = v;
        3: tau_lead_ns[1] = v;
        4: tau_lead_ns[0] = v;
        5: tau_lag_ns[1] = v;
        6: tau_lag_ns[0] = v;
        7: tau_out_ns[1] = v;
        8: tau_out_ns[0] = v;
        9: vocm_v[1] = v;
        10: vocm_v[0] = v;
      endcase
    end
    $fclose(fd);
    for (k = 0; k < 11; k++)
      if (seen[k] != 1) $fatal(1, "pomelo_dac: %s gives %s %0d times", path, names[k], seen[k]);
    if (!(slew_v_per_us > 0.0)) $fatal(1, "pomelo_dac: the slew rate must be positive");
    for (k = 0; k < 2; k++)
      if (!(fc_mhz[k] > 0.0 && tau_lead_ns[k] >= 0.0 && tau_lag_ns[k] > 0.0 && tau_out_ns[k] > 0.0))
        $fatal(1, "pomelo_dac: crossover and lags must be positive, the lead not negative");
    target = code_value(code, range_hi);
    ramp = target;
    vod = target;
    err = 0.0;
    dynamic = 1;
    settled = 1;
    return 11;
  endfunction

  function automatic real code_value(input logic [9:0] c, input logic rh);
    if ($isunknown(c) || $isunknown(rh)) return 0.0;
    return (rh ? g_hi : g_lo) * ladder[c];
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  always @* begin
    target = code_value(code, range_hi);
    vocm = $isunknown(range_hi) ? vocm_v[1] : vocm_v[range_hi];
    if (!dynamic) vod = target;
    settled = 0;
    -> retarget;
  end

  // tau_lag de/dt = u - vod - tau_lead dvod/dt - e    summing node through the network's lead and lag
  // dramp/dt = sr tanh(wc e / sr), sr = 2 slew       stage 1: gm1/Cc for small e, (Itail/2)/Cc per output once the
  //                                                   input pair is switched (the weak-inversion pair's tanh)
  // tau_out dvod/dt = ramp - vod                      output pole
  // Small signal: vod / u = 1 / (1 + (tau_lead + 1/wc) s + (tau_out + tau_lag)/wc s^2 + tau_out tau_lag/wc s^3)
  task slopes(input int r, input real e, input real y, input real v, output real de, output real dy, output real dv);
    real wc, sr;
    wc = 2.0 * 3.14159265358979 * fc_mhz[r] * 1e-3;
    sr = 2.0 * slew_v_per_us * 1e-3;
    dv = (y - v) / tau_out_ns[r];
    de = (target - v - tau_lead_ns[r] * dv - e) / tau_lag_ns[r];
    dy = sr * $tanh(wc * e / sr);
  endtask

  // one classical Runge-Kutta step of h ns
  task advance(input real h);
    int r;
    real e1, y1, v1, e2, y2, v2, e3, y3, v3, e4, y4, v4;
    r = range_hi === 1'b0 ? 0 : 1;
    slopes(r, err, ramp, vod, e1, y1, v1);
    slopes(r, err + h / 2 * e1, ramp + h / 2 * y1, vod + h / 2 * v1, e2, y2, v2);
    slopes(r, err + h / 2 * e2, ramp + h / 2 * y2, vod + h / 2 * v2, e3, y3, v3);
    slopes(r, err + h * e3, ramp + h * y3, vod + h * v3, e4, y4, v4);
    err = err + h / 6 * (e1 + 2 * e2 + 2 * e3 + e4);
    ramp = ramp + h / 6 * (y1 + 2 * y2 + 2 * y3 + y4);
    vod = vod + h / 6 * (v1 + 2 * v2 + 2 * v3 + v4);

    // below a nanovolt everywhere the output is the code's DC value, and the loop stops stepping
    if (magnitude(target - vod) < 1e-9 && magnitude(ramp - vod) < 1e-9 && magnitude(err) < 1e-9) begin
      vod = target;
      ramp = target;
      err = 0.0;
      settled = 1;
    end
  endtask

  initial forever begin
    if (dynamic && !settled) begin
      #(STEP_NS);
      advance(STEP_NS);
    end else @(retarget);
  end
endmodule
