// =============================================================================
// adaplex_model.sv : real-number model of the Adaplex modulator
// =============================================================================
`timescale 1ns / 1ps

module adaplex_model (
  input  logic rst,
  input  logic rst1,
  input  logic rst2,
  input  logic rst3,
  input  logic sh,
  input  logic eq,
  input  logic bs1,
  input  logic bs2,
  input  logic bs3,
  input  logic phi1,
  input  logic cmp_clk,
  input  logic phi2,
  input  logic sel1,
  input  logic sel2,
  input  logic sel3,
  input  logic ref1p,
  input  logic ref1n,
  input  logic ref2p,
  input  logic ref2n,
  input  logic ref3p,
  input  logic ref3n,
  input  real  vin1,
  input  real  vin2,
  input  real  vin3,
  output logic cmp
);

  // ---------------------------------------------------------------------------
  // Design values
  // ---------------------------------------------------------------------------
  localparam real VFS     = 0.5;           // vrefp - vrefn
  localparam real G2      = 0.5;           // Cs2/Cf2
  localparam real B2      = 0.25;          // Cr2/Cf2
  localparam real LOAD2   = 0.75;          // (Cs2 + Cr2)/Cf2
  localparam real SLOT_HZ = 2.097152e6;

  // ---------------------------------------------------------------------------
  // Parameters from the characterisation file
  // ---------------------------------------------------------------------------
  real a1, cs1_pf, cp_pf;
  real gain1_mid_db, gain1_100_db, gain1_200_db, gain1_300_db, gain1_edge_db;
  real gain2_mid_db, gain2_100_db, gain2_200_db, gain2_300_db, gain2_edge_db;
  real tau1_ns, slew1_v_per_us;
  real cmp_offset_mv, cmp_hyst_mv;
  real ktc_v2, white_v2, flicker_v2_1hz;
  real carry1, retain1, retain2;
  real ota1_offset_mv   = 0.0;
  real ota1_residual_mv = 0.0;
  int  noise = 1;
  int  seed  = 1;

  // OTA1 is chopped once a frame
  int  chop = 1;

  task automatic required(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "adaplex_model: no value for %s", name);
  endtask

  initial begin
    required("a1",             a1);
    required("cs1_pf",         cs1_pf);
    required("cp_pf",          cp_pf);
    required("gain1_mid_db",   gain1_mid_db);
    required("gain1_100_db",   gain1_100_db);
    required("gain1_200_db",   gain1_200_db);
    required("gain1_300_db",   gain1_300_db);
    required("gain1_edge_db",  gain1_edge_db);
    required("gain2_mid_db",   gain2_mid_db);
    required("gain2_100_db",   gain2_100_db);
    required("gain2_200_db",   gain2_200_db);
    required("gain2_300_db",   gain2_300_db);
    required("gain2_edge_db",  gain2_edge_db);
    required("tau1_ns",        tau1_ns);
    required("slew1_v_per_us", slew1_v_per_us);
    required("cmp_offset_mv",  cmp_offset_mv);
    required("cmp_hyst_mv",    cmp_hyst_mv);
    required("ktc_v2",         ktc_v2);
    required("white_v2",       white_v2);
    required("flicker_v2_1hz", flicker_v2_1hz);
    required("carry1",         carry1);
    required("retain1",        retain1);
    required("retain2",        retain2);
    void'($value$plusargs("ota1_offset_mv=%f", ota1_offset_mv));
    void'($value$plusargs("ota1_residual_mv=%f", ota1_residual_mv));
    void'($value$plusargs("chop=%d", chop));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("seed=%d", seed));
    if (a1 <= 0.0 || cs1_pf <= 0.0 || cp_pf < 0.0)
      $fatal(1, "adaplex_model: a1, cs1_pf and cp_pf must be positive");
  end

  // OTA1's offset and flicker noise reach the channel's input multiplied by
  // (Cs1 + Cp)/Cs1, because eq empties Cp every frame.
  real refer, load1;
  real ktc_sigma, white_sigma, flicker_density;

  assign refer           = (cs1_pf + cp_pf) / cs1_pf;
  assign load1           = a1 * refer;
  assign ktc_sigma       = noise ? $sqrt(ktc_v2)   : 0.0;
  assign white_sigma     = noise ? $sqrt(white_v2) : 0.0;
  assign flicker_density = noise ? flicker_v2_1hz  : 0.0;

  // ---------------------------------------------------------------------------
  // Noise draws
  // ---------------------------------------------------------------------------
  integer sample_state, transfer_state, flicker_seed;

  initial begin
    #0;
    sample_state   = seed;
    transfer_state = seed + 7919;
    flicker_seed   = seed + 104729;
  end

  localparam real UNIT = 1.0e-6;

  // ---------------------------------------------------------------------------
  // Simultaneous sample
  // ---------------------------------------------------------------------------
  real held [1:3];

  initial held = '{0.0, 0.0, 0.0};

  always @(negedge sh) begin
    held[1] = vin1 + ktc_sigma * UNIT * $dist_normal(sample_state, 0, 1000000);
    held[2] = vin2 + ktc_sigma * UNIT * $dist_normal(sample_state, 0, 1000000);
    held[3] = vin3 + ktc_sigma * UNIT * $dist_normal(sample_state, 0, 1000000);
  end

  // ---------------------------------------------------------------------------
  // OTA1 flicker noise, one step a slot
  // ---------------------------------------------------------------------------
  real flicker;

  adaplex_flicker ota1_flicker (
    .update      (eq | sh),
    .density_1hz (flicker_density),
    .update_hz   (SLOT_HZ),
    .seed        (flicker_seed),
    .v           (flicker)
  );

  // ---------------------------------------------------------------------------
  // Mux and reference
  // ---------------------------------------------------------------------------
  // The transfer noise is drawn when the channel's plate reaches OTA1. The bit
  // is read from the reference selects, which fall half a tick after selN.
  logic transfer, up, down;
  real  selected, white, y;

  assign transfer = sel1 | sel2 | sel3;
  assign up       = ref1p | ref2p | ref3p;
  assign down     = ref1n | ref2n | ref3n;

  initial begin
    selected = 0.0;
    white    = 0.0;
  end

  always @(posedge sel1) selected = held[1];
  always @(posedge sel2) selected = held[2];
  always @(posedge sel3) selected = held[3];

  always @(posedge transfer) white = white_sigma * UNIT * $dist_normal(transfer_state, 0, 1000000);

  assign y = up ? 1.0 : -1.0;

  always @(negedge transfer)
    if (!rst && (up == down))
      $fatal(1, "adaplex_model: reference selects %b%b at the end of a transfer", up, down);

  // ---------------------------------------------------------------------------
  // OTA1 chopper
  // ---------------------------------------------------------------------------
  // The phase is low after reset and toggles once a frame, in slot 1's eq
  // tick. eq can be high already when the idle slot's sample ends (the reset
  // frame, a held bank 3), so the toggle is taken at the fall of the first eq
  // after the sample. A held bank 1 moves that fall to slot 2's eq, which
  // still comes before the frame's first transfer.
  logic chop_phase, frame_sampled;
  real  chop_sign;

  initial begin
    chop_phase    = 1'b0;
    frame_sampled = 1'b0;
  end

  always @(posedge rst) begin
    chop_phase    = 1'b0;
    frame_sampled = 1'b0;
  end

  always @(negedge sh) frame_sampled = 1'b1;

  always @(negedge eq)
    if (frame_sampled) begin
      chop_phase    = ~chop_phase;
      frame_sampled = 1'b0;
    end

  assign chop_sign = (chop != 0 && chop_phase) ? -1.0 : 1.0;

  // ---------------------------------------------------------------------------
  // Integrator 1
  // ---------------------------------------------------------------------------
  // The pair's and the sinks' offset and flicker change sign with the chopper.
  // The switches' own charge injection does not.
  real v1, v1_peak, ota1_error, step1;

  assign ota1_error = chop_sign * (ota1_offset_mv * 1.0e-3 + flicker) + ota1_residual_mv * 1.0e-3;
  assign step1      = a1 * (selected + white + refer * ota1_error - y * VFS);

  adaplex_integrator integrator1 (
    .rst           (rst),
    .rst1          (rst1),
    .rst2          (rst2),
    .rst3          (rst3),
    .bs1           (bs1),
    .bs2           (bs2),
    .bs3           (bs3),
    .transfer      (transfer),
    .step          (step1),
    .gain_mid_db   (gain1_mid_db),
    .gain_100_db   (gain1_100_db),
    .gain_200_db   (gain1_200_db),
    .gain_300_db   (gain1_300_db),
    .gain_edge_db  (gain1_edge_db),
    .load          (load1),
    .tau_ns        (tau1_ns),
    .slew_v_per_us (slew1_v_per_us),
    .retain        (retain1),
    .carry         (carry1),
    .out           (v1),
    .peak          (v1_peak)
  );

  // ---------------------------------------------------------------------------
  // Integrator 2
  // ---------------------------------------------------------------------------
  // Cs2 holds OTA1's output from the end of phi1, before the transfer moves it.
  real v1_held, v2, v2_peak, step2;

  initial v1_held = 0.0;

  always @(negedge phi1) v1_held = v1;

  assign step2 = G2 * v1_held - B2 * y * VFS;

  adaplex_integrator integrator2 (
    .rst           (rst),
    .rst1          (rst1),
    .rst2          (rst2),
    .rst3          (rst3),
    .bs1           (bs1),
    .bs2           (bs2),
    .bs3           (bs3),
    .transfer      (transfer),
    .step          (step2),
    .gain_mid_db   (gain2_mid_db),
    .gain_100_db   (gain2_100_db),
    .gain_200_db   (gain2_200_db),
    .gain_300_db   (gain2_300_db),
    .gain_edge_db  (gain2_edge_db),
    .load          (LOAD2),
    .tau_ns        (0.0),
    .slew_v_per_us (0.0),
    .retain        (retain2),
    .carry         (0.0),
    .out           (v2),
    .peak          (v2_peak)
  );

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  adaplex_comparator comparator (
    .clk        (cmp_clk),
    .vin        (v2),
    .offset     (cmp_offset_mv * 1.0e-3),
    .hysteresis (cmp_hyst_mv * 1.0e-3),
    .q          (cmp)
  );

endmodule
