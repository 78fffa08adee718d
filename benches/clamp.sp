* IWAKE clamp DC sweep
.include "spice/iwake_clamp.spice"

* supply level, read only to place the ideal pump output at four times VIN
vsupply supply 0 {vdd}

* output driven through the bench's source resistance
vdrive drive 0 0
rdrive drive vout 1k
xdut vout 0 iwake_clamp

.dc vdrive 0 2.2 5m

.control
run
let iclamp = -i(vdrive)
meas dc iclamp_1v find iclamp when v(vout)=1.0
meas dc vclamp_0u5 find v(vout) when iclamp=0.5u
meas dc vclamp_1u find v(vout) when iclamp=1u
meas dc vclamp_2u find v(vout) when iclamp=2u
meas dc vsup find v(supply) at=1.0
let vtop = 4*vsup
meas dc iclamp_top find iclamp when v(vout)=$&vtop
let iq_na = iclamp_1v*1e9
let v_0u5 = vclamp_0u5
let v_1u = vclamp_1u
let v_2u = vclamp_2u
let itop_ua = iclamp_top*1e6
echo "clamp current at 1.0 V and at four times VIN, clamp voltage at 0.5, 1 and 2 uA"
print iq_na itop_ua v_0u5 v_1u v_2u
.endc
.end
