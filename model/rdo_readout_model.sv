// Readout channel real-number model
`timescale 1ns / 1ps

module rdo_readout_model #(
    parameter real CS = 1.0e-12,
    parameter real CP = 0.5e-12,
    parameter real VSTEP = 0.4,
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
  real g_pr = 5e-13;
  real a0_hi = 1.0e4;
  real a0_lo = 1.0e4;
  real gbw_hi = 20e6;
  real gbw_lo = 10e6;
  real noise_hi = 0.0;  // V/sqrt(Hz) at the OTA input
  real noise_lo = 0.0;
  integer seed = 1;

  // Differential state: input node x, output y
  real x = 0.0;
  real y = 0.0;
  real vs_last = 0.0;
  real vinj_last = 0.0;

  localparam real PI = 3.14159265358979;

  assign vout_diff = y;

  // Integrate the charge amplifier
  // (CS + CF + CX) dx/dt = CS dvs/dt + CINJ dvinj/dt - CF dy/dt - G (x + y)
  // dy/dt = wu x - (wu / A0) y
  always #(STEP_NS) begin
    real dt, vs, vinj, dvs, dvinj, a0, wu, dy, dx, vn, sigma;

    dt = STEP_NS * 1.0e-9;
    vs = vsp - vsn;
    vinj = (inj_p ? VSTEP : 0.0) - (inj_n ? VSTEP : 0.0);
    dvs = vs - vs_last;
    dvinj = vinj - vinj_last;
    vs_last = vs;
    vinj_last = vinj;

    a0 = seg_on ? a0_hi : a0_lo;
    wu = 2.0 * PI * (seg_on ? gbw_hi : gbw_lo);

    // Input-referred noise, white up to half the step rate
    sigma = (seg_on ? noise_hi : noise_lo) * $sqrt(0.5 / dt);
    vn = (sigma > 0.0) ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;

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
