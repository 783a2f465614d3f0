// Model mode change and self-test testbench
`timescale 1ns / 1ps

module rdo_readout_steps_tb;

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 10.0;
  localparam real CLOCK_NS = 10.0e3;
  localparam real SETTLE_NS = 20.0e6;
  localparam real HOLD_NS = 10.0e6;
  localparam real WINDOW_NS = 2.0e6;
  localparam real GAP_NS = 1.0e6;

  real vsp, vsn;
  logic amp_rst, seg_on, inj_p, inj_n;
  real vout;
  integer missing;
  real noise_hi, noise_lo;

  rdo_readout_model #(.STEP_NS(STEP_NS)) dut (
      .vsp(vsp), .vsn(vsn), .amp_rst(amp_rst), .seg_on(seg_on),
      .inj_p(inj_p), .inj_n(inj_n), .vout_diff(vout)
  );

  localparam string TB_NAME = "steps_tb";
  `include "rdo_readout_tb_block.svh"

  // Mean output over a window from now on
  task automatic average(input real length_ns, output real mean);
    real sum;
    integer k, steps;
    steps = $rtoi(length_ns / STEP_NS + 0.5);
    sum = 0.0;
    for (k = 0; k < steps; k = k + 1) begin
      #(STEP_NS);
      sum = sum + vout;
    end
    mean = sum / steps;
  endtask

  // Change the mode and report the step between the mean levels on each side
  task automatic change_mode(input logic high, input string name);
    real earlier, later;
    average(WINDOW_NS, earlier);
    seg_on = high;
    #(GAP_NS);
    average(WINDOW_NS, later);
    $display("steps_tb: %s at %.3f ms", name, ($realtime - WINDOW_NS - GAP_NS) * 1.0e-6);
    $display("step_%s_mv = %.4f", name, 1.0e3 * (later - earlier));
  endtask

  // One self-test step as the sequencer runs it, in clock cycles
  // Reset with the injector held, release, swap the injector a cycle later and
  // read the output at the strobe, one cycle after the swap.
  task automatic test_step(input string name);
    real earlier, step;
    logic p, n;
    amp_rst = 1;
    #(4 * CLOCK_NS);
    amp_rst = 0;
    #(CLOCK_NS);
    earlier = vout;
    p = inj_p;
    n = inj_n;
    inj_p = n;
    inj_n = p;
    #(CLOCK_NS);
    step = vout - earlier;
    $display("step_%s_mv = %.3f", name, 1.0e3 * step);
    #(CLOCK_NS);
  endtask

  real floor_first, floor_second;

  initial begin
    missing = 0;
    vsp = 0.0;
    vsn = 0.0;
    inj_p = 0;
    inj_n = 0;
    amp_rst = 1;
    seg_on = 1;

    // Load block parameters
    load_block(noise_hi, noise_lo);
    dut.noise_hi = noise_hi;
    dut.noise_lo = noise_lo;
    dut.vstep = take("vstep");
    check_block();

    // Start in high mode and settle
    #(10 * STEP_NS) amp_rst = 0;
    $display("steps_tb: high mode, settling %.0f ms", SETTLE_NS * 1.0e-6);
    #(SETTLE_NS - 2 * WINDOW_NS - GAP_NS);

    // Measure the same step with no change, as the floor the noise sets
    average(WINDOW_NS, floor_first);
    #(GAP_NS);
    average(WINDOW_NS, floor_second);
    $display("step_floor_mv = %.4f", 1.0e3 * (floor_second - floor_first));

    // Change to low mode and back
    change_mode(1'b0, "hi_to_lo");
    #(HOLD_NS);
    change_mode(1'b1, "lo_to_hi");
    #(HOLD_NS);

    // Run the self-test, both polarities in high mode, then in low mode
    $display("steps_tb: self-test at %.3f ms", $realtime * 1.0e-6);
    inj_p = 0;
    inj_n = 1;
    test_step("hi_pos");
    test_step("hi_neg");
    amp_rst = 1;
    seg_on = 0;
    #(5 * CLOCK_NS);
    test_step("lo_pos");
    test_step("lo_neg");

    // Finish idle under reset, then release in high mode
    amp_rst = 1;
    inj_p = 0;
    inj_n = 0;
    seg_on = 1;
    #(5 * CLOCK_NS);
    amp_rst = 0;
    #(HOLD_NS);
    $display("steps_tb: done at %.3f ms", $realtime * 1.0e-6);
    $finish;
  end

endmodule
