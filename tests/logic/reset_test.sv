`timescale 1ns / 1ps

module reset_test;

  localparam int Clocks = 80;
  localparam int SamplesPerClock = 200;
  localparam logic [63:0] Decisions =
    64'b1111_1111_1100_1111_1011_1111_1111_0010_1110_0111_1111_1111_0101_1111_1111_1100;

  logic clk = 1'b0;
  logic dec = 1'bx;
  logic por = 1'b0;
  wire rst_n, hyst;

  bit armed = 1'b0;
  bit sampled = 1'b0;
  bit rst_n_known = 1'b0;
  bit hyst_known = 1'b0;
  int unknowns = 0;
  int samples = 0;
  int releases = 0;
  int assertions = 0;

  seq sequencer (.clk, .dec, .por, .rst_n, .hyst);

  initial repeat (2 * Clocks) #500 clk = ~clk;

  always @(posedge por) armed = 1'b1;

  // every change into X or Z, however short
  always @(rst_n) begin
    if (armed && $isunknown(rst_n)) unknowns++;
    if (armed && rst_n === 1'b1) releases++;
    if (armed && rst_n === 1'b0) assertions++;
  end

  always @(hyst) if (armed && $isunknown(hyst)) unknowns++;

  // and every 5 ns from just after por rises
  initial begin
    @(posedge por);
    #2.5;
    repeat ((Clocks - 10) * SamplesPerClock) begin
      samples++;
      if ($isunknown(rst_n)) unknowns++;
      else rst_n_known = 1'b1;
      if ($isunknown(hyst)) unknowns++;
      else hyst_known = 1'b1;
      #5;
    end
    sampled = 1'b1;
  end

  // the state is unknown for three clocks, with no decision either; then por, and known
  // decisions set at CLK falling, half a clock ahead of the sequencer's edge
  initial begin
    #3250;
    por = 1'b1;
    dec = 1'b1;
    #1500;
    por = 1'b0;
    for (int i = 63; i >= 0; i--) begin
      @(negedge clk);
      dec = Decisions[i];
    end
    wait (sampled);
    if (!rst_n_known) unknowns++;
    if (!hyst_known) unknowns++;
    $display("rst_n went high %0d times and low %0d times after por", releases, assertions);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
