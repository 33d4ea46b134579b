`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1000.0;
  localparam int RESET_CYCLES = 3;
  localparam int CALIBRATION_CYCLES = 216;
  localparam int OUTPUT_BITS = 40;

  // no initial values: every flop, latch and input starts unknown as after power-up
  logic        clk;
  logic        en;
  logic        cmp;
  logic        bias_en;
  logic        clk_cmp;
  logic        swap;
  logic [30:0] therm;
  logic [3:0]  bin;
  logic        half;
  logic        done;

  logic [OUTPUT_BITS - 1:0] outputs;
  logic [OUTPUT_BITS - 1:0] seen_unknown = '0;
  logic checking = 1'b0;
  int   pattern = 0;
  int   events = 0;

  sda_cal dut (.*);

  assign outputs = {bias_en, clk_cmp, swap, therm, bin, half, done};

  function automatic string bit_name(int i);
    if (i == 39) return "bias_en";
    if (i == 38) return "clk_cmp";
    if (i == 37) return "swap";
    if (i >= 6) return $sformatf("therm[%0d]", i - 6);
    if (i >= 2) return $sformatf("bin[%0d]", i - 2);
    if (i == 1) return "half";
    return "done";
  endfunction

  // the figure counts output bits, each bit once however often it is unknown
  task automatic inspect();
    if (checking) begin
      events++;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
          if (!seen_unknown[i]) $display("%s unknown at %t", bit_name(i), $realtime);
          seen_unknown[i] = 1'b1;
        end
    end
  endtask

  always @(outputs) inspect();

  // the edge's own updates land first
  always @(clk) begin
    #0.01;
    inspect();
  end

  // comparator stand-in
  // a fixed pseudo-random decision, 300 ns after clk_cmp rises
  always @(posedge clk_cmp) begin
    pattern = (pattern * 5 + 3) % 16;
    cmp <= #300 pattern[3];
  end

  task automatic calibrate(string name);
    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    fork
      @(posedge done);
      repeat (CALIBRATION_CYCLES + 10) @(posedge clk);
    join_any
    disable fork;
    if (done !== 1'b1) begin
      $display("%s: done did not rise", name);
      $finish_and_return(1);
    end
    repeat (20) @(posedge clk);
  endtask

  // supply ramp and power-up
  initial begin
    #(PERIOD * 0.3);
    en = 1'b0;
    cmp = 1'b0;
    #(PERIOD * 2);
    clk = 1'b0;
  end

  always #(PERIOD / 2) if (clk !== 1'bx) clk = ~clk;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    wait (clk === 1'b0);
    repeat (RESET_CYCLES) @(posedge clk);
    #1;
    checking = 1'b1;
    inspect();

    calibrate("first calibration");

    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    calibrate("second calibration");

    $display("checks = %0d", events);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish(0);
  end

  initial begin
    #(PERIOD * 1000);
    $display("watchdog");
    $finish_and_return(1);
  end

endmodule
