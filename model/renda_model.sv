// Real-number model of the RENDA loop, with block parameters from the corner benches.
`timescale 1ns / 1ps

module renda_model #(
  parameter real    VREF                = 1.0,
  parameter real    GAIN_INT1_DB        = 200.0,  // OTA DC gain under each integrator's load
  parameter real    GAIN_INT2_DB        = 200.0,
  parameter real    SWING_V             = 10.0,   // differential, where the OTA gain falls to 40 dB
  parameter real    SETTLE_NS           = 22.0,   // stage-one settling window in P2
  parameter real    TAU_NS              = 0.0,    // 0 for complete settling
  parameter real    SLEW_V_PER_NS       = 1.0e3,  // differential
  parameter real    NOISE_UV            = 0.0,    // input-referred rms per sample, an estimate from .noise
  parameter real    OFFSET_V            = 0.0,    // input-referred, stage one
  parameter real    COMPARATOR_OFFSET_V = 0.0,
  parameter integer SEED                = 1
) (
  input  logic clk,
  input  logic rst,
  input  logic cal,
  input  real  vin,   // differential input
  output logic dout
);

  // LOOP COEFFICIENTS
  localparam real A1 = 0.2;        // input and reference into stage one
  localparam real B2 = 0.5;        // x1 into stage two
  localparam real A2 = 0.25;       // reference into stage two
  localparam real LOAD1 = 0.2;     // Cs over Cf
  localparam real LOAD2 = 0.75;    // ping-pong and reference capacitors over Cf2

  // FINITE GAIN
  // Charge conservation with the OTA input at -x/A gives the pole and the gain of each integrator.
  localparam real GAIN1 = 10.0 ** (GAIN_INT1_DB / 20.0);
  localparam real GAIN2 = 10.0 ** (GAIN_INT2_DB / 20.0);
  localparam real POLE1 = (1.0 + 1.0 / GAIN1) / (1.0 + (1.0 + LOAD1) / GAIN1);
  localparam real POLE2 = (1.0 + 1.0 / GAIN2) / (1.0 + (1.0 + LOAD2) / GAIN2);
  localparam real SCALE1 = 1.0 / (1.0 + (1.0 + LOAD1) / GAIN1);
  localparam real SCALE2 = 1.0 / (1.0 + (1.0 + LOAD2) / GAIN2);

  real    x1, x2, v, u;
  integer seed;

  function automatic real clip(input real x);
    return (x > SWING_V) ? SWING_V : (x < -SWING_V) ? -SWING_V : x;
  endfunction

  // Slewing until the remaining step is one time constant's worth, then linear settling.
  function automatic real settled(input real step);
    real size, slewing;
    size = (step < 0.0) ? -step : step;
    if (TAU_NS <= 0.0)
      return step;
    if (size <= SLEW_V_PER_NS * TAU_NS)
      return step * (1.0 - $exp(-SETTLE_NS / TAU_NS));
    slewing = size / SLEW_V_PER_NS - TAU_NS;
    if (slewing >= SETTLE_NS)
      size = SLEW_V_PER_NS * SETTLE_NS;
    else
      size = size - SLEW_V_PER_NS * TAU_NS * $exp(-(SETTLE_NS - slewing) / TAU_NS);
    return (step < 0.0) ? -size : size;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  initial begin
    seed = SEED;
    x1 = 0.0;
    x2 = 0.0;
    v = 1.0;
    u = 0.0;
    dout = 1'b1;
  end

  // P1: SAMPLE THE INPUT
  // CAL shorts the two Cs bottom plates, so the stage sees its own offset alone.
  always @(negedge clk)
    u = (cal ? 0.0 : vin) + OFFSET_V + NOISE_UV * 1.0e-6 * gaussian();

  // END OF P2: INTEGRATE, THEN P1: COMPARE
  always @(posedge clk) begin
    if (rst) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      x2 = clip(POLE2 * x2 + SCALE2 * (B2 * x1 - A2 * v * VREF));
      x1 = clip(POLE1 * x1 + settled(SCALE1 * A1 * (u - v * VREF)));
    end

    v = (x2 + COMPARATOR_OFFSET_V >= 0.0) ? 1.0 : -1.0;
    dout <= (v > 0.0);
  end

endmodule
