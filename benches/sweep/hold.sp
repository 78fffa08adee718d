* IWAKE pump sizing point
.include "spice/iwake_clkbuf.spice"
.include "spice/iwake_pump.spice"
.include "spice/iwake_pump_ref.spice"
.include "spice/iwake_wells.spice"
.param vdd=0.35 vout=0.85
.param island_area=588 island_perimeter=106 nplus_area=46.4 nplus_low_area=92.8
.param pplus_area=92.8 pplus_high_area=185.6 nwell_area=903 nwell_perimeter=157

* harvester feeds
vsupply supply 0 {vdd}
rharvest supply vin 200
vsupply_ref supply_ref 0 {vdd}
rharvest_ref supply_ref vin_ref 200

* clock and enable, one buffer for each pump
vclock clock 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clock clk 1k
rclock_ref clock clk_ref 1k
venable enable 0 {vdd}
renable enable en 1k
renable_ref enable en_ref 1k
xclkbuf vin 0 clk en ph1 ph2 iwake_clkbuf
xclkbuf_ref vin_ref 0 clk_ref en_ref ph1_ref ph2_ref iwake_clkbuf

* held outputs
vhold out 0 {vout}
vhold_ref out_ref 0 {vout}

* forward body bias pump
xpump vin 0 ph1 ph2 out v1 v2 vaux a1 b1 a2 b2 a3 b3 ax bx pw1 pw2 pw3 pwx iwake_pump
xwells1 0 vin v1 a1 b1 pw1 vin vin v1 iwake_wells island_area={island_area} island_perimeter={island_perimeter} nplus_area={nplus_area} nplus_low_area={nplus_low_area} pplus_area={pplus_area} pplus_high_area={pplus_high_area} nwell_area={nwell_area} nwell_perimeter={nwell_perimeter}
xwells2 0 v1 v2 a2 b2 pw2 v1 v1 v2 iwake_wells island_area={island_area} island_perimeter={island_perimeter} nplus_area={nplus_area} nplus_low_area={nplus_low_area} pplus_area={pplus_area} pplus_high_area={pplus_high_area} nwell_area={nwell_area} nwell_perimeter={nwell_perimeter}
xwells3 0 v2 out a3 b3 pw3 v2 v2 vaux iwake_wells island_area={island_area} island_perimeter={island_perimeter} nplus_area={nplus_area} nplus_low_area={nplus_low_area} pplus_area={pplus_area} pplus_high_area={pplus_high_area} nwell_area={nwell_area} nwell_perimeter={nwell_perimeter}
xwellsx 0 v2 vaux ax bx pwx v2 v2 vaux iwake_wells island_area=425.5 island_perimeter=85.5 nplus_area=4.64 nplus_low_area=9.28 pplus_area=9.28 pplus_high_area=18.56 nwell_area=116 nwell_perimeter=43.7

* body-tied reference pump
xref vin_ref 0 ph1_ref ph2_ref out_ref v1_ref v2_ref a1_ref b1_ref a2_ref b2_ref a3_ref b3_ref iwake_pump_ref
xwells1_ref 0 vin_ref v1_ref a1_ref b1_ref vin_ref v1_ref vin_ref vin_ref iwake_wells island_area={island_area} island_perimeter={island_perimeter} nplus_area={nplus_area} nplus_low_area={nplus_low_area} pplus_area={pplus_area} pplus_high_area={pplus_high_area} nwell_area={nwell_area} nwell_perimeter={nwell_perimeter} selector_low_area=0 selector_high_area=0 follower_area=0
xwells2_ref 0 v1_ref v2_ref a2_ref b2_ref v1_ref v2_ref v1_ref v1_ref iwake_wells island_area={island_area} island_perimeter={island_perimeter} nplus_area={nplus_area} nplus_low_area={nplus_low_area} pplus_area={pplus_area} pplus_high_area={pplus_high_area} nwell_area={nwell_area} nwell_perimeter={nwell_perimeter} selector_low_area=0 selector_high_area=0 follower_area=0
xwells3_ref 0 v2_ref out_ref a3_ref b3_ref v2_ref out_ref v2_ref v2_ref iwake_wells island_area={island_area} island_perimeter={island_perimeter} nplus_area={nplus_area} nplus_low_area={nplus_low_area} pplus_area={pplus_area} pplus_high_area={pplus_high_area} nwell_area={nwell_area} nwell_perimeter={nwell_perimeter} selector_low_area=0 selector_high_area=0 follower_area=0

* start near the final levels
.ic v(v1)={vdd+(vout-vdd)/3} v(v2)={vdd+2*(vout-vdd)/3} v(vaux)={vout}
.ic v(pw1)={vdd+(vout-vdd)/3} v(pw2)={vdd+2*(vout-vdd)/3} v(pw3)={vout} v(pwx)={vout}
.ic v(a1)={vdd} v(b1)={vdd+(vout-vdd)/3} v(a2)={vdd+(vout-vdd)/3} v(b2)={vdd+2*(vout-vdd)/3}
.ic v(a3)={vdd+2*(vout-vdd)/3} v(b3)={vout} v(ax)={vdd+2*(vout-vdd)/3} v(bx)={vout}
.ic v(v1_ref)={vdd+(vout-vdd)/3} v(v2_ref)={vdd+2*(vout-vdd)/3}
.ic v(a1_ref)={vdd} v(b1_ref)={vdd+(vout-vdd)/3} v(a2_ref)={vdd+(vout-vdd)/3} v(b2_ref)={vdd+2*(vout-vdd)/3}
.ic v(a3_ref)={vdd+2*(vout-vdd)/3} v(b3_ref)={vout}

.control
save i(vhold) i(vhold_ref) v(v1) v(v2) v(vaux) v(a2) v(ph1)
echo "sweep point: transient of 200 us"
tran 2n 200u 0 5n

* average over whole periods
meas tran i_early avg i(vhold) from=185u to=190u
meas tran i_late avg i(vhold) from=195u to=200u
meas tran i_early_ref avg i(vhold_ref) from=185u to=190u
meas tran i_late_ref avg i(vhold_ref) from=195u to=200u
meas tran v1_v avg v(v1) from=195u to=200u
meas tran v2_v avg v(v2) from=195u to=200u
meas tran vaux_v avg v(vaux) from=195u to=200u

* edge step of a top plate against its phase
* The window is placed on the buffer's own PH1 rising edge, whose delay moves with
* corner and load.
meas tran ph1_high max v(ph1) from=190u to=195u
let ph1_middle = 0.5*ph1_high
meas tran ph1_edge when v(ph1)=$&ph1_middle rise=1 td=195u
let edge_before = ph1_edge - 80e-9
let edge_after = ph1_edge + 80e-9
meas tran a2_before find v(a2) at=$&edge_before
meas tran a2_after find v(a2) at=$&edge_after
meas tran ph1_before find v(ph1) at=$&edge_before
meas tran ph1_after find v(ph1) at=$&edge_after

let i_fbb_ua = i_late*1e6
let i_ref_ua = i_late_ref*1e6
let gain = i_late/i_late_ref
let drift_pct = 100*(i_late-i_early)/i_late
let drift_ref_pct = 100*(i_late_ref-i_early_ref)/i_late_ref
let top_plate_share = (ph1_after-ph1_before)/(a2_after-a2_before) - 1
print i_fbb_ua i_ref_ua gain drift_pct drift_ref_pct v1_v v2_v vaux_v top_plate_share
.endc
.end
