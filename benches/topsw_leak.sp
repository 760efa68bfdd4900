ALDER top-plate switch, charge lost while open
* ==============================================================================
* topsw_leak.sp : charge through the open top-plate switch
* ==============================================================================
* The top plate steps to VCM - 0.5 V, the swing of cycle 0 at full scale,
* once the switch has opened, and the charge through the open switch is
* integrated over one 384 ns cycle.
* The limit is 2 fC (0.1 LSB on 10.24 pF). A second switch holds its plate at
* VCM + 0.5 V, where the PMOS half of the switch leaks instead. Every plate
* sits at VCM while its switch is closed, as in the converter. A third
* plate follows the conversion of a full-scale input (code 10 at tt): once TS
* has opened it undershoots to -0.17 V for 10 ns, so the open NMOS sees
* +0.17 V from gate to source, and then settles at VCM - 0.5 V. Its charge is
* taken over one cycle from a pause at VCM - 0.5 V on the way down, so the
* plate's own swing across the switch capacitance cancels and the window
* opens where no displacement current flows. Figures are from the schematic.

.param vcm_level = 0.475

* ------------------------------------------------------------------------------
* Supplies and common mode
* ------------------------------------------------------------------------------
VDD   vdd    0      {vdd}
VVCM  vcms   0      {vcm_level}
RVCM  vcms   vcm    1k
CVCM  vcm    0      10n
VTOP  top    0      pwl(0 {vcm_level} 21n {vcm_level} 21.5n {vcm_level - 0.5})
VHIGH high   0      pwl(0 {vcm_level} 21n {vcm_level} 21.5n {vcm_level + 0.5})
VDIP   dip    0     pwl(0 {vcm_level} 21n {vcm_level} 21.5n {vcm_level - 0.5}
+                       22n {vcm_level - 0.5} 23n -0.17 32n -0.17
+                       33n {vcm_level - 0.5})

* ------------------------------------------------------------------------------
* Switch, opened through a kit buffer at 20 ns
* ------------------------------------------------------------------------------
VTS   tss    0      pwl(0 {vdd} 20n {vdd} 20.5n 0)
RTS   tss    tsr    50
XBTS  ts     tsr    vdd 0 sg13g2_buf_2
XTOP  top  vcm ts vdd 0 alder_topsw
XHIGH high vcm ts vdd 0 alder_topsw
XBDIP tsdip  tsr    vdd 0 sg13g2_buf_2
XDIP  dip  vcm tsdip vdd 0 alder_topsw

* ------------------------------------------------------------------------------
* Charge over one cycle
* ------------------------------------------------------------------------------
* The undershoot's edges move a few fC through the switch capacitance, and
* that charge cancels over the window only when the edges are finely resolved.
* A 0.1 ns step holds the residue below 0.01 fC on 15 fF.
.tran 0.1n 420n
.save i(vtop) i(vhigh) i(vdip)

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

* undershoot after sampling
let window = (t gt 21.75n) * (t lt 406.35n)
let charge = integ(i(vdip) * window)
let q_lost_dip_fc = abs(charge[length(charge) - 1]) * 1e15
print q_lost_dip_fc
.endc
.end
