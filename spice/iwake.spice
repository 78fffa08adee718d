* IWAKE top level
.include "iwake_clkbuf.spice"
.include "iwake_pump.spice"
.include "iwake_wells.spice"
.include "iwake_clamp.spice"
.include "iwake_discharge.spice"
.include "iwake_ready.spice"

.subckt iwake VIN VSS CLK EN VOUT READY

* clock
xclkbuf VIN VSS CLK EN PH1 PH2 iwake_clkbuf

* pump core
xpump VIN VSS PH1 PH2 VOUT V1 V2 VAUX A1 B1 A2 B2 A3 B3 AX BX PW1 PW2 PW3 PWX iwake_pump

* pump wells, NMOS islands on their selectors and PMOS wells on the stage input
xwells1 VSS VIN V1 A1 B1 PW1 VIN VIN V1 iwake_wells
xwells2 VSS V1 V2 A2 B2 PW2 V1 V1 V2 iwake_wells
xwells3 VSS V2 VOUT A3 B3 PW3 V2 V2 VAUX iwake_wells
xwellsx VSS V2 VAUX AX BX PWX V2 V2 VAUX iwake_wells island_area=425.5 island_perimeter=85.5 nplus_area=4.64 nplus_low_area=9.28
+ pplus_area=9.28 pplus_high_area=18.56 nwell_area=116 nwell_perimeter=43.7

* output
xclamp VOUT VSS iwake_clamp
xdischarge VIN VSS EN VOUT V2 READY iwake_discharge
xready VOUT VSS READY iwake_ready

.ends iwake
