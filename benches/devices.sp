* IWAKE device currents per micron
* Drain current of 1 um wide nfet_01v8_lvt and pfet_01v8_lvt at L 0.35 um,
* in nA per um of width, at the biases that the blocks see.

.param step=0.17

* switch at one stage step of drive and body bias
vdns dns 0 {step}
vgns gns 0 {step}
vbns bns 0 {step}
xns dns gns 0 bns sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdnz dnz 0 {step}
xnz dnz gns 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdps dps 0 {-step}
vgps gps 0 {-step}
vbps bps 0 {-step}
xps dps gps 0 bps sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdpz dpz 0 {-step}
xpz dpz gps 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch as the cross-coupled pair drives it, full swing on the gate
vdnf dnf 0 {(vdd - step) / 2}
vgnf gnf 0 {vdd}
vbnf bnf 0 {(vdd + step) / 2}
xnf dnf gnf 0 bnf sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdpf dpf 0 {(step - vdd) / 2}
vgpf gpf 0 {-vdd}
vbpf bpf 0 {-(vdd + step) / 2}
xpf dpf gpf 0 bpf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer device at VGS = VIN, with and without one VIN of body bias
vdnb dnb 0 {vdd}
vgnb gnb 0 {vdd}
xnb dnb gnb 0 gnb sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn0 dn0 0 {vdd}
xn0 dn0 gnb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdpb dpb 0 {-vdd}
vgpb gpb 0 {-vdd}
xpb dpb gpb 0 gpb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdp0 dp0 0 {-vdd}
xp0 dp0 gpb 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off current at VDS = VIN
vdno dno 0 {vdd}
xno dno 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdpo dpo 0 {-vdd}
xpo dpo 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
let scale = 1e9
let n_switch_fbb_na = -i(vdns)*scale
let n_switch_na = -i(vdnz)*scale
let p_switch_fbb_na = i(vdps)*scale
let p_switch_na = i(vdpz)*scale
let n_pair_na = -i(vdnf)*scale
let p_pair_na = i(vdpf)*scale
let n_buffer_fbb_na = -i(vdnb)*scale
let n_buffer_na = -i(vdn0)*scale
let p_buffer_fbb_na = i(vdpb)*scale
let p_buffer_na = i(vdp0)*scale
let n_off_na = -i(vdno)*scale
let p_off_na = i(vdpo)*scale
print n_switch_na n_switch_fbb_na p_switch_na p_switch_fbb_na
print n_pair_na p_pair_na
print n_buffer_na n_buffer_fbb_na p_buffer_na p_buffer_fbb_na
print n_off_na p_off_na
.endc
.end
