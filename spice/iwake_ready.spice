* IWAKE READY detector

.subckt iwake_ready VOUT VSS READY

* divide VOUT in four
xdivider1_1 VOUT VOUT divider1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ equal elements set the tap ratios
xdivider1_2 divider1_1 VOUT divider1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider1_3 divider1_2 VOUT divider1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider1_4 divider1_3 VOUT TAP3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider2_1 TAP3 TAP3 divider2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider2_2 divider2_1 TAP3 divider2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider2_3 divider2_2 TAP3 divider2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider2_4 divider2_3 TAP3 TAP2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider3_1 TAP2 TAP2 divider3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider3_2 divider3_1 TAP2 divider3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider3_3 divider3_2 TAP2 divider3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider3_4 divider3_3 TAP2 TAP1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider4_1 TAP1 TAP1 divider4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider4_2 divider4_1 TAP1 divider4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider4_3 divider4_2 TAP1 divider4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdivider4_4 divider4_3 TAP1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16

* match the division on fast edges
xdivider_cap1 VOUT TAP3 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 $ plates sized for the gate loads on the taps, so that a fast edge divides as the stack does at DC
xdivider_cap2 TAP3 TAP2 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xdivider_cap3 TAP2 TAP1 sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xdivider_cap4 TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* mirror reference current
xreference1 reference_1 MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ long stack of wide devices, for matching and a low leakage floor at ff_hot
xreference2 reference_2 MIRROR reference_1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference3 reference_3 MIRROR reference_2 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference4 reference_4 MIRROR reference_3 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference5 reference_5 MIRROR reference_4 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference6 reference_6 MIRROR reference_5 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference7 reference_7 MIRROR reference_6 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference8 reference_8 MIRROR reference_7 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference9 reference_9 MIRROR reference_8 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference10 reference_10 MIRROR reference_9 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference11 reference_11 MIRROR reference_10 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference12 reference_12 MIRROR reference_11 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference13 reference_13 MIRROR reference_12 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference14 reference_14 MIRROR reference_13 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference15 reference_15 MIRROR reference_14 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference16 reference_16 MIRROR reference_15 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference17 reference_17 MIRROR reference_16 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference18 reference_18 MIRROR reference_17 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference19 reference_19 MIRROR reference_18 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference20 reference_20 MIRROR reference_19 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference21 reference_21 MIRROR reference_20 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference22 reference_22 MIRROR reference_21 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference23 reference_23 MIRROR reference_22 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference24 reference_24 MIRROR reference_23 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference25 reference_25 MIRROR reference_24 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference26 reference_26 MIRROR reference_25 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference27 reference_27 MIRROR reference_26 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference28 reference_28 MIRROR reference_27 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference29 reference_29 MIRROR reference_28 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference30 reference_30 MIRROR reference_29 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference31 reference_31 MIRROR reference_30 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xreference32 MIRROR MIRROR reference_31 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* copy into sense node
xcopy1 copy_1 MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ equal to the reference stack
xcopy2 copy_2 MIRROR copy_1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy3 copy_3 MIRROR copy_2 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy4 copy_4 MIRROR copy_3 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy5 copy_5 MIRROR copy_4 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy6 copy_6 MIRROR copy_5 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy7 copy_7 MIRROR copy_6 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy8 copy_8 MIRROR copy_7 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy9 copy_9 MIRROR copy_8 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy10 copy_10 MIRROR copy_9 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy11 copy_11 MIRROR copy_10 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy12 copy_12 MIRROR copy_11 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy13 copy_13 MIRROR copy_12 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy14 copy_14 MIRROR copy_13 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy15 copy_15 MIRROR copy_14 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy16 copy_16 MIRROR copy_15 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy17 copy_17 MIRROR copy_16 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy18 copy_18 MIRROR copy_17 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy19 copy_19 MIRROR copy_18 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy20 copy_20 MIRROR copy_19 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy21 copy_21 MIRROR copy_20 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy22 copy_22 MIRROR copy_21 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy23 copy_23 MIRROR copy_22 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy24 copy_24 MIRROR copy_23 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy25 copy_25 MIRROR copy_24 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy26 copy_26 MIRROR copy_25 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy27 copy_27 MIRROR copy_26 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy28 copy_28 MIRROR copy_27 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy29 copy_29 MIRROR copy_28 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy30 copy_30 MIRROR copy_29 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy31 copy_31 MIRROR copy_30 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xcopy32 SENSE MIRROR copy_31 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* sink reference from upper tap
xupper1 MIRROR TAP2 upper_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 $ stacked for matching at a small current
xupper2 upper_1 TAP2 upper_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32
xupper3 upper_2 TAP2 upper_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32
xupper4 upper_3 TAP2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32

