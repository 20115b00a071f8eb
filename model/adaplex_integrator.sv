// =============================================================================
// adaplex_integrator.sv : switched-capacitor integrator with three banks
// =============================================================================
`timescale 1ns / 1ps

module adaplex_integrator (
  input  logic     rst,
  input  logic     rst1,
  input  logic     rst2,
  input  logic     rst3,
  input  logic     bs1,
  input  logic     bs2,
  input  logic     bs3,
  input  logic     transfer,
  input  real      step,
  input  real      gain_mid_db,
  input  real      gain_100_db,
  input  real      gain_200_db,
  input  real      gain_300_db,
  input  real      gain_edge_db,
  input  real      load,
  input  real      tau_ns,
  input  real      slew_v_per_us,
  input  real      retain,
  input  real      carry,
  output real      out,
  output real      peak
);

  localparam real EDGE_V = 0.4;

  real     state [1:3];
  int      connected = 0;
  int      previous  = 0;
  realtime started   = 0.0;

  initial begin
    state = '{0.0, 0.0, 0.0};
    out   = 0.0;
    peak  = 0.0;
  end

  // ---------------------------------------------------------------------------
  // OTA gain over the output swing
  // ---------------------------------------------------------------------------
  // Linear in dB between the levels measured at 0, 0.1, 0.2, 0.3 and 0.4 V
  // differential, carried on past 0.4 V and never below unity.
  function automatic real measured(input int index);
    case (index)
      0:       return gain_mid_db;
      1:       return gain_100_db;
      2:       return gain_200_db;
      3:       return gain_300_db;
      default: return gain_edge_db;
    endcase
  endfunction

  function automatic real gain(input real level);
    real position, decibels;
    int  index;
    position = (level < 0.0 ? -level : level) / (EDGE_V / 4.0);
    index    = (position >= 3.0) ? 3 : $rtoi(position);
    decibels = measured(index) + (measured(index + 1) - measured(index)) * (position - index);
    if (decibels < 0.0) decibels = 0.0;
    return 10.0 ** (decibels / 20.0);
  endfunction

  function automatic real unsettled(input real distance, input real window_ns);
    real rate, linear_span, slewing_ns;
    if (tau_ns <= 0.0) return 0.0;
    rate        = slew_v_per_us * 1.0e-3;
    linear_span = rate * tau_ns;
    if (rate <= 0.0 || distance <= linear_span)
      return distance * $exp(-window_ns / tau_ns);
    slewing_ns = (distance - linear_span) / rate;
    if (slewing_ns >= window_ns)
      return distance - rate * window_ns;
    return linear_span * $exp(-(window_ns - slewing_ns) / tau_ns);
  endfunction

  // ---------------------------------------------------------------------------
  // Reset
  // ---------------------------------------------------------------------------
  always @(posedge rst) begin
    state     = '{0.0, 0.0, 0.0};
    connected = 0;
    previous  = 0;
    out       = 0.0;
  end

  // A bank reset of one channel comes with eq held on, which leaves the
  // OTA's output at zero until the next bank connects
  task automatic clear(input int bank);
    if (rst) return;
    state[bank] = 0.0;
    out         = 0.0;
  endtask

  always @(posedge rst1) clear(1);
  always @(posedge rst2) clear(2);
  always @(posedge rst3) clear(3);

  // ---------------------------------------------------------------------------
  // Bank connection
  // ---------------------------------------------------------------------------
  // A held bank loses its share of charge over the frame, and the shared
  // summing node hands a fraction of the previous bank's state to the new one.
  task automatic connect(input int bank);
    if (rst) return;
    state[bank] = retain * state[bank];
    if (previous != 0 && previous != bank)
      state[bank] += carry * state[previous];
    connected = bank;
    previous  = bank;
    out       = state[bank];
  endtask

  always @(posedge bs1) connect(1);
  always @(posedge bs2) connect(2);
  always @(posedge bs3) connect(3);

  always @(negedge bs1 or negedge bs2 or negedge bs3)
    if (!(bs1 || bs2 || bs3)) connected = 0;

  // ---------------------------------------------------------------------------
  // Charge transfer
  // ---------------------------------------------------------------------------
  // The leak (Cs + Cp)/(A Cf) acts on the state held before the transfer,
  // because eq leaves the summing node empty at every reconnection.
  always @(posedge transfer) started = $realtime;

  always @(negedge transfer) begin
    real level, settled, pole, distance, shortfall;
    if (!rst && connected != 0) begin
      level    = state[connected];
      pole     = 1.0 / (1.0 + load / (gain(level + step) + 1.0));
      settled  = pole * level + step;
      distance = settled - level;
      shortfall = unsettled(distance < 0.0 ? -distance : distance, $realtime - started);
      state[connected] = settled - (distance < 0.0 ? -shortfall : shortfall);
      out = state[connected];
      if ((out < 0.0 ? -out : out) > peak) peak = (out < 0.0 ? -out : out);
    end
  end

endmodule
