`timescale 1ns / 1ps

module cal_tb;

  localparam real PERIOD = 1000.0;
  localparam int CALIBRATION_CYCLES = 216;
  localparam int COMPARISONS = 126;

  logic        clk = 1'b0;
  logic        en;
  logic        cmp = 1'b0;
  logic        bias_en;
  logic        clk_cmp;
  logic        swap;
  logic [30:0] therm;
  logic [3:0]  bin;
  logic        half;
  logic        done;

  real target = 0.0;
  real offset = 0.0;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  int release_edge = -1;
  int comparisons = 0;
  int sequencer_edges = 0;
  int pattern_errors = 0;
  int phase_errors = 0;
  int unknown_outputs = 0;
  int second_code = -1;

  sda_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic int dac_code();
    int units = int'(bin);
    for (int i = 0; i < 31; i++)
      if (therm[i]) units += 16;
    return units;
  endfunction

  // in half codes
  function automatic int dac_halves();
    return 2 * dac_code() + (half === 1'b1 ? 1 : 0);
  endfunction

  function automatic bit thermometer();
    for (int i = 1; i < 31; i++)
      if (therm[i] && !therm[i - 1]) return 1'b0;
    return 1'b1;
  endfunction

  // icarus gives $isunknown wrong on vectors wider than 32 bits, so the parity is used
  function automatic bit unknown();
    return (^{bias_en, clk_cmp, swap, therm, bin, half, done}) === 1'bx;
  endfunction

  function automatic bit compare_cycle(int cycle);
    return cycle > 32 && cycle <= 212 && (cycle - 33) % 10 >= 3;
  endfunction

  task automatic check(string name, bit condition);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  // comparator stand-in
  // three of every seven decisions are wrong, at places that move from bit to bit, so only
  // the majority of all seven gives the right bit. the decision appears 300 ns after
  // clk_cmp rises, so sampling on that edge fails.
  always @(posedge clk_cmp) begin
    real difference;
    logic decision;
    int place;
    if (clk !== 1'b0) phase_errors++;
    difference = (swap ? -1.0 : 1.0) * (dac_halves() / 2.0 - target) + offset;
    decision = difference > 0.0;
    place = (comparisons % 7 + comparisons / 7) % 7;
    if (place == 0 || place == 2 || place == 5) decision = ~decision;
    comparisons++;
    cmp <= #300 decision;
  end

  always @(posedge clk) edges++;

  always @(posedge dut.sequencer_clk) sequencer_edges++;

  // expected outputs in each cycle after the release
  always @(negedge clk) begin
    #1;
    if (unknown()) unknown_outputs++;
    if (release_edge >= 0) begin
      int cycle;
      cycle = edges - release_edge + 1;
      if (bias_en !== 1'b1) pattern_errors++;
      if (!thermometer()) pattern_errors++;
      if (cycle <= 42 && dac_halves() != 512) pattern_errors++;
      if (cycle <= 212 && half !== 1'b0) pattern_errors++;
      if (swap !== (cycle > 122 && cycle <= 212)) pattern_errors++;
      if (done !== (cycle > CALIBRATION_CYCLES)) pattern_errors++;
      if (clk_cmp !== compare_cycle(cycle)) pattern_errors++;
      if (cycle == 213) second_code = dac_code();
    end
  end

  task automatic reset_for(int cycles);
    #(PERIOD / 5);
    en = 1'b0;
    release_edge = -1;
    #1;
    check("reset: outputs cleared without a clock edge",
          bias_en === 1'b0 && clk_cmp === 1'b0 && swap === 1'b0 && done === 1'b0 && dac_halves() == 512);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic raise_en();
    int en_edge;
    en = 1'b1;
    en_edge = edges;
    fork
      @(posedge bias_en);
      repeat (4) @(posedge clk);
    join_any
    disable fork;
    release_edge = edges;
    comparisons = 0;
    pattern_errors = 0;
    phase_errors = 0;
    second_code = -1;
    check("release at the second clock edge after en", bias_en === 1'b1 && edges - en_edge == 2);
  endtask

  task automatic start(real new_target, real new_offset);
    target = new_target;
    offset = new_offset;
    @(negedge clk);
    #(PERIOD / 4);
    raise_en();
  endtask

  // the final code in half codes
  task automatic finish(string name, int first_expected, int second_expected, int final_expected);
    int final_code;
    int stopped_edges;
    fork
      @(posedge done);
      repeat (CALIBRATION_CYCLES + 10) @(posedge clk);
    join_any
    disable fork;
    check({name, ": done 216 cycles after release"}, done === 1'b1 && edges - release_edge == CALIBRATION_CYCLES);
    @(negedge clk);
    #2;
    final_code = dac_halves();
    check({name, ": first search"}, int'(dut.first_code) == first_expected);
    check({name, ": second search"}, second_code == second_expected);
    check({name, ": centre of the two searches"}, final_code == final_expected);
    check({name, ": within half a code of the target"}, (final_code / 2.0 - target) ** 2 <= 0.25);
    check({name, ": seven comparisons a bit"}, comparisons == COMPARISONS);
    check({name, ": clk_cmp only in the low phase of clk"}, phase_errors == 0);
    check({name, ": cycle pattern"}, pattern_errors == 0);

    stopped_edges = sequencer_edges;
    repeat (40) @(posedge clk);
    check({name, ": clocks stopped after done"},
          comparisons == COMPARISONS && sequencer_edges == stopped_edges && dac_halves() == final_code && done === 1'b1);
  endtask

  task automatic calibrate(string name, real new_target, real new_offset,
                           int first_expected, int second_expected, int final_expected);
    reset_for(3);
    start(new_target, new_offset);
    finish(name, first_expected, second_expected, final_expected);
  endtask

  initial begin
    #1;
    en = 1'b0;
    #1;
    check("reset: no unknown output before the first clock edge", !unknown());
    check("reset: code 256", dac_halves() == 512 && thermometer() && therm[15] && !therm[16] && bin == 4'd0);
    repeat (3) @(posedge clk);

    calibrate("middle, odd sum", 255.6, 3.45, 252, 259, 512);
    calibrate("low end", 0.4, 0.0, 0, 0, 1);
    calibrate("low end with offset", 2.3, -1.2, 3, 1, 5);
    calibrate("high end", 510.7, 0.0, 510, 510, 1021);
    calibrate("high end with offset", 508.6, 1.7, 506, 510, 1017);
    calibrate("offset of six codes", 100.2, 6.3, 93, 106, 200);

    // en falls in the second search, then a fresh calibration
    reset_for(3);
    start(300.7, -4.6);
    repeat (150) @(posedge clk);
    reset_for(3);
    start(300.7, -4.6);
    finish("after en fell in the second search", 305, 296, 602);

    // en low for 200 ns inside one low phase of the wait
    reset_for(3);
    start(40.4, 2.2);
    repeat (10) @(posedge clk);
    #(PERIOD * 0.6);
    en = 1'b0;
    release_edge = -1;
    #1;
    check("short en pulse: reset without a clock edge", bias_en === 1'b0 && done === 1'b0 && dac_halves() == 512);
    #199;
    raise_en();
    finish("after a short en pulse", 38, 42, 81);

    check("no unknown output after reset", unknown_outputs == 0);
    summary();
  end

  task automatic summary();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $finish_and_return(1);
    $finish(0);
  endtask

  initial begin
    #(PERIOD * 4000);
    check("watchdog", 1'b0);
    summary();
  end

endmodule
