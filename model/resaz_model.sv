// sampler, preamp and latch as their charge equation, one decision at each strobe
module resaz_front #(
  parameter real RailRatio     = 70.0 / 196.0,   // C_R / C_T, hysteresis unit switching
  parameter real RailRatioHyst = 69.0 / 196.0,   // C_R / C_T, hysteresis unit held
  parameter real RefRatio      = 126.0 / 196.0,  // C_F / C_T
  parameter real Residual      = 0.0,            // V at the rail
  parameter real Noise         = 0.0,            // V rms at the rail
  parameter real Gain          = 100.0,
  parameter real LatchOffset   = 0.0,            // V at the latch input
  parameter int  Seed          = 1
) (
  input  logic clk,
  input  real  vcore,
  input  real  vref,
  input  logic hyst,
  output logic dec
);

  logic hyst_applied = 1'b1;
  int   seed = Seed;
  real  ratio, step, offset, sample, latch_input;

  // the strobe follows CLK rising; the latch decides high when its input falls below vaz
  always @(posedge clk) begin
    ratio       = hyst_applied ? RailRatioHyst : RailRatio;
    step        = ratio * vcore - RefRatio * vref;
    offset      = RailRatio * Residual;
    sample      = RailRatio * Noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    latch_input = Gain * (step + offset + sample) + LatchOffset;
    dec         <= $isunknown(hyst_applied) ? 1'bx : latch_input > 0.0;

    // the sequencer moves hyst at CLK falling, and hs and hc follow it from the next p1,
    // so a change reaches the decision after next
    hyst_applied <= hyst;
  end

endmodule

// the whole monitor: the front end and the sequencer, clocked on CLK falling through clk_l
module resaz_model #(
  parameter real RailRatio     = 70.0 / 196.0,
  parameter real RailRatioHyst = 69.0 / 196.0,
  parameter real RefRatio      = 126.0 / 196.0,
  parameter real Residual      = 0.0,
  parameter real Noise         = 0.0,
  parameter real Gain          = 100.0,
  parameter real LatchOffset   = 0.0,
  parameter int  Seed          = 1
) (
  input  logic clk,
  input  real  vcore,
  input  real  vref,
  input  logic por,
  output logic dec,
  output logic rst_n,
  output logic hyst
);

  resaz_front #(
    .RailRatio(RailRatio), .RailRatioHyst(RailRatioHyst), .RefRatio(RefRatio),
    .Residual(Residual), .Noise(Noise), .Gain(Gain), .LatchOffset(LatchOffset), .Seed(Seed)
  ) front (
    .clk, .vcore, .vref, .hyst, .dec
  );

  seq sequencer (.clk(~clk), .dec, .por, .rst_n, .hyst);

endmodule
