* IWAKE clock path with EN low
.include "spice/iwake_clkbuf.spice"
.include "spice/iwake_pump.spice"
.include "spice/iwake_wells.spice"
.param vdd=0.5

* harvester
vsupply supply 0 {vdd}
rharvest supply vin 200

* clock running, enable held low
vclock clock 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clock clk 1k
venable enable 0 0
renable enable en 1k

* output discharged
vhold out 0 0

* pump, wells and buffer
xclkbuf vin 0 clk en ph1 ph2 iwake_clkbuf
xpump vin 0 ph1 ph2 out v1 v2 vaux a1 b1 a2 b2 a3 b3 ax bx pw1 pw2 pw3 pwx iwake_pump
xwells1 0 vin v1 a1 b1 pw1 vin vin v1 iwake_wells
xwells2 0 v1 v2 a2 b2 pw2 v1 v1 v2 iwake_wells
xwells3 0 v2 out a3 b3 pw3 v2 v2 vaux iwake_wells
xwellsx 0 v2 vaux ax bx pwx v2 v2 vaux iwake_wells island_area=425.5 island_perimeter=85.5 nplus_area=4.64 nplus_low_area=9.28
+ pplus_area=9.28 pplus_high_area=18.56 nwell_area=116 nwell_perimeter=43.7

.control
save i(vsupply) i(vclock)
echo "clock point with EN low: transient of 60 us"
tran 5n 60u 0 20n

* Sources deliver current as a negative branch current, and the clock source
* is counted only while it delivers.
let clock_delivered = (abs(i(vclock)) - i(vclock))/2
meas tran i_supply avg i(vsupply) from=50u to=60u
meas tran i_clock avg clock_delivered from=50u to=60u
let iin_off_ua = -i_supply*1e6
let iclk_off_ua = i_clock*1e6
print iin_off_ua iclk_off_ua
.endc
.end
