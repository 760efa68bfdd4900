// ==============================================================================
// alder_logic.sv : held output register of the converter
// ==============================================================================

`timescale 1ns / 1ps

module alder_logic #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            end_flag,
  input  logic [BITS-1:0] code,
  input  logic [BITS-1:0] selected,
  output logic [BITS-1:0] dout
);

  logic [BITS-1:0] held;

  // The held copy loads the slices' selected data at the edge that ends the
  // EOC cycle. The end flag keeps every slice on MEM there, so that data is
  // the converted code while the slices themselves take the preset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      held <= '0;
    else if (end_flag)
      held <= selected;
  end

  assign dout = end_flag ? code : held;

endmodule
