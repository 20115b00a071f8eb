// =============================================================================
// adaplex_seq_tb.sv : self-checking testbench for the Adaplex sequencer
// =============================================================================
`timescale 1ns / 1ps

module adaplex_seq_tb;

  // ---------------------------------------------------------------------------
  // Clock and frame constants
  // ---------------------------------------------------------------------------
  localparam realtime HALF         = 14.901161;   // half of 1/33.554432 MHz
  localparam realtime PERIOD       = 2.0 * HALF;
  localparam int      SLOT_HALVES  = 32;
  localparam int      FRAME_HALVES = 128;

  // Decisions per frame as {ch3, ch2, ch1}, frame 0 in the low bits
  localparam logic [23:0] PATTERN = {3'b100, 3'b011, 3'b001, 3'b110,
                                     3'b000, 3'b111, 3'b010, 3'b101};

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        rst_n;
  logic        cmp   = 1'b0;
  wire  [39:0] dout;

  adaplex_seq_cosim dut (
    .din       ({clk, rst_n, cmp}),
    .dout_high (dout[32:16]),
    .dout_low  (dout[15:0]),
    .dout_bank (dout[39:33])
  );

  `include "adaplex_tb.svh"

  string names [OUTPUTS] = '{"frame", "bit3", "bit2", "bit1", "cmp_clk", "refn", "refp",
                             "phi2e", "phi2", "phi1e", "phi1", "rst", "eq",
                             "pk3", "pk2", "pk1", "bo3", "bo2", "bo1", "bs3", "bs2", "bs1",
                             "sel3", "sel2", "sel1", "ref3n", "ref3p", "ref2n", "ref2p",
                             "ref1n", "ref1p", "she", "sh",
                             "ovl3", "ovl2", "ovl1", "rst3", "rst2", "rst1", "chop"};

  localparam logic [39:0] RESET_STATE = (40'b1 << RST)  | (40'b1 << EQ)   |
                                        (40'b1 << PK1)  | (40'b1 << PK2)  |
                                        (40'b1 << PK3)  | (40'b1 << BS1)  |
                                        (40'b1 << BS2)  | (40'b1 << BS3)  |
                                        (40'b1 << RST1) | (40'b1 << RST2) |
                                        (40'b1 << RST3);

  function automatic string differences(input logic [39:0] seen, input logic [39:0] wanted);
    string text = "";
    for (int i = OUTPUTS - 1; i >= 0; i--)
      if (seen[i] !== wanted[i])
        text = {text, $sformatf(" %s=%b(want %b)", names[i], seen[i], wanted[i])};
    return text;
  endfunction

  // ---------------------------------------------------------------------------
  // Reference schedule
  // ---------------------------------------------------------------------------
  // Position is counted in half ticks from 0.0 of slot 1 of the first frame
  // after reset, which is the second rising clk edge after rst_n rises. In that
  // reset frame every summing side is closed, every output side open, no
  // transfer is made, and eq stays high until its normal fall at 1.5 of slot 1
  // of frame 1.
  // In the overload segment channel 2 is stuck at 1 long enough for one
  // overload and channel 3 at 0 for two, while channel 1 keeps the pattern.
  bit overload_segment = 0;

  localparam int STUCK2_FROM = 3, STUCK2_TO = 40;
  localparam int STUCK3_FROM = 2, STUCK3_TO = 60;
  localparam int PLANNED     = 256;

  function automatic logic decision(input int frame_index, input int channel);
    if (overload_segment && channel == 2 && frame_index >= STUCK2_FROM && frame_index <= STUCK2_TO)
      return 1'b1;
    if (overload_segment && channel == 3 && frame_index >= STUCK3_FROM && frame_index <= STUCK3_TO)
      return 1'b0;
    return PATTERN[3 * (frame_index % 8) + channel - 1];
  endfunction

  // Reference overload watch, one frame at a time from the first frame after
  // the reset frame: held[k][f] marks the frame whose slot k resets bank k,
  // flagged[k][f] the flag after the decision of frame f.
  bit held    [1:3][PLANNED];
  bit flagged [1:3][PLANNED];

  task automatic plan_overloads();
    for (int k = 1; k <= 3; k++) begin
      int   run = 0, clean = 0;
      bit   pending = 0, over = 0;
      logic last = 1'b0, now;
      held[k][0]    = 0;
      flagged[k][0] = 0;
      for (int f = 1; f < PLANNED; f++) begin
        held[k][f] = pending;
        if (pending) begin
          pending = 0;
          run     = 0;
          clean   = 0;
        end else begin
          now = decision(f, k);
          if (run != 0 && now == last && run == RUN_LIMIT) begin
            pending = 1;
            over    = 1;
            run     = 0;
            clean   = 0;
          end else begin
            run = (run != 0 && now == last) ? run + 1 : 1;
            if (over) begin
              over  = (clean != CLEAN_FRAMES - 1);
              clean = clean + 1;
            end
          end
          last = now;
        end
        flagged[k][f] = over;
      end
    end
  endtask

  function automatic bit hold_at(input int frame_index, input int channel);
    return frame_index >= 0 && frame_index < PLANNED && held[channel][frame_index];
  endfunction

  function automatic logic [39:0] expected(input int position);
    logic [39:0] level = '0;
    int  frame_index = position / FRAME_HALVES;
    int  slot        = (position / SLOT_HALVES) % 4 + 1;
    int  half        = position % SLOT_HALVES;
    bit  active      = (slot != 4);
    bit  bit_now     = active ? decision(frame_index, slot) : 1'b0;
    bit  resetting   = (frame_index == 0);
    bit  banks       = !resetting;
    bit  hold1       = hold_at(frame_index, 1);
    bit  hold2       = hold_at(frame_index, 2);
    bit  hold3       = hold_at(frame_index, 3);
    bit  hold_slot   = (slot == 1 && hold1) || (slot == 2 && hold2) ||
                       ((slot == 3 || slot == 4) && hold3);
    bit  hold_before = (slot == 2 && hold1) || (slot == 3 && hold2) ||
                       (slot == 1 && hold_at(frame_index - 1, 3));
    bit  transfer    = active && (half >= 18);
    bit  charge      = transfer && !resetting && !hold_slot;

    level[BS1] = resetting || (!hold1 && (slot == 1) && (half >= 4));
    level[BS2] = resetting || (!hold2 && (slot == 2) && (half >= 4));
    level[BS3] = resetting || (!hold3 && (((slot == 3) && (half >= 4)) || (slot == 4)));

    level[BO1] = banks && !hold1 && (((slot == 1) && (half >= 2)) || ((slot == 2) && (half < 1)));
    level[BO2] = banks && !hold2 && (((slot == 2) && (half >= 2)) || ((slot == 3) && (half < 1)));
    level[BO3] = banks && ((!hold3 && (((slot == 3) && (half >= 2)) || (slot == 4))) ||
                           (!hold_at(frame_index - 1, 3) && (slot == 1) && (half < 1) &&
                            (frame_index > 1)));
    level[PK1] = !level[BO1];
    level[PK2] = !level[BO2];
    level[PK3] = !level[BO3];

    // A held slot keeps eq on from 0.5 of its slot to 1.5 of the next one
    level[EQ]      = resetting || (active && (half >= 1) && (half < 3)) ||
                     ((frame_index == 1) && (slot == 1) && (half < 1)) ||
                     (hold_slot && (half >= 1 || slot == 4)) || (hold_before && (half < 1));
    level[RST]     = resetting;
    level[RST1]    = resetting || (slot == 1 && hold1);
    level[RST2]    = resetting || (slot == 2 && hold2);
    level[RST3]    = resetting || ((slot == 3 || slot == 4) && hold3);
    level[PHI1]    = active && (half >= 6) && (half < 16);
    level[PHI1E]   = active && (half >= 6) && (half < 15);
    level[CMP_CLK] = active && (half >= 16) && (half < 18);
    level[PHI2]    = transfer;
    level[PHI2E]   = charge && (half < 31);

    level[SEL1] = charge && (slot == 1) && (half < 31);
    level[SEL2] = charge && (slot == 2) && (half < 31);
    level[SEL3] = charge && (slot == 3) && (half < 31);

    level[REF1P] = charge && (slot == 1) &&  bit_now;
    level[REF1N] = charge && (slot == 1) && !bit_now;
    level[REF2P] = charge && (slot == 2) &&  bit_now;
    level[REF2N] = charge && (slot == 2) && !bit_now;
    level[REF3P] = charge && (slot == 3) &&  bit_now;
    level[REF3N] = charge && (slot == 3) && !bit_now;
    level[REFP]  = charge &&  bit_now;
    level[REFN]  = charge && !bit_now;

    level[SH]  = (slot == 4) && (half >= 2) && (half < 30);
    level[SHE] = (slot == 4) && (half >= 2) && (half < 29);

    // Framed bits change at 0.0 of the idle slot, never while rst is high
    if (slot == 4 && frame_index >= 1) begin
      level[BIT1] = decision(frame_index, 1);
      level[BIT2] = decision(frame_index, 2);
      level[BIT3] = decision(frame_index, 3);
      level[OVL1] = flagged[1][frame_index];
      level[OVL2] = flagged[2][frame_index];
      level[OVL3] = flagged[3][frame_index];
    end else if (slot != 4 && frame_index >= 2) begin
      level[BIT1] = decision(frame_index - 1, 1);
      level[BIT2] = decision(frame_index - 1, 2);
      level[BIT3] = decision(frame_index - 1, 3);
      level[OVL1] = flagged[1][frame_index - 1];
      level[OVL2] = flagged[2][frame_index - 1];
      level[OVL3] = flagged[3][frame_index - 1];
    end
    level[FRAME] = (slot == 4) && (frame_index >= 1) && (half >= 8) && (half < 24);

    // The chopper turns at 1.0 of slot 1 in every frame after the reset frame
    if (frame_index >= 1)
      level[CHOP] = (frame_index - 1 + ((slot > 1 || half >= 2) ? 1 : 0)) % 2;

    return level;
  endfunction

  // ---------------------------------------------------------------------------
  // Clock, position and comparator stimulus
  // ---------------------------------------------------------------------------
  always #(HALF) clk = ~clk;

  bit       running    = 0;
  int       position   = 0;
  int       sync_edges = 0;
  realtime  last_edge  = 0.0;
  realtime  last_reset = -1.0;
  logic [2:0] sampled [16];
  int         frame_now, slot_now, half;
  logic       wanted;

  always @(negedge rst_n) begin
    running    = 0;
    sync_edges = 0;
    last_reset = $realtime;
  end

  // The comparator shows the decision only from 8.0 + 5 ns to 8.5 + 7 ns and
  // its complement otherwise, so a capture on any other edge reads wrong.
  always @(clk) begin
    last_edge = $realtime;

    if (!rst_n) begin
      running = 0;
    end else if (!running) begin
      if (clk) begin
        sync_edges++;
        if (sync_edges == 2) begin
          running  = 1;
          position = 0;
        end
      end
    end else begin
      position++;
    end

    if (running) begin
      frame_now = position / FRAME_HALVES;
      slot_now  = (position / SLOT_HALVES) % 4 + 1;
      half      = position % SLOT_HALVES;

      if (slot_now != 4) begin
        wanted = decision(frame_now, slot_now);
        if (half == 0)  cmp <= ~wanted;
        if (half == 16) cmp <= #5 wanted;
        if (half == 17) cmp <= #7 ~wanted;
        if (half == 0 && slot_now == 1) sampled[frame_now % 16] = 'x;
        if (half == 17) sampled[frame_now % 16][slot_now - 1] = cmp;
      end else begin
        if (half == 16) cmp <= #5 ~cmp;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Level checks a quarter tick after every edge
  // ---------------------------------------------------------------------------
  bit          checking = 0;
  logic [39:0] schedule;

  task automatic check_exclusions(input int slot);
    check(dout[RST] || !(dout[EQ] && (dout[BS1] || dout[BS2] || dout[BS3])),
          "eq with a bank summing switch");
    check(dout[RST] || (dout[BS1] + dout[BS2] + dout[BS3]) <= 1, "two bank summing switches");
    check(!(dout[PHI1] && dout[PHI2]), "phi1 overlaps phi2");
    check(!(dout[SEL1] && slot != 1), "sel1 outside slot 1");
    check(!(dout[SEL2] && slot != 2), "sel2 outside slot 2");
    check(!(dout[SEL3] && slot != 3), "sel3 outside slot 3");
    check_reset_banks();
  endtask

  // An output side closed while rst is high ties its OTA's outputs to vcmo,
  // and an open summing side leaves the OTA's inputs floating
  // A bank reset outside the reset frame must find both sides of its bank open
  task automatic check_reset_banks();
    check(!(dout[RST] && (dout[BO1] || dout[BO2] || dout[BO3])), "bank output side closed in reset");
    check(!dout[RST] || (dout[BS1] && dout[BS2] && dout[BS3]), "bank summing side open in reset");
    check(!dout[RST] || (dout[RST1] && dout[RST2] && dout[RST3]), "bank reset open in reset");
    check(!(dout[RST1] && dout[BO1]), "bank 1 reset with its output side closed");
    check(!(dout[RST2] && dout[BO2]), "bank 2 reset with its output side closed");
    check(!(dout[RST3] && dout[BO3]), "bank 3 reset with its output side closed");
    check(dout[RST] || !(dout[RST1] && dout[BS1]), "bank 1 reset with its summing side closed");
    check(dout[RST] || !(dout[RST2] && dout[BS2]), "bank 2 reset with its summing side closed");
    check(dout[RST] || !(dout[RST3] && dout[BS3]), "bank 3 reset with its summing side closed");
  endtask

  always @(clk) begin
    #(HALF / 2);
    if (checking) begin
      if ($isunknown(dout)) unknowns++;
      check(!$isunknown(dout), $sformatf("unknown output %b", dout));

      if (!running) begin
        check(dout === RESET_STATE,
              {"reset state", differences(dout, RESET_STATE)});
        check(dut.core.tick === 4'd0 && dut.core.slot === 2'd0, "counters move in reset");
        check_reset_banks();
      end else begin
        schedule = expected(position);
        check(dout === schedule,
              $sformatf("frame %0d slot %0d half %0d:%s", position / FRAME_HALVES,
                        (position / SLOT_HALVES) % 4 + 1, position % SLOT_HALVES,
                        differences(dout, schedule)));
        check_exclusions((position / SLOT_HALVES) % 4 + 1);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Edge timing and glitch checks
  // ---------------------------------------------------------------------------
  // Every output edge must fall on a clk edge or on the fall of rst_n, and
  // no output may change twice in one time step.
  logic [39:0] previous = 'x;
  realtime     changed [OUTPUTS];

  initial for (int i = 0; i < OUTPUTS; i++) changed[i] = -1.0;

  always @(dout) begin
    if (checking) begin
      for (int i = 0; i < OUTPUTS; i++) begin
        if (dout[i] !== previous[i]) begin
          check($realtime == last_edge || $realtime == last_reset,
                $sformatf("%s moves off a clk edge", names[i]));
          check($realtime != changed[i], $sformatf("%s glitches", names[i]));
          changed[i] = $realtime;
        end
      end
      // The chopper may turn only while the summing nodes are shorted by eq
      // and no bank's summing side is closed
      if (dout[CHOP] !== previous[CHOP] && rst_n)
        fork
          begin
            #0;
            check(dout[EQ] && !(dout[BS1] || dout[BS2] || dout[BS3]), "chop turns outside eq");
          end
        join_none
      // Outputs that move on one edge update in any order within the instant,
      // so the exclusions are judged once the instant has settled
      if (running && rst_n)
        fork
          begin
            #0;
            if (running && rst_n) check_exclusions((position / SLOT_HALVES) % 4 + 1);
          end
        join_none
    end
    previous = dout;
  end

  // ---------------------------------------------------------------------------
  // Framed bits against the comparator
  // ---------------------------------------------------------------------------
  always @(posedge dout[FRAME])
    check(running && {dout[BIT3], dout[BIT2], dout[BIT1]} === sampled[(position / FRAME_HALVES) % 16],
          $sformatf("frame %0d bits %b%b%b", position / FRAME_HALVES,
                    dout[BIT3], dout[BIT2], dout[BIT1]));

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int frame_pulses = 0;
  int flag_rises [1:3]   = '{0, 0, 0};
  int flag_falls [1:3]   = '{0, 0, 0};
  int bank_resets [1:3]  = '{0, 0, 0};

  always @(posedge dout[FRAME]) frame_pulses++;

  always @(posedge dout[OVL1]) flag_rises[1]++;
  always @(posedge dout[OVL2]) flag_rises[2]++;
  always @(posedge dout[OVL3]) flag_rises[3]++;
  always @(negedge dout[OVL1]) if (rst_n) flag_falls[1]++;
  always @(negedge dout[OVL2]) if (rst_n) flag_falls[2]++;
  always @(negedge dout[OVL3]) if (rst_n) flag_falls[3]++;

  always @(posedge dout[RST1]) #0 if (!dout[RST]) bank_resets[1]++;
  always @(posedge dout[RST2]) #0 if (!dout[RST]) bank_resets[2]++;
  always @(posedge dout[RST3]) #0 if (!dout[RST]) bank_resets[3]++;

  task automatic wait_frames(input int count);
    repeat (count * 64) @(posedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up in reset
    plan_overloads();
    rst_n = 1'b0;
    #1;
    checking = 1;
    check(!$isunknown(dout), "unknown output at power-up reset");
    check(dout === RESET_STATE, {"power-up reset", differences(dout, RESET_STATE)});

    // Release in mid-tick and run several frames
    #(3 * PERIOD + 7.3);
    rst_n = 1'b1;
    wait_frames(7);

    // Reset during a frame pulse, in mid-tick
    wait (dout[FRAME] === 1'b1);
    #(3 * PERIOD + 3.1);
    check(dout[FRAME] === 1'b1, "reset lands in a frame pulse");
    rst_n = 1'b0;
    #0.5;
    check(!$isunknown(dout), "unknown output just after reset");
    check(dout === RESET_STATE, {"asynchronous reset", differences(dout, RESET_STATE)});
    #(2.5 * PERIOD);
    rst_n = 1'b1;
    wait_frames(4);

    // Reset pulse shorter than half a tick, clear of every clk edge
    @(negedge clk);
    #4;
    rst_n = 1'b0;
    #5;
    check(dout === RESET_STATE, {"short reset pulse", differences(dout, RESET_STATE)});
    rst_n = 1'b1;
    wait_frames(3);
    check(flag_rises[1] + flag_rises[2] + flag_rises[3] == 0 &&
          bank_resets[1] + bank_resets[2] + bank_resets[3] == 0, "overload without a stuck channel");

    // Overload of channels 2 and 3, then 64 clean frames
    @(negedge clk);
    #4;
    rst_n = 1'b0;
    overload_segment = 1;
    plan_overloads();
    #(2.5 * PERIOD);
    rst_n = 1'b1;
    wait_frames(STUCK3_TO + CLEAN_FRAMES + 8);
    for (int k = 1; k <= 3; k++) begin
      check(flag_rises[k] == (k > 1) && flag_falls[k] == (k > 1),
            $sformatf("overload flag %0d rose %0d and fell %0d times", k, flag_rises[k], flag_falls[k]));
      check(bank_resets[k] == k - 1, $sformatf("bank %0d reset %0d times", k, bank_resets[k]));
    end

    // Closing figures
    check(frame_pulses == 7 + 3 + 2 + STUCK3_TO + CLEAN_FRAMES + 7,
          $sformatf("%0d frame pulses", frame_pulses));
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
