// =============================================================================
// adaplex_seq_cosim.sv : sequencer with packed ports for d_cosim
// =============================================================================
`timescale 1ns / 1ps

// The output vector is split in ports because the Icarus shim of d_cosim
// carries each port in one 32-bit word and hangs on a wider one. Ports are
// packed in order of declaration, so the node list in SPICE is dout[32]
// first, dout[0] next to last and the bank port last. The bank port comes
// last because d_cosim drops bits beyond the end of a shorter node list, so
// a deck that lists only the first 33 nodes still runs.
module adaplex_seq_cosim (
  input  logic [2:0]   din,
  output logic [32:16] dout_high,
  output logic [15:0]  dout_low,
  output logic [39:33] dout_bank
);

  logic [39:0] dout;

  assign dout_high = dout[32:16];
  assign dout_low  = dout[15:0];
  assign dout_bank = dout[39:33];

  // ---------------------------------------------------------------------------
  // Input levels
  // ---------------------------------------------------------------------------
  // adc_bridge reports X while a node is between its thresholds. Each input
  // keeps its last known level, because 0-X-1 would clock every flop twice.
  logic clk;
  logic rst_n;
  logic cmp;

  always @(din) begin
    if (!$isunknown(din[2])) clk   = din[2];
    if (!$isunknown(din[1])) rst_n = din[1];
    if (!$isunknown(din[0])) cmp   = din[0];
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  adaplex_seq core (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),

    .sh      (dout[32]),
    .she     (dout[31]),
    .ref1p   (dout[30]),
    .ref1n   (dout[29]),
    .ref2p   (dout[28]),
    .ref2n   (dout[27]),
    .ref3p   (dout[26]),
    .ref3n   (dout[25]),
    .sel1    (dout[24]),
    .sel2    (dout[23]),
    .sel3    (dout[22]),
    .bs1     (dout[21]),
    .bs2     (dout[20]),
    .bs3     (dout[19]),
    .bo1     (dout[18]),
    .bo2     (dout[17]),
    .bo3     (dout[16]),
    .pk1     (dout[15]),
    .pk2     (dout[14]),
    .pk3     (dout[13]),
    .eq      (dout[12]),
    .rst     (dout[11]),
    .phi1    (dout[10]),
    .phi1e   (dout[9]),
    .phi2    (dout[8]),
    .phi2e   (dout[7]),
    .refp    (dout[6]),
    .refn    (dout[5]),
    .cmp_clk (dout[4]),
    .bit1    (dout[3]),
    .bit2    (dout[2]),
    .bit3    (dout[1]),
    .frame   (dout[0]),
    .rst1    (dout[38]),
    .rst2    (dout[37]),
    .rst3    (dout[36]),
    .ovl1    (dout[35]),
    .ovl2    (dout[34]),
    .ovl3    (dout[33]),
    .chop    (dout[39])
  );

endmodule
