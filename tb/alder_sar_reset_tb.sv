// ==============================================================================
// alder_sar_reset_tb.sv : unknown register outputs after reset
// ==============================================================================

`timescale 1ns / 1ps

module alder_sar_reset_tb;

  localparam int  OUTPUT_BITS = 22;
  localparam time HALF_PERIOD = 192;

  logic       clk;
  logic       rst_n;
  logic       comp;
  logic       sample;
  logic       eoc;
  logic [9:0] b;
  logic [9:0] dout;

  int checks;
  int unknowns;

  alder_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .comp   (comp),
    .sample (sample),
    .b      (b),
    .eoc    (eoc),
    .dout   (dout)
  );

  // ----------------------------------------------------------------------------
  // Unknown count
  // ----------------------------------------------------------------------------

  task automatic count_unknowns(input string where);
    logic [OUTPUT_BITS-1:0] outputs;
    int found;
    outputs = {sample, eoc, b, dout};
    found = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        found++;
    if (found > 0)
      $display("FAIL %s at %0t: %0d unknown output bits (%b)", where, $time,
               found, outputs);
    checks++;
    unknowns += found;
  endtask

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  initial begin
    clk = 1'b0;
    forever #HALF_PERIOD clk = ~clk;
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  // Every flop starts unknown and COMP is unknown until the reset is released.
  // RST_N starts high and falls after a few ns while the clock is running, so
  // the asynchronous reset sees a real edge.

  initial begin
    $timeformat(-9, 0, " ns", 0);
    checks   = 0;
    unknowns = 0;
    rst_n    = 1'b1;
    comp     = 1'bx;

    #5 rst_n = 1'b0;
    #1 count_unknowns("reset asserted");
    repeat (3) begin
      @(negedge clk);
      count_unknowns("reset held");
    end

    rst_n = 1'b1;
    #1 count_unknowns("reset released");
    for (int cycle = 0; cycle < 30; cycle++) begin
      @(posedge clk);
      #1 comp = cycle[0] ^ cycle[2];
      count_unknowns("after reset");
    end

    $display("alder_sar reset test: %0d checks, %0d unknown output bits", checks,
             unknowns);
    $finish;
  end

endmodule
