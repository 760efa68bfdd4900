// ==============================================================================
// alder_sar.sv : non-redundant successive-approximation register
// ==============================================================================

`timescale 1ns / 1ps

module alder_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic       sample,
  output logic [9:0] b,
  output logic       eoc,
  output logic [9:0] dout
);

  localparam int BITS = 10;

  logic            last_decision;
  logic            end_flag;
  logic            tracking;
  logic [BITS-1:0] selected;
  // The MSB's chain output has no slice above it.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [BITS-1:0] chain;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [BITS-1:0] lower;
  logic [BITS-1:0] shift;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  alder_sequencer sequencer (
    .clk           (clk),
    .rst_n         (rst_n),
    .trial_last    (b[0]),
    .last_decision (last_decision),
    .end_flag      (end_flag),
    .tracking      (tracking)
  );

  // ----------------------------------------------------------------------------
  // Slices
  // ----------------------------------------------------------------------------
  // The OR chain runs up from the end flag. SHIFT takes the value of the slice
  // above, and the MSB shifts in 0. The preset is held through tracking.

  assign lower = {chain[BITS-2:0], end_flag};
  assign shift = {1'b0, b[BITS-1:1]};

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < BITS; bit_index++) begin : slice
      localparam logic IS_MSB = bit_index == BITS - 1;

      alder_sar_slice #(
        .RESET_VALUE (IS_MSB)
      ) register_slice (
        .clk      (clk),
        .rst_n    (rst_n),
        .set      (IS_MSB ? tracking : 1'b0),
        .reset    (IS_MSB ? 1'b0 : tracking),
        .shift    (shift[bit_index]),
        .comp     (comp),
        .lower    (lower[bit_index]),
        .q        (b[bit_index]),
        .selected (selected[bit_index]),
        .chain    (chain[bit_index])
      );
    end
  endgenerate

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  alder_logic #(
    .BITS (BITS)
  ) output_register (
    .clk      (clk),
    .rst_n    (rst_n),
    .load     (last_decision),
    .selected (selected),
    .dout     (dout)
  );

  assign sample = tracking;
  assign eoc    = end_flag;

endmodule
