// =============================================================================
// adaplex_loop_tb.sv : sequencer in the loop with the modulator model
// =============================================================================
`timescale 1ns / 1ps

module adaplex_loop_tb;

  // ---------------------------------------------------------------------------
  // Clock, run length and inputs
  // ---------------------------------------------------------------------------
  localparam realtime HALF         = 14.901161;   // half of 1/33.554432 MHz
  localparam realtime TICK         = 2.0 * HALF;
  localparam int      FRAMES       = 256;
  localparam real     VFS          = 0.5;
  localparam real     DENSITY_TOL  = 0.05;

  // Use case 1 in full scale
  localparam real INPUT1 = 0.5;
  localparam real INPUT2 = -0.25;
  localparam real INPUT3 = 0.125;

  // Overload of channel 1 after the use case, as in the stepped-overload bench
  localparam real OVERLOAD       = 1.2;
  localparam int  OVERLOAD_FRAMES = 24;
  localparam int  AFTER_FRAMES    = 160;
  localparam int  RECOVERY_WINDOW = 16;
  localparam real RECOVERY_TOL    = 0.125;

  real input1 = INPUT1;

  // ---------------------------------------------------------------------------
  // Sequencer and model
  // ---------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp;
  wire  [39:0] dout;

  adaplex_seq_cosim sequencer (
    .din       ({clk, rst_n, cmp}),
    .dout_high (dout[32:16]),
    .dout_low  (dout[15:0]),
    .dout_bank (dout[39:33])
  );

  `include "adaplex_tb.svh"

  adaplex_model model (
    .rst     (dout[RST]),
    .rst1    (dout[RST1]),
    .rst2    (dout[RST2]),
    .rst3    (dout[RST3]),
    .sh      (dout[SH]),
    .eq      (dout[EQ]),
    .bs1     (dout[BS1]),
    .bs2     (dout[BS2]),
    .bs3     (dout[BS3]),
    .phi1    (dout[PHI1]),
    .cmp_clk (dout[CMP_CLK]),
    .phi2    (dout[PHI2]),
    .sel1    (dout[SEL1]),
    .sel2    (dout[SEL2]),
    .sel3    (dout[SEL3]),
    .ref1p   (dout[REF1P]),
    .ref1n   (dout[REF1N]),
    .ref2p   (dout[REF2P]),
    .ref2n   (dout[REF2N]),
    .ref3p   (dout[REF3P]),
    .ref3n   (dout[REF3N]),
    .vin1    (input1 * VFS),
    .vin2    (INPUT2 * VFS),
    .vin3    (INPUT3 * VFS),
    .cmp     (cmp)
  );

  always #(HALF) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Model decisions by channel
  // ---------------------------------------------------------------------------
  // The active channel is the bank whose summing side is closed at cmp_clk,
  // or the bank held in reset in its own slot. The sequencer registers the
  // latch half a tick later, so the decision is read just before that edge.
  logic [3:1] decided;
  logic [3:1] fresh;
  int         channel;

  initial begin
    decided = 'x;
    fresh   = '0;
  end

  always @(posedge dout[CMP_CLK]) begin
    #(HALF - 1.0);
    if (!dout[RST]) begin
      channel = dout[BS1] ? 1 : dout[BS2] ? 2 : dout[BS3] ? 3 :
                dout[RST1] ? 1 : dout[RST2] ? 2 : dout[RST3] ? 3 : 0;
      check(channel != 0 && (dout[BS1] + dout[BS2] + dout[BS3] + dout[RST1] + dout[RST2] + dout[RST3]) == 1,
            "cmp_clk with no single bank connected or held");
      if (channel != 0) begin
        decided[channel] = cmp;
        fresh[channel]   = 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Framed streams and frame marker
  // ---------------------------------------------------------------------------
  int      frames_seen = 0;
  int      ones [3:1] = '{0, 0, 0};
  realtime frame_rise;
  logic    stream1 [1024];

  always @(posedge dout[FRAME]) begin
    frame_rise = $realtime;
    check(dout[SH], "frame marker outside the simultaneous sample");
    check(fresh === 3'b111, $sformatf("frame %0d without three decisions (%b)", frames_seen, fresh));
    check({dout[BIT3], dout[BIT2], dout[BIT1]} === decided,
          $sformatf("frame %0d bits %b%b%b, model decided %b", frames_seen,
                    dout[BIT3], dout[BIT2], dout[BIT1], decided));
    for (int k = 1; k <= 3; k++) ones[k] += (decided[k] === 1'b1);
    stream1[frames_seen % 1024] = decided[1];
    fresh = '0;
    frames_seen++;
  end

  always @(negedge dout[FRAME])
    if (frames_seen > 0) check($realtime - frame_rise > 8.0 * TICK - 1.0 && $realtime - frame_rise < 8.0 * TICK + 1.0,
          $sformatf("frame marker %.1f ns wide", $realtime - frame_rise));

  // Framed bits move only at the start of the idle slot, never under the marker
  always @(dout[BIT1] or dout[BIT2] or dout[BIT3])
    if (!dout[RST]) check(!dout[FRAME], "framed bit moves under the frame marker");

  // ---------------------------------------------------------------------------
  // OTA1 chopper phase
  // ---------------------------------------------------------------------------
  // The model's phase must change exactly once a frame, before the frame's
  // first transfer, whatever its chop setting.
  int chop_changes = 0;

  always @(model.chop_phase) if (rst_n && !dout[RST]) chop_changes++;

  always @(posedge dout[SEL1] or posedge dout[SEL2] or posedge dout[SEL3])
    if (rst_n && !dout[RST])
      check(chop_changes == 1, $sformatf("chopper phase changed %0d times before a transfer of frame %0d",
                                         chop_changes, frames_seen));

  always @(posedge dout[FRAME]) if (!dout[RST]) chop_changes = 0;

  // ---------------------------------------------------------------------------
  // Exclusions
  // ---------------------------------------------------------------------------
  // Outputs that move on one edge update in any order within the instant, so
  // each check waits for the instant to settle.
  logic [32:0] previous = 'x;

  always @(dout) begin
    if ($isunknown(dout) && rst_n) unknowns++;
    fork
      begin
        #0;
        check_exclusions();
      end
    join_none
  end

  task automatic check_exclusions();
    logic [3:1] bs, bo, sel, refp, refn;
    bs   = {dout[BS3], dout[BS2], dout[BS1]};
    bo   = {dout[BO3], dout[BO2], dout[BO1]};
    sel  = {dout[SEL3], dout[SEL2], dout[SEL1]};
    refp = {dout[REF3P], dout[REF2P], dout[REF1P]};
    refn = {dout[REF3N], dout[REF2N], dout[REF1N]};
    if (!rst_n || $isunknown(dout)) return;
    check(!(dout[SHE] && !dout[SH]), "she without sh");
    check(!(dout[PHI1] && dout[PHI2]), "phi1 overlaps phi2");
    check(!(dout[SH] && (sel != 0)), "sample during a transfer");
    check((sel & ~bs) == 0, "mux select without its bank");
    check((refp & refn) == 0, "both references of a channel");
    if (!dout[RST]) begin
      check(({dout[RST3], dout[RST2], dout[RST1]} & (bs | bo)) == 0, "bank reset with its bank connected");
    end
    check(((refp | refn) & ~sel & ~{3{dout[PHI2]}}) == 0, "reference select outside its transfer");
    if (!dout[RST]) begin
      check(!(dout[EQ] && bs != 0), "eq with a bank summing switch");
      check($countones(bs) <= 1, "two bank summing switches");
      check((bs & ~bo) == 0, "summing side closed with its output side open");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Overload monitors
  // ---------------------------------------------------------------------------
  // Each bank reset must leave the channel's states in both integrators at
  // zero, and the flag must fall exactly CLEAN_FRAMES frames after the last
  // reset of its bank.
  int  resets [3:1]       = '{0, 0, 0};
  int  flag_rises [3:1]   = '{0, 0, 0};
  int  reset_frame        = -1;
  int  flag_rise_frame    = -1;
  int  flag_fall_frame    = -1;
  real reset_state_v      = 0.0;

  task automatic bank_reset(input int k);
    real level;
    if (dout[RST]) return;
    resets[k]++;
    if (k == 1) reset_frame = frames_seen;
    #(TICK);
    level = model.integrator1.state[k] < 0.0 ? -model.integrator1.state[k] : model.integrator1.state[k];
    if (level > reset_state_v) reset_state_v = level;
    level = model.integrator2.state[k] < 0.0 ? -model.integrator2.state[k] : model.integrator2.state[k];
    if (level > reset_state_v) reset_state_v = level;
    check(model.integrator1.state[k] == 0.0 && model.integrator2.state[k] == 0.0,
          $sformatf("channel %0d states %.4f and %.4f after its bank reset", k,
                    model.integrator1.state[k], model.integrator2.state[k]));
  endtask

  always @(posedge dout[RST1]) bank_reset(1);
  always @(posedge dout[RST2]) bank_reset(2);
  always @(posedge dout[RST3]) bank_reset(3);

  always @(posedge dout[OVL1]) begin flag_rises[1]++; flag_rise_frame = frames_seen; end
  always @(posedge dout[OVL2]) flag_rises[2]++;
  always @(posedge dout[OVL3]) flag_rises[3]++;
  always @(negedge dout[OVL1]) if (rst_n) flag_fall_frame = frames_seen;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #(3 * TICK + 7.3);
    rst_n = 1'b1;
    repeat ((FRAMES + 2) * 64) @(posedge clk);

    // Densities of the framed streams against the inputs
    check(frames_seen >= FRAMES, $sformatf("%0d frames seen", frames_seen));
    check_density(1, INPUT1);
    check_density(2, INPUT2);
    check_density(3, INPUT3);

    check(resets[1] + resets[2] + resets[3] == 0 && flag_rises[1] + flag_rises[2] + flag_rises[3] == 0,
          "bank reset or overload flag within the use case");
    overload_run();

    $display("loop_frames = %0d", frames_seen);
    $display("loop_failures = %0d", failed);
    $display("loop_unknown_outputs = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Channel 1 beyond full scale, then back inside it through a step
  task automatic overload_run();
    int  step_frame, recovered, settled;
    real density;

    input1 = OVERLOAD;
    @(posedge dout[FRAME]);
    step_frame = frames_seen + OVERLOAD_FRAMES;
    wait (frames_seen == step_frame);
    input1 = INPUT1;
    wait (frames_seen == step_frame + AFTER_FRAMES);

    // Recovery is counted in frames from the step to the first frame from
    // which every window of RECOVERY_WINDOW frames holds the input's density
    recovered = -1;
    for (int start = step_frame; start + RECOVERY_WINDOW <= frames_seen; start++) begin
      density = 0.0;
      for (int n = start; n < start + RECOVERY_WINDOW; n++)
        density += stream1[n % 1024] ? 1.0 : -1.0;
      density /= RECOVERY_WINDOW;
      settled = (density - INPUT1 <= RECOVERY_TOL) && (INPUT1 - density <= RECOVERY_TOL);
      if (!settled) recovered = -1;
      else if (recovered < 0) recovered = start - step_frame;
    end

    check(resets[1] >= 1 && flag_rises[1] == 1, $sformatf("channel 1 reset %0d times, flagged %0d times",
                                                           resets[1], flag_rises[1]));
    check(resets[2] + resets[3] == 0 && flag_rises[2] + flag_rises[3] == 0,
          "channels 2 or 3 reset or flagged by channel 1's overload");
    check(flag_fall_frame - reset_frame == CLEAN_FRAMES,
          $sformatf("flag fell %0d frames after the last reset", flag_fall_frame - reset_frame));
    check(recovered >= 0, "channel 1 did not recover");

    $display("loop_overload_resets = %0d", resets[1]);
    $display("loop_flag_after_frames = %0d", flag_rise_frame - (step_frame - OVERLOAD_FRAMES));
    $display("loop_flag_clear_frames = %0d", flag_fall_frame - reset_frame);
    $display("loop_reset_state_v = %.6f", reset_state_v);
    $display("loop_recovery_frames = %0d", recovered);
  endtask

  task automatic check_density(input int k, input real wanted);
    real density;
    density = (2.0 * ones[k] - frames_seen) / frames_seen;
    $display("loop_density_ch%0d = %.4f", k, density);
    check(density - wanted < DENSITY_TOL && wanted - density < DENSITY_TOL,
          $sformatf("channel %0d density %.4f for %.4f", k, density, wanted));
  endtask

endmodule
