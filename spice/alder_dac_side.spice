* ==============================================================================
* alder_dac_side.spice : one side of the capacitive DAC
* ==============================================================================

.include alder_cdac.spice

.subckt alder_dac_side VIN TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TS BS BSB EN ENB
+ VCM VREF VDD VSS

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
XARRAY TOP BOT9 BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD alder_cdac

* ------------------------------------------------------------------------------
* Top-plate switch
* ------------------------------------------------------------------------------
XTOP TOP VCM TS VDD VSS alder_topsw

* ------------------------------------------------------------------------------
* Bottom-plate gates and drivers
* ------------------------------------------------------------------------------
* One unit gate and one unit driver serve 32 capacitor units, so bits 9 to 6
* take 16, 8, 4 and 2 of them in parallel (the leaves' units parameter, which
* sets m on each device) and bits 5 to 0 and the dummy take one each.

* bit 9
XGATE9    VIN BOT9 BS BSB VDD VSS alder_tgate units=16
XDRIVE9    D9 EN ENB BOT9 VREF VDD VSS alder_driver units=16

* bit 8
XGATE8    VIN BOT8 BS BSB VDD VSS alder_tgate units=8
XDRIVE8    D8 EN ENB BOT8 VREF VDD VSS alder_driver units=8

* bit 7
XGATE7    VIN BOT7 BS BSB VDD VSS alder_tgate units=4
XDRIVE7    D7 EN ENB BOT7 VREF VDD VSS alder_driver units=4

* bit 6
XGATE6    VIN BOT6 BS BSB VDD VSS alder_tgate units=2
XDRIVE6    D6 EN ENB BOT6 VREF VDD VSS alder_driver units=2

* bit 5
XGATE5    VIN BOT5 BS BSB VDD VSS alder_tgate
XDRIVE5    D5 EN ENB BOT5 VREF VDD VSS alder_driver

* bit 4
XGATE4    VIN BOT4 BS BSB VDD VSS alder_tgate
XDRIVE4    D4 EN ENB BOT4 VREF VDD VSS alder_driver

* bit 3
XGATE3    VIN BOT3 BS BSB VDD VSS alder_tgate
XDRIVE3    D3 EN ENB BOT3 VREF VDD VSS alder_driver

* bit 2
XGATE2    VIN BOT2 BS BSB VDD VSS alder_tgate
XDRIVE2    D2 EN ENB BOT2 VREF VDD VSS alder_driver

* bit 1
XGATE1    VIN BOT1 BS BSB VDD VSS alder_tgate
XDRIVE1    D1 EN ENB BOT1 VREF VDD VSS alder_driver

* bit 0
XGATE0    VIN BOT0 BS BSB VDD VSS alder_tgate
XDRIVE0    D0 EN ENB BOT0 VREF VDD VSS alder_driver

* dummy, pulled to VSS while converting
XGATED    VIN BOTD BS BSB VDD VSS alder_tgate
XDRIVED    VDD EN ENB BOTD VREF VDD VSS alder_driver

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Top plate 200 fF (its route over the array), each bottom plate 0.4 fF a unit
* plus 10 fF to its switches, the input and each control net 60 fF across the
* array, each code line 20 fF.
CWTOP  TOP  VSS 200f
CWVIN  VIN  VSS 60f
CWBOT9 BOT9 VSS 214.8f
CWBOT8 BOT8 VSS 112.4f
CWBOT7 BOT7 VSS 61.2f
CWBOT6 BOT6 VSS 35.6f
CWBOT5 BOT5 VSS 22.8f
CWBOT4 BOT4 VSS 16.4f
CWBOT3 BOT3 VSS 13.2f
CWBOT2 BOT2 VSS 11.6f
CWBOT1 BOT1 VSS 10.8f
CWBOT0 BOT0 VSS 10.4f
CWBOTD BOTD VSS 10.4f
CWTS   TS   VSS 60f
CWBS   BS   VSS 60f
CWBSB  BSB  VSS 60f
CWEN   EN   VSS 60f
CWENB  ENB  VSS 60f
CWD9   D9   VSS 20f
CWD8   D8   VSS 20f
CWD7   D7   VSS 20f
CWD6   D6   VSS 20f
CWD5   D5   VSS 20f
CWD4   D4   VSS 20f
CWD3   D3   VSS 20f
CWD2   D2   VSS 20f
CWD1   D1   VSS 20f
CWD0   D0   VSS 20f

.ends alder_dac_side
