// =============================================================================
// adaplex_tb.svh : sequencer output bits and testbench scoreboard
// =============================================================================

  // ---------------------------------------------------------------------------
  // Output bits of the co-simulation wrapper, dout[32] first, bank port last
  // ---------------------------------------------------------------------------
  localparam int FRAME = 0,  BIT3 = 1,   BIT2 = 2,   BIT1 = 3,  CMP_CLK = 4;
  localparam int REFN  = 5,  REFP = 6,   PHI2E = 7,  PHI2 = 8,  PHI1E = 9;
  localparam int PHI1  = 10, RST  = 11,  EQ = 12,    PK3 = 13,  PK2 = 14, PK1 = 15;
  localparam int BO3   = 16, BO2  = 17,  BO1 = 18,   BS3 = 19,  BS2 = 20, BS1 = 21;
  localparam int SEL3  = 22, SEL2 = 23,  SEL1 = 24,  REF3N = 25, REF3P = 26;
  localparam int REF2N = 27, REF2P = 28, REF1N = 29, REF1P = 30, SHE = 31, SH = 32;
  localparam int OVL3  = 33, OVL2 = 34,  OVL1 = 35,  RST3 = 36, RST2 = 37, RST1 = 38;
  localparam int CHOP  = 39;
  localparam int OUTPUTS = 40;

  // Overload threshold and clean frames of the sequencer
  localparam int RUN_LIMIT    = 24;
  localparam int CLEAN_FRAMES = 64;

  // ---------------------------------------------------------------------------
  // Scoreboard
  // ---------------------------------------------------------------------------
  localparam int REPORT_LIMIT = 25;

  int passed   = 0;
  int failed   = 0;
  int unknowns = 0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      if (failed <= REPORT_LIMIT)
        $display("FAIL %0t: %s", $realtime, message);
    end
  endtask
