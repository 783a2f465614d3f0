// Readout channel real-number model
`timescale 1ns / 1ps

module rdo_readout_model #(
    parameter real CS = 1.0e-12,
    parameter real CP = 0.5e-12,
    parameter real STEP_NS = 0.5
) (
    input  real        vsp,
    input  real        vsn,
    input  logic       amp_rst,
    input  logic       seg_on,
    input  logic       inj_p,
    input  logic       inj_n,
    output real        vout_diff
);

  // Block parameters, set from block simulations at one corner
  real cf = 100e-15;
  real cx = 0.2e-12;
  real cinj = 50e-15;
  real vstep = 0.4;
  real g_pr = 5e-13;
  real a0_hi = 1.0e4;
  real a0_lo = 1.0e4;
  real gbw_hi = 20e6;
  real gbw_lo = 10e6;

  // Noise at the OTA input
  // Its density squared is noise^2 * (1 + flicker / f), with noise in V/sqrt(Hz)
  // and the flicker corner in Hz.
  real noise_hi = 0.0;
  real noise_lo = 0.0;
  real flicker_hi = 0.0;
  real flicker_lo = 0.0;
  integer seed = 1;

  // Differential state: input node x, output y
  real x = 0.0;
  real y = 0.0;
  real vs_last = 0.0;
  real vinj_last = 0.0;

  localparam real PI = 3.14159265358979;

  // Flicker source, three first-order sections a decade from 1 Hz to 215 kHz
  // Sections spaced by a ratio r in frequency, each with variance ln(r), sum to a
  // one-sided density of 1/f V^2/Hz. They are updated every 2 us only, so the
  // hold lifts the top of the band as much as the missing upper sections lower
  // it. The sum stays within 0.1 dB of 1/f from 20 Hz to 20 kHz.
  localparam integer SECTIONS = 17;
  localparam real SECTION_RATIO = 2.15443469;
  localparam real FLICKER_NS = 2000.0;

  real section[0:SECTIONS-1];
  real decay[0:SECTIONS-1];
  real spread[0:SECTIONS-1];
  real flicker = 0.0;
  integer flicker_steps;
  integer flicker_count = 0;
  logic flicker_ready = 1'b0;

  initial flicker_steps = (FLICKER_NS < STEP_NS) ? 1 : $rtoi(FLICKER_NS / STEP_NS + 0.5);

  assign vout_diff = y;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Advance the unit 1/f source by one update
  // Each section starts from its stationary spread, so no slow settling is left.
  task automatic update_flicker();
    real interval, pole, sum;
    integer k;
    if (!flicker_ready) begin
      interval = flicker_steps * STEP_NS * 1.0e-9;
      pole = 1.0;
      for (k = 0; k < SECTIONS; k = k + 1) begin
        decay[k] = $exp(-2.0 * PI * pole * interval);
        spread[k] = $sqrt($ln(SECTION_RATIO) * (1.0 - decay[k] * decay[k]));
        section[k] = $sqrt($ln(SECTION_RATIO)) * gauss();
        pole = pole * SECTION_RATIO;
      end
      flicker_ready = 1'b1;
    end
    sum = 0.0;
    for (k = 0; k < SECTIONS; k = k + 1) begin
      section[k] = decay[k] * section[k] + spread[k] * gauss();
      sum = sum + section[k];
    end
    flicker = sum;
  endtask

  // Working values of one step
  // They are static, since Icarus runs a block with local variables about a
  // seventh slower.
  real dt, vs, vinj, dvs, dvinj, a0, wu, dy, dx, vn, density, corner;

  // Integrate the charge amplifier
  // (CS + CF + CX) dx/dt = CS dvs/dt + CINJ dvinj/dt - CF dy/dt - G (x + y)
  // dy/dt = wu x - (wu / A0) y
  always #(STEP_NS) begin
    dt = STEP_NS * 1.0e-9;
    vs = vsp - vsn;
    vinj = (inj_p ? vstep : 0.0) - (inj_n ? vstep : 0.0);
    dvs = vs - vs_last;
    dvinj = vinj - vinj_last;
    vs_last = vs;
    vinj_last = vinj;

    a0 = seg_on ? a0_hi : a0_lo;
    wu = 2.0 * PI * (seg_on ? gbw_hi : gbw_lo);

    // White part up to half the step rate, flicker part from the sections
    density = seg_on ? noise_hi : noise_lo;
    corner = seg_on ? flicker_hi : flicker_lo;
    vn = 0.0;
    if (density > 0.0) begin
      vn = density * $sqrt(0.5 / dt) * $dist_normal(seed, 0, 1000000) / 1.0e6;
      if (corner > 0.0) begin
        if (flicker_count == 0) update_flicker();
        flicker_count = (flicker_count + 1) % flicker_steps;
        vn = vn + density * $sqrt(corner) * flicker;
      end
    end

    if (amp_rst) begin
      x = 0.0;
      y = 0.0;
    end else begin
      dy = (wu * (x + vn) - (wu / a0) * y) * dt;
      dx = (CS * dvs + cinj * dvinj - cf * dy - g_pr * (x + y) * dt) / (CS + cf + cx);
      y = y + dy;
      x = x + dx;
    end
  end

endmodule
