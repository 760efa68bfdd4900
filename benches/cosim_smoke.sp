ALDER register co-simulation smoke test
* ==============================================================================
* cosim_smoke.sp : three conversions through the d_cosim library
* ==============================================================================
* Run from build/cosim/smoke. The DAC and comparator here are behavioural and
* only close the loop around the register.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* clock and levels
.param vdd    = 1.2
.param period = {1 / 2.6meg}
.param lsb    = {vdd / 1024}

* input codes of three conversions
.param code1 = 766
.param code2 = 31
.param code3 = 512

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* RST_N starts high and falls after 5 ns, so the asynchronous reset fires.

vclk   clk_a   0 pulse(0 {vdd} {period / 2} 0.5n 0.5n {period / 2 - 0.5n} {period})
vrst   rst_a   0 pwl(0 {vdd} 5n {vdd} 5.5n 0 300n 0 300.5n {vdd})
vinput input_a 0 pwl(0 {(code1 + 0.5) * lsb}
+                    {16 * period} {(code1 + 0.5) * lsb} {16.1 * period} {(code2 + 0.5) * lsb}
+                    {29 * period} {(code2 + 0.5) * lsb} {29.1 * period} {(code3 + 0.5) * lsb})

* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------

.model to_digital adc_bridge(in_low = 0.5 in_high = 0.7 rise_delay = 50p fall_delay = 50p)
.model to_analog  dac_bridge(out_low = 0 out_high = 1.2 out_undef = 0.6 t_rise = 200p t_fall = 200p)

aclock [clk_a rst_a comp_a] [clk rst_n comp] to_digital
aout [sample eoc b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+    [sample_a eoc_a b9_a b8_a b7_a b6_a b5_a b4_a b3_a b2_a b1_a b0_a
+     d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a] to_analog

* ------------------------------------------------------------------------------
* Register
* ------------------------------------------------------------------------------

.model alder_register d_cosim(simulation = "../alder_sar_cosim.so" delay = 200p)
aregister [clk rst_n comp]
+         [sample eoc b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+         alder_register

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* COMP is 1 while the input lies above the trial code.

btrial trial_a 0 v = (512 * v(b9_a) + 256 * v(b8_a) + 128 * v(b7_a) + 64 * v(b6_a)
+                     + 32 * v(b5_a) + 16 * v(b4_a) + 8 * v(b3_a) + 4 * v(b2_a)
+                     + 2 * v(b1_a) + v(b0_a)) / 1024
bcomp  comp_a  0 v = v(input_a) > v(trial_a) ? {vdd} : 0
bcode  code_a  0 v = (512 * v(d9_a) + 256 * v(d8_a) + 128 * v(d7_a) + 64 * v(d6_a)
+                     + 32 * v(d5_a) + 16 * v(d4_a) + 8 * v(d3_a) + 4 * v(d2_a)
+                     + 2 * v(d1_a) + v(d0_a)) / {vdd}
rtrial trial_a 0 1meg
rcomp  comp_a  0 1meg
rcode  code_a  0 1meg

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
save v(eoc_a) v(sample_a) v(code_a) v(b9_a) v(b0_a)
tran 1n 40u
meas tran eoc1 when v(eoc_a) = 0.6 rise = 1
meas tran eoc2 when v(eoc_a) = 0.6 rise = 2
meas tran eoc3 when v(eoc_a) = 0.6 rise = 3
let at1 = eoc1 + 50n
let at2 = eoc2 + 50n
let at3 = eoc3 + 50n
meas tran dout1 find v(code_a) at = $&at1
meas tran dout2 find v(code_a) at = $&at2
meas tran dout3 find v(code_a) at = $&at3
let wrong = (abs(dout1 - 766) gt 0.5) + (abs(dout2 - 31) gt 0.5) + (abs(dout3 - 512) gt 0.5)
echo "code 1: $&dout1 (expected 766), EOC at $&eoc1 s"
echo "code 2: $&dout2 (expected 31), EOC at $&eoc2 s"
echo "code 3: $&dout3 (expected 512), EOC at $&eoc3 s"
echo "smoke test: $&wrong wrong codes"
.endc

.end
