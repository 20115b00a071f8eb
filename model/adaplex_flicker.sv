// =============================================================================
// adaplex_flicker.sv : seeded 1/f noise source of OTA1
// =============================================================================
`timescale 1ns / 1ps

// The 1/f density is the sum of first-order low-pass sources with corners one
// decade apart from 0.1 Hz up to the update rate. Equal variances K ln(r)
// give K/f within about 0.3 dB between the corners.
module adaplex_flicker (
  input  logic   update,
  input  real    density_1hz,
  input  real    update_hz,
  input  integer seed,
  output real    v
);

  localparam int  SOURCES_MAX = 16;
  localparam real LOWEST_HZ   = 0.1;
  localparam real RATIO       = 10.0;
  localparam real TWO_PI      = 6.283185307179586;
  localparam real SCALE       = 1.0e-6;

  real    pole  [SOURCES_MAX];
  real    drive [SOURCES_MAX];
  real    level [SOURCES_MAX];
  int     sources = 0;
  bit     ready   = 0;
  integer state;

  initial v = 0.0;

  function automatic real gauss();
    return $dist_normal(state, 0, 1000000) * SCALE;
  endfunction

  // ---------------------------------------------------------------------------
  // Setup on the first update
  // ---------------------------------------------------------------------------
  // Each source starts from its stationary spread, so the slowest corner
  // needs no settling run.
  task automatic setup();
    real corner, sigma;
    state   = seed;
    sources = 0;
    sigma   = $sqrt(density_1hz * $ln(RATIO));
    for (corner = LOWEST_HZ; corner <= update_hz * 1.000001 && sources < SOURCES_MAX;
         corner = corner * RATIO) begin
      pole[sources]  = $exp(-TWO_PI * corner / update_hz);
      drive[sources] = sigma * $sqrt(1.0 - pole[sources] * pole[sources]);
      level[sources] = sigma * gauss();
      sources++;
    end
    ready = 1;
  endtask

  // ---------------------------------------------------------------------------
  // One step a slot
  // ---------------------------------------------------------------------------
  always @(posedge update) begin
    real sum;
    if (!ready) setup();
    sum = 0.0;
    if (density_1hz > 0.0)
      for (int index = 0; index < sources; index++) begin
        level[index] = pole[index] * level[index] + drive[index] * gauss();
        sum += level[index];
      end
    v = sum;
  end

endmodule
