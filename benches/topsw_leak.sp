ALDER top-plate switch, charge lost while open
* ==============================================================================
* topsw_leak.sp : charge through the open top-plate switch
* ==============================================================================
* The top plate is held at VCM - 0.5 V, the swing of cycle 0 at full scale,
* and the charge through the open switch is integrated over one 384 ns cycle.
* The limit is 2 fC (0.1 LSB on 10.24 pF). A second switch holds its plate at
* VCM + 0.5 V, where the PMOS half of the switch leaks instead. Figures are
* from the schematic.

.param vcm_level = 0.475

* ------------------------------------------------------------------------------
* Supplies and common mode
* ------------------------------------------------------------------------------
VDD   vdd    0      {vdd}
VVCM  vcms   0      {vcm_level}
RVCM  vcms   vcm    1k
CVCM  vcm    0      10n
VTOP  top    0      {vcm_level - 0.5}
VHIGH high   0      {vcm_level + 0.5}

* ------------------------------------------------------------------------------
* Switch, opened through a kit buffer at 20 ns
* ------------------------------------------------------------------------------
VTS   tss    0      pwl(0 {vdd} 20n {vdd} 20.5n 0)
RTS   tss    tsr    50
XBTS  ts     tsr    vdd 0 sg13g2_buf_2
XTOP  top  vcm ts vdd 0 alder_topsw
XHIGH high vcm ts vdd 0 alder_topsw

* ------------------------------------------------------------------------------
* Charge over one cycle from 30 ns
* ------------------------------------------------------------------------------
.tran 0.5n 420n
.save i(vtop) i(vhigh)

.control
run
let t = time
let window = (t gt 30n) * (t lt 414.6n)
let charge = integ(i(vtop) * window)
let q_lost_fc = abs(charge[length(charge) - 1]) * 1e15
let leak_na = q_lost_fc / 384.6 * 1000
let charge = integ(i(vhigh) * window)
let q_lost_high_fc = abs(charge[length(charge) - 1]) * 1e15
print q_lost_fc leak_na q_lost_high_fc
.endc
.end
