`timescale 1ns / 1ps

module model_calibration #(
  parameter PARAMETER_FILE = "model.par",
  parameter bit    NOISE = 1'b0,
  parameter int    SEED = 1,
  parameter real   VICM = 0.5,
  parameter real   INPUT_OFFSET = 0.0,
  // a sample's own input offset per volt of input common mode, added to the model's
  parameter real   MISMATCH_CM_SLOPE = 0.0
);

  localparam real PERIOD = 1000.0;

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
  real         inp;
  real         inn;
  real         outp;
  real         outn;

  sda_cal cal (.*);

  sda_amp_model #(.PARAMETER_FILE(PARAMETER_FILE), .NOISE(NOISE), .SEED(SEED)) amplifier (.*);

  // in codes, with the half step
  function automatic real code();
    int units = int'(bin);
    for (int i = 0; i < 31; i++)
      if (therm[i]) units += 16;
    return units + (half ? 0.5 : 0.0);
  endfunction

  // inputs shorted at the common mode, with the offset to be trimmed added at the input
  function automatic real applied(real common_mode);
    return INPUT_OFFSET + MISMATCH_CM_SLOPE * (common_mode - 0.5);
  endfunction

  // input-referred offset left at a common mode with the code held, in uV
  function automatic real residual_uv(real common_mode);
    return 1.0e6 * (applied(common_mode) + amplifier.input_offset(common_mode) - amplifier.code_offset() / amplifier.gain);
  endfunction

  assign inp = VICM + applied(VICM) / 2.0;
  assign inn = VICM - applied(VICM) / 2.0;

  // clock as the transistor bench: first rising edge at 0.5 us, en at 5.2 us
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #5200 en = 1'b1;
    #240000;
    if (done !== 1'b1) $fatal(1, "model_calibration: done did not rise");
    $display("code = %.1f", code());
    $display("untrimmed_uv = %.3f", 1.0e6 * (applied(VICM) + amplifier.input_offset(VICM) - amplifier.offset_middle / amplifier.gain));
    $display("offset_uv = %.3f", residual_uv(VICM));
    $display("offset_low_uv = %.3f", residual_uv(0.4));
    $display("offset_high_uv = %.3f", residual_uv(0.6));
    $finish;
  end

endmodule
