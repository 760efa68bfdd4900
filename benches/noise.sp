alder comparator input-referred noise estimate from .noise
* ==============================================================================
* noise.sp : preamp and latch noise, referred to the input
* ==============================================================================
* ngspice devices are silent in transient, so the clocked comparator's noise is
* an estimate from two .noise analyses, and is printed as one.
*   1. Preamplifier, latch in reset (LCK high): the differential output noise
*      integrated from 1 kHz to 100 GHz, divided by the DC gain.
*   2. Latch, from a copy of its input stage (tail switch on, pair gates at the
*      preamp output common mode), biased as in the amplifying phase. Its
*      input-referred density is integrated from 1 kHz to 1/(2 Tint), the noise
*      bandwidth of an integrator over Tint, and divided by the preamp gain.
*      Tint is the time from the falling LCK edge until a latch output reaches
*      0.35 V, where the cross-coupled NMOS pair takes over.
* The two parts add in rms. Bench resistors are noiseless so that only the
* comparator's devices count. The post script names the comparator netlist
* that was simulated (extracted or schematic).

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include spice/alder_comparator.spice
.include build/cosim/alder_trim_decoder.spice
.include spice/alder_comparator_decoded.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm   = 0.475
.param phase = 40n
.param edge  = 0.5n

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* KLU gives wrong .noise results, so the Sparse solver is chosen.
.option sparse

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VSUP  vdd  0 {vdd}
VTOPN srcn 0 dc {vcm} ac 1
VTOPP srcp 0 dc {vcm}
RTOPN srcn topn 100 noisy=0
RTOPP srcp topp 100 noisy=0
CTOPN topn 0 10.24p
CTOPP topp 0 10.24p
VCLK  csrc 0 dc {vdd} pwl(0 {vdd} {phase} {vdd} {phase+edge} 0 {2*phase} 0)
RCLK  csrc lck 50 noisy=0
* code 16, the first code above mid-scale
VT4   t4s 0 {vdd}
RT4   t4s t4 1k noisy=0
RT3   t3 0 1k noisy=0
RT2   t2 0 1k noisy=0
RT1   t1 0 1k noisy=0
RT0   t0 0 1k noisy=0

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
* Latch input stage copy
* ------------------------------------------------------------------------------
* Same sizes as MT, MA and MB of alder_latch. The drains sit near 0.1 V, as
* the internal nodes do early in the amplifying phase.
XSMT  stail 0    vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XSMA  sxa   sinp stail vdd sg13_lv_pmos w=4u l=0.5u  ng=2 m=1
XSMB  sxb   sinn stail vdd sg13_lv_pmos w=4u l=0.5u  ng=2 m=1
RSXA  sxa   0 2k noisy=0
RSXB  sxb   0 2k noisy=0
VSINP sinp  0 dc 0.45 ac 1
VSINN sinn  0 dc 0.45

* ------------------------------------------------------------------------------
* NGSPICE control
* ------------------------------------------------------------------------------
.control
* preamp operating point and latch common mode
op
let common = (v(xdut.xcmp.outp) + v(xdut.xcmp.outn)) / 2
let half = v(vdd) / 2
set common = "$&common"
set half = "$&half"
alter vsinp dc = $common
alter vsinn dc = $common
let drain = v(sxa)
echo "Preamp output common mode: $common V, latch copy drain $&drain V"

* integration time
tran 0.01n 80n
meas tran tint_p_s trig v(lck) val=$half fall=1 targ v(xdut.xcmp.xlatch.outp) val=0.35 rise=1
meas tran tint_n_s trig v(lck) val=$half fall=1 targ v(xdut.xcmp.xlatch.outn) val=0.35 rise=1
let tint = tint_p_s
if tint_n_s < tint_p_s
  let tint = tint_n_s
end
let bandwidth = 1 / (2 * tint)
set bandwidth = "$&bandwidth"
let tint_ns = tint * 1e9
set tint_ns = "$&tint_ns"
echo "Latch integration time: $tint_ns ns, noise bandwidth $bandwidth Hz"

* 1: preamplifier
noise v(xdut.xcmp.outp, xdut.xcmp.outn) vtopn dec 20 1k 100G
let gain = abs(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])
set gain = "$&gain"
let preamp = noise2.onoise_total / $gain
set preamp = "$&preamp"

* 2: latch input stage
noise v(sxa, sxb) vsinp dec 20 1k $bandwidth
let latch_input = noise4.inoise_total
set latch_input = "$&latch_input"

let preamp_mv_rms = $preamp * 1000
let latch_mv_rms = $latch_input * 1000 / $gain
let latch_own_mv_rms = $latch_input * 1000
let input_mv_rms = sqrt(preamp_mv_rms^2 + latch_mv_rms^2)
let preamp_gain = $gain
echo "Estimate from .noise, not a transient noise run"
print preamp_gain
print preamp_mv_rms latch_own_mv_rms latch_mv_rms
print input_mv_rms
.endc

.end
