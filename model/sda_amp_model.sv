`timescale 1ns / 1ps

module sda_amp_model #(
  parameter PARAMETER_FILE = "model.par",
  parameter bit    NOISE = 1'b0,
  parameter int    SEED = 1,
  parameter real   STEP = 10.0
) (
  input  real         inp,
  input  real         inn,
  input  logic        bias_en,
  input  logic        clk_cmp,
  input  logic        swap,
  input  logic [30:0] therm,
  input  logic [3:0]  bin,
  input  logic        half,
  output real         outp,
  output real         outn,
  output logic        cmp
);

  // parameters of the circuit, in volts and seconds, output-referred where not said
  real gain;                // closed-loop differential gain, inverting
  real vref;                // output common-mode reference
  real cm_error;            // static output common-mode error
  real offset_middle;       // differential output at code 256, inputs shorted at 0.5 V
  real offset_cm_slope;     // input offset per volt of input common mode from 0.5 V
  real therm_weight [31];   // output step of each unary cell turning on
  real bin_weight [4];      // output step of each binary cell turning on
  real half_weight;         // output step of the half-step cell turning on
  real tau_dm;              // closed-loop differential time constant
  real tau_cm;              // closed-loop common-mode time constant
  real tau_lowpass;         // comparator path filter
  real offset_comparator;   // strongarm offset at its inputs
  real noise_density;       // amplifier input noise, white, V/rtHz
  real noise_comparator;    // strongarm input noise a decision, rms

  // the input common mode of the calibration
  localparam real CALIBRATION_CM = 0.5;

  real differential = 0.0;
  real common = 0.0;
  real filtered = 0.0;
  int  seed = SEED;

  function automatic real code_offset();
    real sum = offset_middle;
    for (int i = 0; i < 31; i++)
      sum += therm_weight[i] * ((therm[i] ? 1.0 : 0.0) - (i < 16 ? 1.0 : 0.0));
    for (int j = 0; j < 4; j++)
      sum += bin_weight[j] * (bin[j] ? 1.0 : 0.0);
    sum += half_weight * (half ? 1.0 : 0.0);
    return sum;
  endfunction

  // offset of the amplifier at an input common mode, beyond what code_offset() gives at 0.5 V
  function automatic real input_offset(real common_mode);
    return offset_cm_slope * (common_mode - CALIBRATION_CM);
  endfunction

  function automatic real gaussian(real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // parameter file: one name and value a line, every name exactly once, # for comments
  localparam int SCALARS = 11;
  localparam int PARAMETERS = SCALARS + 36;

  function automatic string parameter_name(int index);
    string scalars [SCALARS] = '{"gain", "vref", "cm_error", "offset_middle", "tau_dm", "tau_cm",
                                 "tau_lowpass", "offset_comparator", "noise_density",
                                 "noise_comparator", "offset_cm_slope"};
    if (index < SCALARS) return scalars[index];
    if (index < SCALARS + 31) return $sformatf("therm_weight%0d", index - SCALARS);
    if (index < SCALARS + 35) return $sformatf("bin_weight%0d", index - SCALARS - 31);
    return "half_weight";
  endfunction

  task automatic read_parameters();
    int file, count, index;
    string line, name;
    real value;
    real values [PARAMETERS];
    int given [PARAMETERS];

    foreach (given[i]) given[i] = 0;
    file = $fopen(PARAMETER_FILE, "r");
    if (file == 0) $fatal(1, "sda_amp_model: cannot open %s", PARAMETER_FILE);
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "sda_amp_model: unreadable line in %s: %s", PARAMETER_FILE, line);
      index = -1;
      for (int i = 0; i < PARAMETERS; i++)
        if (parameter_name(i) == name) index = i;
      if (index < 0) $fatal(1, "sda_amp_model: unknown parameter %s", name);
      if (given[index] != 0) $fatal(1, "sda_amp_model: %s given twice", name);
      given[index] = 1;
      values[index] = value;
    end
    $fclose(file);
    for (int i = 0; i < PARAMETERS; i++)
      if (given[i] == 0) $fatal(1, "sda_amp_model: %s missing from %s", parameter_name(i), PARAMETER_FILE);

    gain = values[0];
    vref = values[1];
    cm_error = values[2];
    offset_middle = values[3];
    tau_dm = values[4];
    tau_cm = values[5];
    tau_lowpass = values[6];
    offset_comparator = values[7];
    noise_density = values[8];
    noise_comparator = values[9];
    offset_cm_slope = values[10];
    for (int i = 0; i < 31; i++) therm_weight[i] = values[SCALARS + i];
    for (int j = 0; j < 4; j++) bin_weight[j] = values[SCALARS + 31 + j];
    half_weight = values[SCALARS + 35];
    if (tau_dm <= 0.0 || tau_cm <= 0.0 || tau_lowpass <= 0.0)
      $fatal(1, "sda_amp_model: time constants must be positive");
  endtask

  initial read_parameters();

  // single-pole responses, integrated exactly over each step
  always #(STEP) begin
    real target_dm, target_cm, noise;
    // white input noise sampled every step has a one-sided density of 2 sigma^2 STEP
    noise = NOISE ? gaussian(noise_density / $sqrt(2.0 * STEP * 1.0e-9)) : 0.0;
    target_dm = bias_en === 1'b1 ? code_offset() - gain * (inp - inn + noise + input_offset((inp + inn) / 2.0)) : 0.0;
    target_cm = bias_en === 1'b1 ? vref + cm_error : 0.0;
    differential = target_dm + (differential - target_dm) * $exp(-STEP * 1.0e-9 / tau_dm);
    common = target_cm + (common - target_cm) * $exp(-STEP * 1.0e-9 / tau_cm);
    filtered = differential + (filtered - differential) * $exp(-STEP * 1.0e-9 / tau_lowpass);
  end

  assign outp = common + differential / 2.0;
  assign outn = common - differential / 2.0;

  // the swap exchanges the filtered outputs ahead of the strongarm, which decides on the rising clock
  always @(posedge clk_cmp) begin
    real presented;
    presented = (swap ? -filtered : filtered) + offset_comparator;
    if (NOISE) presented += gaussian(noise_comparator);
    cmp <= presented > 0.0;
  end

  initial cmp = 1'b0;

endmodule
