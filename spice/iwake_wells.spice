* IWAKE pump well devices
.subckt iwake_wells VSS VLO VHI A B PW NW
+ island_area=588 island_perimeter=106 nplus_area=46.4 nplus_low_area=92.8
+ pplus_area=92.8 pplus_high_area=185.6 nwell_area=903 nwell_perimeter=157

* deep n-well island to substrate
xisland VSS PW sky130_fd_pr__model__parasitic__diode_ps2dn area={island_area} perim={island_perimeter}

* vertical npn under each n+ node
* The kit device has a 1 um2 emitter, so m is the drawn n+ area in um2.
xqna PW PW A VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m={nplus_area}
xqnb PW PW B VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m={nplus_area}
xqnlow PW PW VLO VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m={nplus_low_area}

* vertical pnp under each p+ node
* The kit device has a 0.68 x 0.68 um emitter, so m is the drawn p+ area over 0.4624 um2.
xqpa VSS NW A sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pplus_area/0.4624}
xqpb VSS NW B sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pplus_area/0.4624}
xqphigh VSS NW VHI sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pplus_high_area/0.4624}

* n-well to substrate
* The kit has no n-well to substrate diode, so the deep n-well to substrate
* diode, the nearest junction of the same polarity, stands in for it.
xnwell VSS NW sky130_fd_pr__model__parasitic__diode_ps2dn area={nwell_area} perim={nwell_perimeter}

.ends iwake_wells
