// ==============================================================================
// alder_sar_slice.sv : one mux-DFF slice of the register
// ==============================================================================

`timescale 1ns / 1ps

module alder_sar_slice #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic set,
  input  logic reset,
  input  logic shift,
  input  logic comp,
  input  logic lower,
  output logic q,
  output logic selected,
  output logic chain
);

  // ----------------------------------------------------------------------------
  // 3:1 mux
  // ----------------------------------------------------------------------------
  // MEM when any lower slice or the end flag holds 1, COMP when this slice
  // holds the lowest 1, SHIFT when this slice and every lower one hold 0.

  always_comb begin
    if (lower)
      selected = q;
    else if (q)
      selected = comp;
    else
      selected = shift;
  end

  assign chain = lower | q;

  // ----------------------------------------------------------------------------
  // Flip-flop with synchronous set and reset
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      q <= RESET_VALUE;
    else if (set)
      q <= 1'b1;
    else if (reset)
      q <= 1'b0;
    else
      q <= selected;
  end

endmodule
