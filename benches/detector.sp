* IWAKE READY detector bench

.include "spice/iwake_ready.spice"

.param slow=1
.param tfast=10u
.param tquick=100u
.param tslow={2*slow}
.param tclimb=1m
* The hold at 1.0 V settles for 20 ms, since the taps take milliseconds to
* reach their share of VOUT at ss_cold.
.param tsettle=20m
.param tmeasure=1m
.param tripple=150u
.param tdwell=150u
.param tsettle_low=800u
.param ripple=65m
.param run=1

* segment start times
.param t1=0
.param t2={t1+8*tfast}
.param t3={t2+tquick+tslow+tclimb}
.param t4={t3+tclimb}
.param t5={t4+tsettle}
.param t6={t5+tmeasure}
.param t7={t6+tquick+tslow*0.45/0.4+tquick}
.param tend={t7}

* rippled run timing
.param ripple_top={tripple}
.param ripple_down={ripple_top+tdwell}
.param ripple_bottom={ripple_down+tripple}
.param ripple_end={ripple_bottom+tsettle_low}

* Each run delays the other run's sources beyond its own end, so that one
* netlist serves both transients.
.param delay_triangle={run == 1 ? 0 : 10}
.param delay_ripple={run == 2 ? 0 : 100}
.param delay_fall={run == 3 ? 0 : 100}

* drive VOUT through 1 kohm
* The first start rises at 1 V/us from rest, the slope of VOUT when EN is raised
* again after a discharge, and the second steps at 0.3 V/us from 0.35 V.
vdrive drive_ramp 0 pwl(0 0 0.5u 0.5 {tfast} 0.5 {2*tfast} 0 {3*tfast} 0
+ {4*tfast} 0.35 {5*tfast} 0.35 {5*tfast+0.5u} 0.5 {6*tfast} 0.5 {7*tfast} 0 {t2} 0
+ {t2+tquick} 0.4 {t2+tquick+tslow} 0.8 {t3} 1.95 {t4} 1.0 {t6} 1.0
+ {t6+tquick} 0.8 {t6+tquick+tslow*0.45/0.4} 0.35 {t7-1u} 0) td={delay_triangle}
vbase drive_base drive_ramp {run == 2 ? 0.27 : 0}
vrippled drive_rippled drive_base pwl(0 0 {ripple_top} 0.6 {ripple_down} 0.6 {ripple_bottom} 0 {ripple_end} 0) td={delay_ripple}
vripple drive_sine drive_rippled sin(0 {ripple/2} 2meg {delay_ripple})

* third run, a collapse from 0.8 V to 0.4 V in 1 us once READY is high
* The hold lasts 1 ms, because at ss_cold the taps take hundreds of microseconds to
* settle after the 0.08 V/us rise.
vfall drive drive_sine pwl(0 0 10u 0.8 1m 0.8 1.001m 0.4 1.06m 0.4) td={delay_fall}
rdrive drive VOUT 1k

* mark the segments for the post script
vsegment segment 0 pwl(0 1 {t2-1n} 1 {t2} 2 {t3-1n} 2 {t3} 3 {t4-1n} 3 {t4} 4 {t5-1n} 4 {t5} 5 {t6-1n} 5 {t6} 6)
rsegment segment 0 1meg

* detector with its supply sensed
vsupply VOUT supply 0
xdetector supply 0 READY iwake_ready

* load READY with an inverter at VOUT swing
xload_up load READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_down load READY 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload load 0 2f

* Gear integration keeps the READY edge free of the trapezoidal ringing
* that counted as extra edges on the rippled run.
.option method=gear
.save v(VOUT) v(READY) v(segment) i(vsupply)
.tran 20n {tend} 0 {tslow/2000}

.control
set wr_vecnames
set wr_singlescale
run
wrdata detector.txt v(VOUT) v(READY) v(segment) i(vsupply)

* rerun the rippled ramp with steps short enough for the ripple
* The stop time covers ripple_end, since the control section cannot read it.
alterparam run=2
reset
tran 20n 1.26m 0 62.5n
wrdata ripple.txt v(VOUT) v(READY)

* rerun with the collapse
alterparam run=3
reset
tran 20n 1.06m 0 200n
wrdata collapse.txt v(VOUT) v(READY)
.endc
.end
