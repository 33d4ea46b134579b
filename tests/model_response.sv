`timescale 1ns / 1ps

module model_response #(
  parameter PARAMETER_FILE = "model.par",
  parameter bit NOISE = 1'b0
);

  logic        bias_en = 1'b0;
  logic        clk_cmp = 1'b0;
  logic        swap = 1'b0;
  logic [30:0] therm = 31'h0000ffff;
  logic [3:0]  bin = 4'd0;
  logic        half = 1'b0;
  logic        cmp;
  real         inp = 0.5;
  real         inn = 0.5;
  real         outp;
  real         outn;

  sda_amp_model #(.PARAMETER_FILE(PARAMETER_FILE), .NOISE(NOISE), .SEED(7)) amplifier (.*);

  real start_dm, start_cm, sum, squares;
  int  count;

  // common mode from the enable, then a differential input step, each read one time constant later
  initial begin
    #1000 bias_en = 1'b1;
    #(amplifier.tau_cm * 1.0e9);
    $display("cm_fraction = %.5f", ((outp + outn) / 2.0) / (amplifier.vref + amplifier.cm_error));
    #20000;
    start_dm = outp - outn;
    inp = 0.5 + 0.5e-3;
    inn = 0.5 - 0.5e-3;
    #(amplifier.tau_dm * 1.0e9);
    $display("dm_fraction = %.5f", (outp - outn - start_dm) / (-amplifier.gain * 1.0e-3));
    #20000;
    start_dm = outp - outn;
    sum = 0.0;
    squares = 0.0;
    count = 0;
    repeat (100000) begin
      #10;
      sum += outp - outn - start_dm;
      squares += (outp - outn - start_dm) * (outp - outn - start_dm);
      count++;
    end
    $display("output_rms = %.6e", $sqrt(squares / count - (sum / count) * (sum / count)));
    $finish;
  end

endmodule
