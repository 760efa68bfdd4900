// ==============================================================================
// alder_trim_decoder_tb.sv : every trim code against the thermometer
// ==============================================================================

`timescale 1ns / 1ps

module alder_trim_decoder_tb;

  logic [4:0]  trim;
  logic [31:1] th;
  logic [31:1] thb;

  int checks;
  int failed;

  alder_trim_decoder dut (
    .trim (trim),
    .th   (th),
    .thb  (thb)
  );

  initial begin
    checks = 0;
    failed = 0;
    for (int code = 0; code < 32; code++) begin
      trim = 5'(code);
      #1;
      for (int unit = 1; unit <= 31; unit++) begin
        checks += 2;
        if (th[unit] !== (code >= unit)) begin
          failed++;
          $display("FAIL code %0d: TH%0d is %b", code, unit, th[unit]);
        end
        if (thb[unit] !== (code < unit)) begin
          failed++;
          $display("FAIL code %0d: THB%0d is %b", code, unit, thb[unit]);
        end
      end
    end
    $display("alder_trim_decoder bench: 32 codes, %0d checks, %0d failed", checks, failed);
    $finish;
  end

endmodule
