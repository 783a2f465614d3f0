// Sequencer reset test
`timescale 1ns / 1ns

module rdo_seq_reset_tb;

  localparam int PERIOD = 10_000;

  logic       CLK = 1'b0;
  logic       RST_N = 1'bx;
  logic       MODE = 1'bx;
  logic       TEST = 1'bx;
  logic [3:0] TRIM = 4'bx;
  logic       CMP_LO = 1'bx;
  logic       CMP_HI = 1'bx;
  logic       RAMP_END = 1'bx;
  logic       AMP_RST, SEG_ON, SEG_CON, INJ_P, INJ_N, CMP_CLK, CMP_EN, REF_SWAP;
  logic       PASS, FAIL, DONE, PR_BOOST, PR_RAMP;
  logic [3:0] TRIM_EFF;

  rdo_seq dut (.*);

  logic [16:0] outputs, unknown = '0;
  bit          clock_on = 1'b0;

  assign outputs = {AMP_RST, SEG_ON, SEG_CON, TRIM_EFF, INJ_P, INJ_N, CMP_CLK, CMP_EN, REF_SWAP, PASS, FAIL, DONE,
                    PR_BOOST, PR_RAMP};

  always #(PERIOD / 2) if (clock_on || CLK) CLK = !CLK;

  // Collect every output bit that reads x or z
  task automatic sample(input string when);
    logic [16:0] now;
    for (int i = 0; i < 17; i++) now[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
    $display("%s: outputs %b", when, outputs);
    unknown = unknown | now;
  endtask

  initial begin
    $display("rdo_seq_reset_tb: start");

    // Assert reset with the clock stopped and the inputs unknown
    #100;
    RST_N = 1'b0;
    #1000;
    sample("RST_N low, clock stopped");

    // Check reset with the clock running
    clock_on = 1'b1;
    repeat (5) @(posedge CLK);
    #1000;
    sample("RST_N low, clock running");

    // Check the outputs through power-up
    MODE   = 1'b1;
    TEST   = 1'b0;
    TRIM   = 4'd4;
    CMP_LO = 1'b0;
    CMP_HI = 1'b0;
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (20) begin
      @(posedge CLK);
      #1000;
      sample("after release");
    end

    // End the ramp from the detector
    // RAMP_END stays unknown through the boost, because the sequencer drops it until PR_BOOST falls.
    wait (PR_BOOST === 1'b0);
    #1000;
    RAMP_END = 1'b0;
    repeat (10) @(posedge CLK);
    #1000;
    RAMP_END = 1'b1;
    repeat (20) begin
      @(posedge CLK);
      #1000;
      sample("after the ramp");
    end

    // Check reset arriving between clock edges with the clock then stopped
    @(negedge CLK);
    clock_on = 1'b0;
    #(PERIOD / 4);
    RST_N = 1'b0;
    MODE     = 1'bx;
    TEST     = 1'bx;
    TRIM     = 4'bx;
    RAMP_END = 1'bx;
    #1000;
    sample("RST_N low again, clock stopped");

    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
