* IWAKE forward body bias gain
.include "spice/iwake_clkbuf.spice"
.include "spice/iwake_pump.spice"
.include "spice/iwake_pump_ref.spice"
.include "spice/iwake_wells.spice"
.param vdd=0.35 vout=0.6

* harvester feeds, one for each pump
vsupply supply 0 {vdd}
rharvest supply vin 200
vsupply_ref supply_ref 0 {vdd}
rharvest_ref supply_ref vin_ref 200

* clock and enable
vclock clock 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clock clk 1k
rclock_ref clock clk_ref 1k
venable enable 0 {vdd}
renable enable en 1k
renable_ref enable en_ref 1k

* held outputs
vhold out 0 {vout}
vhold_ref out_ref 0 {vout}

* forward body bias pump
xclkbuf vin 0 clk en ph1 ph2 iwake_clkbuf
xpump vin 0 ph1 ph2 out v1 v2 vaux a1 b1 a2 b2 a3 b3 ax bx pw1 pw2 pw3 pwx iwake_pump
xwells1 0 vin v1 a1 b1 pw1 vin vin v1 iwake_wells
xwells2 0 v1 v2 a2 b2 pw2 v1 v1 v2 iwake_wells
xwells3 0 v2 out a3 b3 pw3 v2 v2 vaux iwake_wells
xwellsx 0 v2 vaux ax bx pwx v2 v2 vaux iwake_wells island_area=425.5 island_perimeter=85.5 nplus_area=4.64 nplus_low_area=9.28 pplus_area=9.28 pplus_high_area=18.56 nwell_area=116 nwell_perimeter=43.7

* body-tied reference pump
* The reference has no island selector or peak follower, so its wells take zero
* areas for them.
xclkbuf_ref vin_ref 0 clk_ref en_ref ph1_ref ph2_ref iwake_clkbuf
xref vin_ref 0 ph1_ref ph2_ref out_ref v1_ref v2_ref a1_ref b1_ref a2_ref b2_ref a3_ref b3_ref iwake_pump_ref
xwells1_ref 0 vin_ref v1_ref a1_ref b1_ref vin_ref v1_ref vin_ref vin_ref iwake_wells selector_low_area=0 selector_high_area=0 follower_area=0
xwells2_ref 0 v1_ref v2_ref a2_ref b2_ref v1_ref v2_ref v1_ref v1_ref iwake_wells selector_low_area=0 selector_high_area=0 follower_area=0
xwells3_ref 0 v2_ref out_ref a3_ref b3_ref v2_ref out_ref v2_ref v2_ref iwake_wells selector_low_area=0 selector_high_area=0 follower_area=0

* start the pumped nodes near their final levels
.ic v(v1)={vdd+(vout-vdd)/3} v(v2)={vdd+2*(vout-vdd)/3} v(vaux)={vout}
.ic v(pw1)={vdd+(vout-vdd)/3} v(pw2)={vdd+2*(vout-vdd)/3} v(pw3)={vout} v(pwx)={vout}
.ic v(v1_ref)={vdd+(vout-vdd)/3} v(v2_ref)={vdd+2*(vout-vdd)/3}

.control
save i(vhold) i(vhold_ref) v(v1) v(v2) v(vaux)
echo "fbb: transient of 200 us"
tran 2n 200u 0 5n

* mean current over ten periods, twice, to judge settling
meas tran i_early avg i(vhold) from=185u to=190u
meas tran i_late avg i(vhold) from=195u to=200u
meas tran i_early_ref avg i(vhold_ref) from=185u to=190u
meas tran i_late_ref avg i(vhold_ref) from=195u to=200u
meas tran v1_mean avg v(v1) from=195u to=200u
meas tran v2_mean avg v(v2) from=195u to=200u
meas tran vaux_mean avg v(vaux) from=195u to=200u

let i_fbb_ua = i_late*1e6
let i_ref_ua = i_late_ref*1e6
let gain = i_late/i_late_ref
let settle_fbb_pct = 100*(i_late-i_early)/i_late
let settle_ref_pct = 100*(i_late_ref-i_early_ref)/i_late_ref
let v1_v = v1_mean
let v2_v = v2_mean
let vaux_v = vaux_mean
print i_fbb_ua i_ref_ua gain settle_fbb_pct settle_ref_pct v1_v v2_v vaux_v
.endc
.end
