* IWAKE READY ramp bench
.include "spice/iwake_ready.spice"

* The default slope is 2.5 times the steepest VOUT rise after a tt restart
* (0.714 V/us over 0.2 us).
.param slope=1.785
.param tstart=1u
.param tramp={1u/slope}
.param tstop={tstart+tramp+1u}

* drive VOUT through 1 kohm, 0 to 1.0 V
vdrive drive 0 pwl(0 0 {tstart} 0 {tstart+tramp} 1.0)
rdrive drive vout 1k
cload vout 0 20p

* place the detector alone
xdut vout 0 ready iwake_ready

* load READY with an inverter on VOUT
xmloadp readyb ready vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmloadn readyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Start with every node at 0 V, since uic skips the operating point.
.save v(vout) v(ready)
.tran 1n {tstop} 0 2n uic

.control
set wr_vecnames
set wr_singlescale
echo "ready ramp: transient from rest"
run
wrdata ramp.txt v(vout) v(ready)

* find the highest READY before VOUT reaches 0.5 V
meas tran vout_half when v(vout)=0.5 rise=1
meas tran ready_max max v(ready) from=0 to=$&vout_half

* measure the VOUT slope between 0.1 and 0.4 V
meas tran vout_low when v(vout)=0.1 rise=1
meas tran vout_high when v(vout)=0.4 rise=1

let ready_early_v = ready_max
let slope_v_per_us = 0.3e-6/(vout_high - vout_low)
print ready_early_v slope_v_per_us
.endc
.end
