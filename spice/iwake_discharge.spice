* IWAKE discharge switch
.subckt iwake_discharge VIN VSS EN VOUT

* gate driver
xmpdrive GATE EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ raises the gate within 2.2 us at ss_cold
xmndrive GATE EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ releases the switch within 0.6 us of EN rising at ss_cold

* body bias while VOUT is charged
* The p-well follows the gate only while VOUT holds the feed device on. Once VOUT has
* discharged the feed turns off, so the forward-biased body draws nothing from VIN.
xmfeed GATE VOUT BODY BODY sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries only the body junction current
xmclear BODY EN VSS BODY sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clears the body as EN rises

* switch
xmswitch VOUT GATE VSS BODY sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 nf=6 ad=21.75 as=29 pd=152.3 ps=202.9 $ 26 us from 1.1 V at ss_cold, 3.4 nA off at ff_hot

* deep n-well island on VIN
* The p-well to deep n-well junction is left out because the kit's pw2dn diode passes
* no current in ngspice. It is reverse-biased by VIN at most.
xdisland VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* wire load estimate
cwgate GATE VSS 20f
cwbody BODY VSS 10f
cwvout VOUT VSS 30f

.ends iwake_discharge
