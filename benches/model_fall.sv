`timescale 1ns / 1ps

module model_fall;

  // written by the block runs of this corner
  `include "model_parameters.svh"

  logic clk = 1'b0;
  logic dec;
  real  vcore, vref = 0.6;
  real  ramp_time[$], ramp_value[$];

  // noise off, hysteresis held released and code 00, as in the fall deck
  resaz_front #(
    .RailRatio(RailRatio), .RailRatioHyst(RailRatioHyst), .RefRatio(RefRatio),
    .RefRatio01(RefRatio01), .RefRatio10(RefRatio10), .RefRatio11(RefRatio11),
    .Residual(Residual), .Noise(0.0), .Gain(Gain), .LatchOffset(LatchOffset)
  ) front (
    .clk, .vcore, .vref, .hyst(1'b0), .thr(2'b00), .dec
  );

  function automatic real rail_at(real time_s);
    for (int i = 1; i < ramp_time.size(); i++)
      if (time_s <= ramp_time[i])
        return ramp_value[i-1] + (ramp_value[i] - ramp_value[i-1])
               * (time_s - ramp_time[i-1]) / (ramp_time[i] - ramp_time[i-1]);
    return ramp_value[ramp_value.size() - 1];
  endfunction

  initial begin
    string path;
    int    file;
    real   point_time, point_value;

    if (!$value$plusargs("ramp=%s", path)) $fatal(1, "no +ramp file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%f %f", point_time, point_value) == 2) begin
      ramp_time.push_back(point_time);
      ramp_value.push_back(point_value);
    end
    $fclose(file);
    if (ramp_time.size() < 2) $fatal(1, "ramp %s has %0d points", path, ramp_time.size());

    // CLK rises 0.5 us into each microsecond, as in the deck
    #500;
    while ($realtime * 1e-9 <= ramp_time[ramp_time.size() - 1]) begin
      vcore = rail_at($realtime * 1e-9);
      clk = 1'b1;
      #1 $display("decision %.9e %.9f %0d", ($realtime - 1) * 1e-9, vcore, dec);
      #499 clk = 1'b0;
      #500;
    end
    $finish;
  end

endmodule
