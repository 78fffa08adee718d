* IWAKE lone doubler probe, VIN-level inverters
.include "benches/sweep/boosted/stage.spice"
.param wdn=100 wdp=25 vs=0.5 wfe=30 units=1 cside=22.4 wsw=20 wp=10
vsupply supply 0 {vdd}
rharvest supply vin 200
vclock clock 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clock clk 1k
ven en 0 {vdd}
vpw pwell 0 {vdd}
vnw nwell 0 0
xmfoot VG EN 0 PWELL sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=10.15 pd=62.9 ps=75.4
xmpa1 A CLK VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmna A CLK VG PWELL sky130_fd_pr__nfet_01v8_lvt w={wfe} l=0.35 ad={0.29*wfe} as={0.29*wfe} pd={2*wfe+0.58} ps={2*wfe+0.58}
xmpb1 B A VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb B A VG PWELL sky130_fd_pr__nfet_01v8_lvt w={wfe} l=0.35 ad={0.29*wfe} as={0.29*wfe} pd={2*wfe+0.58} ps={2*wfe+0.58}
xda DA AI VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wdp} l=0.35 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp} ps={2*wdp}
xdan DA AI 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wdn} l=0.35 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn} ps={2*wdn}
xdb DB BI VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wdp} l=0.35 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp} ps={2*wdp}
xdbn DB BI 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wdn} l=0.35 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn} ps={2*wdn}
xstart VIN VS DA DB 0 iwake_clkbuf_stage units={units} wn={wsw} wp={wp} cside={cside}
vhold VS 0 {vs}
vai ai0 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rai ai0 AI 1k
vbi bi0 0 pulse({vdd} 0 0 10n 10n 240n 500n)
rbi bi0 BI 1k
.control
save i(vhold) i(vsupply) v(da) v(a) v(b) v(xstart.ta) v(xstart.well)
tran 2n 20u 0 5n
meas tran iout avg i(vhold) from=15u to=20u
meas tran tamin min v(xstart.ta) from=18u to=20u
meas tran tamax max v(xstart.ta) from=18u to=20u
meas tran well avg v(xstart.well) from=18u to=20u
meas tran amin min v(da) from=18u to=20u
meas tran amax max v(da) from=18u to=20u
meas tran isup avg i(vsupply) from=15u to=20u
let isup_ua = -isup*1e6
let delivered_na = iout*1e9
print isup_ua delivered_na tamin tamax well amin amax
.endc
.end
