* IWAKE discharge switch bench
.include "spice/iwake_discharge.spice"

.param vstart={vdd > 0.42 ? 1.9 : 1.1}
.param tfall=2u

* harvester
vsupply source 0 {vdd}
rsource source vin 200

* enable, lowered at 2 us with a 100 ns edge
venable enablesource 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 100n} 0)
renable enablesource en 1k

* switch discharging the output and the pump's stored charge
* A 57 pF MIM precharged to 1.9 V holds 108 pC, the 20 pF load and 70 pC of pump charge.
xdut vin 0 en vout v2 ready iwake_discharge
cready ready 0 50f
.ic v(ready)={vstart}
xstore vout 0 sky130_fd_pr__cap_mim_m3_1 w=168.8 l=168.8
.ic v(vout)={vstart}

* leakage from VOUT held at 1.95 V with EN high
vhold holdsource 0 1.95
rhold holdsource hold 1k
vsupplyleak sourceleak 0 {vdd}
rsourceleak sourceleak vinleak 200
venableleak enleak 0 {vdd}
xleak vinleak 0 enleak hold hold hold iwake_discharge

* driver current from VIN with EN low and VOUT discharged, then EN raised at 40 us
vsupplyidle sourceidle 0 {vdd}
rsourceidle sourceidle vinidle 200
venableidle enableidlesource 0 pwl(0 0 40u 0 {40u + 100n} {vdd})
renableidle enableidlesource enidle 1k
xidle vinidle 0 enidle 0 0 0 iwake_discharge

.tran 10n 60u

.control
run
echo "discharge from the precharge and idle currents"
meas tran vsup avg v(source) from=0 to=1u
let vhalf = vsup/2
meas tran tstart when v(en)=$&vhalf fall=1
meas tran vinit find v(vout) at=1.9u
let vstop_level = 0.1
meas tran tstop when v(vout)=$&vstop_level fall=1
meas tran ileak avg i(vhold) from=40u to=60u
meas tran iidle avg i(vsupplyidle) from=20u to=40u
let vlow = 0.1*vsup
meas tran trelease when v(xidle.gate)=$&vlow fall=1 td=40u
let vgate_high = 0.9*vsup
meas tran trise when v(xdut.gate)=$&vgate_high rise=1
meas tran gate_v find v(xdut.gate) at=10u
meas tran body_v find v(xdut.body) at=10u
let discharge_us = (tstop - tstart)*1e6
let leak_na = -ileak*1e9
let driver_na = -iidle*1e9
let release_us = (trelease - 40.05e-6)*1e6
let gate_rise_us = (trise - tstart)*1e6
print vinit discharge_us gate_rise_us gate_v body_v leak_na driver_na release_us
.endc
.end
