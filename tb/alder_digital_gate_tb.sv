// ==============================================================================
// alder_digital_gate_tb.sv : routed register against a binary search
// ==============================================================================

`timescale 1ns / 100fs

module alder_digital_gate_tb;

  localparam int  BITS        = 10;
  localparam int  CODES       = 1 << BITS;
  localparam int  MSB_TRIAL   = 1 << (BITS - 1);
  localparam int  CYCLES      = 13;
  localparam int  TRACKING    = 3;
  localparam int  TRIM_CODES  = 32;
  localparam int  TRIM_HELD   = 16;
  localparam int  REPORTED    = 20;
  localparam real HALF_PERIOD = 192.3075;
  localparam real SETTLE      = 20.0;
  localparam real DECISION    = 10.0;

  logic        clk;
  logic        rst_n;
  logic        comp;
  logic [4:0]  trim;
  wire         sample;
  wire         eoc;
  wire  [9:0]  b;
  wire  [9:0]  dout;
  wire  [31:1] th;
  wire  [31:1] thb;

  alder_digital dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .comp   (comp),
    .trim   (trim),
    .sample (sample),
    .b      (b),
    .eoc    (eoc),
    .dout   (dout),
    .th     (th),
    .thb    (thb)
  );

  int  conversions;
  int  checks;
  int  failures;
  int  edges;
  int  input_code;
  int  held_code;
  int  previous_sample;
  int  sample_run;
  int  last_sample;
  int  last_eoc;
  bit  run_valid;
  bit  clock_running;
  bit  dumping;

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // A textbook binary search with an ideal comparator, stepped once per rising
  // edge. Phase is the index of the last edge within the conversion (0 to 12).

  int phase;
  int trial;
  int result;
  bit finished;

  task automatic model_reset();
    phase    = CYCLES - TRACKING;
    trial    = MSB_TRIAL;
    result   = 0;
    finished = 1'b0;
  endtask

  task automatic model_edge(input int code);
    int tried;
    phase = (phase + 1) % CYCLES;
    if (phase == 0) begin
      trial = MSB_TRIAL;
    end else if (phase <= BITS) begin
      tried = BITS - phase;
      if (code < trial)
        trial &= ~(1 << tried);
      if (tried > 0)
        trial |= 1 << (tried - 1);
    end else begin
      trial = MSB_TRIAL;
    end
    finished = phase == BITS;
    if (finished)
      result = trial;
  endtask

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic fail(input string where, input string message);
    failures++;
    if (failures <= REPORTED)
      $display("FAIL %s at edge %0d (%0t): %s", where, edges, $realtime, message);
  endtask

  task automatic compare(input string where, input string name, input logic [9:0] actual,
                         input int wanted);
    checks++;
    if ($isunknown(actual) || actual != wanted)
      fail(where, $sformatf("%s is %0d (%b), expected %0d (phase %0d, code %0d)", name,
                            actual, actual, wanted, phase, held_code));
  endtask

  task automatic check(input string where);
    if (rst_n) begin
      compare(where, "SAMPLE", sample, phase >= BITS);
      compare(where, "EOC", eoc, finished);
      compare(where, "B", b, trial);
      compare(where, "DOUT", dout, result);
    end else begin
      compare(where, "SAMPLE", sample, 1);
      compare(where, "EOC", eoc, 0);
      compare(where, "B", b, MSB_TRIAL);
      compare(where, "DOUT", dout, 0);
    end
  endtask

  // Every trim code gives the thermometer on TH and its complement on THB.
  task automatic check_trim();
    for (int code = 0; code < TRIM_CODES; code++) begin
      trim = 5'(code);
      #1;
      for (int unit = 1; unit < TRIM_CODES; unit++) begin
        checks += 2;
        if (th[unit] !== (code >= unit))
          fail("trim", $sformatf("code %0d: TH%0d is %b", code, unit, th[unit]));
        if (thb[unit] !== (code < unit))
          fail("trim", $sformatf("code %0d: THB%0d is %b", code, unit, thb[unit]));
      end
    end
    trim = 5'(TRIM_HELD);
  endtask

  // ----------------------------------------------------------------------------
  // DOUT watch
  // ----------------------------------------------------------------------------
  // Every change of DOUT while RST_N is high is noted with its time. At each
  // check, a change since the previous check must lie after this edge, and
  // the edge must be the last decision's.

  int  dout_changes;
  real first_change;
  real edge_time;

  always @(dout)
    if (rst_n && clock_running) begin
      if (dout_changes == 0)
        first_change = $realtime;
      dout_changes++;
    end

  task automatic check_dout_changes();
    checks++;
    if (dout_changes > 0 && (first_change < edge_time || phase != BITS))
      fail("timing", $sformatf("DOUT changed %0d times, first at %0t, phase %0d",
                               dout_changes, first_change, phase));
    dout_changes = 0;
  endtask

  // Run lengths of SAMPLE, and EOC high for one cycle. The first SAMPLE run
  // after a reset is cut short by the reset.
  task automatic monitor();
    if (run_valid && sample != last_sample)
      compare("timing", last_sample ? "SAMPLE high run" : "SAMPLE low run", sample_run,
              last_sample ? TRACKING : CYCLES - TRACKING);
    if (sample != last_sample) begin
      run_valid  = 1'b1;
      sample_run = 0;
    end
    sample_run++;

    checks++;
    if (eoc && last_eoc)
      fail("timing", "EOC high for more than one cycle");
    check_dout_changes();

    last_sample = sample;
    last_eoc    = eoc;
  endtask

  // ----------------------------------------------------------------------------
  // Clock and comparator
  // ----------------------------------------------------------------------------
  // Outputs are read SETTLE ns after the rising edge. COMP changes DECISION ns
  // after the falling edge, as the latch decides in the low phase.

  initial begin
    clk = 1'b0;
    wait (clock_running);
    forever #(HALF_PERIOD) clk = ~clk;
  end

  task automatic step(input string where);
    logic decision;
    @(posedge clk);
    edge_time = $realtime;
    edges++;
    if (rst_n)
      model_edge(held_code);
    #(SETTLE);
    if (rst_n)
      monitor();
    check(where);

    if (previous_sample && !sample)
      held_code = input_code;
    previous_sample = sample;
    decision = held_code >= b;
    @(negedge clk);
    #(DECISION);
    comp = decision;
  endtask

  // ----------------------------------------------------------------------------
  // Sequences
  // ----------------------------------------------------------------------------

  // RST_N is pulled low with the clock low, checked before any edge, and
  // released after two edges.
  task automatic reset();
    rst_n = 1'b0;
    #1;
    model_reset();
    check("reset");
    repeat (2)
      step("reset held");
    rst_n = 1'b1;
    #1;
    check("reset released");
    last_sample  = sample;
    last_eoc     = eoc;
    run_valid    = 1'b0;
    dout_changes = 0;
  endtask

  // One conversion from the first tracking cycle to its EOC edge.
  task automatic convert(input int code);
    input_code = code;
    do
      step("conversion");
    while (phase != BITS);
    if (dout !== code)
      fail("result", $sformatf("code %0d read %0d", code, dout));
    conversions++;
  endtask

  task automatic reset_during_conversion(input int code, input int edge_phase);
    input_code = code;
    while (phase != edge_phase)
      step("before reset");
    reset();
  endtask

  // The carry codes and both ends come first, then every other code in a
  // scrambled order, so consecutive conversions jump across the range.
  task automatic convert_all();
    int fixed[8] = '{0, 511, 512, 1023, 766, 31, 991, 255};
    bit used[CODES];
    int code;
    foreach (fixed[index]) begin
      used[fixed[index]] = 1'b1;
      convert(fixed[index]);
    end
    for (int index = 0; index < CODES; index++) begin
      code = (index * 389 + 17) % CODES;
      if (!used[code]) begin
        used[code] = 1'b1;
        convert(code);
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  // With +vcd=FILE the pins of every cell are dumped from the first conversion
  // to the end, for the power report.

  string vcd_file;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    rst_n           = 1'b1;
    comp            = 1'b0;
    trim            = '0;
    previous_sample = 1;
    last_sample     = 1;
    model_reset();

    check_trim();
    clock_running = 1'b1;
    #5 reset();

    dumping = $value$plusargs("vcd=%s", vcd_file);
    if (dumping) begin
      $dumpfile(vcd_file);
      $dumpvars(2, dut);
    end
    convert_all();

    reset_during_conversion(700, 5);
    convert(700);
    convert(1);

    $display("alder_digital gate bench: %0d conversions, %0d checks, %0d failed",
             conversions, checks, failures);
    $finish;
  end

endmodule
