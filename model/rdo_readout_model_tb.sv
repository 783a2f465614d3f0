// Model gain and noise testbench
`timescale 1ns / 1ps

module rdo_readout_model_tb #(
    parameter real STEP_NS = 2.0
);

  localparam real PI = 3.14159265358979;
  localparam real F_TONE = 1.0e3;
  localparam real V_TONE = 10.0e-3;
  localparam integer SETTLE_STEPS = $rtoi(0.5e6 / STEP_NS);
  localparam integer PERIOD_STEPS = $rtoi(1.0e6 / STEP_NS);

  // Noise record, 10 us samples in half-overlapped segments of 2048
  localparam integer DECIMATION = $rtoi(10.0e3 / STEP_NS);
  localparam integer NOISE_SEGMENT = 2048;
  localparam real NOISE_SETTLE_NS = 2.0e6;
  localparam real BAND_LOW = 300.0;
  localparam real BAND_HIGH = 10.0e3;

  real vsp, vsn;
  logic amp_rst, seg_on, inj_p, inj_n;
  real vout;
  integer missing;
  integer noise_samples;

  rdo_readout_model #(.STEP_NS(STEP_NS)) dut (
      .vsp(vsp), .vsn(vsn), .amp_rst(amp_rst), .seg_on(seg_on),
      .inj_p(inj_p), .inj_n(inj_n), .vout_diff(vout)
  );

  rdo_spectrum_probe #(.STEP_NS(STEP_NS), .DECIMATION(DECIMATION), .DEPTH(131072)) probe (.vin(vout));

  localparam string TB_NAME = "model_tb";
  `include "rdo_readout_tb_block.svh"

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

  // Input-referred noise over the band: output noise over the 1 kHz gain
  task automatic measure_noise(input real gain_db, output real noise_uv);
    real power;
    vsp = 0.0;
    vsn = 0.0;
    amp_rst = 1;
    #(10 * STEP_NS) amp_rst = 0;
    #(NOISE_SETTLE_NS);
    probe.record(noise_samples);
    probe.analyze(NOISE_SEGMENT, noise_samples);
    power = probe.band_power(BAND_LOW, BAND_HIGH, 1'b0, 1, 0);
    noise_uv = 1.0e6 * $sqrt(power) / (10.0 ** (gain_db / 20.0));
  endtask

  real gain_hi, gain_lo, noise_hi, noise_lo, noise_hi_uv, noise_lo_uv;
  real noise_ms;

  initial begin
    missing = 0;
    vsp = 0.0;
    vsn = 0.0;
    inj_p = 0;
    inj_n = 1;
    amp_rst = 1;
    seg_on = 1;

    // Load block parameters
    load_block(noise_hi, noise_lo);
    if (!$value$plusargs("noise_ms=%f", noise_ms)) noise_ms = 100.0;
    noise_samples = $rtoi(noise_ms * 1.0e6 / (STEP_NS * DECIMATION));
    check_block();

    // Release reset and measure both gains with the noise off
    #(10 * STEP_NS) amp_rst = 0;
    $display("model_tb: high mode");
    measure(gain_hi);
    seg_on = 0;
    $display("model_tb: low mode");
    measure(gain_lo);

    $display("model_gain_hi_db = %.4f", gain_hi);
    $display("model_gain_lo_db = %.4f", gain_lo);

    // Measure the noise of both modes from silence
    dut.noise_hi = noise_hi;
    dut.noise_lo = noise_lo;
    if (noise_ms <= 0.0) begin
      $display("model_tb: no noise record asked");
    end else if (noise_hi > 0.0 && noise_lo > 0.0) begin
      $display("model_tb: noise, high mode, %.0f ms", noise_ms);
      seg_on = 1;
      measure_noise(gain_hi, noise_hi_uv);
      $display("model_noise_hi_uv = %.4f", noise_hi_uv);
      $display("model_tb: noise, low mode, %.0f ms", noise_ms);
      seg_on = 0;
      measure_noise(gain_lo, noise_lo_uv);
      $display("model_noise_lo_uv = %.4f", noise_lo_uv);
    end else begin
      $display("model_tb: no noise density given, noise not measured");
    end
    $finish;
  end

endmodule
