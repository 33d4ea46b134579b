// deliberately broken controller, a test input of the reset test: done never rises, so the
// bench must fail without a figure
module sda_cal (
  input  logic        clk,
  input  logic        en,
  input  logic        cmp,
  output logic        bias_en,
  output logic        clk_cmp,
  output logic        swap,
  output logic [30:0] therm,
  output logic [3:0]  bin,
  output logic        half,
  output logic        done
);

  assign bias_en = en;
  assign clk_cmp = 1'b0;
  assign swap = 1'b0;
  assign therm = '0;
  assign bin = '0;
  assign half = 1'b0;
  assign done = 1'b0;

endmodule
