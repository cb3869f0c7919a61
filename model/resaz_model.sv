// sampler, preamp and latch as their charge equation, one decision at each strobe
module resaz_front #(
  parameter real RailRatio     = 70.0 / 196.0,   // C_R / C_T, hysteresis unit switching
  parameter real RailRatioHyst = 69.0 / 196.0,   // C_R / C_T, hysteresis unit held
  parameter real RefRatio      = 126.0 / 196.0,  // C_F / C_T, thr = 00
  parameter real RefRatio01    = 119.0 / 196.0,
  parameter real RefRatio10    = 112.0 / 196.0,
  parameter real RefRatio11    = 105.0 / 196.0,
  parameter real Residual      = 0.0,            // V at the rail
  parameter real Noise         = 0.0,            // V rms at the rail
  parameter real Gain          = 100.0,
  parameter real LatchOffset   = 0.0,            // V at the latch input
  parameter int  Seed          = 1
) (
  input  logic       clk,
  input  real        vcore,
  input  real        vref,
  input  logic       hyst,
  input  logic [1:0] thr,
  output logic       dec
);

  logic       hyst_applied = 1'b1;
  logic [1:0] thr_applied = 2'b00;
  int         seed = Seed;
  real        rail_ratio, reference_ratio, step, offset, sample, latch_input;

  // the strobe follows CLK rising; the latch decides high when its input falls below vaz
  always @(posedge clk) begin
    rail_ratio = hyst_applied ? RailRatioHyst : RailRatio;

    // parked reference units sit at VREF in both phases and only add to C_T
    case (thr_applied)
      2'b00: reference_ratio = RefRatio;
      2'b01: reference_ratio = RefRatio01;
      2'b10: reference_ratio = RefRatio10;
      2'b11: reference_ratio = RefRatio11;
    endcase

    step        = rail_ratio * vcore - reference_ratio * vref;
    offset      = RailRatio * Residual;
    sample      = RailRatio * Noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    latch_input = Gain * (step + offset + sample) + LatchOffset;

    // hyst and thr are tested apart, since Icarus 13 returns 1 from $isunknown of a
    // concatenation of variables whatever their bits
    dec <= $isunknown(hyst_applied) || $isunknown(thr_applied) ? 1'bx : latch_input > 0.0;

    // hyst and thr change at CLK falling and clkgen retimes both on the next rise of p1,
    // so a change reaches the decision after next
    hyst_applied <= hyst;
    thr_applied  <= thr;
  end

endmodule

// the whole monitor: the front end and the sequencer, clocked on CLK falling through clk_l
module resaz_model #(
  parameter real RailRatio     = 70.0 / 196.0,
  parameter real RailRatioHyst = 69.0 / 196.0,
  parameter real RefRatio      = 126.0 / 196.0,
  parameter real RefRatio01    = 119.0 / 196.0,
  parameter real RefRatio10    = 112.0 / 196.0,
  parameter real RefRatio11    = 105.0 / 196.0,
  parameter real Residual      = 0.0,
  parameter real Noise         = 0.0,
  parameter real Gain          = 100.0,
  parameter real LatchOffset   = 0.0,
  parameter int  Seed          = 1
) (
  input  logic       clk,
  input  real        vcore,
  input  real        vref,
  input  logic       por,
  input  logic [1:0] thr,
  output logic       dec,
  output logic       rst_n,
  output logic       hyst
);

  resaz_front #(
    .RailRatio(RailRatio), .RailRatioHyst(RailRatioHyst), .RefRatio(RefRatio),
    .RefRatio01(RefRatio01), .RefRatio10(RefRatio10), .RefRatio11(RefRatio11),
    .Residual(Residual), .Noise(Noise), .Gain(Gain), .LatchOffset(LatchOffset), .Seed(Seed)
  ) front (
    .clk, .vcore, .vref, .hyst, .thr, .dec
  );

  seq sequencer (.clk(~clk), .dec, .por, .rst_n, .hyst);

endmodule
