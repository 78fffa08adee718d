* IWAKE reference pump
.subckt iwake_pump_ref VIN VSS PH1 PH2 VOUT V1 V2 A1 B1 A2 B2 A3 B3

* stage 1 flying capacitors
xca1 A1 PH1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units
xcb1 B1 PH2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units

* stage 1 switches
xmna1 A1 B1 VIN VIN sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmnb1 B1 A1 VIN VIN sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmpa1 A1 B1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer
xmpb1 B1 A1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer

* stage 2 flying capacitors
xca2 A2 PH1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units
xcb2 B2 PH2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units

* stage 2 switches
xmna2 A2 B2 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmnb2 B2 A2 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmpa2 A2 B2 V2 V2 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer
xmpb2 B2 A2 V2 V2 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer

* stage 3 flying capacitors
xca3 A3 PH1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units
xcb3 B3 PH2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 $ sixteen 1 pF units

* stage 3 switches
xmna3 A3 B3 V2 V2 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmnb3 B3 A3 V2 V2 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ ss_cold current is flat from here to 240 um at 16 pF
xmpa3 A3 B3 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer
xmpb3 B3 A3 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3 $ as wide as the NMOS, which gives the most ss_cold current on the real buffer

* wire load estimate
cwa1 A1 VSS 60f
cwb1 B1 VSS 60f
cwa2 A2 VSS 60f
cwb2 B2 VSS 60f
cwa3 A3 VSS 60f
cwb3 B3 VSS 60f
cwv1 V1 VSS 40f
cwv2 V2 VSS 40f
cwvout VOUT VSS 40f
cwvin VIN VSS 40f

* MIM bottom plates to substrate
cbph1 PH1 VSS 361f $ 0.75% of 48 pF on each phase
cbph2 PH2 VSS 361f $ 0.75% of 48 pF on each phase

.ends iwake_pump_ref
