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
* One gate and one driver serve 32 units, so bits 9 to 5 repeat them in
* proportion and bits 4 to 0 and the dummy take one each.

* bit 9
XGATE9_0  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_1  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_2  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_3  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_4  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_5  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_6  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_7  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_8  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_9  VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_10 VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_11 VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_12 VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_13 VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_14 VIN BOT9 BS BSB VDD VSS alder_tgate
XGATE9_15 VIN BOT9 BS BSB VDD VSS alder_tgate
XDRIVE9_0  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_1  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_2  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_3  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_4  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_5  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_6  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_7  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_8  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_9  D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_10 D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_11 D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_12 D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_13 D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_14 D9 EN ENB BOT9 VREF VDD VSS alder_driver
XDRIVE9_15 D9 EN ENB BOT9 VREF VDD VSS alder_driver

* bit 8
XGATE8_0  VIN BOT8 BS BSB VDD VSS alder_tgate
XGATE8_1  VIN BOT8 BS BSB VDD VSS alder_tgate
XGATE8_2  VIN BOT8 BS BSB VDD VSS alder_tgate
XGATE8_3  VIN BOT8 BS BSB VDD VSS alder_tgate
XGATE8_4  VIN BOT8 BS BSB VDD VSS alder_tgate
XGATE8_5  VIN BOT8 BS BSB VDD VSS alder_tgate
XGATE8_6  VIN BOT8 BS BSB VDD VSS alder_tgate
XGATE8_7  VIN BOT8 BS BSB VDD VSS alder_tgate
XDRIVE8_0  D8 EN ENB BOT8 VREF VDD VSS alder_driver
XDRIVE8_1  D8 EN ENB BOT8 VREF VDD VSS alder_driver
XDRIVE8_2  D8 EN ENB BOT8 VREF VDD VSS alder_driver
XDRIVE8_3  D8 EN ENB BOT8 VREF VDD VSS alder_driver
XDRIVE8_4  D8 EN ENB BOT8 VREF VDD VSS alder_driver
XDRIVE8_5  D8 EN ENB BOT8 VREF VDD VSS alder_driver
XDRIVE8_6  D8 EN ENB BOT8 VREF VDD VSS alder_driver
XDRIVE8_7  D8 EN ENB BOT8 VREF VDD VSS alder_driver

* bit 7
XGATE7_0  VIN BOT7 BS BSB VDD VSS alder_tgate
XGATE7_1  VIN BOT7 BS BSB VDD VSS alder_tgate
XGATE7_2  VIN BOT7 BS BSB VDD VSS alder_tgate
XGATE7_3  VIN BOT7 BS BSB VDD VSS alder_tgate
XDRIVE7_0  D7 EN ENB BOT7 VREF VDD VSS alder_driver
XDRIVE7_1  D7 EN ENB BOT7 VREF VDD VSS alder_driver
XDRIVE7_2  D7 EN ENB BOT7 VREF VDD VSS alder_driver
XDRIVE7_3  D7 EN ENB BOT7 VREF VDD VSS alder_driver

* bit 6
XGATE6_0  VIN BOT6 BS BSB VDD VSS alder_tgate
XGATE6_1  VIN BOT6 BS BSB VDD VSS alder_tgate
XDRIVE6_0  D6 EN ENB BOT6 VREF VDD VSS alder_driver
XDRIVE6_1  D6 EN ENB BOT6 VREF VDD VSS alder_driver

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
