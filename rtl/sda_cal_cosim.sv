// vlnggen lists the ports narrowest type first, so control (a 16-bit type) comes before therm
// (a 32-bit type) in the d_cosim output list, and the first node of each port is its
// most significant bit. no port may be wider than 32 bits, because the ngspice shim
// reads output bits with a 32-bit shift.
module sda_cal_cosim (
  input  logic [2:0]  inputs,
  output logic [8:0]  control,
  output logic [30:0] therm
);

  sda_cal cal (
    .clk     (inputs[2]),
    .en      (inputs[1]),
    .cmp     (inputs[0]),
    .bias_en (control[8]),
    .clk_cmp (control[7]),
    .swap    (control[6]),
    .therm   (therm),
    .bin     (control[5:2]),
    .half    (control[1]),
    .done    (control[0])
  );

endmodule
