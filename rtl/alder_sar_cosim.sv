// ==============================================================================
// alder_sar_cosim.sv : register top for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// One input and one output vector, so the bit order of the d_cosim instance
// does not depend on how vlnggen groups ports by width. Bit order is MSB
// first on both sides of the instance.
module alder_sar_cosim (
  input  logic [2:0]  stimulus,
  output logic [21:0] response
);

  logic       sample;
  logic       eoc;
  logic [9:0] b;
  logic [9:0] dout;

  alder_sar register (
    .clk    (stimulus[2]),
    .rst_n  (stimulus[1]),
    .comp   (stimulus[0]),
    .sample (sample),
    .b      (b),
    .eoc    (eoc),
    .dout   (dout)
  );

  assign response = {sample, eoc, b, dout};

endmodule
