// ==============================================================================
// alder_sequencer.sv : end flag and tracking count of the register
// ==============================================================================

`timescale 1ns / 1ps

module alder_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic trial_last,
  output logic last_decision,
  output logic end_flag,
  output logic tracking
);

  // ----------------------------------------------------------------------------
  // Tracking count
  // ----------------------------------------------------------------------------
  // The count steps in Gray code (00, 01, 11, 10), so exactly one bit changes
  // per edge and the decoded SAMPLE cannot glitch low while the input tracks.

  localparam logic [1:0] CONVERT  = 2'b00;
  localparam logic [1:0] FINISHED = 2'b01;
  localparam logic [1:0] SETTLE   = 2'b11;
  localparam logic [1:0] LAST     = 2'b10;

  logic [1:0] count;
  logic [1:0] count_next;

  always_comb begin
    case (count)
      CONVERT:  count_next = trial_last ? FINISHED : CONVERT;
      FINISHED: count_next = SETTLE;
      SETTLE:   count_next = LAST;
      default:  count_next = CONVERT;
    endcase
  end

  // Reset enters the state that follows the last decision, so the first
  // conversion after it gets the full three cycles of tracking.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= FINISHED;
    else
      count <= count_next;
  end

  assign tracking = count != CONVERT;

  // ----------------------------------------------------------------------------
  // End flag
  // ----------------------------------------------------------------------------
  // The extra stage of the register. It loads slice 0's trial flag at the last
  // decision and is cleared by the preset that follows.

  assign last_decision = trial_last & !tracking;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      end_flag <= 1'b0;
    else
      end_flag <= last_decision;
  end

endmodule
