* IWAKE discharge switch
.subckt iwake_discharge VIN VSS EN VOUT V2 READY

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

* pump's second stage output
* V2 and the stage-3 island otherwise hold over 1.4 V for milliseconds at ss_cold,
* and a restart then throws VOUT up at 0.7 V/us. A device gated by V2 itself stops
* the path near one threshold, because V2 held at VSS would let stages 1 and 2 leak
* about 0.6 uA from VIN at ff_hot.
xmswitch2 V2 GATE V2_HOLD BODY sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ clears the stage-3 top plates through their NMOS within the low interval at ss_cold
xmhold2 V2_HOLD V2 VSS BODY sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ stops V2 near one threshold

* READY cleared while disabled
* The detector keeps about 0.08 V on READY once VOUT has gone. At ss_cold this
* device loses to the detector's pull-up until VOUT is below about 0.5 V.
xmready READY GATE VSS BODY sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears what the detector leaves on READY

* deep n-well island on VIN
* The p-well to deep n-well junction is left out because the kit's pw2dn diode passes
* no current in ngspice. It is reverse-biased by VIN at most.
xdisland VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* wire load estimate
cwgate GATE VSS 20f
cwbody BODY VSS 10f
cwvout VOUT VSS 30f
cwv2 V2 VSS 20f
cwv2hold V2_HOLD VSS 5f

.ends iwake_discharge
