* IWAKE pump well devices
.subckt iwake_wells VSS VLO VHI A B PW NW SLO SHI
+ island_area=633.5 island_perimeter=106.8 nplus_area=46.4 nplus_low_area=92.8
+ pplus_area=46.4 pplus_high_area=92.8 nwell_area=389.3 nwell_perimeter=92.3
+ selector_low_area=0.58 selector_high_area=2.32 follower_area=0.58

* deep n-well island to substrate
xisland VSS PW sky130_fd_pr__model__parasitic__diode_ps2dn area={island_area} perim={island_perimeter}

* vertical npn under each n+ node
* The kit device has a 1 um2 emitter, so m is the drawn n+ area in um2. Its
* substrate terminal goes to the island, because each unit carries a whole deep
* n-well junction (30 fF) and m would count it once per square micron. The
* island diode above is that junction.
xqna PW PW A PW sky130_fd_pr__npn_05v5_W1p00L1p00 m={nplus_area}
xqnb PW PW B PW sky130_fd_pr__npn_05v5_W1p00L1p00 m={nplus_area}
xqnlow PW PW VLO PW sky130_fd_pr__npn_05v5_W1p00L1p00 m={nplus_low_area}

* vertical pnp under each p+ node
* The kit device has a 0.68 x 0.68 um emitter, so m is the drawn p+ area over 0.4624 um2.
xqpa VSS NW A sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pplus_area/0.4624}
xqpb VSS NW B sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pplus_area/0.4624}
xqphigh VSS NW VHI sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pplus_high_area/0.4624}

* vertical pnp under the island selector and peak followers
* These PMOS sit in the island's own n-well ring, so their base is the island. A
* stage without them passes zero areas, which ngspice takes as no device.
xqpslo VSS PW SLO sky130_fd_pr__pnp_05v5_W0p68L0p68 m={selector_low_area/0.4624}
xqpshi VSS PW SHI sky130_fd_pr__pnp_05v5_W0p68L0p68 m={selector_high_area/0.4624}
xqpfa VSS PW A sky130_fd_pr__pnp_05v5_W0p68L0p68 m={follower_area/0.4624}
xqpfb VSS PW B sky130_fd_pr__pnp_05v5_W0p68L0p68 m={follower_area/0.4624}

* n-well to substrate
* The kit has no n-well to substrate diode, so the deep n-well to substrate
* diode, the nearest junction of the same polarity, stands in for it.
xnwell VSS NW sky130_fd_pr__model__parasitic__diode_ps2dn area={nwell_area} perim={nwell_perimeter}

.ends iwake_wells