* sink sense from lower tap
xcascode SENSE TAP3 LOWER VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ keeps the wide sinks off the sense node
xlower_a1 LOWER TAP1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=174 l=0.35 nf=18 ad=50.46 as=50.46 pd=184.4 ps=203.8 $ ratio to upper sets the falling threshold
xlower_b1 LOWER TAP1 LOWER_SWITCH VSS sky130_fd_pr__nfet_01v8_lvt w=148 l=0.35 nf=14 ad=42.92 as=42.92 pd=156.1 ps=177.3 $ with lower_a sets the rising threshold
xlower_switch LOWER_SWITCH HOLD TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.35 nf=2 ad=1.218 as=1.218 pd=5.36 ps=5.36 $ opens once READY is high

* limit pair current
* The sinks share TAIL, so the limit scales both currents alike and their
* ratio holds while the reference stays above the mirror's leakage floor.
xtail_limit TAIL TAP1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=6 ad=13.92 as=13.92 pd=51.48 ps=51.48 $ sets the supply current at 1.0 V
xtail_bypass TAIL HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.35 nf=2 ad=1.218 as=1.218 pd=5.36 ps=5.36 $ shorts the limit while READY is low

* invert sense into hold
xhold_up HOLD SENSE HOLD_FEED VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2 $ minimum, since it leaks while READY is high
xhold_feed1 hold_feed_1 READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2 $ stacked, opens the pull-up only while READY is low
xhold_feed2 HOLD_FEED READY hold_feed_1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xhold_weak1 hold_weak_1 SENSE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2 $ raises HOLD again after READY has risen
xhold_weak2 hold_weak_2 SENSE hold_weak_1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xhold_weak3 hold_weak_3 SENSE hold_weak_2 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xhold_weak4 HOLD SENSE hold_weak_3 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xhold_down1 HOLD SENSE hold_down_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2 $ stacked so that HOLD starts high
xhold_down2 hold_down_1 SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2

* lift hold with VOUT
xhold_cap VOUT HOLD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ HOLD follows a fast start that its pull-up cannot

* drive READY
xready_up1 ready_up_1 HOLD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2 $ minimum and stacked against leakage at low VOUT
xready_up2 ready_up_2 HOLD ready_up_1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xready_up3 ready_up_3 HOLD ready_up_2 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xready_up4 ready_up_4 HOLD ready_up_3 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xready_up5 ready_up_5 HOLD ready_up_4 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xready_up6 ready_up_6 HOLD ready_up_5 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xready_up7 ready_up_7 HOLD ready_up_6 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xready_up8 READY HOLD ready_up_7 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
xready_down READY HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64 $ wide so that READY stays low at low VOUT

* hold READY low early
xready_cap READY VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ outweighs the coupling from VOUT and HOLD on a 1 V/us start

* wire load estimate
* Taps and HOLD include about 1% of the MIM plates above them, to substrate.
cwire_tap1 TAP1 VSS 3f
cwire_tap2 TAP2 VSS 3f
cwire_tap3 TAP3 VSS 4f
cwire_mirror MIRROR VSS 2f
cwire_sense SENSE VSS 2f
cwire_lower LOWER VSS 1f
cwire_tail TAIL VSS 1f
cwire_hold HOLD VSS 4f
cwire_ready READY VSS 2f
cwire_vout VOUT VSS 2f

.ends
