* IWAKE start rail probe, boosted pull-downs from a gate doubler
.include "benches/sweep/boosted/stage.spice"
.param vs=0.6 units=2 wsw=20 wp=14 wpu=20 wpd=20 wcg=10 wfe=40 nstage=1
vsupply supply 0 {vdd}
rharvest supply vin 200
vpw pwell 0 {vdd}
vnw nwell 0 0
vclock clocksource 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clocksource clk 1k
* front end
xmpa A CLK VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna A CLK 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wfe} l=0.35 ad={0.29*wfe} as={0.29*wfe} pd={2*wfe} ps={2*wfe}
xmpb B A VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb B A 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wfe} l=0.35 ad={0.29*wfe} as={0.29*wfe} pd={2*wfe} ps={2*wfe}
* gate doubler
xcga GA A sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg}
xcgb GB B sky130_fd_pr__cap_mim_m3_1 w={wcg} l={wcg}
xmga GA GB VIN PWELL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgb GB GA VIN PWELL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rail drivers
xmsap SA A VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wpu} l=0.35 ad={0.29*wpu} as={0.29*wpu} pd={2*wpu} ps={2*wpu}
xmsan SA GA 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wpd} l=0.35 ad={0.29*wpd} as={0.29*wpd} pd={2*wpd} ps={2*wpd}
xmsbp SB B VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wpu} l=0.35 ad={0.29*wpu} as={0.29*wpu} pd={2*wpu} ps={2*wpu}
xmsbn SB GB 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wpd} l=0.35 ad={0.29*wpd} as={0.29*wpd} pd={2*wpd} ps={2*wpd}
* rail
xs1 VIN S1 SA SB 0 iwake_clkbuf_stage units={units} wn={wsw} wp={wp} cside=22.4
xs2 S1 S2 SA SB 0 iwake_clkbuf_stage units={units} wn={wsw} wp={wp} cside=22.4
xs3 S2 VS SA SB 0 iwake_clkbuf_stage units={units} wn={wsw} wp={wp} cside=22.4
vhold VS 0 {vs}
.control
save i(vhold) i(vsupply) v(ga) v(sa) v(a)
tran 2n 30u 0 5n
meas tran iout avg i(vhold) from=25u to=30u
meas tran isup avg i(vsupply) from=25u to=30u
meas tran gamax max v(ga) from=28u to=30u
meas tran gamin min v(ga) from=28u to=30u
meas tran samax max v(sa) from=28u to=30u
meas tran samin min v(sa) from=28u to=30u
meas tran amin min v(a) from=28u to=30u
let delivered_na = iout*1e9
let isup_ua = -isup*1e6
print delivered_na isup_ua gamax gamin samax samin amin
.endc
.end
