`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 1000.0;
  localparam real VICM = 0.5;
  localparam int MODELS = 4;
  localparam int WAIT_CYCLES = 32;
  localparam int BIT_CYCLES = 10;
  localparam int SETTLE_CYCLES = 3;
  localparam int BITS = 18;
  localparam int SEARCH_END = WAIT_CYCLES + BITS * BIT_CYCLES;
  localparam int SWAP_START = WAIT_CYCLES + 9 * BIT_CYCLES;
  localparam int CALIBRATION_CYCLES = 216;
  localparam int HOLD_CYCLES = 40;

  // amplifiers: the measured file, then the three comparator offsets written beside it
  localparam int MEASURED = 0;
  localparam int ZERO = 1;
  localparam int POSITIVE = 2;
  localparam int NEGATIVE = 3;

  localparam string MEASURED_FILE = "logic_model.par";
  localparam string ZERO_FILE = "logic_zero.par";
  localparam string POSITIVE_FILE = "logic_positive.par";
  localparam string NEGATIVE_FILE = "logic_negative.par";

  function automatic string file_name(int model);
    case (model)
      MEASURED: return MEASURED_FILE;
      ZERO:     return ZERO_FILE;
      POSITIVE: return POSITIVE_FILE;
      default:  return NEGATIVE_FILE;
    endcase
  endfunction

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        cmp;
  logic        bias_en;
  logic        clk_cmp;
  logic        swap;
  logic [30:0] therm;
  logic [3:0]  bin;
  logic        half;
  logic        done;
  real         inp = VICM;
  real         inn = VICM;
  int          selected = ZERO;

  sda_cal dut (.*);

  // model parameters, read back from each instance
  real gain [MODELS];
  real offset_middle [MODELS];
  real offset_comparator [MODELS];
  real therm_weight [MODELS * 31];
  real bin_weight [MODELS * 4];
  real half_weight [MODELS];

  // one amplifier is powered and clocked at a time, the others stay off
  // icarus reads the genvar as z inside the block, so a local copy is used
  for (genvar m = 0; m < MODELS; m++) begin : amplifier
    localparam int INDEX = m;
    real  outp;
    real  outn;
    logic cmp;

    // a 50 ns step keeps the run short, and the model integrates each step in closed form
    sda_amp_model #(
      .PARAMETER_FILE(INDEX == MEASURED ? MEASURED_FILE : INDEX == ZERO ? ZERO_FILE :
                      INDEX == POSITIVE ? POSITIVE_FILE : NEGATIVE_FILE),
      .STEP(50.0)
    ) model (
      .inp(inp),
      .inn(inn),
      .bias_en(bias_en & (selected == INDEX)),
      .clk_cmp(clk_cmp & (selected == INDEX)),
      .swap(swap),
      .therm(therm),
      .bin(bin),
      .half(half),
      .outp(outp),
      .outn(outn),
      .cmp(cmp)
    );

    initial begin
      #1;
      gain[INDEX] = model.gain;
      offset_middle[INDEX] = model.offset_middle;
      offset_comparator[INDEX] = model.offset_comparator;
      for (int i = 0; i < 31; i++) therm_weight[INDEX * 31 + i] = model.therm_weight[i];
      for (int j = 0; j < 4; j++) bin_weight[INDEX * 4 + j] = model.bin_weight[j];
      half_weight[INDEX] = model.half_weight;
    end
  end

  always_comb
    case (selected)
      MEASURED: cmp = amplifier[0].cmp;
      ZERO:     cmp = amplifier[1].cmp;
      POSITIVE: cmp = amplifier[2].cmp;
      default:  cmp = amplifier[3].cmp;
    endcase

  function automatic real differential_output();
    case (selected)
      MEASURED: return amplifier[0].outp - amplifier[0].outn;
      ZERO:     return amplifier[1].outp - amplifier[1].outn;
      POSITIVE: return amplifier[2].outp - amplifier[2].outn;
      default:  return amplifier[3].outp - amplifier[3].outn;
    endcase
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // differential output of an amplifier at a code, from its parameters
  function automatic real output_at(int model, int code, real input_offset);
    real sum = offset_middle[model] - gain[model] * input_offset;
    for (int i = 0; i < 31; i++)
      sum += therm_weight[model * 31 + i] * ((code / 16 > i ? 1.0 : 0.0) - (i < 16 ? 1.0 : 0.0));
    for (int j = 0; j < 4; j++)
      if ((code >> j) & 1) sum += bin_weight[model * 4 + j];
    return sum;
  endfunction

  // the same at a code in half steps, the half-step cell on for an odd count
  function automatic real output_at_half(int model, int halves, real input_offset);
    return output_at(model, halves >> 1, input_offset) + ((halves & 1) ? half_weight[model] : 0.0);
  endfunction

  // input offset that the amplifier nulls at a fractional code
  function automatic real offset_at(int model, real position);
    int low = position < 0.0 ? 0 : position >= 511.0 ? 510 : int'($floor(position));
    real below = output_at(model, low, 0.0);
    real above = output_at(model, low + 1, 0.0);
    return (below + (position - real'(low)) * (above - below)) / gain[model];
  endfunction

  // in half steps
  function automatic int ideal_code(int model, real input_offset);
    int best = 0;
    for (int h = 1; h < 1024; h++)
      if (magnitude(output_at_half(model, h, input_offset)) < magnitude(output_at_half(model, best, input_offset)))
        best = h;
    return best;
  endfunction

  // the straight search keeps a bit while the comparator reads low, the swapped one while it reads
  // high on the exchanged inputs, so each ends at the last code below its own threshold
  function automatic int search_result(int model, real input_offset, bit swapped);
    int found = 0;
    for (int c = 0; c < 512; c++) begin
      real level = output_at(model, c, input_offset);
      if (swapped ? level - offset_comparator[model] < 0.0 : level + offset_comparator[model] <= 0.0)
        found = c;
    end
    return found;
  endfunction

  function automatic real trim_step(int model, int code);
    real step = 0.0;
    if (code > 0) step = output_at(model, code, 0.0) - output_at(model, code - 1, 0.0);
    if (code < 511 && output_at(model, code + 1, 0.0) - output_at(model, code, 0.0) > step)
      step = output_at(model, code + 1, 0.0) - output_at(model, code, 0.0);
    return step;
  endfunction

  function automatic int dac_code();
    int units = int'(bin);
    for (int i = 0; i < 31; i++)
      if (therm[i]) units += 16;
    return units;
  endfunction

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

  // failures
  int failures = 0;
  string case_name = "start";

  task automatic check(string what, bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s, at %0d ns", case_name, what, $time);
    end
  endtask

  // enable as the synchroniser should see it
  int  en_edges = 0;
  bit  released = 1'b0;
  int  cycle = -1;
  int  release_edge = 0;
  int  edges = 0;

  always @(negedge en) begin
    en_edges = 0;
    released = 1'b0;
    cycle = -1;
  end

  always @(posedge clk) begin
    edges++;
    if (en === 1'b1) begin
      en_edges++;
      if (en_edges == 2) begin
        released = 1'b1;
        release_edge = edges;
        start_calibration();
      end
    end
    if (released) cycle = edges - release_edge;
  end

  // record of one calibration, from its release
  int       pulses [BITS];
  int       stray_pulses;
  int       done_rises;
  int       done_cycle;
  int       first_code;
  int       second_code;
  bit       stopped;
  int       stopped_edges;
  int       frozen_changes;
  int       pattern_errors [8];
  int       pattern_first [8];

  function automatic string pattern_name(int index);
    case (index)
      0: return "bias_en";
      1: return "swap";
      2: return "done";
      3: return "clk_cmp";
      4: return "code";
      5: return "thermometer";
      6: return "reset state";
      default: return "clk_cmp edge";
    endcase
  endfunction

  task automatic start_calibration();
    report_pattern();
    foreach (pulses[b]) pulses[b] = 0;
    stray_pulses = 0;
    done_rises = 0;
    done_cycle = -1;
    first_code = -1;
    second_code = -1;
    stopped = 1'b0;
    stopped_edges = 0;
    frozen_changes = 0;
    foreach (pattern_errors[i]) begin
      pattern_errors[i] = 0;
      pattern_first[i] = -1;
    end
  endtask

  function automatic void pattern(int index, bit condition);
    if (!condition) begin
      if (pattern_errors[index] == 0) pattern_first[index] = $time;
      pattern_errors[index]++;
    end
  endfunction

  task automatic report_pattern();
    foreach (pattern_errors[i])
      check($sformatf("%s wrong %0d times from %0d ns", pattern_name(i), pattern_errors[i], pattern_first[i]),
            pattern_errors[i] == 0);
    foreach (pattern_errors[i]) pattern_errors[i] = 0;
  endtask

  // expected outputs at every clock phase
  task automatic expect_outputs(bit low_phase);
    if (!released) begin
      pattern(0, bias_en === 1'b0);
      pattern(6, swap === 1'b0 && done === 1'b0 && clk_cmp === 1'b0 && dac_halves() == 512);
    end else begin
      pattern(0, bias_en === 1'b1);
      pattern(1, swap === (cycle >= SWAP_START && cycle < SEARCH_END));
      pattern(2, done === (cycle >= CALIBRATION_CYCLES));
      pattern(3, clk_cmp === (low_phase && cycle >= WAIT_CYCLES && cycle < SEARCH_END &&
                              (cycle - WAIT_CYCLES) % BIT_CYCLES >= SETTLE_CYCLES));
      if (cycle < WAIT_CYCLES + BIT_CYCLES) pattern(4, dac_halves() == 512);
      if (cycle < SEARCH_END) pattern(4, half === 1'b0);
    end
    pattern(5, thermometer());
  endtask

  always @(posedge clk) begin
    #1;
    expect_outputs(1'b0);
  end

  always @(negedge clk) begin
    #1;
    expect_outputs(1'b1);
    if (released && cycle == SWAP_START) first_code = int'(dut.first_code);
    if (released && cycle == SEARCH_END) second_code = int'(dut.code);
    if (released && cycle == CALIBRATION_CYCLES && done === 1'b1) stopped = 1'b1;
  end

  // comparator clock, counted per bit
  int unreleased_pulses = 0;

  always @(posedge clk_cmp) begin
    pattern(7, clk === 1'b0);
    if (!released) unreleased_pulses++;
    if (!released || cycle < WAIT_CYCLES || cycle >= SEARCH_END ||
        (cycle - WAIT_CYCLES) % BIT_CYCLES < SETTLE_CYCLES)
      stray_pulses++;
    else
      pulses[(cycle - WAIT_CYCLES) / BIT_CYCLES]++;
  end

  always @(posedge done) begin
    done_rises++;
    if (done_cycle < 0) done_cycle = cycle;
  end

  // clocks and registers stopped after done
  always @(posedge dut.sequencer_clk) if (stopped) stopped_edges++;

  always @(dut.phase, dut.step, dut.trial, dut.ones, dut.code, dut.first_code, dut.swap, dut.done)
    if (stopped && en === 1'b1) frozen_changes++;

  // no unknown output once en has been high at a rising clock edge
  bit armed = 1'b0;
  int unknown_outputs = 0;

  always @(posedge clk) if (en === 1'b1) armed = 1'b1;

  always @(bias_en, clk_cmp, swap, therm, bin, half, done, cmp, clk)
    if (armed && (unknown() || (cmp !== 1'b0 && cmp !== 1'b1))) begin
      if (unknown_outputs == 0) $display("FAIL %s: unknown output at %0d ns", case_name, $time);
      unknown_outputs++;
    end

  // the reset reaches every output at once, without a clock edge
  always @(negedge en) begin
    #1;
    check("bias_en low and outputs reset at once after en fell",
          bias_en === 1'b0 && swap === 1'b0 && done === 1'b0 && clk_cmp === 1'b0 && dac_halves() == 512);
    check("sequencer registers reset after en fell",
          dut.phase == 0 && dut.step == 0 && dut.trial == 256 && dut.ones == 0 && dut.code == 256 &&
          dut.first_code == 0);
    stopped = 1'b0;
  end

  // case steps
  task automatic select(string name, int model, real input_offset);
    case_name = name;
    selected = model;
    inp = VICM + input_offset / 2.0;
    inn = VICM - input_offset / 2.0;
  endtask

  task automatic raise_en();
    int en_edge;
    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    en_edge = edges;
    wait (released);
    check("release at the second rising clock edge after en", edges - en_edge == 2);
  endtask

  task automatic lower_en(int cycles);
    @(negedge clk);
    #(PERIOD / 5);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  // a full calibration from its release: timing, both searches, their centre, the code and the gate
  int odd_sums = 0;
  int even_sums = 0;

  task automatic finish(real input_offset);
    int model = selected;
    int expected_first = search_result(model, input_offset, 1'b0);
    int expected_second = search_result(model, input_offset, 1'b1);
    int ideal = ideal_code(model, input_offset);
    int final_code;
    int centre;
    real level;
    real step;
    string limit;

    fork
      wait (done === 1'b1);
      repeat (CALIBRATION_CYCLES + 10) @(posedge clk);
    join_any
    disable fork;
    check($sformatf("done at cycle %0d after the release, expected %0d", done_cycle, CALIBRATION_CYCLES),
          done === 1'b1 && done_cycle == CALIBRATION_CYCLES);
    repeat (HOLD_CYCLES) @(posedge clk);
    @(negedge clk);
    #2;

    // both searches round down, so the centre is half a step above their mean
    final_code = dac_halves();
    centre = first_code + second_code + 1;
    check($sformatf("first search %0d, expected %0d", first_code, expected_first), first_code == expected_first);
    check($sformatf("second search %0d, expected %0d", second_code, expected_second),
          second_code == expected_second);
    check($sformatf("final code %.1f, the centre of %0d and %0d is %.1f", final_code / 2.0, first_code,
                    second_code, centre / 2.0),
          final_code == centre);
    if ((first_code + second_code) % 2 != 0) odd_sums++;
    else even_sums++;

    level = differential_output();
    step = trim_step(model, final_code >> 1);
    check($sformatf("output %.2f uV, the model gives %.2f uV at the code", level * 1e6,
                    output_at_half(model, final_code, input_offset) * 1e6),
          magnitude(level - output_at_half(model, final_code, input_offset)) < 1e-6);

    // beyond the span the code saturates, and near its ends a comparator offset can drive one
    // search into the end of the range, which the average then cannot cancel
    if (output_at(model, 0, input_offset) > 0.0) begin
      limit = "below the span";
      check($sformatf("final code %.1f below the span", final_code / 2.0), final_code <= 1);
    end else if (output_at(model, 511, input_offset) < 0.0) begin
      limit = "above the span";
      check($sformatf("final code %.1f above the span", final_code / 2.0), final_code >= 1022);
    end else if (expected_first != expected_second && (expected_first == 0 || expected_first == 511 ||
                                                       expected_second == 0 || expected_second == 511)) begin
      limit = "search at the end of the range";
    end else begin
      limit = "";
      if (magnitude(offset_comparator[model]) < step / 2.0)
        check($sformatf("searches %0d and %0d differ by more than one code", first_code, second_code),
              first_code - second_code <= 1 && second_code - first_code <= 1);
      else if (magnitude(offset_comparator[model]) > 1.5 * step)
        check($sformatf("searches %0d and %0d do not straddle the ideal code %.1f", first_code, second_code, ideal / 2.0),
              (2 * first_code < ideal && ideal < 2 * second_code) || (2 * second_code < ideal && ideal < 2 * first_code));
      check($sformatf("final code %.1f more than half a code from the ideal %.1f", final_code / 2.0, ideal / 2.0),
            final_code >= ideal - 1 && final_code <= ideal + 1);
      // centred: within half a step, widened by the half-step cell's own error
      check($sformatf("residual %.1f uV at the input, half the trim step %.1f uV", level / gain[model] * 1e6,
                      step / 2.0 / gain[model] * 1e6),
            magnitude(level) <= step / 2.0 + magnitude(half_weight[model] - step / 2.0) + 1e-9);
    end

    foreach (pulses[b])
      check($sformatf("bit %0d took %0d comparisons", b, pulses[b]), pulses[b] == 7);
    check($sformatf("%0d comparator clocks outside the comparisons", stray_pulses), stray_pulses == 0);
    check($sformatf("done rose %0d times", done_rises), done_rises == 1);
    check($sformatf("sequencer clocked %0d times after done", stopped_edges), stopped_edges == 0);
    check($sformatf("sequencer registers changed %0d times after done", frozen_changes), frozen_changes == 0);
    check("done high and the code held after done", done === 1'b1 && dac_halves() == final_code);
    report_pattern();
    $display("%-50s model %0d  input %9.3f uV  searches %3d %3d  code %5.1f  ideal %5.1f  residual %6.1f uV  %s",
             case_name, model, input_offset * 1e6, first_code, second_code, final_code / 2.0, ideal / 2.0,
             level / gain[model] * 1e6, limit);
  endtask

  task automatic calibrate(string name, int model, real input_offset);
    select(name, model, input_offset);
    lower_en(3);
    raise_en();
    finish(input_offset);
  endtask

  // en falls at a cycle of the calibration, a fraction of a period after its rising edge, and
  // stays low for the given time; the calibration that follows must start afresh
  task automatic interrupt(string name, int model, real input_offset, int at_cycle, real fraction, real low_time);
    select(name, model, input_offset);
    lower_en(3);
    raise_en();
    if (at_cycle >= CALIBRATION_CYCLES) begin
      case_name = {name, ", before the pulse"};
      finish(input_offset);
      case_name = name;
    end
    wait (cycle == at_cycle);
    #(PERIOD * fraction);
    check("no done before the pulse", at_cycle >= CALIBRATION_CYCLES || (done_rises == 0 && done === 1'b0));
    check($sformatf("%0d comparator clocks outside the comparisons before the pulse", stray_pulses),
          stray_pulses == 0);
    report_pattern();
    en = 1'b0;
    #(low_time);
    en = 1'b1;
    wait (released);
    finish(input_offset);
  endtask

  // a high pulse of en that the synchroniser never completes must leave everything reset
  task automatic glitch(string name, real fraction, real high_time);
    select(name, ZERO, 0.0);
    lower_en(3);
    @(posedge clk);
    #(PERIOD * fraction);
    en = 1'b1;
    #(high_time);
    en = 1'b0;
    repeat (5) @(posedge clk);
    check("no release after a short high pulse", !released && bias_en === 1'b0);
    report_pattern();
  endtask

  // parameter files
  initial
    for (int m = 0; m < MODELS; m++) begin
      int file;
      file = $fopen(file_name(m), "r");
      if (file == 0) $fatal(1, "logic_tb: cannot read %s", file_name(m));
      $fclose(file);
    end

  initial begin
    #2;
    for (int m = 0; m < MODELS; m++) begin
      bit monotonic;
      monotonic = 1'b1;
      for (int h = 0; h < 1023; h++)
        if (output_at_half(m, h + 1, 0.0) <= output_at_half(m, h, 0.0)) monotonic = 1'b0;
      check($sformatf("model %0d is monotonic in the code", m), monotonic);
    end
    check("comparator offsets of the written files",
          offset_comparator[ZERO] == 0.0 && offset_comparator[POSITIVE] > 3.0 * trim_step(POSITIVE, 256) &&
          offset_comparator[NEGATIVE] < -2.0 * trim_step(NEGATIVE, 256));

    // offsets over the span, ideal comparator
    calibrate("zero input offset", ZERO, 0.0);
    calibrate("low end of the span", ZERO, offset_at(ZERO, 0.35));
    calibrate("high end of the span", ZERO, offset_at(ZERO, 510.6));
    calibrate("below the span", ZERO, offset_at(ZERO, 0.0) - 1e-3);
    calibrate("above the span", ZERO, offset_at(ZERO, 511.0) + 1e-3);
    calibrate("code 100.3", ZERO, offset_at(ZERO, 100.3));
    calibrate("code 191.7", ZERO, offset_at(ZERO, 191.7));
    calibrate("code 255.5", ZERO, offset_at(ZERO, 255.5));
    calibrate("code 256.2", ZERO, offset_at(ZERO, 256.2));
    calibrate("code 417.6", ZERO, offset_at(ZERO, 417.6));
    calibrate("input offset of -12 mV", ZERO, -12e-3);
    calibrate("input offset of 7.3 mV", ZERO, 7.3e-3);

    // comparator offsets of both signs, cancelled by the average
    calibrate("measured comparator, zero input offset", MEASURED, 0.0);
    calibrate("measured comparator, code 320.4", MEASURED, offset_at(MEASURED, 320.4));
    calibrate("positive comparator, code 255.3", POSITIVE, offset_at(POSITIVE, 255.3));
    calibrate("positive comparator, code 255.8", POSITIVE, offset_at(POSITIVE, 255.8));
    calibrate("positive comparator, code 1.3", POSITIVE, offset_at(POSITIVE, 1.3));
    calibrate("positive comparator, code 509.6", POSITIVE, offset_at(POSITIVE, 509.6));
    calibrate("negative comparator, code 123.2", NEGATIVE, offset_at(NEGATIVE, 123.2));
    calibrate("negative comparator, code 387.7", NEGATIVE, offset_at(NEGATIVE, 387.7));
    calibrate("negative comparator, code 2.6", NEGATIVE, offset_at(NEGATIVE, 2.6));
    calibrate("negative comparator, code 510.2", NEGATIVE, offset_at(NEGATIVE, 510.2));
    check($sformatf("odd sums %0d and even sums %0d, both needed", odd_sums, even_sums),
          odd_sums >= 2 && even_sums >= 2);

    // short en pulses between clock edges and long ones, in every phase
    interrupt("short en pulse while waiting", POSITIVE, offset_at(POSITIVE, 140.4), 12, 0.6, 300.0);
    interrupt("long en pulse while waiting", NEGATIVE, offset_at(NEGATIVE, 60.7), 20, 0.3, 2.6 * PERIOD);
    interrupt("short en pulse in the straight search", POSITIVE, offset_at(POSITIVE, 300.2), 70, 0.6, 250.0);
    interrupt("short en pulse in the high phase, straight search", ZERO, offset_at(ZERO, 33.3), 97, 0.1, 300.0);
    interrupt("long en pulse in the straight search", NEGATIVE, offset_at(NEGATIVE, 222.5), 45, 0.7, 4.3 * PERIOD);
    interrupt("short en pulse in the swapped search", POSITIVE, offset_at(POSITIVE, 450.6), 160, 0.55, 400.0);
    interrupt("long en pulse in the swapped search", MEASURED, offset_at(MEASURED, 99.9), 131, 0.2, 3.5 * PERIOD);
    interrupt("short en pulse in the final phase", POSITIVE, offset_at(POSITIVE, 200.3), 214, 0.6, 300.0);
    interrupt("long en pulse in the final phase", NEGATIVE, offset_at(NEGATIVE, 385.8), 213, 0.3, 2.2 * PERIOD);
    interrupt("short en pulse after done", NEGATIVE, offset_at(NEGATIVE, 12.4), 262, 0.65, 300.0);
    interrupt("long en pulse after done", POSITIVE, offset_at(POSITIVE, 498.1), 300, 0.4, 5.0 * PERIOD);
    glitch("short high en pulse in the low phase", 0.55, 300.0);
    glitch("short high en pulse across one rising edge", 0.8, 600.0);

    case_name = "whole run";
    check($sformatf("%0d unknown outputs", unknown_outputs), unknown_outputs == 0);
    check($sformatf("%0d comparator clocks while not released", unreleased_pulses), unreleased_pulses == 0);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(PERIOD * 20000);
    case_name = "watchdog";
    check("the bench did not finish", 1'b0);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
