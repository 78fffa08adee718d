* IWAKE boosted clock buffer, third attempt
.subckt iwake_clkbuf VIN VSS CLK EN PH1 PH2

* enable
xmpenb ENB EN VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnenb ENB EN VSS PWELL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well bias
xmpwfeed PWFEED ENB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpwell PWFEED PWELL VSS sky130_fd_pr__res_high_po_0p35 l=100
xmpwclear PWELL ENB VSS PWELL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n-well bias
xmnwpark NWELL EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnwpull NWPULL EN VSS PWELL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnwell NWELL NWPULL VSS sky130_fd_pr__res_high_po_0p35 l=100

* front end
xmfoot VG EN VSS PWELL sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=10.15 pd=62.9 ps=75.4
xmpa1 A CLK VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa2 A EN VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna A CLK VG PWELL sky130_fd_pr__nfet_01v8_lvt w={wfe} l=0.35 ad={0.29*wfe} as={0.29*wfe} pd={2*wfe+0.58} ps={2*wfe+0.58}
xmpb1 B A VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb2 B EN VIN NWELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb B A VG PWELL sky130_fd_pr__nfet_01v8_lvt w={wfe} l=0.35 ad={0.29*wfe} as={0.29*wfe} pd={2*wfe+0.58} ps={2*wfe+0.58}

* shifted copies
xcya YA A sky130_fd_pr__cap_mim_m3_1 w={wcy} l={wcy}
xcyb YB B sky130_fd_pr__cap_mim_m3_1 w={wcy} l={wcy}
xmclampa YA YB VB VB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclampb YB YA VB VB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shifter
xmpp P YA VB VB sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xmnp P A VSS PWELL sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
xmpn N YB VB VB sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
xmnn N B VSS PWELL sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}

* boosted logic
xinvp VB VSS PWELL P PI iwake_clkbuf_inv wp=1 wn=0.42
xinvn VB VSS PWELL N NI iwake_clkbuf_inv wp=1 wn=0.42
xnord1 VB VSS PWELL PI GU1 XD1 iwake_clkbuf_nor
xbufd1a VB VSS PWELL XD1 XD1B iwake_clkbuf_inv wp=1 wn=0.42
xbufd1b VB VSS PWELL XD1B GD1 iwake_clkbuf_inv wp=2 wn=1
xnoru1 VB VSS PWELL NI GD1 XU1 iwake_clkbuf_nor
xbufu1a VB VSS PWELL XU1 XU1B iwake_clkbuf_inv wp=2 wn=0.6
xbufu1b VB VSS PWELL XU1B GU1 iwake_clkbuf_inv wp=6 wn=2
xnord2 VB VSS PWELL NI GU2 XD2 iwake_clkbuf_nor
xbufd2a VB VSS PWELL XD2 XD2B iwake_clkbuf_inv wp=1 wn=0.42
xbufd2b VB VSS PWELL XD2B GD2 iwake_clkbuf_inv wp=2 wn=1
xnoru2 VB VSS PWELL PI GD2 XU2 iwake_clkbuf_nor
xbufu2a VB VSS PWELL XU2 XU2B iwake_clkbuf_inv wp=2 wn=0.6
xbufu2b VB VSS PWELL XU2B GU2 iwake_clkbuf_inv wp=6 wn=2

* phase drivers
xmup1 VIN GU1 PH1 PH1 sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.35 nf=4 ad={0.29*wu} as={0.29*wu} pd={2*wu} ps={2*wu}
xmdn1 PH1 GD1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.35 nf=2 ad={0.29*wd} as={0.29*wd} pd={2*wd} ps={2*wd}
xmup2 VIN GU2 PH2 PH2 sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.35 nf=4 ad={0.29*wu} as={0.29*wu} pd={2*wu} ps={2*wu}
xmdn2 PH2 GD2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.35 nf=2 ad={0.29*wd} as={0.29*wd} pd={2*wd} ps={2*wd}
xmpark1 PH1 EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpark2 PH2 EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail phase drivers
xmrpa RA B VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wrpu} l=0.35 nf=2 ad={0.29*wrpu} as={0.29*wrpu} pd={2*wrpu} ps={2*wrpu}
xmrna RA B VSS PWELL sky130_fd_pr__nfet_01v8_lvt w={wrsn} l=0.35 nf=4 ad={0.29*wrsn} as={0.29*wrsn} pd={2*wrsn} ps={2*wrsn}
xmrba RA GD1 VSS PWELL sky130_fd_pr__nfet_01v8_lvt w={wrd} l=0.35 ad={0.29*wrd} as={0.29*wrd} pd={2*wrd} ps={2*wrd}
xmrpb RB A VIN NWELL sky130_fd_pr__pfet_01v8_lvt w={wrpu} l=0.35 nf=2 ad={0.29*wrpu} as={0.29*wrpu} pd={2*wrpu} ps={2*wrpu}
xmrnb RB A VSS PWELL sky130_fd_pr__nfet_01v8_lvt w={wrsn} l=0.35 nf=4 ad={0.29*wrsn} as={0.29*wrsn} pd={2*wrsn} ps={2*wrsn}
xmrbb RB GD2 VSS PWELL sky130_fd_pr__nfet_01v8_lvt w={wrd} l=0.35 ad={0.29*wrd} as={0.29*wrd} pd={2*wrd} ps={2*wrd}

* boost rail
xrail1 VIN R1 RA RB VSS iwake_clkbuf_stage units={nrail} wn={wrn} wp={wrp} cside=22.4
xrail2 R1 R2 RA RB VSS iwake_clkbuf_stage units={nrail} wn={wrn} wp={wrp} cside=22.4
xrail3 R2 VB RA RB VSS iwake_clkbuf_stage units={nrail} wn={wrn} wp={wrp} cside=22.4
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m={nvb}

* rail clamp
xmvb1 VB VB VBT1 VBT1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmvb2 VBT1 VBT1 VBT2 VBT2 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmvb3 VBT2 VBT2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wells
xdpwell VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
cpwell PWELL VIN 0.3p
xdnwell VSS NWELL sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
xdup1 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60
xdup2 VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60

* wire loads
cwa A VSS 10f
cwb B VSS 10f
cwp P VSS 3f
cwn N VSS 3f
cwgu1 GU1 VSS 10f
cwgu2 GU2 VSS 10f
cwgd1 GD1 VSS 10f
cwgd2 GD2 VSS 10f
cwph1 PH1 VSS 50f
cwph2 PH2 VSS 50f
cwvb VB VSS 50f
.ends iwake_clkbuf

* boosted inverter
.subckt iwake_clkbuf_inv VB VSS PW IN OUT wp=1 wn=0.42
xmp OUT IN VB VB sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmn OUT IN VSS PW sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends iwake_clkbuf_inv

* boosted two-input NOR
.subckt iwake_clkbuf_nor VB VSS PW INA INB OUT
xmpa MID INA VB VB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb OUT INB MID VB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna OUT INA VSS PW sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb OUT INB VSS PW sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends iwake_clkbuf_nor

* rail doubler stage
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
