// Block parameters of the model testbenches
// The testbench that includes this declares TB_NAME, PI, STEP_NS, missing and dut.

// Read one parameter, count it if absent
function automatic real take(input string name);
  real v;
  if (!$value$plusargs({name, "=%f"}, v)) begin
    $display("%s: parameter %s is missing", TB_NAME, name);
    missing = missing + 1;
    v = 0.0;
  end
  return v;
endfunction

// Share of the loop error that one step corrects
function automatic real loop_step(input real gbw);
  return 2.0 * PI * gbw * STEP_NS * 1.0e-9 * dut.cf / (dut.CS + dut.cf + dut.cx);
endfunction

// Load the block runs' parameters into the model, the noise densities into the caller's
task automatic load_block(output real noise_hi, output real noise_lo);
  dut.cf = take("cf");
  dut.cx = take("cx");
  dut.cinj = take("cinj");
  dut.g_pr = take("g_pr");
  dut.a0_hi = take("a0_hi");
  dut.a0_lo = take("a0_lo");
  dut.gbw_hi = take("gbw_hi");
  dut.gbw_lo = take("gbw_lo");
  noise_hi = take("noise_hi");
  noise_lo = take("noise_lo");
  dut.flicker_hi = take("flicker_hi");
  dut.flicker_lo = take("flicker_lo");
endtask

// Stop on a missing parameter or on a step too long for the loop
// Past a share of 1 the loop rings from step to step, and past 2 it diverges.
task automatic check_block();
  if (missing != 0) $fatal(1, "%s: %0d parameters missing", TB_NAME, missing);
  if (loop_step(dut.gbw_hi) > 1.0 || loop_step(dut.gbw_lo) > 1.0)
    $fatal(1, "%s: a %.1f ns step is too long for a loop of %.3g and %.3g per step", TB_NAME, STEP_NS,
           loop_step(dut.gbw_hi), loop_step(dut.gbw_lo));
endtask
