// =============================================================================
// adaplex_seq.sv : Adaplex phase sequencer and bit demultiplexer
// =============================================================================
`timescale 1ns / 1ps

module adaplex_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic cmp,

  output logic sh,
  output logic she,
  output logic ref1p,
  output logic ref1n,
  output logic ref2p,
  output logic ref2n,
  output logic ref3p,
  output logic ref3n,
  output logic sel1,
  output logic sel2,
  output logic sel3,
  output logic bs1,
  output logic bs2,
  output logic bs3,
  output logic bo1,
  output logic bo2,
  output logic bo3,
  output logic pk1,
  output logic pk2,
  output logic pk3,
  output logic eq,
  output logic rst,
  output logic phi1,
  output logic phi1e,
  output logic phi2,
  output logic phi2e,
  output logic refp,
  output logic refn,
  output logic cmp_clk,
  output logic bit1,
  output logic bit2,
  output logic bit3,
  output logic frame,
  output logic rst1,
  output logic rst2,
  output logic rst3,
  output logic ovl1,
  output logic ovl2,
  output logic ovl3,
  output logic chop
);

  // ---------------------------------------------------------------------------
  // Slot numbering
  // ---------------------------------------------------------------------------
  localparam logic [1:0] SLOT1 = 2'd0;
  localparam logic [1:0] SLOT2 = 2'd1;
  localparam logic [1:0] SLOT3 = 2'd2;
  localparam logic [1:0] IDLE  = 2'd3;

  // A run of equal decisions longer than this marks a channel overloaded
  localparam int RUN_LIMIT    = 24;
  localparam int CLEAN_FRAMES = 64;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  logic [1:0] sync;
  logic       reset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign reset = ~sync[1];

  // ---------------------------------------------------------------------------
  // Tick and slot counters
  // ---------------------------------------------------------------------------
  logic [3:0] tick, tick_next;
  logic [1:0] slot, slot_next;

  assign tick_next = tick + 4'd1;
  assign slot_next = (tick == 4'd15) ? slot + 2'd1 : slot;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      tick <= 4'd0;
      slot <= SLOT1;
    end else begin
      tick <= tick_next;
      slot <= slot_next;
    end

  // ---------------------------------------------------------------------------
  // Rising-edge phases
  // ---------------------------------------------------------------------------
  // Each flop is loaded with the level it must hold in the coming tick, so
  // every decode below looks at slot_next and tick_next. While rst is high
  // every summing side is closed, so the reset switches hold each OTA's inputs
  // at vcmi, but no output side is, because an OTA whose outputs are tied to
  // vcmo by the reset switches drives vcmo to a rail. No charge is transferred.
  logic       active_next;
  logic       rst_next;
  logic       run_next;
  logic [3:1] bank_sum, bank_out, transfer;
  logic       sample;
  logic [3:1] hold, hold_next, pending;

  assign active_next = (slot_next != IDLE);
  assign rst_next    = rst && !((slot_next == SLOT1) && (tick_next == 4'd0));
  assign run_next    = !rst_next;

  // Bank hold of an overloaded channel
  // A bank flagged in its own decision is held out of the loop for its whole
  // slot in the next frame, bank 3 through the idle slot as well, while its
  // reset switches clear both plates.
  assign hold_next[1] = (slot_next == SLOT1) &&
                        (((tick_next == 4'd0) && pending[1]) || ((tick_next != 4'd0) && hold[1]));
  assign hold_next[2] = (slot_next == SLOT2) &&
                        (((tick_next == 4'd0) && pending[2]) || ((tick_next != 4'd0) && hold[2]));
  assign hold_next[3] = ((slot_next == SLOT3) &&
                         (((tick_next == 4'd0) && pending[3]) || ((tick_next != 4'd0) && hold[3]))) ||
                        ((slot_next == IDLE) && hold[3]);

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      bank_sum <= '1;
      bank_out <= '0;
      transfer <= '0;
      phi1     <= 1'b0;
      cmp_clk  <= 1'b0;
      phi2     <= 1'b0;
      sample   <= 1'b0;
      hold     <= '0;
      rst1     <= 1'b1;
      rst2     <= 1'b1;
      rst3     <= 1'b1;
    end else begin
      hold <= hold_next;

      bank_sum[1] <= rst_next || (!hold_next[1] && (slot_next == SLOT1) && (tick_next >= 4'd2));
      bank_sum[2] <= rst_next || (!hold_next[2] && (slot_next == SLOT2) && (tick_next >= 4'd2));
      bank_sum[3] <= rst_next || (!hold_next[3] && (((slot_next == SLOT3) && (tick_next >= 4'd2)) ||
                                                    (slot_next == IDLE)));

      bank_out[1] <= run_next && !hold_next[1] && (slot_next == SLOT1) && (tick_next >= 4'd1);
      bank_out[2] <= run_next && !hold_next[2] && (slot_next == SLOT2) && (tick_next >= 4'd1);
      bank_out[3] <= run_next && !hold_next[3] && (((slot_next == SLOT3) && (tick_next >= 4'd1)) ||
                                                   (slot_next == IDLE));

      transfer[1] <= run_next && !hold_next[1] && (slot_next == SLOT1) && (tick_next >= 4'd9);
      transfer[2] <= run_next && !hold_next[2] && (slot_next == SLOT2) && (tick_next >= 4'd9);
      transfer[3] <= run_next && !hold_next[3] && (slot_next == SLOT3) && (tick_next >= 4'd9);

      rst1 <= rst_next || hold_next[1];
      rst2 <= rst_next || hold_next[2];
      rst3 <= rst_next || hold_next[3];

      phi1    <= active_next && (tick_next >= 4'd3) && (tick_next <= 4'd7);
      cmp_clk <= active_next && (tick_next == 4'd8);
      phi2    <= active_next && (tick_next >= 4'd9);
      sample  <= (slot_next == IDLE) && (tick_next >= 4'd1) && (tick_next <= 4'd14);
    end

  // ---------------------------------------------------------------------------
  // Falling-edge phases and bit capture
  // ---------------------------------------------------------------------------
  // The bank_tail flops carry the output side of a bank half a tick into
  // the next slot. They rise at 15.5, while the rising-edge part is still
  // high, so the OR below never glitches. Here rst already holds its level
  // for the current tick. eq is held high through the reset frame and runs
  // on into its normal pulse in slot 1 without a gap.
  logic       active;
  logic [3:1] bank_tail;
  logic       cut_phi1, cut_phi2, cut_sample;
  logic       decision;
  logic [3:1] captured;
  logic [3:1] last, overloaded;
  logic [3:1][4:0] run;
  logic [3:1][5:0] clean;

  assign active = (slot != IDLE);

  always_ff @(negedge clk or posedge reset)
    if (reset) begin
      eq         <= 1'b1;
      bank_tail  <= '0;
      cut_phi1   <= 1'b0;
      cut_phi2   <= 1'b0;
      cut_sample <= 1'b0;
      decision   <= 1'b0;
      captured   <= '0;
      pending    <= '0;
      last       <= '0;
      overloaded <= '0;
      run        <= '0;
      clean      <= '0;
    end else begin
      // eq stays on through a held slot, so neither OTA is left open
      eq <= rst || (active && (tick == 4'd0)) || (|hold);

      bank_tail[1] <= !rst && !hold[1] && (slot == SLOT1) && (tick == 4'd15);
      bank_tail[2] <= !rst && !hold[2] && (slot == SLOT2) && (tick == 4'd15);
      bank_tail[3] <= !rst && !hold[3] && (slot == IDLE)  && (tick == 4'd15);

      cut_phi1   <= (tick == 4'd7);
      cut_phi2   <= (tick == 4'd15);
      cut_sample <= (tick == 4'd14);

      if (active && (tick == 4'd8)) begin
        decision <= cmp;
        case (slot)
          SLOT1:   captured[1] <= cmp;
          SLOT2:   captured[2] <= cmp;
          default: captured[3] <= cmp;
        endcase
      end

      // Overload watch
      for (int k = 1; k <= 3; k++) begin
        if (rst) begin
          pending[k]    <= 1'b0;
          run[k]        <= '0;
          overloaded[k] <= 1'b0;
          clean[k]      <= '0;
        end else if (hold[k]) begin
          pending[k] <= 1'b0;
          run[k]     <= '0;
          clean[k]   <= '0;
        end else if (active && (tick == 4'd8) && (slot == 2'(k - 1))) begin
          last[k] <= cmp;
          if ((run[k] != '0) && (cmp == last[k]) && (run[k] == 5'(RUN_LIMIT))) begin
            pending[k]    <= 1'b1;
            overloaded[k] <= 1'b1;
            run[k]        <= '0;
            clean[k]      <= '0;
          end else begin
            run[k] <= ((run[k] != '0) && (cmp == last[k])) ? run[k] + 5'd1 : 5'd1;
            if (overloaded[k]) begin
              overloaded[k] <= (clean[k] != 6'(CLEAN_FRAMES - 1));
              clean[k]      <= clean[k] + 6'd1;
            end
          end
        end
      end
    end

  // ---------------------------------------------------------------------------
  // Reset stretch and framed bits
  // ---------------------------------------------------------------------------
  logic [3:1] bits;
  logic [3:1] flags;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      rst   <= 1'b1;
      bits  <= '0;
      frame <= 1'b0;
    end else begin
      rst <= rst_next;
      if (!rst && (slot_next == IDLE) && (tick_next == 4'd0))
        bits <= captured;
      frame <= !rst && (slot_next == IDLE) && (tick_next >= 4'd4) && (tick_next <= 4'd11);
    end

  // OTA1's chopper turns at 1.0 of slot 1, inside eq, while every bank's
  // summing side is open. It rests low through the reset frame.
  always_ff @(posedge clk or posedge reset)
    if (reset)
      chop <= 1'b0;
    else if (!rst && (slot_next == SLOT1) && (tick_next == 4'd1))
      chop <= ~chop;

  // Overload flags move with the framed bits
  always_ff @(posedge clk or posedge reset)
    if (reset)
      flags <= '0;
    else if (!rst && (slot_next == IDLE) && (tick_next == 4'd0))
      flags <= overloaded;

  // ---------------------------------------------------------------------------
  // Output gating
  // ---------------------------------------------------------------------------
  // Each gate below combines flops that never change on the same edge, so
  // no output can glitch. phi2 keeps running in the reset frame for the
  // CMFB refresh, so the transfer phases are taken from the transfer flops.
  logic transferring;

  assign transferring = |transfer;

  assign {bs1, bs2, bs3} = {bank_sum[1], bank_sum[2], bank_sum[3]};

  assign bo1 = bank_out[1] | bank_tail[1];
  assign bo2 = bank_out[2] | bank_tail[2];
  assign bo3 = bank_out[3] | bank_tail[3];

  assign pk1 = ~bo1;
  assign pk2 = ~bo2;
  assign pk3 = ~bo3;

  assign phi1e = phi1 & ~cut_phi1;
  assign phi2e = transferring & ~cut_phi2;

  assign sel1 = transfer[1] & ~cut_phi2;
  assign sel2 = transfer[2] & ~cut_phi2;
  assign sel3 = transfer[3] & ~cut_phi2;

  assign ref1p = transfer[1] &  decision;
  assign ref1n = transfer[1] & ~decision;
  assign ref2p = transfer[2] &  decision;
  assign ref2n = transfer[2] & ~decision;
  assign ref3p = transfer[3] &  decision;
  assign ref3n = transfer[3] & ~decision;

  assign refp = transferring &  decision;
  assign refn = transferring & ~decision;

  assign sh  = sample;
  assign she = sample & ~cut_sample;

  assign {bit1, bit2, bit3} = {bits[1], bits[2], bits[3]};
  assign {ovl1, ovl2, ovl3} = {flags[1], flags[2], flags[3]};

endmodule
