`timescale 1ns / 1ps

module model_spectrum #(
  parameter PARAMETER_FILE = "model.par",
  parameter SAMPLE_FILE = "spectrum.txt",
  parameter bit  NOISE = 1'b1,
  parameter int  SEED = 1,
  parameter real VICM = 0.5,
  parameter real FREQUENCY = 10.0e3,
  parameter real OUTPUT_VPP = 1.0,
  parameter int  SAMPLES = 100000,
  parameter real SAMPLE_PERIOD = 1000.0
);

  localparam real PERIOD = 1000.0;
  localparam real PI = 3.14159265358979;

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
  real         tone = 0.0;

  sda_cal cal (.*);

  sda_amp_model #(.PARAMETER_FILE(PARAMETER_FILE), .NOISE(NOISE), .SEED(SEED), .STEP(20.0)) amplifier (.*);

  // the tone's input amplitude gives the output swing through the model's gain
  assign inp = VICM + tone / 2.0;
  assign inn = VICM - tone / 2.0;

  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  always #(SAMPLE_PERIOD / 20.0)
    if (done === 1'b1)
      tone = OUTPUT_VPP / 2.0 / amplifier.gain * $sin(2.0 * PI * FREQUENCY * $realtime * 1.0e-9);

  initial begin
    int file;
    #5200 en = 1'b1;
    wait (done === 1'b1);
    // whole periods of settling before the record
    #(10.0e9 / FREQUENCY);
    file = $fopen(SAMPLE_FILE, "w");
    if (file == 0) $fatal(1, "model_spectrum: cannot write %s", SAMPLE_FILE);
    $fdisplay(file, "time differential common");
    repeat (SAMPLES) begin
      #(SAMPLE_PERIOD);
      $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1.0e-9, outp - outn, (outp + outn) / 2.0);
    end
    $fclose(file);
    $finish;
  end

endmodule
