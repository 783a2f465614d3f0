// Sequencer self-checking testbench
`timescale 1ns / 1ns

module rdo_seq_tb;

  localparam int PERIOD = 10_000;

  // Window edges in mV and the step scales of a moved step (3 dB)
  localparam real STEP_MV = 400.0;
  localparam real WINDOW_LOW_MV = 356.5;
  localparam real WINDOW_HIGH_MV = 448.8;
  localparam real NOMINAL = 1.0;
  localparam real TOO_HIGH = 1.4125;
  localparam real TOO_LOW = 0.7079;

  // The preamps are taken as settled this long after CMP_EN
  localparam int PREAMP_SETTLE_NS = 40_000;

  // Power-up edges, counted from the rise of RST_N
  localparam int RELEASE_EDGE = 8;
  localparam int BOOST_EDGE = 18;
  localparam int LIMIT_EDGE = 9008;
  localparam int SETTLE_EDGES = 10;

  // Ramp lengths from the fall of PR_BOOST to the rise of RAMP_END
  // Each lies half a period off the edges, so no rise of RAMP_END races a CLK edge.
  localparam int RAMP_TYPICAL_NS = 7_005_000;
  localparam int RAMP_LONG_NS = 36_005_000;
  localparam int NEVER = 0;

  // Detector charge time after the rise of PR_BOOST
  localparam int CHARGE_NS = 50_000;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       MODE = 1'b0;
  logic       TEST = 1'b0;
  logic [3:0] TRIM = 4'd3;
  logic       CMP_LO = 1'b0;
  logic       CMP_HI = 1'b0;
  logic       RAMP_END = 1'b1;
  logic       AMP_RST, SEG_ON, SEG_CON, INJ_P, INJ_N, CMP_CLK, CMP_EN, REF_SWAP;
  logic       PASS, FAIL, DONE, PR_BOOST, PR_RAMP;
  logic [3:0] TRIM_EFF;

  rdo_seq dut (.*);

  int failures = 0;
  int edge_count = 0;
  bit clock_on = 1'b1;
  bit checking = 1'b0;

  // Stop the clock only while it is low
  always #(PERIOD / 2) if (clock_on || CLK) CLK = !CLK;

  // Count edges before any register updates
  always @(posedge CLK) edge_count = edge_count + 1;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL at %0t ns, edge %0d: %s", $time, edge_count, what);
    end
  endtask

  // Comparator model: each step reads as nominal, too high or too low
  real  step_scale[4];
  real  output_mv, preset;
  int   strobe_index;
  logic [1:0] strobe_segments[4];
  time  enable_time;

  always @(posedge CMP_EN) begin
    strobe_index = 0;
    enable_time  = $time;
  end

  always @(negedge AMP_RST) preset = (INJ_P ? 1.0 : 0.0) - (INJ_N ? 1.0 : 0.0);

  always @(posedge CMP_CLK) begin
    real low_edge, high_edge, scale;
    scale = (strobe_index < 4) ? step_scale[strobe_index] : NOMINAL;
    if (AMP_RST) output_mv = 0.0;
    else output_mv = STEP_MV / 2.0 * scale * ((INJ_P ? 1.0 : 0.0) - (INJ_N ? 1.0 : 0.0) - preset);

    // Swapped thresholds turn both windows over
    low_edge  = REF_SWAP ? -WINDOW_LOW_MV : WINDOW_LOW_MV;
    high_edge = REF_SWAP ? WINDOW_HIGH_MV : -WINDOW_HIGH_MV;
    if (CMP_EN && $time - enable_time >= PREAMP_SETTLE_NS) begin
      CMP_LO = output_mv > low_edge;
      CMP_HI = -output_mv > high_edge;
    end else begin
      CMP_LO = 1'b0;
      CMP_HI = 1'b0;
    end
    if (strobe_index < 4) strobe_segments[strobe_index] = {SEG_ON, SEG_CON};
    strobe_index = strobe_index + 1;
  end

  // Make the verdicts unknown once the strobe ends, so a late sample shows
  always @(negedge CMP_CLK) begin
    #1;
    CMP_LO = 1'bx;
    CMP_HI = 1'bx;
  end

  // Ramp detector model
  // The detector reads the empty ramp capacitor as an ended ramp, so RAMP_END is high from the
  // rise of PR_BOOST until the capacitor has charged. A stale run is dropped by its number.
  int ramp_ns = RAMP_TYPICAL_NS;
  int charge_ns = CHARGE_NS;
  int charge_run = 0, ramp_run = 0;

  task automatic charge_capacitor(input int run);
    RAMP_END = 1'b1;
    #(charge_ns);
    if (run == charge_run) RAMP_END = 1'b0;
  endtask

  task automatic end_ramp(input int run);
    #(ramp_ns);
    if (run == ramp_run) RAMP_END = 1'b1;
  endtask

  always @(PR_BOOST) begin
    ramp_run = ramp_run + 1;
    if (PR_BOOST === 1'b1) begin
      charge_run = charge_run + 1;
      fork
        charge_capacitor(charge_run);
      join_none
    end else if (PR_BOOST === 1'b0 && ramp_ns != NEVER) begin
      fork
        end_ramp(ramp_run);
      join_none
    end
  end

  // End the charge half a period after an edge of a power-up from release_reset
  // release_reset drops RST_N on a falling CLK edge and releases it three periods later.
  function automatic int charge_after(input int index);
    return (index + 4) * PERIOD;
  endfunction

  // PR_RAMP falls two edges after the first edge that sees RAMP_END high
  function automatic int cut_edge(input int delay_ns);
    return BOOST_EDGE + delay_ns / PERIOD + 3;
  endfunction

  logic [16:0] output_state;
  assign output_state = {AMP_RST, SEG_ON, SEG_CON, TRIM_EFF, INJ_P, INJ_N, CMP_CLK, CMP_EN, REF_SWAP, PASS, FAIL,
                         DONE, PR_BOOST, PR_RAMP};

  // Record output changes as edge numbers from the rise of TEST
  int    base = 0;
  bit    tracing = 1'b0;
  string trace_amp_rst, trace_seg_on, trace_seg_con, trace_inj_p, trace_inj_n;
  string trace_cmp_clk, trace_cmp_en, trace_ref_swap, trace_pass, trace_fail;
  string trace_done, trace_trim, trace_pr_boost, trace_pr_ramp;

`define TRACE(signal, text) \
  always @(signal) if (tracing) text = {text, $sformatf(" %0d%s", edge_count - base, signal ? "+" : "-")};

  `TRACE(AMP_RST, trace_amp_rst)
  `TRACE(SEG_ON, trace_seg_on)
  `TRACE(SEG_CON, trace_seg_con)
  `TRACE(INJ_P, trace_inj_p)
  `TRACE(INJ_N, trace_inj_n)
  `TRACE(CMP_CLK, trace_cmp_clk)
  `TRACE(CMP_EN, trace_cmp_en)
  `TRACE(REF_SWAP, trace_ref_swap)
  `TRACE(PASS, trace_pass)
  `TRACE(FAIL, trace_fail)
  `TRACE(DONE, trace_done)
  `TRACE(PR_BOOST, trace_pr_boost)
  `TRACE(PR_RAMP, trace_pr_ramp)

  always @(TRIM_EFF) if (tracing) trace_trim = {trace_trim, $sformatf(" %0d=%0d", edge_count - base, TRIM_EFF)};

  task automatic start_trace();
    base           = edge_count + 1;
    trace_amp_rst  = "";
    trace_seg_on   = "";
    trace_seg_con  = "";
    trace_inj_p    = "";
    trace_inj_n    = "";
    trace_cmp_clk  = "";
    trace_cmp_en   = "";
    trace_ref_swap = "";
    trace_pass     = "";
    trace_fail     = "";
    trace_done     = "";
    trace_trim     = "";
    trace_pr_boost = "";
    trace_pr_ramp  = "";
    tracing        = 1'b1;
  endtask

  task automatic expect_trace(input string name, input string got, input string want);
    string expected;
    expected = "";
    if (want.len() > 0) expected = {" ", want};
    check(got == expected, $sformatf("%s changed at \"%s\", expected \"%s\"", name, got, expected));
  endtask

  // Protocol rules, checked just after every clock edge
  logic last_amp_rst = 1'b1, last_inj_p = 1'b0, last_inj_n = 1'b0, last_cmp_clk = 1'b0;
  logic last_seg_on = 1'b0, last_seg_con = 1'b0;
  int   reset_edge = 0, segment_edge = -99, release_edge = -99, injector_edge = -99;
  time  amp_rise_time = 0, amp_fall_time = 0, swap_time = 0;

  always @(posedge AMP_RST) amp_rise_time = $time;
  always @(negedge AMP_RST) amp_fall_time = $time;

  always @(posedge CLK) begin
    #1;
    if (checking) begin
      check(!(SEG_CON && !SEG_ON), "SEG_CON is on with SEG_ON off");
      check(!(INJ_P && INJ_N), "both injector controls are on");
      check(!CMP_CLK || CMP_EN, "CMP_CLK is on with the preamps off");
      check(!PR_BOOST || PR_RAMP, "PR_BOOST is on with PR_RAMP off");
      check(!CMP_EN || !PR_RAMP, "preamps on during the pseudo-resistor ramp");

      // One segment control at a time, two cycles apart, except under RST_N
      if (SEG_ON != last_seg_on || SEG_CON != last_seg_con) begin
        if (RST_N) begin
          check(edge_count - segment_edge >= 2, "segment controls change less than two cycles apart");
          check(!(SEG_ON != last_seg_on && SEG_CON != last_seg_con), "both segment controls change at once");
        end
        segment_edge = edge_count;
      end

      // Reset pulses last two cycles or more, and end with the segments settled
      if (AMP_RST && !last_amp_rst) reset_edge = edge_count;
      if (!AMP_RST && last_amp_rst) begin
        check(edge_count - reset_edge >= 2, "AMP_RST pulse shorter than two cycles");
        check(edge_count - segment_edge >= 2, "AMP_RST released within two cycles of a segment change");
        check(CMP_EN || (!INJ_P && !INJ_N), "AMP_RST released with the injector away from idle outside a test");
        release_edge = edge_count;
      end

      // Out of reset the injector only swaps, and a cycle after the release
      if (INJ_P != last_inj_p || INJ_N != last_inj_n) begin
        if (!AMP_RST) begin
          check(INJ_P == last_inj_n && INJ_N == last_inj_p && INJ_P != INJ_N,
                "injector moves out of reset without a swap from a preset level");
          check(edge_count - release_edge >= 1, "injector swaps less than a cycle after the reset release");
          check(TRIM_EFF == 4'd8, "injection with the trim away from the mid code");
          swap_time = $time;
        end
        injector_edge = edge_count;
      end

      // Strobe a settled step
      if (CMP_CLK && !last_cmp_clk) begin
        check(!AMP_RST, "strobe under reset");
        check(edge_count - injector_edge >= 1, "strobe less than a cycle after the injection");
        check(edge_count - segment_edge >= 4, "strobe within four cycles of a segment change");
        check(TRIM_EFF == 4'd8, "strobe with the trim away from the mid code");
      end
    end
    last_amp_rst = AMP_RST;
    last_inj_p   = INJ_P;
    last_inj_n   = INJ_N;
    last_cmp_clk = CMP_CLK;
    last_seg_on  = SEG_ON;
    last_seg_con = SEG_CON;
  end

  // The boost and the ramp come back only with RST_N
  always @(posedge PR_BOOST) check(!RST_N, "PR_BOOST rose with RST_N high");
  always @(posedge PR_RAMP) check(!RST_N, "PR_RAMP rose with RST_N high");

  // DONE only after a reset pulse that began after the last injection
  always @(posedge DONE) begin
    #1;
    check(!PR_BOOST && !PR_RAMP, "DONE before the ramp cut");
    check(!INJ_P && !INJ_N, "DONE with the injector away from idle");
    check(!AMP_RST, "DONE under reset");
    check(amp_rise_time > swap_time, "no reset pulse after the last injection");
    check(amp_fall_time > amp_rise_time && amp_fall_time < $time, "DONE before the reset release");
    check(!CMP_EN && !CMP_CLK && !REF_SWAP, "DONE with the comparators still on");
  end

  task automatic after_edges(input int count);
    repeat (count) @(posedge CLK);
    #1;
  endtask

  // Step past the counter and the register updates of each edge
  task automatic at_edge(input int index);
    while (edge_count < base + index) begin
      @(posedge CLK);
      #1;
    end
  endtask

  task automatic wait_done(input int limit);
    int count = 0;
    while (!DONE && count < limit) begin
      after_edges(1);
      count = count + 1;
    end
    check(DONE, "DONE never rose");
  endtask

  // Hold RST_N low for three edges, then release it with the trace started
  task automatic release_reset(input logic mode, input logic [3:0] trim);
    @(negedge CLK);
    RST_N = 1'b0;
    MODE  = mode;
    TRIM  = trim;
    #1;
    check(AMP_RST && PR_BOOST && PR_RAMP && !INJ_P && !INJ_N && !CMP_EN && !CMP_CLK && !DONE && !PASS && !FAIL,
          "outputs not at their reset levels");
    after_edges(3);
    check(AMP_RST && PR_BOOST && PR_RAMP && !DONE, "reset levels not held while RST_N is low");
    @(negedge CLK);
    start_trace();
    RST_N = 1'b1;
  endtask

  // Check AMP_RST, the boost, the ramp cut and DONE against the cut edge
  task automatic expect_power_up(input int cut);
    expect_trace("AMP_RST", trace_amp_rst, $sformatf("%0d-", RELEASE_EDGE));
    expect_trace("PR_BOOST", trace_pr_boost, $sformatf("%0d-", BOOST_EDGE));
    expect_trace("PR_RAMP", trace_pr_ramp, $sformatf("%0d-", cut));
    expect_trace("DONE", trace_done, $sformatf("%0d+", cut + SETTLE_EDGES));
  endtask

  // Release RST_N and check the power-up timing with a typical ramp
  task automatic power_up(input logic mode, input logic [3:0] trim);
    int cut;
    ramp_ns   = RAMP_TYPICAL_NS;
    charge_ns = CHARGE_NS;
    cut       = cut_edge(ramp_ns);
    release_reset(mode, trim);
    at_edge(cut + SETTLE_EDGES + 3);
    expect_power_up(cut);
    if (mode) begin
      expect_trace("SEG_ON", trace_seg_on, "4+");
      expect_trace("SEG_CON", trace_seg_con, "6+");
    end else begin
      expect_trace("SEG_ON", trace_seg_on, "");
      expect_trace("SEG_CON", trace_seg_con, "");
    end
    if (trim == 4'd8) expect_trace("TRIM_EFF", trace_trim, "");
    else expect_trace("TRIM_EFF", trace_trim, $sformatf("4=%0d", trim));
    check(!CMP_EN && !INJ_P && !INJ_N, "comparators or injector on after power-up");
    tracing = 1'b0;
  endtask

  // Run one self-test from idle, each step scaled as given
  task automatic self_test(input real s0, input real s1, input real s2, input real s3);
    step_scale[0] = s0;
    step_scale[1] = s1;
    step_scale[2] = s2;
    step_scale[3] = s3;
    @(negedge CLK);
    start_trace();
    TEST = 1'b1;
    at_edge(40);
    @(negedge CLK);
    TEST = 1'b0;
    after_edges(4);
    tracing = 1'b0;
  endtask

  task automatic expect_sequence(input logic start_high, input logic [3:0] trim);
    expect_trace("AMP_RST", trace_amp_rst, "2+ 8- 11+ 13- 16+ 22- 25+ 27- 30+ 35-");
    expect_trace("INJ_P", trace_inj_p, "9+ 14- 23+ 28-");
    expect_trace("INJ_N", trace_inj_n, "2+ 9- 14+ 23- 28+ 30-");
    expect_trace("CMP_CLK", trace_cmp_clk, "10+ 11- 15+ 16- 24+ 25- 29+ 30-");
    expect_trace("CMP_EN", trace_cmp_en, "2+ 30-");
    expect_trace("REF_SWAP", trace_ref_swap, "11+ 16- 25+ 30-");
    expect_trace("DONE", trace_done, "2- 36+");
    expect_trace("PR_BOOST", trace_pr_boost, "");
    expect_trace("PR_RAMP", trace_pr_ramp, "");
    if (start_high) begin
      expect_trace("SEG_ON", trace_seg_on, "19- 31+");
      expect_trace("SEG_CON", trace_seg_con, "17- 33+");
    end else begin
      expect_trace("SEG_ON", trace_seg_on, "3+ 19-");
      expect_trace("SEG_CON", trace_seg_con, "5+ 17-");
    end
    if (trim == 4'd8) expect_trace("TRIM_EFF", trace_trim, "");
    else expect_trace("TRIM_EFF", trace_trim, $sformatf("3=8 31=%0d", trim));
    check(strobe_segments[0] == 2'b11 && strobe_segments[1] == 2'b11, "high-mode steps not in high mode");
    check(strobe_segments[2] == 2'b00 && strobe_segments[3] == 2'b00, "low-mode steps not in low mode");
  endtask

  real scales[3];
  string scale_names[3];
  int charge_edges[3] = '{BOOST_EDGE - 1, BOOST_EDGE, BOOST_EDGE + 1};
  int reset_points[5];
  logic [16:0] held;

  initial begin
    $display("rdo_seq_tb: start");
    checking = 1'b1;
    $display("rdo_seq_tb: PR_BOOST falls at edge %0d, PR_RAMP two edges after RAMP_END is sampled high",
             BOOST_EDGE);

    $display("test: power-up in low and high mode");
    power_up(1'b0, 4'd3);
    power_up(1'b1, 4'd11);
    power_up(1'b0, 4'd8);

    $display("test: a long ramp ends on RAMP_END before the watchdog");
    ramp_ns = RAMP_LONG_NS;
    release_reset(1'b0, 4'd8);
    at_edge(cut_edge(RAMP_LONG_NS) + SETTLE_EDGES + 3);
    expect_power_up(cut_edge(RAMP_LONG_NS));
    tracing = 1'b0;

    // A charge that lasts past the first edge after the boost ends the ramp there
    $display("test: RAMP_END high during the boost is ignored");
    foreach (charge_edges[i]) begin
      int cut;
      ramp_ns   = RAMP_TYPICAL_NS;
      charge_ns = charge_after(charge_edges[i]);
      cut       = (charge_edges[i] < BOOST_EDGE + 1) ? cut_edge(ramp_ns) : BOOST_EDGE + 3;
      release_reset(1'b0, 4'd8);
      at_edge(cut + SETTLE_EDGES + 3);
      expect_power_up(cut);
      tracing = 1'b0;
    end
    charge_ns = CHARGE_NS;

    $display("test: the watchdog ends the ramp when RAMP_END never rises");
    ramp_ns = NEVER;
    release_reset(1'b0, 4'd8);

    // Stop CLK for longer than the whole limit, which counts edges only
    at_edge(1000);
    @(negedge CLK);
    clock_on = 1'b0;
    #(30_000_000);
    check(PR_RAMP && !DONE, "the ramp ended while CLK was stopped");
    clock_on = 1'b1;
    at_edge(LIMIT_EDGE + SETTLE_EDGES + 3);
    expect_power_up(LIMIT_EDGE);
    tracing = 1'b0;

    $display("test: a RAMP_END pulse between two edges is missed, one across an edge ends the ramp");
    ramp_ns = NEVER;
    release_reset(1'b0, 4'd8);
    at_edge(100);
    #(2_000);
    RAMP_END = 1'b1;
    #(6_000);
    RAMP_END = 1'b0;
    at_edge(110);
    check(PR_RAMP && !DONE, "a RAMP_END pulse between edges 100 and 101 ended the ramp");
    at_edge(120);
    #(7_000);
    RAMP_END = 1'b1;
    #(5_000);
    RAMP_END = 1'b0;
    at_edge(121 + 2 + SETTLE_EDGES + 3);
    expect_power_up(121 + 2);
    tracing = 1'b0;

    $display("test: CLK stopped through the whole ramp");
    ramp_ns = RAMP_TYPICAL_NS;
    release_reset(1'b0, 4'd8);
    at_edge(BOOST_EDGE);
    @(negedge CLK);
    clock_on = 1'b0;
    held = output_state;
    #(RAMP_TYPICAL_NS + 1_000_000);
    check(RAMP_END === 1'b1, "RAMP_END did not rise while CLK was stopped");
    check(held == output_state, "outputs moved while CLK was stopped through the ramp");
    clock_on = 1'b1;

    // The first edge after the stop is edge 19
    at_edge(BOOST_EDGE + 3 + SETTLE_EDGES + 3);
    expect_power_up(BOOST_EDGE + 3);
    tracing = 1'b0;

    $display("test: CLK stopped in the middle of the ramp");
    release_reset(1'b0, 4'd8);
    at_edge(300);
    @(negedge CLK);
    clock_on = 1'b0;
    held = output_state;
    #(10 * PERIOD);
    MODE = 1'b1;
    TRIM = 4'd14;
    #(RAMP_TYPICAL_NS);
    check(RAMP_END === 1'b1, "RAMP_END did not rise while CLK was stopped");
    check(held == output_state, "outputs moved while CLK was stopped in the ramp");
    MODE = 1'b0;
    TRIM = 4'd8;
    clock_on = 1'b1;
    at_edge(303 + SETTLE_EDGES + 3);
    expect_power_up(303);
    tracing = 1'b0;

    // Reset in the boost, just after it, in the ramp, in the synchroniser delay and in the settling
    $display("test: RST_N during the ramp restarts it at once");
    reset_points = '{12, BOOST_EDGE, 400, cut_edge(RAMP_TYPICAL_NS) - 1, cut_edge(RAMP_TYPICAL_NS) + 4};
    foreach (reset_points[i]) begin
      ramp_ns = RAMP_TYPICAL_NS;
      release_reset(1'b0, 4'd8);
      at_edge(reset_points[i]);
      #(PERIOD / 4);
      RST_N = 1'b0;
      #1;
      check(AMP_RST && PR_BOOST && PR_RAMP && !DONE,
            $sformatf("RST_N after edge %0d did not restart the ramp at once", reset_points[i]));
      tracing = 1'b0;
      power_up(1'b0, 4'd8);
    end

    $display("test: TEST and MODE during the ramp");
    step_scale[0] = NOMINAL;
    step_scale[1] = NOMINAL;
    step_scale[2] = NOMINAL;
    step_scale[3] = NOMINAL;
    ramp_ns = RAMP_TYPICAL_NS;
    release_reset(1'b0, 4'd8);
    at_edge(BOOST_EDGE);
    @(negedge CLK);
    MODE = 1'b1;
    at_edge(BOOST_EDGE + 1);
    @(negedge CLK);
    TEST = 1'b1;
    at_edge(BOOST_EDGE + 4);
    @(negedge CLK);
    TEST = 1'b0;
    at_edge(cut_edge(ramp_ns) - 3);
    @(negedge CLK);
    MODE = 1'b0;

    // The last rise of TEST that DONE still hides
    at_edge(cut_edge(ramp_ns) + SETTLE_EDGES - 2);
    @(negedge CLK);
    TEST = 1'b1;
    at_edge(cut_edge(ramp_ns) + SETTLE_EDGES + 20);
    expect_power_up(cut_edge(ramp_ns));
    expect_trace("SEG_ON", trace_seg_on, $sformatf("%0d+ %0d-", BOOST_EDGE + 3, cut_edge(ramp_ns) + 2));
    expect_trace("SEG_CON", trace_seg_con, $sformatf("%0d+ %0d-", BOOST_EDGE + 5, cut_edge(ramp_ns)));
    expect_trace("AMP_RST", trace_amp_rst, $sformatf("%0d-", RELEASE_EDGE));
    expect_trace("CMP_EN", trace_cmp_en, "");
    expect_trace("PASS", trace_pass, "");
    expect_trace("FAIL", trace_fail, "");
    tracing = 1'b0;
    @(negedge CLK);
    TEST = 1'b0;
    after_edges(4);
    self_test(NOMINAL, NOMINAL, NOMINAL, NOMINAL);
    check(PASS && !FAIL && DONE, "test after TEST rose during the ramp did not pass");
    expect_sequence(1'b0, 4'd8);

    // A rise one edge later is seen low first, so it starts a test
    release_reset(1'b0, 4'd8);
    at_edge(cut_edge(ramp_ns) + SETTLE_EDGES - 1);
    @(negedge CLK);
    TEST = 1'b1;
    at_edge(cut_edge(ramp_ns) + SETTLE_EDGES + 40);
    expect_trace("DONE", trace_done, $sformatf("%0d+ %0d- %0d+", cut_edge(ramp_ns) + SETTLE_EDGES,
                                               cut_edge(ramp_ns) + SETTLE_EDGES + 2,
                                               cut_edge(ramp_ns) + SETTLE_EDGES + 36));
    expect_trace("PR_BOOST", trace_pr_boost, $sformatf("%0d-", BOOST_EDGE));
    expect_trace("PR_RAMP", trace_pr_ramp, $sformatf("%0d-", cut_edge(ramp_ns)));
    check(PASS && !FAIL, "test requested on the edge before DONE did not pass");
    tracing = 1'b0;
    @(negedge CLK);
    TEST = 1'b0;
    after_edges(4);

    // Start the idle tests from a fresh power-up with PASS clear
    power_up(1'b0, 4'd8);

    $display("test: mode change and trim follow in idle");
    @(negedge CLK);
    start_trace();
    MODE = 1'b1;
    at_edge(8);
    expect_trace("SEG_ON", trace_seg_on, "2+");
    expect_trace("SEG_CON", trace_seg_con, "4+");
    expect_trace("AMP_RST", trace_amp_rst, "");
    @(negedge CLK);
    start_trace();
    MODE = 1'b0;
    TRIM = 4'd12;
    at_edge(8);
    expect_trace("SEG_CON", trace_seg_con, "2-");
    expect_trace("SEG_ON", trace_seg_on, "4-");
    expect_trace("TRIM_EFF", trace_trim, "2=12");
    expect_trace("AMP_RST", trace_amp_rst, "");
    expect_trace("PR_BOOST", trace_pr_boost, "");
    expect_trace("PR_RAMP", trace_pr_ramp, "");
    tracing = 1'b0;

    $display("test: self-test passes from low mode");
    TRIM = 4'd5;
    after_edges(4);
    self_test(NOMINAL, NOMINAL, NOMINAL, NOMINAL);
    expect_sequence(1'b0, 4'd5);
    expect_trace("PASS", trace_pass, "36+");
    expect_trace("FAIL", trace_fail, "");

    $display("test: self-test passes from high mode");
    MODE = 1'b1;
    after_edges(8);
    self_test(NOMINAL, NOMINAL, NOMINAL, NOMINAL);
    expect_sequence(1'b1, 4'd5);
    expect_trace("PASS", trace_pass, "2- 36+");
    expect_trace("FAIL", trace_fail, "");

    $display("test: each step moved out of the window fails");
    scales[0] = TOO_HIGH;
    scales[1] = TOO_LOW;
    scales[2] = 2.0;
    scale_names[0] = "too high";
    scale_names[1] = "too low";
    scale_names[2] = "far too high";
    for (int step = 0; step < 4; step++) begin
      for (int kind = 0; kind < 3; kind++) begin
        real s[4];
        for (int i = 0; i < 4; i++) s[i] = (i == step) ? scales[kind] : NOMINAL;
        self_test(s[0], s[1], s[2], s[3]);
        check(FAIL && !PASS && DONE, $sformatf("step %0d %s did not fail", step, scale_names[kind]));
        expect_trace("DONE", trace_done, "2- 36+");
      end
    end
    self_test(NOMINAL, NOMINAL, NOMINAL, NOMINAL);
    check(PASS && !FAIL && DONE, "nominal test after failures did not pass");

    $display("test: a trim change waits for the end of the test");
    MODE = 1'b0;
    TRIM = 4'd5;
    after_edges(8);
    step_scale[0] = NOMINAL;
    step_scale[1] = NOMINAL;
    step_scale[2] = NOMINAL;
    step_scale[3] = NOMINAL;
    @(negedge CLK);
    start_trace();
    TEST = 1'b1;
    at_edge(14);
    @(negedge CLK);
    TRIM = 4'd10;
    at_edge(40);
    expect_trace("TRIM_EFF", trace_trim, "3=8 31=10");
    expect_trace("SEG_ON", trace_seg_on, "3+ 19-");
    expect_trace("SEG_CON", trace_seg_con, "5+ 17-");
    expect_trace("DONE", trace_done, "2- 36+");
    check(PASS && !FAIL, "test with a late trim change did not pass");
    tracing = 1'b0;
    @(negedge CLK);
    TEST = 1'b0;
    TRIM = 4'd5;
    after_edges(8);

    $display("test: a MODE change aborts the test at every cycle");
    for (int change = 1; change <= 33; change++) begin
      logic user_mode;
      user_mode = change % 2;
      MODE = !user_mode;
      after_edges(8);
      @(negedge CLK);
      start_trace();
      TEST = 1'b1;
      at_edge(change - 1);
      @(negedge CLK);
      MODE = user_mode;
      if (change + 2 <= 30) begin
        at_edge(change + 2);
        check(AMP_RST && !INJ_P && !INJ_N && !CMP_EN && !CMP_CLK,
              $sformatf("MODE change before edge %0d did not idle the injector under reset", change));
      end
      wait_done(40);
      if (change <= 28) check(FAIL && !PASS, $sformatf("test with MODE changed before edge %0d did not fail", change));
      else check(PASS && !FAIL, $sformatf("test with MODE changed before edge %0d did not pass", change));
      check(SEG_ON == user_mode && SEG_CON == user_mode && TRIM_EFF == 4'd5,
            $sformatf("new mode not taken under the closing reset after a change before edge %0d", change));
      expect_trace("PR_BOOST", trace_pr_boost, "");
      expect_trace("PR_RAMP", trace_pr_ramp, "");
      after_edges(2);
      check(!CMP_EN && !AMP_RST && DONE, "a MODE change started another test");
      @(negedge CLK);
      TEST = 1'b0;
      after_edges(4);
      tracing = 1'b0;
    end
    MODE = 1'b0;
    after_edges(8);

    $display("test: TEST rising during the closing reset starts the next test");
    self_test(NOMINAL, NOMINAL, NOMINAL, NOMINAL);
    @(negedge CLK);
    start_trace();
    TEST = 1'b1;
    at_edge(10);
    @(negedge CLK);
    TEST = 1'b0;
    at_edge(14);
    @(negedge CLK);
    TEST = 1'b1;
    at_edge(60);
    check(PASS && !FAIL && DONE, "test requested during the closing reset did not run and pass");
    expect_trace("DONE", trace_done, "2- 19+ 20- 54+");
    tracing = 1'b0;
    @(negedge CLK);
    TEST = 1'b0;
    after_edges(8);

    $display("test: TEST held high runs the test once");
    @(negedge CLK);
    TEST = 1'b1;
    after_edges(60);
    check(DONE && !CMP_EN && !AMP_RST, "test restarted while TEST stayed high");
    @(negedge CLK);
    TEST  = 1'b0;
    MODE  = 1'b0;
    TRIM  = 4'd5;
    after_edges(8);

    $display("test: TEST falling aborts at every cycle");
    for (int fall = 1; fall <= 33; fall++) begin
      @(negedge CLK);
      start_trace();
      TEST = 1'b1;
      at_edge(fall - 1);
      @(negedge CLK);
      TEST = 1'b0;
      if (fall + 2 <= 30) begin
        at_edge(fall + 2);
        check(AMP_RST && !INJ_P && !INJ_N && !CMP_EN && !CMP_CLK,
              $sformatf("abort at edge %0d did not idle the injector under reset", fall + 2));
      end
      wait_done(40);
      if (fall <= 28) check(FAIL && !PASS, $sformatf("test aborted before edge %0d did not fail", fall));
      else check(PASS && !FAIL, $sformatf("test with TEST falling before edge %0d did not pass", fall));
      check(SEG_ON == 1'b0 && SEG_CON == 1'b0 && TRIM_EFF == 4'd5, "user settings not restored after abort");
      expect_trace("PR_BOOST", trace_pr_boost, "");
      expect_trace("PR_RAMP", trace_pr_ramp, "");
      after_edges(4);
    end
    tracing = 1'b0;

    $display("test: outputs hold while CLK is stopped");
    @(negedge CLK);
    start_trace();
    TEST = 1'b1;
    at_edge(9);
    @(negedge CLK);
    clock_on = 1'b0;
    held = output_state;
    #(20 * PERIOD);
    MODE = 1'b1;
    TRIM = 4'd14;
    #(20 * PERIOD);
    check(held == output_state, "outputs moved while CLK was stopped");
    MODE = 1'b0;
    TRIM = 4'd5;
    clock_on = 1'b1;
    at_edge(40);
    check(PASS && !FAIL && DONE, "test with a stopped clock did not pass");
    expect_sequence(1'b0, 4'd5);
    @(negedge CLK);
    TEST = 1'b0;
    after_edges(4);

    $display("test: RST_N during a test");
    @(negedge CLK);
    start_trace();
    TEST = 1'b1;
    at_edge(12);
    #(PERIOD / 4);
    RST_N = 1'b0;
    #1;
    check(AMP_RST && !INJ_P && !INJ_N && !CMP_EN && !CMP_CLK && !REF_SWAP,
          "RST_N did not idle the injector under reset at once");
    check(!DONE && !PASS && !FAIL && !SEG_ON && !SEG_CON && TRIM_EFF == 4'd8, "RST_N did not clear the outputs");
    check(PR_BOOST && PR_RAMP, "RST_N did not restore the boost and the ramp at once");
    after_edges(3);
    check(AMP_RST && !CMP_EN, "reset not held while RST_N is low");
    tracing = 1'b0;
    power_up(1'b0, 4'd5);
    check(!CMP_EN && !PASS && !FAIL, "test resumed after RST_N");

    $display("test: TEST rising during power-up is ignored");
    @(negedge CLK);
    RST_N = 1'b0;
    TEST  = 1'b1;
    after_edges(2);
    @(negedge CLK);
    RST_N = 1'b1;
    after_edges(cut_edge(RAMP_TYPICAL_NS) + SETTLE_EDGES + 20);
    check(DONE && !CMP_EN && !PASS && !FAIL, "a test started from a rise before DONE");
    @(negedge CLK);
    TEST = 1'b0;
    after_edges(4);
    self_test(NOMINAL, NOMINAL, NOMINAL, NOMINAL);
    check(PASS && !FAIL && DONE, "test after power-up with TEST high did not pass");

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(60_000 * PERIOD);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
