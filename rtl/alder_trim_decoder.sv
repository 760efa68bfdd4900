// ==============================================================================
// alder_trim_decoder.sv : trim pins to thermometer lines
// ==============================================================================

module alder_trim_decoder (
  input  logic [4:0]  trim,
  output logic [31:1] th,
  output logic [31:1] thb
);

  // Unit k of the trim is on for every code from k up, so one unit changes
  // between adjacent codes.
  always_comb
    for (int unit = 1; unit <= 31; unit++)
      th[unit] = trim >= 5'(unit);

  assign thb = ~th;

endmodule
