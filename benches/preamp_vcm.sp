alder preamp gain against top-plate common mode
* ==============================================================================
* preamp_vcm.sp : preamp gain, headroom and output common mode
* ==============================================================================
* The DC gain from TOPN - TOPP to the preamp outputs is taken over a 1 mV
* sweep at each common mode (gain_vcm475 at 475 mV), with the latch in reset and the trim at code 16.
* The pair and tail headroom is printed at the design common mode as VDS less
* 123 mV, which is 4 kT/q at 85 C and so covers every corner. Figures are
* schematic.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include spice/alder_comparator.spice
.include build/cosim/alder_trim_decoder.spice
.include spice/alder_comparator_decoded.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VSUP  vdd  0 {vdd}
VTOPN srcn 0 dc 0.475
VTOPP srcp 0 dc 0.475
RTOPN srcn topn 100
RTOPP srcp topp 100
CTOPN topn 0 10.24p
CTOPP topp 0 10.24p
VCLK  csrc 0 dc {vdd}
RCLK  csrc lck 50
* code 16, the first code above mid-scale
VT4   t4s 0 {vdd}
RT4   t4s t4 1k
RT3   t3 0 1k
RT2   t2 0 1k
RT1   t1 0 1k
RT0   t0 0 1k

* ------------------------------------------------------------------------------
* DUT and load
* ------------------------------------------------------------------------------
XDUT  topp topn lck t4 t3 t2 t1 t0 comp vdd 0 alder_comparator_decoded
XLOAD compb comp vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* The SR latch has a metastable DC solution, so the operating point is steered
* to COMP = 0.
.nodeset v(comp)=0 v(xdut.xcmp.xlatch.compb)={vdd}

* ------------------------------------------------------------------------------
* NGSPICE control
* ------------------------------------------------------------------------------
.control
* The decoder's XSPICE gates keep their levels from one analysis to the next,
* so each common mode starts from a reloaded circuit.
foreach mv 400 420 440 450 460 470 475 480 500 520 550 580 600
  reset
  let vcm = $mv / 1000
  let low = vcm - 0.0005
  let high = vcm + 0.0005
  set vcm = "$&vcm"
  set low = "$&low"
  set high = "$&high"
  alter vtopp dc = $vcm
  dc vtopn $low $high 0.0005
  let out = v(xdut.xcmp.outp) - v(xdut.xcmp.outn)
  let slope = (out[2] - out[0]) / 0.001
  set slope = "$&slope"
  echo gain_vcm$mv = $slope
  destroy all
end

* operating point at the design common mode
reset
alter vtopp dc = 0.475
alter vtopn dc = 0.475
op
let pair_vds_mv = (v(xdut.xcmp.outp) - v(xdut.xcmp.xpre.tail)) * 1000
let tail_vds_mv = v(xdut.xcmp.xpre.tail) * 1000
let pair_margin_mv = pair_vds_mv - 123
let tail_margin_mv = tail_vds_mv - 123
let output_cm_v = (v(xdut.xcmp.outp) + v(xdut.xcmp.outn)) / 2
print pair_vds_mv tail_vds_mv
print pair_margin_mv tail_margin_mv
print output_cm_v
.endc

.end
