`timescale 1ns / 1ps

module logic_bench;

  localparam real Reference = 0.600;
  localparam real FallThreshold = 126.0 / 70.0 * Reference;
  localparam real RiseThreshold = 126.0 / 69.0 * Reference;
  localparam real ChatterNoise = 250.0e-6;
  localparam int Models = 3;
  localparam int ClockLimit = 30000;

  logic clk = 1'b0;
  logic por = 1'b0;
  logic [1:0] thr = 2'b00;
  real vcore = 1.090;
  real vref = Reference;
  integer seed = 3;

  wire [Models-1:0] dec, rst_n, hyst;

  int failures = 0;
  int scenario_checks = 0;
  int por_while_released = 0;
  int por_while_asserted = 0;

  // one model without noise for the thresholds, two with chatter noise at their own seeds
  resaz_model #(.Noise(0.0), .Seed(1)) ideal (
    .clk, .vcore, .vref, .por, .thr, .dec(dec[0]), .rst_n(rst_n[0]), .hyst(hyst[0])
  );
  resaz_model #(.Noise(ChatterNoise), .Seed(17)) noisy_first (
    .clk, .vcore, .vref, .por, .thr, .dec(dec[1]), .rst_n(rst_n[1]), .hyst(hyst[1])
  );
  resaz_model #(.Noise(ChatterNoise), .Seed(29)) noisy_second (
    .clk, .vcore, .vref, .por, .thr, .dec(dec[2]), .rst_n(rst_n[2]), .hyst(hyst[2])
  );

  seq_checker #(.Name("ideal")) ideal_check (
    .clk, .dec(dec[0]), .por, .rst_n(rst_n[0]), .hyst(hyst[0])
  );
  seq_checker #(.Name("noisy_first")) noisy_first_check (
    .clk, .dec(dec[1]), .por, .rst_n(rst_n[1]), .hyst(hyst[1])
  );
  seq_checker #(.Name("noisy_second")) noisy_second_check (
    .clk, .dec(dec[2]), .por, .rst_n(rst_n[2]), .hyst(hyst[2])
  );

  // 1 MHz, rising at 500 ns; the clock stops after ClockLimit periods, so a stuck bench ends
  // without its final counts
  initial repeat (2 * ClockLimit) #500 clk = ~clk;

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  function automatic void expect_bit(string what, logic expected, logic seen);
    scenario_checks++;
    if (seen !== expected) begin
      failures++;
      $display("FAIL %0.3f ns %s: expected %b seen %b", $realtime, what, expected, seen);
    end
  endfunction

  function automatic void expect_range(string what, real low, real high, real seen);
    scenario_checks++;
    if (!(seen >= low && seen <= high)) begin
      failures++;
      $display("FAIL %0.3f ns %s: expected %.6f to %.6f seen %.6f", $realtime, what, low, high,
               seen);
    end
  endfunction

  function automatic real phase_of(real time_ns);
    return time_ns - 1000.0 * $floor(time_ns / 1000.0);
  endfunction

  // por edges stay 2 ns clear of both clock edges, so that they race neither the sequencer's
  // flops nor the checkers' compares
  function automatic real clear_of_edges(real time_ns);
    real phase = phase_of(time_ns);
    if (phase < 2.0 || phase > 998.0 || (phase > 498.0 && phase < 502.0)) return time_ns + 5.0;
    return time_ns;
  endfunction

  task automatic wait_clocks(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic random_point();
    @(negedge clk);
    #(clear_of_edges($realtime + draw(1000000) / 1000.0) - $realtime);
  endtask

  // rail moves in 1 us from a random point of the clock
  task automatic step_to(real target);
    real start = vcore;
    random_point();
    for (int i = 1; i <= 100; i++) begin
      #10;
      vcore = start + (target - start) * i / 100.0;
    end
  endtask

  task automatic step_and_expect(real target, logic released);
    step_to(target);
    wait_clocks(30);
    expect_bit($sformatf("ideal rst_n 30 clocks after a step to %.4f V", target), released,
               rst_n[0]);
  endtask

  // one rail step a clock, midway through phase 2, noting the rail at the ideal model's first
  // decision of the new sign
  task automatic ramp(real finish, real per_clock, logic new_decision, real threshold);
    real start = vcore;
    int count = $rtoi((start > finish ? start - finish : finish - start) / per_clock + 0.5);
    bit found = 1'b0;
    real rail = 0.0;
    for (int i = 1; i <= count; i++) begin
      @(negedge clk);
      #250;
      vcore = start + (finish - start) * i / count;
      @(posedge clk);
      #1;
      if (!found && dec[0] === new_decision) begin
        found = 1'b1;
        rail = vcore;
      end
    end
    if (new_decision)
      $display("rising threshold at %.3f mV a clock: %.6f V", per_clock * 1.0e3, rail);
    else
      $display("falling threshold at %.3f mV a clock: %.6f V", per_clock * 1.0e3, rail);
    if (new_decision)
      expect_range("rising threshold", threshold - 1.0e-6, threshold + per_clock + 1.0e-6, rail);
    else
      expect_range("falling threshold", threshold - per_clock - 1.0e-6, threshold + 1.0e-6, rail);
  endtask

  task automatic por_pulse();
    real fall;
    random_point();
    if (rst_n[0] === 1'b1) por_while_released++;
    else por_while_asserted++;
    por = 1'b1;
    fall = clear_of_edges($realtime + 20.0 + draw(3980000) / 1000.0);
    #(fall - $realtime);
    por = 1'b0;
  endtask

  // the logic domain drives thr at CLK falling and the front end applies it one decision late,
  // so the sequencer acts on the falling edge after its count of decisions
  task automatic change_code(logic [1:0] code, int decisions, logic released);
    @(negedge clk);
    thr = code;
    for (int clock = 1; clock <= decisions + 1; clock++) begin
      @(negedge clk);
      #1;
      expect_bit($sformatf("ideal rst_n %0d clocks after thr became %b", clock, code),
                 clock > decisions ? released : !released, rst_n[0]);
    end
    wait_clocks(30);
    for (int m = 0; m < Models; m++)
      expect_bit($sformatf("model %0d rst_n 30 clocks later at thr %b", m, code), released,
                 rst_n[m]);
  endtask

  task automatic hold_asserted(int clocks, string what);
    repeat (clocks) begin
      @(posedge clk);
      #1;
      for (int m = 0; m < Models; m++)
        expect_bit($sformatf("%s, model %0d rst_n", what, m), 1'b0, rst_n[m]);
    end
  endtask

  initial begin
    real offset;

    // power-on with the rail between the thresholds (R3)
    #(2.0 + draw(496000) / 1000.0);
    por = 1'b1;
    #(clear_of_edges($realtime + 1000.0 + draw(2000000) / 1000.0) - $realtime);
    por = 1'b0;
    hold_asserted(60, "R3 after power-on at 1.090 V");
    step_and_expect(1.2, 1'b1);

    // slow ramps through both thresholds
    step_to(1.100);
    wait_clocks(10);
    ramp(1.070, 0.1e-3, 1'b0, FallThreshold);
    wait_clocks(10);
    ramp(1.110, 0.1e-3, 1'b1, RiseThreshold);
    wait_clocks(10);
    ramp(1.070, 0.02e-3, 1'b0, FallThreshold);
    wait_clocks(10);
    ramp(1.110, 0.02e-3, 1'b1, RiseThreshold);
    wait_clocks(10);

    // 1 us steps across the thresholds
    step_and_expect(1.0, 1'b0);
    step_and_expect(1.2, 1'b1);
    step_and_expect(1.085, 1'b1);
    step_and_expect(1.070, 1'b0);
    step_and_expect(1.090, 1'b0);
    step_and_expect(1.100, 1'b1);
    step_and_expect(1.0795, 1'b0);
    step_and_expect(1.0960, 1'b1);
    step_and_expect(1.0805, 1'b1);
    step_and_expect(1.2, 1'b1);

    // chatter within 1 mV of each threshold, from the state that the threshold leaves
    for (int k = -4; k <= 4; k++) begin
      offset = k * 0.25e-3;
      repeat (3) begin
        step_to(1.2);
        wait_clocks(15);
        step_to(FallThreshold + offset);
        wait_clocks(60);
        step_to(1.0);
        wait_clocks(15);
        step_to(RiseThreshold + offset);
        wait_clocks(60);
      end
    end

    // power-on resets at random clocks, released, asserted and between the thresholds
    for (int i = 0; i < 60; i++) begin
      case (i % 4)
        0: begin
          step_to(1.0);
          wait_clocks(draw(6));
          por_pulse();
          wait_clocks(draw(12));
        end
        1: begin
          step_to(1.2);
          wait_clocks(draw(25));
          por_pulse();
          wait_clocks(draw(12));
        end
        2: begin
          step_to(1.2);
          wait_clocks(12);
          step_to(1.090);
          wait_clocks(draw(10));
          por_pulse();
          hold_asserted(60, "R3 after por at 1.090 V");
        end
        default: begin
          step_to(1.2);
          wait_clocks(draw(15));
          por_pulse();
          wait_clocks(draw(3));
          por_pulse();
          wait_clocks(draw(12));
        end
      endcase
    end
    step_and_expect(1.2, 1'b1);

    // threshold code changes on a steady 1.000 V rail
    step_and_expect(1.0, 1'b0);
    change_code(2'b11, 8, 1'b1);
    change_code(2'b00, 2, 1'b0);

    // the stimulus reached what it is for
    expect_range("por pulses while released", 10, 1000, por_while_released);
    expect_range("por pulses while asserted", 10, 1000, por_while_asserted);
    expect_range("high runs broken before release", 20, 1.0e9,
                 noisy_first_check.broken_high_runs + noisy_second_check.broken_high_runs);
    expect_range("single lows while released", 20, 1.0e9,
                 noisy_first_check.broken_low_runs + noisy_second_check.broken_low_runs);

    $display("por pulses while released %0d, while asserted %0d", por_while_released,
             por_while_asserted);
    $display("broken runs: high %0d %0d %0d, low %0d %0d %0d",
             ideal_check.broken_high_runs, noisy_first_check.broken_high_runs,
             noisy_second_check.broken_high_runs, ideal_check.broken_low_runs,
             noisy_first_check.broken_low_runs, noisy_second_check.broken_low_runs);
    $display("compared_clocks = %0d",
             ideal_check.compared + noisy_first_check.compared + noisy_second_check.compared);
    $display("por_checks = %0d",
             ideal_check.por_checks + noisy_first_check.por_checks + noisy_second_check.por_checks);
    $display("scenario_checks = %0d", scenario_checks);
    $display("failures = %0d",
             failures + ideal_check.failures + noisy_first_check.failures
             + noisy_second_check.failures);
    $finish;
  end

endmodule
