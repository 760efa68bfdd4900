// ==============================================================================
// alder_logic.sv : held output register of the converter
// ==============================================================================

`timescale 1ns / 1ps

module alder_logic #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            load,
  input  logic [BITS-1:0] selected,
  output logic [BITS-1:0] dout
);

  logic [BITS-1:0] held;

  // At the last decision's edge slice 0 is on COMP and every slice above it
  // on MEM, so the slices' selected data is the finished code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      held <= '0;
    else if (load)
      held <= selected;
  end

  assign dout = held;

endmodule
