ALDER clock generator, non-overlap on both SAMPLE edges
* ==============================================================================
* clkgen_overlap.sp : non-overlap of the sampling controls
* ==============================================================================
* The clock generator drives both DAC sides. Times are taken between 50 %
* crossings and printed in ns. A positive figure means the order is right.
* Falling SAMPLE: TS opens before BS falls and BSB rises, EN and ENB follow.
* Rising SAMPLE: EN falls and ENB rises before BS and BSB close the gates.
* The delay from CLK to the latch clock LCK is printed for both edges.
* Figures are from the schematic.

.include spice/alder_dac_side.spice

* The internal nodes of disabled drivers float between two off devices, and
* the operating point of two sides at slow can end in NaN without a path to
* ground. A 1 TOhm shunt on every node gives one, at most 1.3 pA, which is
* far below any leakage that a figure here depends on.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD   vdd    0      {vdd}
VREF  vrefs  0      {vref}
RREF  vrefs  vref   10
CREF  vref   0      100n
VVCM  vcms   0      0.475
RVCM  vcms   vcm    1k
CVCM  vcm    0      10n
VINP  vinps  0      0.7
RINP  vinps  vinp   1k
VINN  vinns  0      0.3
RINN  vinns  vinn   1k

* ------------------------------------------------------------------------------
* Clocks and code through kit buffers
* ------------------------------------------------------------------------------
VSAM  sams   0      pwl(0 {vdd} 100n {vdd} 100.5n 0 300n 0 300.5n {vdd})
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
* Clock generator and both sides
* ------------------------------------------------------------------------------
XCLK  clk sample lck ts bs bsb en enb vdd 0 alder_clkgen
CLCK  lck 0 30f
XP    vinp topp low high high high high high high high high high ts bs bsb en enb
+     vcm vref vdd 0 alder_dac_side
XN    vinn topn high low low low low low low low low low ts bs bsb en enb
+     vcm vref vdd 0 alder_dac_side

* ------------------------------------------------------------------------------
* Edge times
* ------------------------------------------------------------------------------
.tran 0.05n 500n
.save v(ts) v(bs) v(bsb) v(en) v(enb) v(vdd) v(clk) v(lck)

.control
run

* Crossing times are read from masks of the waveforms, so that no
* intermediate measure is printed as a figure.
let t = time
let half = mean(v(vdd)) / 2
let fall = t gt 90n
let rise = t gt 290n
let ts_open   = vecmin(t + (1 - fall * (v(ts) lt half)))
let bs_open   = vecmin(t + (1 - fall * (v(bs) lt half)))
let bsb_open  = vecmin(t + (1 - fall * (v(bsb) gt half)))
let en_on     = vecmin(t + (1 - fall * (v(en) gt half)))
let enb_on    = vecmin(t + (1 - fall * (v(enb) lt half)))
let en_off    = vecmin(t + (1 - rise * (v(en) lt half)))
let enb_off   = vecmin(t + (1 - rise * (v(enb) gt half)))
let bs_close  = vecmin(t + (1 - rise * (v(bs) gt half)))
let bsb_close = vecmin(t + (1 - rise * (v(bsb) lt half)))

let ts_to_bs_ns   = (bs_open - ts_open) * 1e9
let ts_to_bsb_ns  = (bsb_open - ts_open) * 1e9
let bs_to_en_ns   = (en_on - bs_open) * 1e9
let bs_to_enb_ns  = (enb_on - bs_open) * 1e9
let bsb_to_en_ns  = (en_on - bsb_open) * 1e9
let bsb_to_enb_ns = (enb_on - bsb_open) * 1e9
let en_to_bs_ns   = (bs_close - en_off) * 1e9
let en_to_bsb_ns  = (bsb_close - en_off) * 1e9
let enb_to_bs_ns  = (bs_close - enb_off) * 1e9
let enb_to_bsb_ns = (bsb_close - enb_off) * 1e9
print ts_to_bs_ns ts_to_bsb_ns bs_to_en_ns bs_to_enb_ns bsb_to_en_ns bsb_to_enb_ns
print en_to_bs_ns en_to_bsb_ns enb_to_bs_ns enb_to_bsb_ns

* latch clock delay
let clk_fall  = vecmin(t + (1 - (t gt 100n) * (v(clk) lt half)))
let lck_fall  = vecmin(t + (1 - (t gt 100n) * (v(lck) lt half)))
let clk_rise  = vecmin(t + (1 - (t gt 300n) * (v(clk) gt half)))
let lck_rise  = vecmin(t + (1 - (t gt 300n) * (v(lck) gt half)))
let lck_fall_ns = (lck_fall - clk_fall) * 1e9
let lck_rise_ns = (lck_rise - clk_rise) * 1e9
print lck_fall_ns lck_rise_ns
.endc
.end
