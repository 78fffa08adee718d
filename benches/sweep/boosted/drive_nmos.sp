* IWAKE boosted output stage probe, NMOS pull-up
.include "spice/iwake_pump.spice"
.include "spice/iwake_wells.spice"
.param vdd=0.35 vout=0.75 vb=0.9 wu=60 wd=20 tr=15n dt=10n
vsupply supply 0 {vdd}
rharvest supply vin 200
vhold out 0 {vout}
* ideal gate drives
vgd1 gd1 0 pulse(0 {vb} {dt} {tr} {tr} {250n-2*dt-tr} 500n)
vgu1 gu1 0 pulse(0 {vb} {250n+dt} {tr} {tr} {250n-2*dt-tr} 500n)
vgd2 gd2 0 pulse(0 {vb} {250n+dt} {tr} {tr} {250n-2*dt-tr} 500n)
vgu2 gu2 0 pulse(0 {vb} {dt} {tr} {tr} {250n-2*dt-tr} 500n)
vdrain vdrain 0 {vdd}
xu1 vdrain gu1 ph1 ph1 sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.35 ad={wu*0.29} as={wu*0.29} pd={2*wu} ps={2*wu}
xd1 ph1 gd1 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.35 ad={wd*0.29} as={wd*0.29} pd={2*wd} ps={2*wd}
xu2 vdrain gu2 ph2 ph2 sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.35 ad={wu*0.29} as={wu*0.29} pd={2*wu} ps={2*wu}
xd2 ph2 gd2 0 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.35 ad={wd*0.29} as={wd*0.29} pd={2*wd} ps={2*wd}
xpump vin 0 ph1 ph2 out v1 v2 vaux a1 b1 a2 b2 a3 b3 ax bx pw1 pw2 pw3 pwx iwake_pump
xwells1 0 vin v1 a1 b1 pw1 vin vin v1 iwake_wells
xwells2 0 v1 v2 a2 b2 pw2 v1 v1 v2 iwake_wells
xwells3 0 v2 out a3 b3 pw3 v2 v2 vaux iwake_wells
xwellsx 0 v2 vaux ax bx pwx v2 v2 vaux iwake_wells island_area=425.5 island_perimeter=85.5 nplus_area=4.64 nplus_low_area=9.28
+ pplus_area=9.28 pplus_high_area=18.56 nwell_area=116 nwell_perimeter=43.7
.ic v(v1)={vdd+(vout-vdd)/3} v(v2)={vdd+2*(vout-vdd)/3} v(vaux)={vout}
.ic v(pw1)={vdd+(vout-vdd)/3} v(pw2)={vdd+2*(vout-vdd)/3} v(pw3)={vout} v(pwx)={vout}
.control
save i(vhold) i(vdrain) v(ph1) v(ph2) i(vsupply)
tran 2n 60u 0 5n
meas tran i_early avg i(vhold) from=40u to=50u
meas tran i_late avg i(vhold) from=50u to=60u
meas tran i_drain avg i(vdrain) from=50u to=60u
meas tran i_sup avg i(vsupply) from=50u to=60u
meas tran ph1_min min v(ph1) from=55u to=60u
meas tran ph1_max max v(ph1) from=55u to=60u
let i_out_ua = i_late*1e6
let i_early_ua = i_early*1e6
let iin_ua = -(i_drain + i_sup)*1e6
print i_out_ua i_early_ua iin_ua ph1_min ph1_max
.endc
.end
