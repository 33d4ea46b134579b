// vlnggen lists the ports narrowest type first, so control (8 bits) comes before therm
// (a 32-bit type) in the d_cosim output list, and the first node of each port is its
// most significant bit. no port may be wider than 32 bits, because the ngspice shim
// reads output bits with a 32-bit shift.
module sda_cal_cosim (
  input  logic [2:0]  inputs,
  output logic [7:0]  control,
  output logic [30:0] therm
);

  sda_cal cal (
    .clk     (inputs[2]),
    .en      (inputs[1]),
    .cmp     (inputs[0]),
    .bias_en (control[7]),
    .clk_cmp (control[6]),
    .swap    (control[5]),
    .therm   (therm),
    .bin     (control[4:1]),
    .done    (control[0])
  );

endmodule
