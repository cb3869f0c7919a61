`timescale 1ns / 1ps

// the sequencer's rules, kept apart from rtl/seq.sv: the observed decisions and power-on
// reset predict RST_N and hyst, which are compared at every clock and just after por
module seq_checker #(
  parameter string Name = "model"
) (
  input logic clk,
  input logic dec,
  input logic por,
  input logic rst_n,
  input logic hyst
);

  localparam int LowsToAssert = 2;
  localparam int HighsToRelease = 8;
  localparam int SynchroniserEdges = 2;

  bit started = 1'b0;
  bit asserted = 1'b1;
  int lows = 0;
  int highs = 0;
  int waiting = 0;

  int compared = 0;
  int por_checks = 0;
  int failures = 0;
  int broken_high_runs = 0;
  int broken_low_runs = 0;

  function automatic void report(string what, logic expected, logic seen);
    failures++;
    $display("FAIL %0.3f ns %s %s: expected %b seen %b", $realtime, Name, what, expected, seen);
  endfunction

  function automatic void compare(string when);
    if (rst_n !== !asserted) report({when, " rst_n"}, !asserted, rst_n);
    if (hyst !== asserted) report({when, " hyst"}, asserted, hyst);
    if (hyst !== ~rst_n) report({when, " hyst against not rst_n"}, ~rst_n, hyst);
  endfunction

  // power-on reset
  always @(posedge por) begin
    started = 1'b1;
    asserted = 1'b1;
    lows = 0;
    highs = 0;
    waiting = SynchroniserEdges;
    #1;
    por_checks++;
    compare("after por");
  end

  // sequencer edge, CLK falling
  always @(negedge clk) begin
    if (started && !por) begin
      if (waiting > 0) begin
        waiting--;
      end else begin
        case (dec)
          1'b1: begin
            if (!asserted && lows > 0) broken_low_runs++;
            highs++;
            lows = 0;
          end
          1'b0: begin
            if (asserted && highs > 0) broken_high_runs++;
            lows++;
            highs = 0;
          end
          default: begin
            failures++;
            $display("FAIL %0.3f ns %s decision: expected 0 or 1 seen %b", $realtime, Name, dec);
          end
        endcase
        if (asserted && highs >= HighsToRelease) begin
          asserted = 1'b0;
          highs = 0;
          lows = 0;
        end else if (!asserted && lows >= LowsToAssert) begin
          asserted = 1'b1;
          highs = 0;
          lows = 0;
        end
      end
    end
  end

  // halfway between sequencer edges, at the strobe
  always @(posedge clk) begin
    if (started) begin
      compared++;
      compare("clock");
    end
  end

endmodule
