alder latch offset and decision time against input common mode
* ==============================================================================
* latch_cm.sp : latch alone across its input common modes
* ==============================================================================
* The latch is driven as by the preamp, through 28 kOhm (1/gm of a preamp
* load) into 150 fF on each input. At each common mode the trip point is found
* by bisection (12 halvings of +-20 mV), each run reading COMP after its second
* evaluation. The decision time is then taken with 1 mV beyond the trip point,
* the first evaluation deciding the opposite way so that COMP flips, and the
* slower sign is printed. A common mode at which the latch gives no decision
* within 20 mV (0.77 V at 1.08 V supply leaves the input pair below threshold)
* is reported as not measured. Figures are schematic.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param phase = 20n
.param edge  = 0.5n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VSUP  vdd  0 {vdd}
VINP  srcp 0 dc 0.4 pwl(0 0.4 1 0.4)
VINN  srcn 0 dc 0.4 pwl(0 0.4 1 0.4)
RINP  srcp inp 28k
RINN  srcn inn 28k
CINP  inp 0 150f
CINN  inn 0 150f
VCLK  csrc 0 dc {vdd} pwl(0 {vdd} {phase} {vdd} {phase+edge} 0 {2*phase} 0
+ {2*phase+edge} {vdd} {3*phase} {vdd} {3*phase+edge} 0 {4*phase} 0)
RCLK  csrc lck 50

* ------------------------------------------------------------------------------
* DUT and load
* ------------------------------------------------------------------------------
XDUT  inp inn lck comp vdd 0 alder_latch
XLOAD compb comp vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------
* The SR latch has a metastable DC solution, so the operating point is steered
* to COMP = 0.
.nodeset v(comp)=0 v(xdut.compb)={vdd}

* ------------------------------------------------------------------------------
* NGSPICE control
* ------------------------------------------------------------------------------
.control
save v(comp) v(lck) v(vdd)
op
let half = v(vdd) / 2
set half = "$&half"
destroy all

foreach mv 280 400 580 770
  let cm = $mv / 1000
  set cm = "$&cm"

  * both ends of the bracket must decide
  set decides = 1
  foreach side 0.02 -0.02
    let plus = $cm + $side / 2
    let minus = $cm - $side / 2
    set plus = "$&plus"
    set minus = "$&minus"
    alter @vinp[pwl] = [ 0 $plus 1 $plus ]
    alter @vinn[pwl] = [ 0 $minus 1 $minus ]
    tran 0.05n 80n
    let final = v(comp)[length(v(comp)) - 1]
    let wanted = $side gt 0
    let decided = final gt $half
    if decided ne wanted
      set decides = 0
    end
    destroy all
  end

  if $decides eq 0
    echo "Latch gives no decision within 20 mV at a common mode of $mv mV: not measured"
  else
    * trip point
    set low = -0.02
    set high = 0.02
    set count = 0
    while $count < 12
      let middle = ($low + $high) / 2
      let plus = $cm + middle / 2
      let minus = $cm - middle / 2
      set middle = "$&middle"
      set plus = "$&plus"
      set minus = "$&minus"
      alter @vinp[pwl] = [ 0 $plus 1 $plus ]
      alter @vinn[pwl] = [ 0 $minus 1 $minus ]
      tran 0.05n 80n
      let final = v(comp)[length(v(comp)) - 1]
      if final > $half
        set high = $middle
      else
        set low = $middle
      end
      destroy all
      let count = $count + 1
      set count = "$&count"
    end
    let trip = ($low + $high) / 2
    let below_p = $cm + (trip - 0.001) / 2
    let below_n = $cm - (trip - 0.001) / 2
    let above_p = $cm + (trip + 0.001) / 2
    let above_n = $cm - (trip + 0.001) / 2
    let trip_mv = trip * 1000
    set trip_mv = "$&trip_mv"
    set below_p = "$&below_p"
    set below_n = "$&below_n"
    set above_p = "$&above_p"
    set above_n = "$&above_n"

    * decision time, rising then falling COMP
    alter @vinp[pwl] = [ 0 $below_p 41n $below_p 41.5n $above_p ]
    alter @vinn[pwl] = [ 0 $below_n 41n $below_n 41.5n $above_n ]
    tran 0.02n 80n
    meas tran rising_s trig v(lck) val=$half fall=2 targ v(comp) val=$half td=50n rise=1
    set rising = "$&rising_s"
    destroy all
    alter @vinp[pwl] = [ 0 $above_p 41n $above_p 41.5n $below_p ]
    alter @vinn[pwl] = [ 0 $above_n 41n $above_n 41.5n $below_n ]
    tran 0.02n 80n
    meas tran falling_s trig v(lck) val=$half fall=2 targ v(comp) val=$half td=50n fall=1
    set falling = "$&falling_s"
    destroy all

    let slowest = $rising
    if $falling > $rising
      let slowest = $falling
    end
    let slowest_ns = slowest * 1e9
    set slowest_ns = "$&slowest_ns"
    echo latch_offset_mv_cm$mv = $trip_mv
    echo latch_time_ns_cm$mv = $slowest_ns
  end
end
.endc

.end
