// Model gain testbench
`timescale 1ns / 1ps

module rdo_readout_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real F_TONE = 1.0e3;
  localparam real V_TONE = 10.0e-3;
  localparam real STEP_NS = 2.0;
  localparam integer SETTLE_STEPS = 250000;
  localparam integer PERIOD_STEPS = 500000;

  real vsp, vsn;
  logic amp_rst, seg_on, inj_p, inj_n;
  real vout;
  integer missing;

  rdo_readout_model #(.STEP_NS(STEP_NS)) dut (
      .vsp(vsp), .vsn(vsn), .amp_rst(amp_rst), .seg_on(seg_on),
      .inj_p(inj_p), .inj_n(inj_n), .vout_diff(vout)
  );

  // Read one parameter, count it if absent
  function automatic real take(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) begin
      $display("model_tb: parameter %s is missing", name);
      missing = missing + 1;
      v = 0.0;
    end
    return v;
  endfunction

  // Gain of the tone at the output, by correlation over one period
  task automatic measure(output real gain_db);
    real t, s, c, phase;
    integer k;
    s = 0.0;
    c = 0.0;
    for (k = 0; k < SETTLE_STEPS + PERIOD_STEPS; k = k + 1) begin
      t = $realtime * 1.0e-9;
      phase = 2.0 * PI * F_TONE * t;
      vsp = 0.5 * V_TONE * $sin(phase);
      vsn = -vsp;
      #(STEP_NS);
      if (k >= SETTLE_STEPS) begin
        s = s + vout * $sin(phase);
        c = c + vout * $cos(phase);
      end
    end
    gain_db = 20.0 * $log10(2.0 * $sqrt(s * s + c * c) / PERIOD_STEPS / V_TONE);
  endtask

  real gain_hi, gain_lo;

  initial begin
    missing = 0;
    vsp = 0.0;
    vsn = 0.0;
    inj_p = 0;
    inj_n = 1;
    amp_rst = 1;
    seg_on = 1;

    // Load block parameters
    dut.cf = take("cf");
    dut.cx = take("cx");
    dut.cinj = take("cinj");
    dut.g_pr = take("g_pr");
    dut.a0_hi = take("a0_hi");
    dut.a0_lo = take("a0_lo");
    dut.gbw_hi = take("gbw_hi");
    dut.gbw_lo = take("gbw_lo");
    if (missing != 0) $fatal(1, "model_tb: %0d parameters missing", missing);

    // Release reset and measure both modes
    #(10 * STEP_NS) amp_rst = 0;
    $display("model_tb: high mode");
    measure(gain_hi);
    seg_on = 0;
    $display("model_tb: low mode");
    measure(gain_lo);

    $display("model_gain_hi_db = %.4f", gain_hi);
    $display("model_gain_lo_db = %.4f", gain_lo);
    $finish;
  end

endmodule
