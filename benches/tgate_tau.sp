ALDER MSB bottom-plate gate, time constant against input level
* ==============================================================================
* tgate_tau.sp : MSB gate time constant over the input range
* ==============================================================================
* The MSB group is sixteen gate units in parallel, as in the DAC side. Its
* small-signal resistance is taken from a DC sweep with 1 mV across the gates
* and multiplied by the MSB capacitance (512 units and the bottom-plate wire
* estimate). The top-plate switch is taken the same way at VCM = 0.475 V with
* the whole array and the top-plate wire estimate. Figures are from the
* schematic.

* ------------------------------------------------------------------------------
* Supplies and gate drive
* ------------------------------------------------------------------------------
VDD  vdd  0  {vdd}
VBS  bs   0  {vdd}
VBSB bsb  0  0

* ------------------------------------------------------------------------------
* MSB gate group
* ------------------------------------------------------------------------------
VIN  in   0    0.5
VDS  bot  in   1m
XG0  in bot bs bsb vdd 0 alder_tgate
XG1  in bot bs bsb vdd 0 alder_tgate
XG2  in bot bs bsb vdd 0 alder_tgate
XG3  in bot bs bsb vdd 0 alder_tgate
XG4  in bot bs bsb vdd 0 alder_tgate
XG5  in bot bs bsb vdd 0 alder_tgate
XG6  in bot bs bsb vdd 0 alder_tgate
XG7  in bot bs bsb vdd 0 alder_tgate
XG8  in bot bs bsb vdd 0 alder_tgate
XG9  in bot bs bsb vdd 0 alder_tgate
XG10 in bot bs bsb vdd 0 alder_tgate
XG11 in bot bs bsb vdd 0 alder_tgate
XG12 in bot bs bsb vdd 0 alder_tgate
XG13 in bot bs bsb vdd 0 alder_tgate
XG14 in bot bs bsb vdd 0 alder_tgate
XG15 in bot bs bsb vdd 0 alder_tgate

* ------------------------------------------------------------------------------
* Top-plate switch
* ------------------------------------------------------------------------------
VCM  vcm  0    0.475
VTOP top  vcm  1m
XTOP top vcm bs vdd 0 alder_topsw

* ------------------------------------------------------------------------------
* Sweep and worst point
* ------------------------------------------------------------------------------
.dc VIN 0 1 5m

.control
run
let cmsb = 512 * 10.006e-15 + 214.8e-15
let tau = 1e-3 / abs(i(vds)) * cmsb * 1e9
let vin = v(in)
let tau_max_ns = vecmax(tau)
let vin_worst_v = vecmax(vin * (tau ge tau_max_ns))
let tau_mid_ns = tau[100]
let carray = 1024 * 10.006e-15 + 200e-15
let topsw_tau_ns = 1e-3 / abs(i(vtop)[0]) * carray * 1e9
print tau_max_ns vin_worst_v tau_mid_ns topsw_tau_ns
.endc
.end
