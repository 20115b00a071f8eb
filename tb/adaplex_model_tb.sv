// =============================================================================
// adaplex_model_tb.sv : slot-level testbench of the modulator model
// =============================================================================
`timescale 1ns / 1ps

module adaplex_model_tb;

  localparam real TICK   = 29.802322;      // 1/33.554432 MHz
  localparam real VFS    = 0.5;
  localparam real TWO_PI = 6.283185307179586;

  // ---------------------------------------------------------------------------
  // Stimulus settings
  // ---------------------------------------------------------------------------
  int    frames    = 64;
  int    settle    = 0;
  int    points    = 262144;
  real   offset    [1:3] = '{0.0, 0.0, 0.0};
  real   amplitude [1:3] = '{0.0, 0.0, 0.0};
  int    bin       [1:3] = '{0, 0, 0};
  string bits_path = "";
  int    bits_file;

  // ---------------------------------------------------------------------------
  // Model
  // ---------------------------------------------------------------------------
  logic rst = 1'b1, sh = 1'b0, eq = 1'b1;
  logic bs1 = 1'b1, bs2 = 1'b1, bs3 = 1'b1;
  logic phi1 = 1'b0, cmp_clk = 1'b0, phi2 = 1'b0;
  logic sel1 = 1'b0, sel2 = 1'b0, sel3 = 1'b0;
  logic ref1p = 1'b0, ref1n = 1'b0, ref2p = 1'b0, ref2n = 1'b0, ref3p = 1'b0, ref3n = 1'b0;
  logic cmp;
  real  vin1 = 0.0, vin2 = 0.0, vin3 = 0.0;

  adaplex_model dut (
    .rst     (rst),
    .rst1    (rst),
    .rst2    (rst),
    .rst3    (rst),
    .sh      (sh),
    .eq      (eq),
    .bs1     (bs1),
    .bs2     (bs2),
    .bs3     (bs3),
    .phi1    (phi1),
    .cmp_clk (cmp_clk),
    .phi2    (phi2),
    .sel1    (sel1),
    .sel2    (sel2),
    .sel3    (sel3),
    .ref1p   (ref1p),
    .ref1n   (ref1n),
    .ref2p   (ref2p),
    .ref2n   (ref2n),
    .ref3p   (ref3p),
    .ref3n   (ref3n),
    .vin1    (vin1),
    .vin2    (vin2),
    .vin3    (vin3),
    .cmp     (cmp)
  );

  // ---------------------------------------------------------------------------
  // Slot timing
  // ---------------------------------------------------------------------------
  // Waits are taken to absolute times so that rounding to 1 ps never builds up.
  realtime slot_start = 0.0;

  task automatic at(input real ticks);
    realtime target = slot_start + ticks * TICK;
    if (target > $realtime) #(target - $realtime);
  endtask

  task automatic select_bank(input int bank, input logic level);
    case (bank)
      1: bs1 = level;
      2: bs2 = level;
      3: bs3 = level;
    endcase
  endtask

  task automatic drive_transfer(input int bank, input logic on, input logic decision);
    case (bank)
      1: begin sel1 = on; ref1p = on & decision; ref1n = on & ~decision; end
      2: begin sel2 = on; ref2p = on & decision; ref2n = on & ~decision; end
      3: begin sel3 = on; ref3p = on & decision; ref3n = on & ~decision; end
    endcase
  endtask

  function automatic real level(input int channel, input int sample);
    return VFS * (offset[channel] +
                  amplitude[channel] * $sin(TWO_PI * bin[channel] * (sample % points) / points));
  endfunction

  // Slot of channel N: eq, bank, phi1, decision at tick 8, transfer
  task automatic active_slot(input int channel, output logic decision);
    at(0.0);  if (!rst) select_bank(channel == 1 ? 3 : channel - 1, 1'b0);
    at(0.5);  eq = 1'b1;
    at(1.5);  eq = 1'b0;
    at(2.0);  select_bank(channel, 1'b1);
    at(3.0);  phi1 = 1'b1;
    at(8.0);  phi1 = 1'b0; cmp_clk = 1'b1;
    at(8.5);  decision = cmp;
    at(9.0);  cmp_clk = 1'b0; phi2 = 1'b1; drive_transfer(channel, 1'b1, decision);
    at(15.5); case (channel) 1: sel1 = 1'b0; 2: sel2 = 1'b0; 3: sel3 = 1'b0; endcase
    at(16.0); phi2 = 1'b0; drive_transfer(channel, 1'b0, 1'b0);
    slot_start += 16.0 * TICK;
  endtask

  // Idle slot: the inputs are sampled together
  task automatic idle_slot(input int sample);
    at(0.0);
    vin1 = level(1, sample);
    vin2 = level(2, sample);
    vin3 = level(3, sample);
    at(1.0);  sh = 1'b1;
    at(14.0); sh = 1'b0;
    at(16.0);
    slot_start += 16.0 * TICK;
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  logic [3:1] decisions;
  real        value;
  int         count;

  initial begin
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("points=%d", points));
    for (int channel = 1; channel <= 3; channel++) begin
      if ($value$plusargs($sformatf("offset%0d=%%f", channel), value))    offset[channel]    = value;
      if ($value$plusargs($sformatf("amplitude%0d=%%f", channel), value)) amplitude[channel] = value;
      if ($value$plusargs($sformatf("bin%0d=%%d", channel), count))       bin[channel]       = count;
    end
    if (!$value$plusargs("bits=%s", bits_path))
      $fatal(1, "adaplex_model_tb: no +bits file given");
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0)
      $fatal(1, "adaplex_model_tb: cannot write %s", bits_path);

    // Reset frame: summing sides closed, eq high, the first sample taken
    for (int channel = 1; channel <= 3; channel++) begin
      at(16.0);
      slot_start += 16.0 * TICK;
    end
    idle_slot(0);
    rst = 1'b0;
    {bs1, bs2, bs3} = 3'b000;

    for (int frame = 1; frame <= settle + frames; frame++) begin
      active_slot(1, decisions[1]);
      active_slot(2, decisions[2]);
      active_slot(3, decisions[3]);
      idle_slot(frame);
      if (frame > settle)
        $fwrite(bits_file, "%0d %0d %0d\n",
                decisions[1] ? 1 : -1, decisions[2] ? 1 : -1, decisions[3] ? 1 : -1);
    end

    $fclose(bits_file);
    $display("frames = %0d", frames);
    $display("int1_peak_v = %.6f", dut.v1_peak);
    $display("int2_peak_v = %.6f", dut.v2_peak);
    $finish;
  end

endmodule
