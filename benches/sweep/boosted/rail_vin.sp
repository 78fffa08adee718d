* IWAKE boost rail probe, three stages on VIN-level drivers
.include "benches/sweep/boosted/stage.spice"
.param vs=1.0 units=8 cside=22.4 wsw=80 wp=53 wdn=200 wdp=50
vsupply supply 0 {vdd}
rharvest supply vin 200
vpw pwell 0 {vdd}
vnw nwell 0 0
vai ai0 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rai ai0 AI 1k
vbi bi0 0 pulse({vdd} 0 0 10n 10n 240n 500n)
rbi bi0 BI 1k
xda DA AI VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wdp} l=0.35 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp} ps={2*wdp}
xdan DA AI 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wdn} l=0.35 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn} ps={2*wdn}
xdb DB BI VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wdp} l=0.35 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp} ps={2*wdp}
xdbn DB BI 0 PWELL sky130_fd_pr__nfet_01v8_lvt w={wdn} l=0.35 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn} ps={2*wdn}
xr1 VIN R1 DA DB 0 iwake_clkbuf_stage units={units} wn={wsw} wp={wp} cside={cside}
xr2 R1 R2 DA DB 0 iwake_clkbuf_stage units={units} wn={wsw} wp={wp} cside={cside}
xr3 R2 VS DA DB 0 iwake_clkbuf_stage units={units} wn={wsw} wp={wp} cside={cside}
vhold VS 0 {vs}
.ic v(r1)={vdd+(vs-vdd)/3} v(r2)={vdd+2*(vs-vdd)/3} v(xr1.well)={vdd+(vs-vdd)/3} v(xr2.well)={vdd+2*(vs-vdd)/3} v(xr3.well)={vs}
.control
save i(vhold) i(vsupply) v(da)
tran 2n 30u 0 5n
meas tran iout avg i(vhold) from=25u to=30u
meas tran isup avg i(vsupply) from=25u to=30u
let delivered_na = iout*1e9
let isup_ua = -isup*1e6
print delivered_na isup_ua
.endc
.end
