* IWAKE clock buffer bench
.include "spice/iwake_clkbuf.spice"
.include "spice/iwake_pump.spice"
.include "spice/iwake_wells.spice"

.param ten=2u
.param vhold={2.5*vdd}

* harvester, with the buffer on its own feed so that its current reads apart
vsupply source 0 {vdd}
rsource source vin 200
vsupplypump sourcepump 0 {vdd}
rsourcepump sourcepump vinpump 200

* clock, 2 MHz, 10 ns edges
vclock clocksource 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clocksource clk 1k

* enable, raised at 2 us with a 1 us edge as in start-up
venable enablesource 0 pwl(0 0 {ten} 0 {ten + 1u} {vdd})
renable enablesource en 1k

xdut vin 0 clk en ph1 ph2 iwake_clkbuf

* pump load, with sense sources on the phases
vsense1 ph1 load1 0
vsense2 ph2 load2 0
xpump vinpump 0 load1 load2 vout v1 v2 vaux a1 b1 a2 b2 a3 b3 ax bx pw1 pw2 pw3 pwx iwake_pump
xwells1 0 vinpump v1 a1 b1 pw1 vinpump vinpump v1 iwake_wells
xwells2 0 v1 v2 a2 b2 pw2 v1 v1 v2 iwake_wells
xwells3 0 v2 vout a3 b3 pw3 v2 v2 vaux iwake_wells
xwellsx 0 v2 vaux ax bx pwx v2 v2 vaux iwake_wells island_area=425.5 island_perimeter=85.5 nplus_area=4.64 nplus_low_area=9.28
+ pplus_area=9.28 pplus_high_area=18.56 nwell_area=116 nwell_perimeter=43.7

* second buffer parked with EN low and CLK running, on a stand-in load
vsupplyoff sourceoff 0 {vdd}
rsourceoff sourceoff vinoff 200
venableoff enablesourceoff 0 0
renableoff enablesourceoff enableoff 1k
vclockoff clocksourceoff 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclockoff clocksourceoff clockoff 1k
xparked vinoff 0 clockoff enableoff parked1 parked2 iwake_clkbuf
xbottom1 parked1 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF, enough while the phases stay parked
xbottom2 parked2 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF, enough while the phases stay parked

* output held near its working point, stage nodes precharged to match
vhold holdsource 0 {vhold}
rhold holdsource vout 1k
.ic v(v1)={vdd + (vhold - vdd)/3} v(v2)={vdd + 2*(vhold - vdd)/3} v(vaux)={vhold}

.save v(ph1) v(ph2) v(xdut.split) v(xdut.delayed) v(xdut.pwell) v(xdut.enb) v(source) i(vsupply) i(vsense1) i(vsense2) i(vsupplyoff) i(venable)
.tran 1n 9u

.control
run
echo "clock buffer into the pump, EN raised from 2 to 3 us, figures from 7 to 9 us"
meas tran vsup avg v(source) from=0 to=1u
let lo = 0.1*vsup
let hi = 0.9*vsup
meas tran ph1_rise trig v(ph1) val=$&lo rise=1 td=7.5u targ v(ph1) val=$&hi rise=1 td=7.5u
meas tran ph1_fall trig v(ph1) val=$&hi fall=1 td=7.5u targ v(ph1) val=$&lo fall=1 td=7.5u
meas tran ph2_rise trig v(ph2) val=$&lo rise=1 td=7.5u targ v(ph2) val=$&hi rise=1 td=7.5u
meas tran ph2_fall trig v(ph2) val=$&hi fall=1 td=7.5u targ v(ph2) val=$&lo fall=1 td=7.5u
meas tran split_rise trig v(xdut.split) val=$&lo rise=1 td=7.5u targ v(xdut.split) val=$&hi rise=1 td=7.5u
meas tran split_fall trig v(xdut.split) val=$&hi fall=1 td=7.5u targ v(xdut.split) val=$&lo fall=1 td=7.5u
meas tran delayed_rise trig v(xdut.delayed) val=$&lo rise=1 td=7.5u targ v(xdut.delayed) val=$&hi rise=1 td=7.5u
meas tran delayed_fall trig v(xdut.delayed) val=$&hi fall=1 td=7.5u targ v(xdut.delayed) val=$&lo fall=1 td=7.5u

echo "well bias after EN rises"
meas tran pwell_v avg v(xdut.pwell) from=7u to=9u
let settled = 0.9*pwell_v
meas tran pwell_time when v(xdut.pwell)=$&settled rise=1
meas tran nwell_v avg v(xdut.enb) from=7u to=9u
meas tran ienable avg i(venable) from=7u to=9u

echo "crossing of the phases"
let difference = v(ph1) - v(ph2)
meas tran cross_rise_time when difference=0 rise=1 td=7.5u
meas tran cross_fall_time when difference=0 fall=1 td=7.5u
meas tran cross_rise_v find v(ph1) at=$&cross_rise_time
meas tran cross_fall_v find v(ph1) at=$&cross_fall_time

echo "VIN current of the buffer"
meas tran iin_off avg i(vsupplyoff) from=3u to=9u
meas tran iin_on avg i(vsupply) from=7u to=9u
let iphase1 = i(vsense1)
let iphase2 = i(vsense2)
let icharge = iphase1*(iphase1 gt 0) + iphase2*(iphase2 gt 0)
meas tran iload avg icharge from=7u to=9u

let phase_edges = vector(4)
let phase_edges[0] = ph1_rise
let phase_edges[1] = ph1_fall
let phase_edges[2] = ph2_rise
let phase_edges[3] = ph2_fall
let stage_edges = vector(8)
let stage_edges[0] = ph1_rise
let stage_edges[1] = ph1_fall
let stage_edges[2] = ph2_rise
let stage_edges[3] = ph2_fall
let stage_edges[4] = split_rise
let stage_edges[5] = split_fall
let stage_edges[6] = delayed_rise
let stage_edges[7] = delayed_fall
let ph_edge_ns = vecmax(phase_edges)*1e9
let stage_edge_ns = vecmax(stage_edges)*1e9
let cross_rise = cross_rise_v/vsup
let cross_fall = cross_fall_v/vsup
let iin_on_ua = -iin_on*1e6
let iin_off_ua = -iin_off*1e6
let iload_ua = iload*1e6
let ibuffer_ua = iin_on_ua - iload_ua
let ienable_ua = -ienable*1e6
let pwell_us = (pwell_time - 2e-6)*1e6
print pwell_us pwell_v nwell_v ienable_ua
print ph_edge_ns stage_edge_ns cross_rise cross_fall iin_on_ua iin_off_ua iload_ua ibuffer_ua
.endc
.end
