* IWAKE clock buffer
.subckt iwake_clkbuf VIN VSS CLK EN PH1 PH2

* n-well bias
* The n-well is pulled to VSS through 100 kohm and lifted by an off PMOS from VIN.
* The leaker passes about 4 pA/um at ss_cold and 100 nA/um at ff_hot, so the
* PMOS keep their forward bias at ss_cold and lose most of it at ff_hot, where
* they would leak.
xmpnwell ENB EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns the n-well to VIN after EN falls, speed not needed
xmnnwell NWPULL EN VSS PWELL sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9 $ in the switched p-well, so it still pulls hard at ss_cold
xrnwell ENB NWPULL VSS sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm, n-well within 1 mV of VSS at ss_cold
xmpleak ENB VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1 $ lifts the n-well to 0.4 V at ff_hot and 8 mV at tt

* p-well bias
* The p-well is fed from EN through 20 kohm. At ff_hot its junctions then limit
* the bias to about 0.33 V and EN sources a few uA instead of hundreds.
xrpwell EN PWELL VSS sky130_fd_pr__res_high_po_0p35 l=20 $ settles 1 us after EN at ss_cold, about 20 kohm
xmnclear PWELL ENB VSS PWELL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the p-well low with EN low

* delay match for phase 1
* The pass gate is always on and draws its charge from CLK. With EN low DELAYED keeps
* following CLK, which costs VIN nothing because phase 1 is parked by its pull-up.
xmnpass CLK VIN DELAYED PWELL sky130_fd_pr__nfet_01v8_lvt w=1500 l=0.35 nf=60 ad=217.5 as=224.7 pd=1517 ps=1568 $ matches the splitter delay
xmppass CLK VSS DELAYED ENB sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=24 ad=87 as=94.25 pd=607 ps=657.5 $ matches the splitter delay

* phase 1 driver
xmpphase1 PH1 DELAYED VIN ENB sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2 $ 60 ns rise into the pump at ss_cold
xmnphase1 PH1 DELAYED VGND PWELL sky130_fd_pr__nfet_01v8_lvt w=1500 l=0.35 nf=60 ad=217.5 as=224.7 pd=1517 ps=1568 $ weak device, 90 ns fall at ss_cold, wider costs VIN current at tt

* phase splitter
xmpsplit SPLIT CLK VIN ENB sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=24 ad=87 as=94.25 pd=607 ps=657.5 $ 34 ns rise into the phase 2 gates at ss_cold
xmnsplit SPLIT CLK VGND PWELL sky130_fd_pr__nfet_01v8_lvt w=1500 l=0.35 nf=60 ad=217.5 as=224.7 pd=1517 ps=1568 $ 66 ns fall at ss_cold

* phase 2 driver
xmpphase2 PH2 SPLIT VIN ENB sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2 $ same as phase 1
xmnphase2 PH2 SPLIT VGND PWELL sky130_fd_pr__nfet_01v8_lvt w=1500 l=0.35 nf=60 ad=217.5 as=224.7 pd=1517 ps=1568 $ same as phase 1

* shared footer
xmfooter VGND EN VSS PWELL sky130_fd_pr__nfet_01v8_lvt w=8000 l=0.35 nf=320 ad=1160 as=1167 pd=8093 ps=8143 $ keeps the virtual ground within 10 mV at ss_cold

* park high with EN low
xmpark1 PH1 EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks its node after EN falls, speed not needed
xmparksplit SPLIT EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks its node after EN falls, speed not needed
xmpark2 PH2 EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks its node after EN falls, speed not needed

* well junctions
* The kit has no n-well to substrate diode, so the deep n-well to substrate diode, the
* nearest junction of the same polarity, stands in for the n-wells.
xddeepwell VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=16379 perim=512
xdnwell VSS ENB sky130_fd_pr__model__parasitic__diode_ps2dn area=2600 perim=204
xdnwellvin VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=1800 perim=170

* p-well junction estimate
* The kit's pw2dn diode passes no current in ngspice, and a ps2dn on the p-well gives a
* false operating point, so this junction is carried as its capacitance alone.
cpwell PWELL VIN 6.12p

* The vertical bipolars under the wells are left out. The kit devices bring their own
* emitter junction, which ad and as already give, and they conduct only with EN high.

* wire load estimate
cwclk CLK VSS 60f
cwdelayed DELAYED VSS 60f
cwsplit SPLIT VSS 60f
cwph1 PH1 VSS 80f
cwph2 PH2 VSS 80f
cwvgnd VGND VSS 100f
cwpwell PWELL VSS 30f
cwenb ENB VSS 30f
cwnwpull NWPULL VSS 10f

.ends iwake_clkbuf
