* IWAKE start-up bench
.include "spice/iwake.spice"

.param iload=1e-6
.param restart=0
* A start at 2 uA is still moving after 150 us at tt, so it settles for longer.
.param tsettle={iload > 1.5e-6 ? 300u : 150u}
.param toff=50u
.param trestart=60u
.param ton={5u+tsettle}
.param tagain={ton+1u+toff}
.param tstop={restart>0 ? tagain+1u+trestart : ton}

* harvester
vsupply source 0 {vdd}
rsource source vin 200

* clock, 2 MHz, 10 ns edges
vclock clocksource 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clocksource clk 1k

* enable, raised at 5 us, lowered and raised again on restart
venable enablesource 0 pwl(0 0 5u 0 6u {vdd} {ton} {vdd} {ton + 1u} {restart > 0 ? 0 : vdd} {tagain} {restart > 0 ? 0 : vdd} {tagain + 1u} {vdd})
renable enablesource en 1k

xdut vin 0 clk en vout ready iwake

* output capacitor
cload vout 0 20p

* load sink, a 4:1 mirror fed from a bench reference
iref 0 reference {iload / 4}
xmref reference reference 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink vout reference 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* READY load, an inverter on VOUT
xmloadp readyb ready vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmloadn readyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(vin) v(en) v(vout) v(ready) i(vsupply) i(vclock) i(venable) v(xdut.ph1) v(xdut.ph2) v(xdut.v2) v(xdut.pw3) v(xdut.a3) v(xdut.b3)
.tran 5n {tstop} 0 10n uic

.control
set wr_vecnames
set wr_singlescale
run
wrdata startup.txt v(vin) v(en) v(vout) v(ready) i(vsupply) i(vclock) i(venable) v(xdut.ph1) v(xdut.ph2) v(xdut.v2) v(xdut.pw3) v(xdut.a3) v(xdut.b3)
.endc
.end
