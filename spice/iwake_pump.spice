* IWAKE charge pump
.subckt iwake_pump VIN VSS PH1 PH2 VOUT V1 V2 VAUX A1 B1 A2 B2 A3 B3 AX BX PW1 PW2 PW3 PWX

* stage 1 flying capacitors
xca1 A1 PH1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units
xcb1 B1 PH2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units

* stage 1 switches
xmna1 A1 B1 VIN PW1 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmnb1 B1 A1 VIN PW1 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmpa1 A1 B1 V1 VIN sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer
xmpb1 B1 A1 V1 VIN sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer

* stage 2 flying capacitors
xca2 A2 PH1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units
xcb2 B2 PH2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units

* stage 2 switches
xmna2 A2 B2 V1 PW2 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmnb2 B2 A2 V1 PW2 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmpa2 A2 B2 V2 V1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer
xmpb2 B2 A2 V2 V1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer

* stage 3 flying capacitors
xca3 A3 PH1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units
xcb3 B3 PH2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units

* stage 3 switches
* The NMOS island follows VAUX in place of VOUT, so that the load current never
* reaches the body of the last pair.
xmna3 A3 B3 V2 PW3 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmnb3 B3 A3 V2 PW3 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmpa3 A3 B3 VOUT V2 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer
xmpb3 B3 A3 VOUT V2 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer

* auxiliary stage capacitors
* This stage copies stage 3 from V2 and feeds nothing but the island selectors of
* stage 3 and its own.
xcax AX PH1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1 $ one unit, since a well is its only load
xcbx BX PH2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1 $ one unit, since a well is its only load

* auxiliary stage switches
xmnax AX BX V2 PWX sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ a tenth of a main switch
xmnbx BX AX V2 PWX sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ a tenth of a main switch
xmpax AX BX VAUX V2 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32 $ a tenth of a main switch
xmpbx BX AX VAUX V2 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32 $ a tenth of a main switch

* island selectors
* Each NMOS island takes the higher of the stage's input and output. From a cold
* start the output sits below the input, and an island on the output alone would
* reverse-bias the stage's NMOS until it stops. Stage 3 and the auxiliary stage
* both choose between V2 and VAUX, each on its own island.
xmslo1 VIN V1 PW1 PW1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in operation, and its leak at ff_hot grows with width
xmshi1 V1 VIN PW1 PW1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ on in operation, so width costs no leakage
xmslo2 V1 V2 PW2 PW2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in operation, and its leak at ff_hot grows with width
xmshi2 V2 V1 PW2 PW2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ on in operation, so width costs no leakage
xmslo3 V2 VAUX PW3 PW3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in operation, and its leak at ff_hot grows with width
xmshi3 VAUX V2 PW3 PW3 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ on in operation, so width costs no leakage
xmslox V2 VAUX PWX PWX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in operation, and its leak at ff_hot grows with width
xmshix VAUX V2 PWX PWX sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ on in operation, so width costs no leakage

* island peak followers
* The selector's gate drive is only the gap between input and output, which is
* under 0.1 V at ss_cold for much of a start-up, so it cannot lift an island in
* time. A small copy of each stage's PMOS pair charges the island from the top
* plates, whose swing is a whole VIN at every corner.
xmfollowa1_1 PW1 B1 followa1 PW1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowa1_2 followa1 B1 A1 PW1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollowb1_1 PW1 A1 followb1 PW1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowb1_2 followb1 A1 B1 PW1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollowa2_1 PW2 B2 followa2 PW2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowa2_2 followa2 B2 A2 PW2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollowb2_1 PW2 A2 followb2 PW2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowb2_2 followb2 A2 B2 PW2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollowa3_1 PW3 B3 followa3 PW3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowa3_2 followa3 B3 A3 PW3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollowb3_1 PW3 A3 followb3 PW3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowb3_2 followb3 A3 B3 PW3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollowax_1 PWX BX followax PWX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowax_2 followax BX AX PWX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfollowbx_1 PWX AX followbx PWX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, since with EN low it passes selector current at ff_hot
xmfollowbx_2 followbx AX BX PWX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends iwake_pump
