* IWAKE VIN-level chain probe
.param t=1.2 pr=0.08 cl=100f w0=44 wst=6
vsupply vin 0 {vdd}
vpw pwell 0 {vdd}
vnw nwell 0 0
vclock clocksource 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clocksource clk 1k
xp0a n0p clk vin nwell sky130_fd_pr__pfet_01v8_lvt w={wst} l=0.35 ad={0.29*wst} as={0.29*wst} pd={2*wst} ps={2*wst}
xp0b n0 0 n0p nwell sky130_fd_pr__pfet_01v8_lvt w={wst} l=0.35 ad={0.29*wst} as={0.29*wst} pd={2*wst} ps={2*wst}
xn0 n0 clk 0 pwell sky130_fd_pr__nfet_01v8_lvt w={w0} l=0.35 ad={0.29*w0} as={0.29*w0} pd={2*w0} ps={2*w0}
xp1 n1 n0 vin nwell sky130_fd_pr__pfet_01v8_lvt w={w0*t*pr} l=0.35 ad={0.29*w0*t*pr} as={0.29*w0*t*pr} pd={2*w0*t*pr} ps={2*w0*t*pr}
xn1 n1 n0 0 pwell sky130_fd_pr__nfet_01v8_lvt w={w0*t} l=0.35 ad={0.29*w0*t} as={0.29*w0*t} pd={2*w0*t} ps={2*w0*t}
xp2 n2 n1 vin nwell sky130_fd_pr__pfet_01v8_lvt w={w0*t*t*pr} l=0.35 ad={0.29*w0*t*t*pr} as={0.29*w0*t*t*pr} pd={2*w0*t*t*pr} ps={2*w0*t*t*pr}
xn2 n2 n1 0 pwell sky130_fd_pr__nfet_01v8_lvt w={w0*t*t} l=0.35 ad={0.29*w0*t*t} as={0.29*w0*t*t} pd={2*w0*t*t} ps={2*w0*t*t}
xp3 n3 n2 vin nwell sky130_fd_pr__pfet_01v8_lvt w={w0*t**3*pr} l=0.35 ad={0.29*w0*t**3*pr} as={0.29*w0*t**3*pr} pd={2*w0*t**3*pr} ps={2*w0*t**3*pr}
xn3 n3 n2 0 pwell sky130_fd_pr__nfet_01v8_lvt w={w0*t**3} l=0.35 ad={0.29*w0*t**3} as={0.29*w0*t**3} pd={2*w0*t**3} ps={2*w0*t**3}
xp4 n4 n3 vin nwell sky130_fd_pr__pfet_01v8_lvt w={w0*t**4*pr} l=0.35 ad={0.29*w0*t**4*pr} as={0.29*w0*t**4*pr} pd={2*w0*t**4*pr} ps={2*w0*t**4*pr}
xn4 n4 n3 0 pwell sky130_fd_pr__nfet_01v8_lvt w={w0*t**4} l=0.35 ad={0.29*w0*t**4} as={0.29*w0*t**4} pd={2*w0*t**4} ps={2*w0*t**4}
xp5 n5 n4 vin nwell sky130_fd_pr__pfet_01v8_lvt w={w0*t**5*pr} l=0.35 ad={0.29*w0*t**5*pr} as={0.29*w0*t**5*pr} pd={2*w0*t**5*pr} ps={2*w0*t**5*pr}
xn5 n5 n4 0 pwell sky130_fd_pr__nfet_01v8_lvt w={w0*t**5} l=0.35 ad={0.29*w0*t**5} as={0.29*w0*t**5} pd={2*w0*t**5} ps={2*w0*t**5}
cl n5 0 {cl}
.control
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5)
tran 1n 8u 0 2n
let th = 0.175
meas tran d0 avg v(n0) from=6u to=8u
meas tran d1 avg v(n1) from=6u to=8u
meas tran d2 avg v(n2) from=6u to=8u
meas tran d3 avg v(n3) from=6u to=8u
meas tran d4 avg v(n4) from=6u to=8u
meas tran d5 avg v(n5) from=6u to=8u
meas tran s0a min v(n0) from=6u to=8u
meas tran s0b max v(n0) from=6u to=8u
meas tran s3a min v(n3) from=6u to=8u
meas tran s3b max v(n3) from=6u to=8u
meas tran s5a min v(n5) from=6u to=8u
meas tran s5b max v(n5) from=6u to=8u
meas tran f5 trig v(n5) val=0.3 fall=2 targ v(n5) val=0.05 fall=2
meas tran r5 trig v(n5) val=0.05 rise=2 targ v(n5) val=0.3 rise=2
print d0 d1 d2 d3 d4 d5 s5a s5b f5 r5
.endc
.end
