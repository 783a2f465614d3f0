// Readout channel sequencer
`timescale 1ns / 1ns

module rdo_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       MODE,
    input  logic       TEST,
    input  logic [3:0] TRIM,
    input  logic       CMP_LO,
    input  logic       CMP_HI,
    input  logic       RAMP_END,
    output logic       AMP_RST,
    output logic       SEG_ON,
    output logic       SEG_CON,
    output logic [3:0] TRIM_EFF,
    output logic       INJ_P,
    output logic       INJ_N,
    output logic       CMP_CLK,
    output logic       CMP_EN,
    output logic       REF_SWAP,
    output logic       PASS,
    output logic       FAIL,
    output logic       DONE,
    output logic       PR_BOOST,
    output logic       PR_RAMP
);

  localparam logic [3:0] TRIM_MID = 4'd8;

  // Cycle counts of the power-up and the closing reset pulse
  localparam logic [5:0] POWER_UP_RELEASE = 6'd6;
  localparam logic [5:0] FINISH_RELEASE = 6'd5;

  // Pseudo-resistor ramp at power-up, counted from the AMP_RST release
  // The ramp ends on RAMP_END from the analog core, or at RAMP_LIMIT edges if that
  // never comes, so CLK may stop while the ramp runs.
  localparam int BOOST_HOLD = 10;
  localparam int RAMP_LIMIT = 9000;
  localparam int RAMP_SETTLE = 10;

  // Widen the cycle counter to reach RAMP_LIMIT, because it also times the ramp
  localparam int CYCLE_BITS = $clog2(RAMP_LIMIT + 1);

  // Test cycles, counted from the edge that starts the test
  localparam logic [5:0] HIGH_POS_RELEASE = 6'd6;
  localparam logic [5:0] HIGH_NEG_RELEASE = 6'd11;
  localparam logic [5:0] LOW_MODE_ENTRY = 6'd14;
  localparam logic [5:0] LOW_POS_RELEASE = 6'd20;
  localparam logic [5:0] LOW_NEG_RELEASE = 6'd25;
  localparam logic [5:0] LAST_SAMPLE = 6'd28;

  typedef enum logic [1:0] {
    POWER_UP,
    IDLE,
    SELF_TEST,
    FINISH
  } phase_t;

  phase_t     phase;
  logic [CYCLE_BITS-1:0] cycle, ramp_edge;
  logic       reset_meta, reset_n;
  logic       mode_meta, mode_sync;
  logic       test_meta, test_sync, test_armed;
  logic [3:0] trim_meta, trim_sync;
  logic       force_mode, test_high, test_mode, seg_hold, steps_ok;
  logic       mode_target, mode_settled, abort;
  logic       release_cycle, swap_cycle, strobe_cycle, sample_cycle;
  logic       sample_ok, power_up_release;
  logic       ramp_meta, ramp_sync, ramp_cut;
  logic [$clog2(RAMP_SETTLE + 1)-1:0] settle;

  // Release reset on a clock edge, assert it at once
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // Synchronise the pins
  // RAMP_END is dropped while PR_BOOST is high, because samples of the empty capacitor
  // would otherwise still be in the synchroniser when the boost ends and cut the ramp at once.
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
      test_meta <= 1'b0;
      test_sync <= 1'b0;
      trim_meta <= TRIM_MID;
      trim_sync <= TRIM_MID;
      ramp_meta <= 1'b0;
      ramp_sync <= 1'b0;
    end else begin
      mode_meta <= MODE;
      mode_sync <= mode_meta;
      test_meta <= TEST;
      test_sync <= test_meta;
      trim_meta <= TRIM;
      trim_sync <= trim_meta;
      ramp_meta <= RAMP_END && !PR_BOOST;
      ramp_sync <= ramp_meta;
    end
  end

  assign abort        = !test_sync || mode_sync != test_mode;
  assign mode_target  = force_mode ? test_high : mode_sync;
  assign mode_settled = !seg_hold && SEG_ON == mode_target && SEG_CON == mode_target;

  // Step segment B one control at a time, two cycles apart
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      SEG_ON   <= 1'b0;
      SEG_CON  <= 1'b0;
      seg_hold <= 1'b0;
    end else if (seg_hold) begin
      seg_hold <= 1'b0;
    end else if (mode_target && !SEG_ON) begin
      SEG_ON   <= 1'b1;
      seg_hold <= 1'b1;
    end else if (mode_target && !SEG_CON) begin
      SEG_CON  <= 1'b1;
      seg_hold <= 1'b1;
    end else if (!mode_target && SEG_CON) begin
      SEG_CON  <= 1'b0;
      seg_hold <= 1'b1;
    end else if (!mode_target && SEG_ON) begin
      SEG_ON   <= 1'b0;
      seg_hold <= 1'b1;
    end
  end

  // Force the mid code during the test, else take a code seen on two edges
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      TRIM_EFF <= TRIM_MID;
    end else if (force_mode) begin
      TRIM_EFF <= TRIM_MID;
    end else if (trim_meta == trim_sync) begin
      TRIM_EFF <= trim_sync;
    end
  end

  // Decode the step cycles
  always_comb begin
    case (cycle)
      HIGH_POS_RELEASE, HIGH_NEG_RELEASE, LOW_POS_RELEASE, LOW_NEG_RELEASE: release_cycle = 1'b1;
      default: release_cycle = 1'b0;
    endcase
  end

  always_comb begin
    swap_cycle   = 1'b0;
    strobe_cycle = 1'b0;
    sample_cycle = 1'b0;
    case (cycle)
      HIGH_POS_RELEASE + 6'd1, HIGH_NEG_RELEASE + 6'd1,
      LOW_POS_RELEASE + 6'd1, LOW_NEG_RELEASE + 6'd1: swap_cycle = 1'b1;
      HIGH_POS_RELEASE + 6'd2, HIGH_NEG_RELEASE + 6'd2,
      LOW_POS_RELEASE + 6'd2, LOW_NEG_RELEASE + 6'd2: strobe_cycle = 1'b1;
      HIGH_POS_RELEASE + 6'd3, HIGH_NEG_RELEASE + 6'd3,
      LOW_POS_RELEASE + 6'd3, LOW_NEG_RELEASE + 6'd3: sample_cycle = 1'b1;
      default: ;
    endcase
  end

  // Count the ramp edges from the release, which is edge 0 of the ramp
  assign power_up_release = AMP_RST && cycle >= POWER_UP_RELEASE && mode_settled;
  assign ramp_edge        = AMP_RST ? '0 : cycle;

  // The detector reads the empty capacitor as an ended ramp, so it counts only once the boost has fallen
  assign ramp_cut = !PR_BOOST && (ramp_sync || ramp_edge >= RAMP_LIMIT);

  // Both comparators read inverted while the thresholds are swapped
  assign sample_ok = (CMP_LO ^ REF_SWAP) && (CMP_HI ^ REF_SWAP);

  // Run power-up, idle, self-test and the closing reset pulse
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      phase      <= POWER_UP;
      cycle      <= '0;
      AMP_RST    <= 1'b1;
      INJ_P      <= 1'b0;
      INJ_N      <= 1'b0;
      CMP_CLK    <= 1'b0;
      CMP_EN     <= 1'b0;
      REF_SWAP   <= 1'b0;
      PASS       <= 1'b0;
      FAIL       <= 1'b0;
      DONE       <= 1'b0;
      PR_BOOST   <= 1'b1;
      PR_RAMP    <= 1'b1;
      settle     <= '0;
      force_mode <= 1'b0;
      test_high  <= 1'b0;
      test_mode  <= 1'b0;
      test_armed <= 1'b0;
      steps_ok   <= 1'b0;
    end else begin
      // Arm on TEST low after power-up, so a pin held high from reset never starts a test
      if (!test_sync && phase != POWER_UP) test_armed <= 1'b1;

      case (phase)
        POWER_UP: begin
          if (cycle != '1) cycle <= cycle + 1'b1;
          if (power_up_release) begin
            AMP_RST <= 1'b0;
            cycle   <= CYCLE_BITS'(1);
          end

          // Hold the boost, cut the ramp, then settle
          if (power_up_release || !AMP_RST) begin
            if (ramp_edge >= BOOST_HOLD) PR_BOOST <= 1'b0;
            if (ramp_cut) PR_RAMP <= 1'b0;
            // Raise DONE on the RAMP_SETTLE-th edge after the cut
            if (!PR_RAMP) begin
              if (settle != RAMP_SETTLE - 1) settle <= settle + 1'b1;
              else begin
                DONE  <= 1'b1;
                phase <= IDLE;
              end
            end
          end
        end

        IDLE: begin
          if (test_sync && test_armed) begin
            phase      <= SELF_TEST;
            test_armed <= 1'b0;
            test_mode  <= mode_sync;
            cycle      <= CYCLE_BITS'(1);
            DONE       <= 1'b0;
            PASS       <= 1'b0;
            FAIL       <= 1'b0;
            steps_ok   <= 1'b1;
            force_mode <= 1'b1;
            test_high  <= 1'b1;
            CMP_EN     <= 1'b1;
            AMP_RST    <= 1'b1;
            INJ_P      <= 1'b0;
            INJ_N      <= 1'b1;
            REF_SWAP   <= 1'b0;
          end
        end

        SELF_TEST: begin
          cycle <= cycle + 1'b1;
          if (abort || cycle == LAST_SAMPLE) begin
            // End or abort with the injector idle under reset, so no step is left on Cf
            if (abort) steps_ok <= 1'b0;
            else steps_ok <= steps_ok && sample_ok;
            phase      <= FINISH;
            cycle      <= CYCLE_BITS'(1);
            AMP_RST    <= 1'b1;
            INJ_P      <= 1'b0;
            INJ_N      <= 1'b0;
            CMP_CLK    <= 1'b0;
            CMP_EN     <= 1'b0;
            REF_SWAP   <= 1'b0;
            force_mode <= 1'b0;
          end else begin
            if (release_cycle) AMP_RST <= 1'b0;

            // Swap the injector at once, positive steps first
            if (swap_cycle) begin
              INJ_P <= INJ_N;
              INJ_N <= INJ_P;
            end

            if (strobe_cycle) CMP_CLK <= 1'b1;

            // Take the verdicts, then reset for the next step
            if (sample_cycle) begin
              steps_ok <= steps_ok && sample_ok;
              CMP_CLK  <= 1'b0;
              AMP_RST  <= 1'b1;
              REF_SWAP <= !REF_SWAP;
            end

            if (cycle == LOW_MODE_ENTRY) test_high <= 1'b0;
          end
        end

        FINISH: begin
          if (cycle != '1) cycle <= cycle + 1'b1;
          if (AMP_RST) begin
            if (cycle >= FINISH_RELEASE && mode_settled) AMP_RST <= 1'b0;
          end else begin
            DONE  <= 1'b1;
            PASS  <= steps_ok;
            FAIL  <= !steps_ok;
            phase <= IDLE;
          end
        end

      endcase
    end
  end

endmodule
