alder comparator decision time at 1 mV beyond the trip point
* ==============================================================================
* decision.sp : latch clock edge to COMP, preamp-driven
* ==============================================================================
* The trip point is the preamp-plus-trim balance at mid-scale code 16, found by
* a DC sweep with the latch in reset. The first evaluation decides the opposite
* way, so COMP must flip in the timed second evaluation. Both signs of the 1 mV
* overdrive are timed and the slower one is printed. The post script names the
* comparator netlist that was simulated (extracted or schematic).

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include spice/alder_comparator.spice
.include build/cosim/alder_trim_decoder.spice
.include spice/alder_comparator_decoded.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm      = 0.475
.param overdrive = 1m
.param phase    = 40n
.param edge     = 0.5n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VSUP  vdd  0 {vdd}
VTOPN srcn 0 dc {vcm} pwl(0 {vcm} 1 {vcm})
VTOPP srcp 0 dc {vcm}
RTOPN srcn topn 100
RTOPP srcp topp 100
CTOPN topn 0 10.24p
CTOPP topp 0 10.24p
VCLK  csrc 0 dc {vdd} pwl(0 {vdd} {phase} {vdd} {phase+edge} 0 {2*phase} 0
+ {2*phase+edge} {vdd} {3*phase} {vdd} {3*phase+edge} 0 {4*phase} 0)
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
save v(comp) v(lck) v(xdut.xcmp.outp) v(xdut.xcmp.outn) v(vdd) v(topn)

* trip point
dc vtopn 0.467 0.483 0.0001
let balance = v(xdut.xcmp.outp) - v(xdut.xcmp.outn)
meas dc trip_v when balance=0
let half = v(vdd)[0] / 2
let tripmv = (trip_v - 0.475) * 1000
let below = trip_v - 0.001
let above = trip_v + 0.001
set half = "$&half"
set below = "$&below"
set above = "$&above"
echo "Trip point from the preamp balance: $&tripmv mV"

* The input moves during the second reset phase (80 to 81 ns). A largest
* step of 0.1 ns reads within 17 ps of 0.02 ns at slow on the extraction, in
* a quarter of the CPU time (design notes, section 4.9).
alter @vtopn[pwl] = [ 0 $below 81n $below 81.5n $above ]
tran 0.02n 160n 0 0.1n
meas tran rising_s trig v(lck) val=$half fall=2 targ v(comp) val=$half td=100n rise=1
set rising = "$&rising_s"

alter @vtopn[pwl] = [ 0 $above 81n $above 81.5n $below ]
tran 0.02n 160n 0 0.1n
meas tran falling_s trig v(lck) val=$half fall=2 targ v(comp) val=$half td=100n fall=1
set falling = "$&falling_s"

let rising_ns = $rising * 1e9
let falling_ns = $falling * 1e9
let time_ns = rising_ns
if falling_ns > rising_ns
  let time_ns = falling_ns
end
print rising_ns falling_ns
print time_ns
.endc

.end
