`timescale 1ns / 1ps

module model_falsetrip;

  // written by the block runs of this corner
  `include "model_parameters.svh"

  logic clk = 1'b0, por = 1'b1;
  logic dec, rst_n, hyst, probe_dec;
  real  vcore = 1.2, probe_rail = 1.2, vref = 0.6;

  resaz_model #(
    .RailRatio(RailRatio), .RailRatioHyst(RailRatioHyst), .RefRatio(RefRatio),
    .RefRatio01(RefRatio01), .RefRatio10(RefRatio10), .RefRatio11(RefRatio11),
    .Residual(Residual), .Noise(Noise), .Gain(Gain), .LatchOffset(LatchOffset), .Seed(Seed)
  ) monitor (
    .clk, .vcore, .vref, .por, .thr(2'b00), .dec, .rst_n, .hyst
  );

  // the same front end with noise off, to check the threshold it is given
  resaz_front #(
    .RailRatio(RailRatio), .RailRatioHyst(RailRatioHyst), .RefRatio(RefRatio),
    .RefRatio01(RefRatio01), .RefRatio10(RefRatio10), .RefRatio11(RefRatio11),
    .Residual(Residual), .Noise(0.0), .Gain(Gain), .LatchOffset(LatchOffset)
  ) probe (
    .clk, .vcore(probe_rail), .vref, .hyst(1'b0), .thr(2'b00), .dec(probe_dec)
  );

  task automatic clock();
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  endtask

  initial begin
    real threshold, rail;
    int  compares, made, false_resets, clocks, bisection_ok;

    if (!$value$plusargs("threshold=%f", threshold)) $fatal(1, "no +threshold");
    if (!$value$plusargs("rail=%f", rail)) $fatal(1, "no +rail");
    if (!$value$plusargs("compares=%d", compares)) $fatal(1, "no +compares");

    made = 0;
    false_resets = 0;
    clocks = 0;
    bisection_ok = 1;

    // noise off, 10 uV either side
    probe_rail = threshold + 10e-6;
    repeat (3) clock();
    if (probe_dec !== 1'b1) bisection_ok = 0;
    probe_rail = threshold - 10e-6;
    repeat (3) clock();
    if (probe_dec !== 1'b0) bisection_ok = 0;
    $display("bisection_ok = %0d", bisection_ok);

    por = 1'b0;
    repeat (20) clock();
    if (rst_n !== 1'b1) $fatal(1, "reset not released at 1.2 V");

    // after a false reset the rail goes back to 1.2 V until reset is released again
    vcore = rail;
    while (made < compares) begin
      if (clocks++ > 2 * compares) $fatal(1, "more than %0d clocks for %0d compares", 2 * compares, compares);
      if (rst_n === 1'b1) made++;
      clock();
      if (rst_n === 1'b0 && vcore == rail) begin
        false_resets++;
        vcore = 1.2;
      end else if (rst_n === 1'b1 && vcore != rail) begin
        vcore = rail;
      end
    end
    $display("compares = %0d", made);
    $display("false_resets = %0d", false_resets);
    $finish;
  end

endmodule
