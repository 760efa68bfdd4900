ALDER DAC, full-scale input step across one tracking phase
* ==============================================================================
* sample_step.sp : held error after a full-scale input step
* ==============================================================================
* Both sides convert Vd = +0.9375 V (code 991 on the drivers), then track a
* step to Vd = vd_final (-0.9375 V, the full 1.875 V step, unless a bench
* sets it) for the three cycles of tracking. The held error is
* the charge-weighted bottom-plate voltage less the top plate, against the
* input source less the VCM pin, 0.2 ns before TS falls through VDD / 2. The
* switches are still on there and the edge of TS has not yet kicked the top
* plate, so charge injection is left out. The differential error must stay
* within 0.1 LSB (0.195 mV). The two sides can err in opposite
* directions, so each side is held to half of that (0.098 mV). The loop time
* constant of each side is taken from the last times its error leaves 10 mV
* and 1 mV. Figures are from the schematic.

.include spice/alder_dac_side.spice

* The internal nodes of disabled drivers float between two off devices, and
* the operating point of two sides at slow can end in NaN without a path to
* ground. A 1 TOhm shunt on every node gives one, at most 1.3 pA, which is
* far below any leakage that a figure here depends on.
.option rshunt=1e12

.param vcm_level = 0.475
.param vd_final  = -0.9375
.param fall_at   = 200n
.param rise_at   = '200n + 2 * 384.6n'
.param track_end = '200n + 5 * 384.6n'

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------
VDD   vdd    0      {vdd}
VREF  vrefs  0      {vref}
RREF  vrefs  vref   10
CREF  vref   0      100n
VVCM  vcms   0      {vcm_level}
RVCM  vcms   vcm    1k
CVCM  vcm    0      10n
VINP  vinps  0      pwl(0 0.96875 {rise_at} 0.96875 {rise_at + 1n} {0.5 + vd_final / 2})
RINP  vinps  vinp   1k
VINN  vinns  0      pwl(0 0.03125 {rise_at} 0.03125 {rise_at + 1n} {0.5 - vd_final / 2})
RINN  vinns  vinn   1k

* ------------------------------------------------------------------------------
* Sampling control and code through kit buffers
* ------------------------------------------------------------------------------
VSAM  sams   0      pwl(0 {vdd} {fall_at} {vdd} {fall_at + 0.5n} 0
+                       {rise_at} 0 {rise_at + 0.5n} {vdd}
+                       {track_end} {vdd} {track_end + 0.5n} 0)
RSAM  sams   samr   50
XBSAM sample samr   vdd 0 sg13g2_buf_2
VCLK  clks   0      pulse(0 {vdd} 0 0.5n 0.5n 191.8n 384.6n)
RCLK  clks   clkr   50
XBCLK clk    clkr   vdd 0 sg13g2_buf_2
VLOW  lows   0      0
RLOW  lows   lowr   50
XBLOW low    lowr   vdd 0 sg13g2_buf_2
VHIGH highs  0      {vdd}
RHIGH highs  highr  50
XBHI  high   highr  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Clock generator and both sides (code 991 = 1111011111)
* ------------------------------------------------------------------------------
XCLK  clk sample lck ts bs bsb en enb vdd 0 alder_clkgen
CLCK  lck 0 30f
XP    vinp topp low low low low high low low low low low ts bs bsb en enb
+     vcm vref vdd 0 alder_dac_side
XN    vinn topn high high high high low high high high high high ts bs bsb en enb
+     vcm vref vdd 0 alder_dac_side

* ------------------------------------------------------------------------------
* Held error at the sampling instant
* ------------------------------------------------------------------------------
.tran 0.5n {track_end + 20n}
.save v(ts) v(vdd) v(topp) v(topn) v(vinps) v(vinns) v(vcm)
.save v(xp.bot9) v(xp.bot8) v(xp.bot7) v(xp.bot6) v(xp.bot5) v(xp.bot4)
.save v(xp.bot3) v(xp.bot2) v(xp.bot1) v(xp.bot0) v(xp.botd)
.save v(xn.bot9) v(xn.bot8) v(xn.bot7) v(xn.bot6) v(xn.bot5) v(xn.bot4)
.save v(xn.bot3) v(xn.bot2) v(xn.bot1) v(xn.bot0) v(xn.botd)

.control
run
let t = time
let half = mean(v(vdd)) / 2

* first point 0.2 ns before TS falls through half of VDD
let closed = (t gt 2.0u) * (v(ts) gt half)
let open_at = vecmax(t * closed)
let after = t gt (open_at - 0.2n)
let k = floor(length(t) - mean(after) * length(t) + 0.5)

let side_p = (512 * v(xp.bot9) + 256 * v(xp.bot8) + 128 * v(xp.bot7) + 64 * v(xp.bot6)
+ + 32 * v(xp.bot5) + 16 * v(xp.bot4) + 8 * v(xp.bot3) + 4 * v(xp.bot2)
+ + 2 * v(xp.bot1) + v(xp.bot0) + v(xp.botd)) / 1024 - v(topp)
let side_n = (512 * v(xn.bot9) + 256 * v(xn.bot8) + 128 * v(xn.bot7) + 64 * v(xn.bot6)
+ + 32 * v(xn.bot5) + 16 * v(xn.bot4) + 8 * v(xn.bot3) + 4 * v(xn.bot2)
+ + 2 * v(xn.bot1) + v(xn.bot0) + v(xn.botd)) / 1024 - v(topn)
let error_p = side_p - (v(vinps) - v(vcm))
let error_n = side_n - (v(vinns) - v(vcm))
let side_p_error_mv = error_p[k] * 1000
let side_n_error_mv = error_n[k] * 1000
let held_error_mv = (error_p[k] - error_n[k]) * 1000
let held_error_lsb = held_error_mv / 1.953125

* loop time constant, from the last exits of 10 mV and 1 mV
let window = (t gt 960n) * (t lt open_at)
let exit_p_10 = vecmax(t * window * (abs(error_p) gt 10m))
let exit_p_1 = vecmax(t * window * (abs(error_p) gt 1m))
let exit_n_10 = vecmax(t * window * (abs(error_n) gt 10m))
let exit_n_1 = vecmax(t * window * (abs(error_n) gt 1m))
let loop_tau_p_ns = (exit_p_1 - exit_p_10) / ln(10) * 1e9
let loop_tau_n_ns = (exit_n_1 - exit_n_10) / ln(10) * 1e9
print side_p_error_mv side_n_error_mv held_error_mv held_error_lsb
print loop_tau_p_ns loop_tau_n_ns
.endc
.end
