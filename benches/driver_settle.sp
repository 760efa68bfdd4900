ALDER DAC side, MSB driver settling
* ==============================================================================
* driver_settle.sp : MSB step settling of one DAC side
* ==============================================================================
* One side samples 0.5 V, converts with B = 0100000000 on its drivers, then
* steps the MSB driver up at 800 ns and down at 1200 ns with every other bit
* held. The top plate must settle to 0.1 LSB of this side (1/5120 of the MSB
* step) within the 192 ns high phase. Figures are from the schematic.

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
VIN   vins   0      0.5
RIN   vins   vin    1k

* ------------------------------------------------------------------------------
* Clocks and code through kit buffers
* ------------------------------------------------------------------------------
VSAM  sams   0      pwl(0 {vdd} 400n {vdd} 400.5n 0)
RSAM  sams   samr   50
XBSAM sample samr   vdd 0 sg13g2_buf_2
VCLK  clks   0      pulse(0 {vdd} 0 0.5n 0.5n 191.8n 384.6n)
RCLK  clks   clkr   50
XBCLK clk    clkr   vdd 0 sg13g2_buf_2
VMSB  msbs   0      pwl(0 {vdd} 800n {vdd} 800.5n 0 1200n 0 1200.5n {vdd})
RMSB  msbs   msbr   50
XBMSB d9     msbr   vdd 0 sg13g2_buf_2
VLOW  lows   0      0
RLOW  lows   lowr   50
XBLOW d8     lowr   vdd 0 sg13g2_buf_2
VHIGH highs  0      {vdd}
RHIGH highs  highr  50
XBH7  d7     highr  vdd 0 sg13g2_buf_2
XBH6  d6     highr  vdd 0 sg13g2_buf_2
XBH5  d5     highr  vdd 0 sg13g2_buf_2
XBH4  d4     highr  vdd 0 sg13g2_buf_2
XBH3  d3     highr  vdd 0 sg13g2_buf_2
XBH2  d2     highr  vdd 0 sg13g2_buf_2
XBH1  d1     highr  vdd 0 sg13g2_buf_2
XBH0  d0     highr  vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Clock generator and one side
* ------------------------------------------------------------------------------
XCLK  clk sample lck ts bs bsb en enb vdd 0 alder_clkgen
CLCK  lck 0 30f
XSIDE vin top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ts bs bsb en enb vcm vref vdd 0
+     alder_dac_side

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
.tran 0.2n 1600n
.save v(top) v(d9) v(vdd)

.control
run

* Edge times, levels and the last exit from a band are read from masks of the
* waveforms, so that no intermediate measure is printed as a figure.
let t = time
let half = mean(v(vdd)) / 2
let code = v(d9)
let rise_at = vecmin(t + (1 - (t gt 790n) * (code lt half)))
let fall_at = vecmin(t + (1 - (t gt 1190n) * (code gt half)))

let window = (t gt 785n) * (t lt 795n)
let top_low = mean(v(top) * window) / mean(window)
let window = (t gt 1185n) * (t lt 1195n)
let top_high = mean(v(top) * window) / mean(window)
let window = (t gt 1585n) * (t lt 1595n)
let top_end = mean(v(top) * window) / mean(window)
let step = abs(top_high - top_low)

* rising MSB (pull-up)
let window = (t gt rise_at) * (t lt 1195n)
let error = abs(v(top) - top_high)
let up_band = vecmax(t * window * (error gt step / 5120))
let up_1pct = vecmax(t * window * (error gt step / 100))
let up_01pct = vecmax(t * window * (error gt step / 1000))

* falling MSB (pull-down)
let window = (t gt fall_at) * (t lt 1595n)
let error = abs(v(top) - top_end)
let down_band = vecmax(t * window * (error gt step / 5120))
let down_1pct = vecmax(t * window * (error gt step / 100))
let down_01pct = vecmax(t * window * (error gt step / 1000))

let step_mv = step * 1000
let settle_ns = (up_band - rise_at) * 1e9
let tau_ns = (up_01pct - up_1pct) / ln(10) * 1e9
let settle_fall_ns = (down_band - fall_at) * 1e9
let tau_fall_ns = (down_01pct - down_1pct) / ln(10) * 1e9
print step_mv settle_ns tau_ns settle_fall_ns tau_fall_ns
.endc
.end
