// Model output spectrum testbench
`timescale 1ns / 1ps

module rdo_readout_snr_tb;

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 50.0;
  localparam real OUT_PEAK = 0.4;
  localparam real SETTLE_NS = 5.0e6;

  // Spectrum, 10 us samples in seven half-overlapped segments of 8192
  localparam integer DECIMATION = $rtoi(10.0e3 / STEP_NS);
  localparam integer SEGMENT = 8192;
  localparam integer SEGMENTS = 7;
  localparam integer LENGTH = SEGMENT * (SEGMENTS + 1) / 2;

  real vsp, vsn;
  logic amp_rst, seg_on, inj_p, inj_n;
  real vout;
  integer missing;
  real tone_hz, tone_amp, tone_start;
  integer tone_bin;
  real noise_hi, noise_lo;

  rdo_readout_model #(.STEP_NS(STEP_NS)) dut (
      .vsp(vsp), .vsn(vsn), .amp_rst(amp_rst), .seg_on(seg_on),
      .inj_p(inj_p), .inj_n(inj_n), .vout_diff(vout)
  );

  rdo_spectrum_probe #(.STEP_NS(STEP_NS), .DECIMATION(DECIMATION), .DEPTH(LENGTH)) probe (.vin(vout));

  localparam string TB_NAME = "snr_tb";
  `include "rdo_readout_tb_block.svh"

  // Drive the tone from the source every step, from zero phase at its start
  always #(STEP_NS) begin
    vsp = 0.5 * tone_amp * $sin(2.0 * PI * tone_hz * ($realtime - tone_start) * 1.0e-9);
    vsn = -vsp;
  end

  // Reset the amplifier and start the tone afresh
  task automatic restart(input real amplitude);
    amp_rst = 1;
    tone_amp = 0.0;
    #(10 * STEP_NS);
    amp_rst = 0;
    tone_start = $realtime;
    tone_amp = amplitude;
  endtask

  // Gain at the tone, by correlation over ten periods with the noise off
  task automatic measure_gain(output real gain);
    real s, c, phase;
    integer k, steps;
    restart(10.0e-3);
    steps = $rtoi(10.0 / tone_hz * 1.0e9 / STEP_NS + 0.5);
    #(SETTLE_NS);
    s = 0.0;
    c = 0.0;
    for (k = 0; k < steps; k = k + 1) begin
      #(STEP_NS);
      phase = 2.0 * PI * tone_hz * ($realtime - tone_start) * 1.0e-9;
      s = s + vout * $sin(phase);
      c = c + vout * $cos(phase);
    end
    gain = 2.0 * $sqrt(s * s + c * c) / steps / tone_amp;
  endtask

  // Run one mode: gain, then the long record with noise and tone
  task automatic run_mode(input string mode);
    real gain, signal, noise, noise_a, weight;
    dut.noise_hi = 0.0;
    dut.noise_lo = 0.0;
    measure_gain(gain);
    $display("snr_tb: %s mode, gain %.4f dB at %.2f Hz", mode, 20.0 * $log10(gain), tone_hz);

    dut.noise_hi = noise_hi;
    dut.noise_lo = noise_lo;
    restart(OUT_PEAK / gain);
    #(SETTLE_NS);
    $display("snr_tb: %s mode, recording %.1f ms", mode, LENGTH * DECIMATION * STEP_NS * 1.0e-6);
    probe.record(LENGTH);
    probe.analyze(SEGMENT, LENGTH);

    signal = probe.tone_power(tone_bin - 1, tone_bin + 1);
    noise = probe.band_power(300.0, 10.0e3, 1'b0, tone_bin - 1, tone_bin + 1);
    noise_a = probe.band_power(20.0, 20.0e3, 1'b1, tone_bin - 1, tone_bin + 1);
    weight = probe.a_weight(tone_hz);
    $display("%s_out_vpp = %.4f", mode, 2.0 * $sqrt(2.0 * signal));
    $display("%s_noise_out_uv = %.3f", mode, 1.0e6 * $sqrt(noise));
    $display("%s_noise_out_a_uv = %.3f", mode, 1.0e6 * $sqrt(noise_a));
    $display("snr_%s_db = %.2f", mode, 10.0 * $log10(signal / noise));
    $display("snr_%s_a_db = %.2f", mode, 10.0 * $log10(signal * weight / noise_a));
  endtask

  initial begin
    missing = 0;
    vsp = 0.0;
    vsn = 0.0;
    tone_amp = 0.0;
    tone_start = 0.0;
    inj_p = 0;
    inj_n = 1;
    amp_rst = 1;
    seg_on = 1;

    // Put the tone on the bin nearest 1 kHz, so it stays in three bins
    tone_bin = $rtoi(1.0e3 * SEGMENT * DECIMATION * STEP_NS * 1.0e-9 + 0.5);
    tone_hz = tone_bin / (SEGMENT * DECIMATION * STEP_NS * 1.0e-9);

    // Load block parameters
    load_block(noise_hi, noise_lo);
    check_block();

    seg_on = 1;
    run_mode("hi");
    seg_on = 0;
    run_mode("lo");
    $finish;
  end

endmodule
