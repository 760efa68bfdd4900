// ==============================================================================
// alder_digital.sv : register and trim decoder, the routed block
// ==============================================================================

`timescale 1ns / 1ps

module alder_digital (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp,
  input  logic [4:0]  trim,
  output logic        sample,
  output logic [9:0]  b,
  output logic        eoc,
  output logic [9:0]  dout,
  output logic [31:1] th,
  output logic [31:1] thb
);

  alder_sar register (
    .clk    (clk),
    .rst_n  (rst_n),
    .comp   (comp),
    .sample (sample),
    .b      (b),
    .eoc    (eoc),
    .dout   (dout)
  );

  alder_trim_decoder decoder (
    .trim (trim),
    .th   (th),
    .thb  (thb)
  );

endmodule
