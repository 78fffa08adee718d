* IWAKE boosted clock buffer point
.include "spice/iwake_clkbuf.spice"
.include "spice/iwake_pump.spice"
.include "spice/iwake_wells.spice"
.param vdd=0.35 vout=0.75
.param wfe=30 wcy=4 wsp=2 wsn=4 wu=24 wd=8 wrpu=10 wrd=3 wrsn=100 wcs=12 nvb=1 nrail=6 wrn=60 wrp=40

* harvester
vsupply supply 0 {vdd}
rharvest supply vin 200

* clock and enable, standing for small gates powered from VIN
vclock clock 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clock clk 1k
venable enable 0 pwl(0 0 1u 0 2u {vdd})
renable enable en 1k

* held output
vhold out 0 {vout}

* pump, wells and buffer
xclkbuf vin 0 clk en ph1 ph2 iwake_clkbuf
xpump vin 0 ph1 ph2 out v1 v2 vaux a1 b1 a2 b2 a3 b3 ax bx pw1 pw2 pw3 pwx iwake_pump
xwells1 0 vin v1 a1 b1 pw1 vin vin v1 iwake_wells
xwells2 0 v1 v2 a2 b2 pw2 v1 v1 v2 iwake_wells
xwells3 0 v2 out a3 b3 pw3 v2 v2 vaux iwake_wells
xwellsx 0 v2 vaux ax bx pwx v2 v2 vaux iwake_wells island_area=425.5 island_perimeter=85.5 nplus_area=4.64 nplus_low_area=9.28
+ pplus_area=9.28 pplus_high_area=18.56 nwell_area=116 nwell_perimeter=43.7

* start near the final levels
.ic v(v1)={vdd+(vout-vdd)/3} v(v2)={vdd+2*(vout-vdd)/3} v(vaux)={vout}
.ic v(pw1)={vdd+(vout-vdd)/3} v(pw2)={vdd+2*(vout-vdd)/3} v(pw3)={vout} v(pwx)={vout}

.control
save i(vhold) i(vsupply) i(vclock) i(venable) v(ph1) v(ph2) v(xclkbuf.vb) v(xclkbuf.p) v(xclkbuf.n) v(xclkbuf.a) v(xclkbuf.b) v(xclkbuf.pwell) v(xclkbuf.gd1) v(xclkbuf.gu1)
echo "clock point: transient of 120 us"
tran 2n 80u 0 5n

* means over whole periods, twice, to judge settling
meas tran i_early avg i(vhold) from=60u to=70u
meas tran i_late avg i(vhold) from=70u to=80u
meas tran i_supply avg i(vsupply) from=70u to=80u
let clock_delivered = (abs(i(vclock)) - i(vclock))/2
let enable_delivered = (abs(i(venable)) - i(venable))/2
meas tran i_clock avg clock_delivered from=70u to=80u
meas tran i_enable avg enable_delivered from=70u to=80u

* phase edges, 10 to 90%, at the end
meas tran ph1_high max v(ph1) from=78u to=80u
meas tran ph1_low min v(ph1) from=78u to=80u
let ph1_10 = ph1_low + 0.1*(ph1_high - ph1_low)
let ph1_90 = ph1_low + 0.9*(ph1_high - ph1_low)
meas tran ph1_fall_start when v(ph1)=$&ph1_90 fall=1 td=78u
meas tran ph1_fall_end when v(ph1)=$&ph1_10 fall=1 td=$&ph1_fall_start
meas tran ph1_rise_start when v(ph1)=$&ph1_10 rise=1 td=78u
meas tran ph1_rise_end when v(ph1)=$&ph1_90 rise=1 td=$&ph1_rise_start
meas tran ph2_high max v(ph2) from=78u to=80u
meas tran ph2_low min v(ph2) from=78u to=80u
let ph2_10 = ph2_low + 0.1*(ph2_high - ph2_low)
let ph2_90 = ph2_low + 0.9*(ph2_high - ph2_low)
meas tran ph2_fall_start when v(ph2)=$&ph2_90 fall=1 td=78u
meas tran ph2_fall_end when v(ph2)=$&ph2_10 fall=1 td=$&ph2_fall_start
meas tran ph2_rise_start when v(ph2)=$&ph2_10 rise=1 td=78u
meas tran ph2_rise_end when v(ph2)=$&ph2_90 rise=1 td=$&ph2_rise_start

* Sources deliver current as a negative branch current, and the clock and enable
* sources are counted only while they deliver.
let i_out_ua = i_late*1e6
let drift_pct = 100*(i_late-i_early)/i_late
let iin_ua = -i_supply*1e6
let iclk_ua = i_clock*1e6
let ien_ua = i_enable*1e6
let ph1_fall_ns = (ph1_fall_end - ph1_fall_start)*1e9
let ph1_rise_ns = (ph1_rise_end - ph1_rise_start)*1e9
let ph2_fall_ns = (ph2_fall_end - ph2_fall_start)*1e9
let ph2_rise_ns = (ph2_rise_end - ph2_rise_start)*1e9
let ph1_swing_v = ph1_high - ph1_low
let ph2_swing_v = ph2_high - ph2_low
meas tran vb_min min v(xclkbuf.vb) from=70u to=80u
meas tran vb_avg avg v(xclkbuf.vb) from=70u to=80u
meas tran vb_5us find v(xclkbuf.vb) at=7u
meas tran vb_20us find v(xclkbuf.vb) at=22u
print vb_min vb_avg vb_5us vb_20us
print i_out_ua drift_pct iin_ua iclk_ua ien_ua ph1_fall_ns ph1_rise_ns ph2_fall_ns ph2_rise_ns ph1_swing_v ph2_swing_v
.endc
.end
