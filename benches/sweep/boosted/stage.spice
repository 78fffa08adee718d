* IWAKE boost rail stage
.subckt iwake_clkbuf_stage LO HI RA RB VSS units=1 wn=4 wp=4 cside=22.4
xca TA RA sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside} m={units}
xcb TB RB sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside} m={units}
xmna TA TB LO WELL sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn} ps={2*wn}
xmnb TB TA LO WELL sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn} ps={2*wn}
xmpa TA TB HI LO sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp} ps={2*wp}
xmpb TB TA HI LO sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp} ps={2*wp}
xmslo LO HI WELL WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshi HI LO WELL WELL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfa1 WELL TB FA WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfa2 FA TB TA WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfb1 WELL TA FB WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfb2 FB TA TB WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisland VSS WELL sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70
xdnwell VSS LO sky130_fd_pr__model__parasitic__diode_ps2dn area=150 perim=50
.ends iwake_clkbuf_stage
