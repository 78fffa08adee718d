* IWAKE output clamp
.subckt iwake_clamp VOUT VSS

* diode stack, bodies on sources
xmdiode1 VOUT VOUT TAP1 TAP1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps 1.0 V under 0.1 uA at ff_hot
xmdiode2 TAP1 TAP1 TAP2 TAP2 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps 1.0 V under 0.1 uA at ff_hot
xmdiode3 TAP2 TAP2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps 1.0 V under 0.1 uA at ff_hot

* deep n-well islands on the drains
* Each island is tied to its own drain, so no junction sees more than one diode drop.
* The p-well to deep n-well junction is left out because the kit's pw2dn diode passes
* no current in ngspice. It is reverse-biased by one diode drop at most.
xdisland1 VSS VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=56 perim=30
xdisland2 VSS TAP1 sky130_fd_pr__model__parasitic__diode_ps2dn area=56 perim=30
xdisland3 VSS TAP2 sky130_fd_pr__model__parasitic__diode_ps2dn area=56 perim=30

* wire load estimate
cwvout VOUT VSS 20f
cwtap1 TAP1 VSS 5f
cwtap2 TAP2 VSS 5f

.ends iwake_clamp
