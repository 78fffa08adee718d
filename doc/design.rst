IWAKE design notes
==================

Device currents
---------------

The blocks were sized from the drain current of the kit's low-threshold devices at
the biases that each block sees, not from hand estimates. The table gives the
current of a 1 um wide nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um, in nA per um
of width. You can reproduce it with ``make devices``, which runs
``signoff sim signoff/iwake.toml devices --corner CORNER`` on the deck
benches/devices.sp for tt, ss_cold and ff_hot. These are schematic runs of the kit's
models with junction areas given.

.. list-table:: Drain current in nA/um at L = 0.35 um
   :header-rows: 1

   * - Bias
     - tt, 0.35 V, 27 C
     - ss_cold, 0.35 V, 0 C
     - ff_hot, 0.5 V, 70 C
   * - NMOS, VGS = VDS = 0.17 V, no body bias
     - 0.044
     - 0.0036
     - 0.65
   * - NMOS, VGS = VDS = VBS = 0.17 V
     - 0.14
     - 0.013
     - 1.7
   * - PMOS, VSG = VSD = 0.17 V, no body bias
     - 29
     - 0.41
     - 603
   * - PMOS, VSG = VSD = VBS = 0.17 V
     - 61
     - 1.36
     - 869
   * - NMOS switch in the pair, VGS = VIN, VBS = (VIN + 0.17)/2, VDS = (VIN - 0.17)/2
     - 25
     - 4.6
     - 2890
   * - PMOS switch in the pair, same biases
     - 686
     - 77
     - 5710
   * - NMOS, VGS = VDS = VIN, no body bias
     - 6.6
     - 0.93
     - 1100
   * - NMOS, VGS = VDS = VIN, one VIN of forward body bias
     - 51
     - 10.6
     - 5460
   * - PMOS, VSG = VSD = VIN, no body bias
     - 682
     - 46
     - 8690
   * - PMOS, VSG = VSD = VIN, one VIN of forward body bias
     - 1570
     - 217
     - 11800
   * - NMOS off, VGS = 0, VDS = VIN
     - 0.00077
     - 0.00037
     - 0.013
   * - PMOS off, VGS = 0, VDS = VIN
     - 0.97
     - 0.0044
     - 100

Three facts set the design. The NMOS is the weak device at these supplies, 20 to
50 times weaker than the PMOS at ss_cold, so every pull-down and every NMOS
switch is wide. One VIN of forward body bias gains a factor of about 11 on the NMOS
at ss_cold and about 4.7 on the PMOS. The off PMOS at ff_hot leaks 100 nA/um, about
twice what an on PMOS gives at ss_cold with 0.35 V of drive, so no PMOS may stand
alone between VIN and ground with EN low.

The rows "one stage step" (0.17 V of drive and body bias) follow the plan's
first estimate. In the cross-coupled pair the gate actually sees the whole top-plate
swing while the body sees about (VIN + step)/2, so the pair rows are the
ones that size the switches.

Pump
----

Each of the three stages is a cross-coupled voltage doubler. Stage k takes V(k-1)
and gives V(k), with V0 = VIN and V3 = VOUT. Its flying capacitors have their bottom
plates on PH1 and PH2 and their top plates on A(k) and B(k). MNA and MNB connect the
top plates to V(k-1), MPA and MPB connect them to V(k), and each device of side A has
its gate on B. Each capacitor is sixteen 1 pF units (cap_mim_m3_1, 22.4 um square),
which the layout draws as a unit array. The NMOS and PMOS switches are both
160 um wide.

The NMOS pair of a stage shares one p-well in its own deep n-well island, and the
PMOS pair shares one n-well on V(k-1). In operation the island sits on the stage's
output, so every switch runs with forward body bias of up to one VIN. The island is
taken from the higher of V(k-1) and V(k) through a cross-coupled PMOS selector, and
two small PMOS peak followers from the top plates lift it during start-up. From
every node at 0 V, V(k) first sits below V(k-1), and an island on V(k) alone would
reverse-bias the stage's NMOS until the stage stops at ss_cold. In operation the
island stays within 10 mV of V(k) at ss_cold.

Stage 3's island takes the higher of V2 and VAUX. VAUX comes from an auxiliary stage
of two 1 pF units and tenth-size switches that copies stage 3 from V2 and feeds
nothing but the island selectors. V1 and V2 carry no capacitor beyond their wells,
because stage k's PMOS feeds V(k) in the same half-period in which stage k+1's NMOS
draws from it. Adding 2 pF to each moved the ss_cold current by 1%.

iwake_wells carries, for each stage, the island's diode to the substrate (ps2dn by
area), a vertical npn under each n+ node with its base and collector on the island,
a vertical pnp under each p+ node to the substrate, and the n-well's junction to
the substrate. The kit has no n-well to substrate diode, so the ps2dn diode stands
in for it. Each bipolar is the kit device repeated by m to the drawn emitter area.
The npn's substrate terminal is tied to the island, because each kit unit carries a
whole deep n-well junction and m would count it once per square micron.

iwake_pump_ref has the same devices and capacitors with every NMOS body on V(k-1),
every PMOS body on V(k), no selector, no followers and no auxiliary stage.
tests/test_pump_ref.py compares the two netlists device by device.

Pump sizing sweep
-----------------

The flying capacitors and the switches were sized together at ss_cold and VIN
0.35 V by ``make sweep`` (benches/sweep/sweep.py with the deck
benches/sweep/hold.sp). Each point holds VOUT at 0.85 V and at 0.6 V for 200 us.
The pump, its well devices and its own clock buffer are the schematic, so the phase
edges follow each size's load. The reference pump is run the same way for the gain
at 0.6 V. Each current is the mean over the last ten periods. The table is that
run's output for the pump with its island selectors. C is the number of 1 pF units
in each flying capacitor.

.. list-table:: Pump current at ss_cold, VIN 0.35 V (schematic, make sweep)
   :header-rows: 1

   * - C units
     - NMOS W (um)
     - PMOS W (um)
     - I at 0.85 V (uA)
     - I at 0.6 V (uA)
     - reference I at 0.6 V (uA)
     - gain at 0.6 V
     - top-plate share
   * - 8
     - 80
     - 160
     - 0.288
     - 0.328
     - 0.196
     - 1.67
     - 0.11
   * - 8
     - 80
     - 320
     - 0.182
     - 0.220
     - 0.133
     - 1.66
     - 0.15
   * - 8
     - 80
     - 480
     - 0.116
     - 0.148
     - 0.089
     - 1.68
     - 0.19
   * - 8
     - 160
     - 160
     - 0.312
     - 0.350
     - 0.205
     - 1.71
     - 0.16
   * - 8
     - 160
     - 320
     - 0.207
     - 0.247
     - 0.149
     - 1.66
     - 0.20
   * - 8
     - 160
     - 480
     - 0.138
     - 0.173
     - 0.104
     - 1.67
     - 0.24
   * - 8
     - 240
     - 160
     - 0.273
     - 0.306
     - 0.175
     - 1.75
     - 0.22
   * - 8
     - 240
     - 320
     - 0.187
     - 0.223
     - 0.132
     - 1.68
     - 0.25
   * - 8
     - 240
     - 480
     - 0.127
     - 0.160
     - 0.095
     - 1.68
     - 0.29
   * - 8
     - 360
     - 160
     - 0.193
     - 0.220
     - 0.124
     - 1.77
     - 0.29
   * - 8
     - 360
     - 320
     - 0.134
     - 0.164
     - 0.098
     - 1.68
     - 0.33
   * - 8
     - 360
     - 480
     - 0.091
     - 0.119
     - 0.071
     - 1.67
     - 0.37
   * - 12
     - 80
     - 160
     - 0.372
     - 0.417
     - 0.253
     - 1.64
     - 0.07
   * - 12
     - 80
     - 320
     - 0.258
     - 0.306
     - 0.190
     - 1.61
     - 0.10
   * - 12
     - 80
     - 480
     - 0.180
     - 0.224
     - 0.139
     - 1.61
     - 0.13
   * - 12
     - 160
     - 160
     - 0.441
     - 0.487
     - 0.292
     - 1.67
     - 0.11
   * - 12
     - 160
     - 320
     - 0.319
     - 0.373
     - 0.232
     - 1.60
     - 0.14
   * - 12
     - 160
     - 480
     - 0.230
     - 0.282
     - 0.177
     - 1.59
     - 0.16
   * - 12
     - 240
     - 160
     - 0.422
     - 0.465
     - 0.275
     - 1.69
     - 0.15
   * - 12
     - 240
     - 320
     - 0.312
     - 0.364
     - 0.226
     - 1.61
     - 0.17
   * - 12
     - 240
     - 480
     - 0.228
     - 0.279
     - 0.176
     - 1.59
     - 0.20
   * - 12
     - 360
     - 160
     - 0.342
     - 0.379
     - 0.221
     - 1.72
     - 0.20
   * - 12
     - 360
     - 320
     - 0.256
     - 0.302
     - 0.187
     - 1.61
     - 0.22
   * - 12
     - 360
     - 480
     - 0.186
     - 0.233
     - 0.148
     - 1.57
     - 0.24
   * - 16
     - 80
     - 160
     - 0.419
     - 0.466
     - 0.287
     - 1.62
     - 0.06
   * - 16
     - 80
     - 320
     - 0.306
     - 0.358
     - 0.226
     - 1.58
     - 0.08
   * - 16
     - 80
     - 480
     - 0.222
     - 0.273
     - 0.174
     - 1.57
     - 0.10
   * - 16
     - 160
     - 160
     - 0.520
     - 0.569
     - 0.347
     - 1.64
     - 0.08
   * - 16
     - 160
     - 320
     - 0.392
     - 0.453
     - 0.289
     - 1.57
     - 0.10
   * - 16
     - 160
     - 480
     - 0.293
     - 0.354
     - 0.229
     - 1.54
     - 0.12
   * - 16
     - 240
     - 160
     - 0.518
     - 0.565
     - 0.341
     - 1.66
     - 0.11
   * - 16
     - 240
     - 320
     - 0.398
     - 0.458
     - 0.293
     - 1.56
     - 0.13
   * - 16
     - 240
     - 480
     - 0.299
     - 0.363
     - 0.237
     - 1.53
     - 0.15
   * - 16
     - 360
     - 160
     - 0.445
     - 0.487
     - 0.291
     - 1.67
     - 0.15
   * - 16
     - 360
     - 320
     - 0.344
     - 0.400
     - 0.257
     - 1.56
     - 0.17
   * - 16
     - 360
     - 480
     - 0.256
     - 0.317
     - 0.210
     - 1.51
     - 0.18

The switches work as current sources limited by their gate drive. A wider NMOS
adds about 5 fF/um to the top plate, which lowers the swing, and the current falls
steeply with the swing. At each capacitance the current therefore peaks at a
top-plate share of about 10 to 15%, and the peak grows less than linearly with the
capacitance (0.31, 0.44 and 0.52 uA at 8, 12 and 16 pF). Every point has a gain of
forward body bias between 1.51 and 1.77 at 0.6 V.

The plan expected 1.3 uA at VOUT 0.85 V from 10 to 14 pF. No point of the sweep comes
near it. The sweep did show that the narrower PMOS now gives more current, since the
island selectors removed the collapse of V2 that had called for 320 um. The pump
was therefore resized to 16 units with 160 um NMOS and PMOS.

Attempts on VOUT at ss_cold
---------------------------

The specification's VOUT of at least 0.75 V at 1 uA holds at tt and ff_hot and fails
at ss_cold. Three sizing attempts are recorded. Each figure is from the schematic,
with the clock buffer, pump and wells, VOUT held by a source at ss_cold and VIN
0.35 V, or from the start-up bench at ss_cold with 1 uA.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Size
     - Current at 0.85 V (uA)
     - VOUT at 1 uA (V)
   * - first pass
     - 12 units, 160/320 um
     - 0.34
     - start-up failed
   * - island selectors
     - 12 units, 160/320 um
     - 0.32
     - 0.028
   * - resized
     - 16 units, 160/160 um
     - 0.52
     - 0.043

With stiff bench phases (60 ns edges through 300 ohm) the current is linear in the
capacitance at 51 to 55 nA per unit, so 1.3 uA would need 24 units with 240 um
switches, 146 pF of MIM and 0.073 mm2 for the MIM alone. With the real clock buffer
the curve flattens, because the phase edges slow as the load grows. From 12 to 32
units the phase fall time grows from 84 to 119 ns and the current only from 0.44 to
0.66 uA. At 16 units the buffer's edges alone cost 36% of the current (0.816 uA with
stiff phases against 0.522 uA). The row therefore needs both a buffer that keeps its
edges near 50 ns into 73 to 97 pF per phase and a core of about 0.08 to 0.09 mm2.
The largest load that the pump holds at 0.75 V at ss_cold is about 0.54 uA.

Drawn pump core
---------------

layout/iwake_pump.py draws the pump core with klayout.db and writes
build/layout/iwake_pump.gds (``make layout``). It takes the unit count and the NMOS
and PMOS widths as options, so the drawing follows the netlist's sizes. The 98 MIM
units (22.4 um squares at a 24 um pitch) form an array of eight columns. A units on
PH1 take the even columns and B units on PH2 the odd ones, so every row alternates A
and B and the array mirrors A onto B about its centre. Stage 1 takes the top rows,
then stage 2 and stage 3, and the auxiliary pair sits in the bottom row. PH1's bus
runs below the array and PH2's above it, and the extraction gives them 404 and
402 fF to VSS. Each stage's units in a column are joined by a 3 um metal-4 strip
over those units only, and the strips of a net by metal 5, because a top plate that
crosses units of the other phase couples to that phase.

The switch groups sit beside the array in stage order, each NMOS island above its
PMOS pair with the A and B devices mirrored. Each island is a deep n-well with its
n-well ring and p-taps, all on the stage's PW net, and the island's selectors and
peak followers sit in that ring. A p-tap ring labelled VSS surrounds the core, and
every port is labelled on metal.

.. list-table:: Drawn pump core (signoff run signoff/iwake_pump.toml, extracted)
   :header-rows: 1

   * - Figure
     - Value
   * - core size
     - 263.5 x 330.7 um, 0.087 mm2
   * - MIM area
     - 0.049 mm2
   * - island of stages 1 to 3, area and perimeter
     - 633.5 um2, 106.8 um
   * - PMOS n-well of stages 1 to 3, area and perimeter
     - 389.3 um2, 92.3 um
   * - auxiliary island and n-well
     - 425.5 um2 and 116.0 um2
   * - wiring capacitance
     - 3126 fF
   * - gain of forward body bias at ss_cold, VOUT 0.6 V
     - 1.47 (1.76 on the schematic)

iwake_wells takes the drawn island and n-well areas. The extraction also gives each
island's deep n-well area capacitance to VSS (about 82 fF), which the ps2dn diode in
iwake_wells carries again, so that capacitance is counted twice. The wiring on the top plates and 36 fF of
coupling from A to B in each stage cost the drawn core about 13% of the schematic's
current at ss_cold (0.512 against 0.587 uA into 0.6 V on the fbb bench). doc/iwake_pump_layout.png is drawn from the GDS by
layout/plot.py.

Clock buffer
------------

PH1 and PH2 come from CLK through two paths of equal delay. CLK drives a
splitter inverter (node SPLIT), whose output drives the PH2 driver, and an
always-on pass gate (node DELAYED), whose output drives the PH1 driver. The pass
gate matches the splitter's delay so that the phases cross near mid-swing, and it
takes its charge from CLK rather than VIN. The splitter and both drivers share one
virtual ground behind an 8000 um NMOS footer gated by EN. With EN low the footer is
off, PH1, PH2 and SPLIT park at VIN through 2 um pull-ups, and only the off footer
holds VIN off.

Every clock NMOS sits in one p-well over a deep n-well on VIN, and every clock PMOS
in one n-well. While EN is high the p-well is fed from EN through a 20 kohm
res_high_po_0p35 and the n-well is pulled to VSS through 100 kohm. The resistors make
the forward bias depend on the corner in the right direction. At ss_cold the
junction currents are negligible, so the wells reach the full VIN of forward bias
1 us after EN. At ff_hot the p-well's source junctions hold it at about 0.34 V, and
a 300 um off PMOS from VIN lifts the n-well to about 0.4 V, so the fast corner loses
most of a bias it does not need. EN then sources 6.4 uA at ff_hot, where a PMOS
charger had drawn 295 uA.

.. list-table:: Clock buffer driving the pump, schematic (benches/clkbuf.sp)
   :header-rows: 1

   * - Figure
     - tt, 0.35 V
     - ss_cold, 0.35 V
     - ff_hot, 0.5 V
   * - slowest PH1 or PH2 edge, 10 to 90% (ns)
     - 35.8
     - 94.5
     - 43.4
   * - slowest stage edge (ns)
     - 49.6
     - 94.5
     - 43.4
   * - phase crossing, rising and falling, share of VIN
     - 0.57, 0.58
     - 0.45, 0.45
     - 0.25, 0.35
   * - buffer VIN current with EN high, less the charge into PH1 and PH2 (uA)
     - 7.6
     - 5.7
     - 45.2
   * - EN current (uA)
     - 0.22
     - 0.020
     - 6.2
   * - VIN current with EN low and CLK running (uA)
     - 0.003
     - -0.005
     - 0.116

The figures come from ``signoff sim`` of benches/clkbuf.sp at each corner, with the
buffer driving the schematic pump and its wells and VOUT held at 2.5 VIN. The
phase edges and the typical current conflict, because the NMOS is the weak device
and each phase needs about 1500 um of it. A sweep of the driver width at ss_cold
gave 80.7, 84.3, 86.1, 93.3 and 103.6 ns for 2600, 2000, 1800, 1500 and 1200 um,
against 12.0, 9.9, 8.9, 7.6 and 6.0 uA of typical buffer current. The buffer was
sized for the current, because the typical VIN current is a limit of the
specification and the phase edge is a budget of the plan. The edge of 60 ns is
therefore not met, and stands in signoff/pending.

Clock path comparison
---------------------

The pump at ss_cold is limited by its phases. With stiff phases (a step through 100
to 600 ohm) the 16-unit pump gives 1.00 to 1.11 uA into VOUT held at 0.75 V, 20 units
with 200/100 um switches 1.27 to 1.44 uA, and 24 units with 240/160 um switches 1.49
to 1.73 uA. The present buffer gives 0.544 uA, because its NMOS pull-downs have only
VIN of gate drive. At ss_cold with forward body bias the NMOS gives 10.6, 134, 1254
and 11422 nA/um at gate voltages of 0.35, 0.45, 0.55 and 0.70 V, so gate drive, not
width, is the limit. The present buffer also takes 7.7 uA from the bench's CLK
source at tt and up to 7.7 uA from EN at ff_hot, which in the product would have to
come from the small gates that drive those pins.

Five clock paths were built and compared with benches/sweep/clock.py, which runs the
clock buffer, pump and wells with VOUT held at 0.75 V at ss_cold and at 1.0 V at tt,
and with EN low at ff_hot. Each figure is from the schematic, with the pump's
wire-load estimates. The drawn pump's extraction gives about 13% less current at
ss_cold than this schematic.

.. list-table:: Best candidate of each clock path (schematic, benches/sweep/clock.py)
   :header-rows: 1

   * - Clock path
     - Variants
     - ss_cold into 0.75 V (uA)
     - tt input in all (uA)
     - CLK at tt (uA)
     - ff_hot EN low, VIN (uA)
   * - present buffer, 16 units
     - 1
     - 0.544
     - 31.4
     - 7.66
     - 0.418
   * - tapered buffer from a small input stage, 20 units
     - 22
     - -0.020
     - 47.3
     - 0.203
     - 1.27
   * - divide-by-two to a 1 MHz pump, 24 units
     - 21
     - 0.742 (divides by 4 to 5)
     - 25.0
     - 0.079
     - 0.736
   * - driver segments enabled by a VOUT detector, 24 units
     - 29
     - -0.001
     - 23.9
     - 0.101
     - 0.651
   * - honest input stages in front of the present buffer, 16 units
     - 38
     - 0.316
     - 46.8
     - 0.097
     - 0.581
   * - bootstrapped gate drive from a rail made inside the buffer, 24 units
     - 45
     - -0.001
     - 24.8
     - 0.130
     - 0.661

Every chain of stages powered from VIN lost its pulses at ss_cold unless it grew by
no more than about 1.5 times a stage, and such a chain costs about twice the gate it
drives at tt. The divide-by-two did not toggle reliably at 0.35 V at ss_cold, and
the segment chains died within the buffer although a lone chain of the same sizes
ran. The bootstrapped buffer worked once it had its rail. With an
ideal rail of -0.35 V on its pull-up gates it gave 1.49 uA at ss_cold and 4.2 uA
into 1.0 V at tt. But the drivers need about 0.85 pC of boosted gate charge each
period, about what one pump stage moves, and a rail generator whose own switches
see only VIN of gate drive could not hold the rail at ss_cold, from 1 pF up to
20 pF. The honest front end is the only candidate that works at every corner, but
it breaks iin_2ua (46.8 uA at tt) and gives less current at ss_cold than the present
buffer. The present buffer is therefore kept, with rows clk_in, en_in, clk_off and
en_off listed in signoff/pending. The variants were run in the build folder and are
not part of the project, and the figures above are copied from their tables.


Gate-boosted phase drivers
--------------------------

The next clock path moves the gates of the phase drivers to a boost rail VB. Before
a buffer was built, the output stage was probed with ideal gate sources (15 ns edges,
10 ns dead time) on a 24-unit pump with 240 um NMOS and 160 um PMOS switches and its
wells, VOUT held at 0.75 V, ss_cold with MIM low. The probe decks are in
benches/sweep/boosted/, and ``python3 benches/sweep/boosted/run.py drive_nmos`` (or
``drive_pmos``) with ``--at`` sweeps runs them on a copy of the pump scaled to 24 units,
with the drawn 24-unit well areas. The figures are from the schematic.

.. list-table:: Current into 0.75 V at ss_cold with an NMOS pull-up (body on the phase) and an NMOS pull-down, both gated from 0 to VB (uA)
   :header-rows: 1

   * - VB (V)
     - pull-up 20 um
     - pull-up 30 um
     - pull-up 40 um
     - pull-up 80 um
   * - 0.70, pull-down 10 um
     - 0.057
     - 
     - 0.088
     - 0.150
   * - 0.80, pull-down 10 um
     - 
     - 0.550
     - 0.623
     - 
   * - 0.85, pull-down 10 um
     - 
     - 0.918
     - 1.007
     - 
   * - 0.90, pull-down 10 um
     - 1.146
     - 
     - 1.332
     - 1.455
   * - 0.90, pull-down 20 um
     - 1.173
     - 
     - 1.366
     - 1.500
   * - 0.95, pull-down 10 um
     - 
     - 1.473
     - 1.515
     - 
   * - 1.00, pull-down 10 um
     - 
     - 1.577
     - 1.600
     - 

An NMOS pull-up has to lift the phase to VIN, so it needs VB of about VIN plus 0.55 V
at ss_cold. Below 0.85 V it collapses. Its gate is small, and at tt with VB of 1.0 V
the 40/10 um stage gives 4.28 uA into 1.0 V for 22.6 uA from VIN (3.89 uA into 1.1 V
for 21.4 uA), the gate charge not counted.

.. list-table:: Current into 0.75 V at ss_cold with a PMOS pull-up (gate 0 to VIN, n-well on VSS) and a boosted NMOS pull-down (uA)
   :header-rows: 1

   * - VB (V)
     - 600 um, pull-down 10 / 20 / 40 um
     - 1000 um, pull-down 10 / 20 / 40 um
   * - 0.65
     - 0.997 / 1.176 / 1.239
     - 1.035 / 1.276 / 1.385
   * - 0.75
     - 1.196 / 1.241 / 1.263
     - 1.329 / 1.397 / 1.429
   * - 0.85
     - 1.228 / 1.251 / 1.261
     - 1.380 / 1.418 / 1.434

The PMOS pull-up tolerates a low rail, but its 3 pF gate is swung from VIN (about
2.1 uA a phase at tt), and the device that lifts that gate at ss_cold is itself a
PMOS of about 120 um whose gate must come from the VB domain.

With stiff phases (VB of 1.3 V, 80/20 um) the same pump gives 1.62, 1.51, 1.37 and
1.06 uA into 0.9, 1.0, 1.1 and 1.2 V at ss_cold. A rail built like the pump therefore
holds about 1.0 V under the 0.5 to 0.7 uA that the boosted gates, the shifters and
the rail's own drivers take, only if it has three stages and a third to a half of the
pump's capacitance. The rail probes in benches/sweep/boosted/ (run by ``run.py`` as
above, ss_cold, schematic, wells biased by ideal sources) show where the drive has to
come from.

.. list-table:: Boost rail probes at ss_cold, output held by a source
   :header-rows: 1

   * - Rail
     - Drive
     - Output
     - Current delivered (nA)
     - VIN current (uA)
   * - three stages, 8 units, 80/53 um
     - VIN inverters, 200/50 um, from sharp VIN-level inputs
     - 1.0 V
     - 203
     - 2.33
   * - same
     - VIN inverters, 400/100 um
     - 1.0 V
     - 351
     - 3.31
   * - same
     - NMOS pull-up and pull-down gated from 0 to 1.0 V, 10/4 um
     - 1.0 V
     - 581
     - 3.44
   * - three stages, 12 units, 120/80 um
     - same, 20/8 um
     - 1.0 V
     - 892
     - 5.24
   * - one stage, 4 pF, 40/40 um
     - ideal phases through 1 kohm
     - 0.6 V
     - 282
     - 
   * - same
     - VIN inverters, 100/25 um, from sharp inputs
     - 0.6 V
     - 191
     - 0.91

A rail clocked from VIN needs inverters of several hundred microns with sharp inputs,
and an honest front end cannot give such inputs at ss_cold. A rail whose drivers are
boosted is stiff, but it has no drive until VB exists. Its own drivers are then the
problem. Eight arrangements were built
around such a rail, and none of them started at ss_cold (doc/failures.rst, Gate-boosted
clock buffer). From every node at 0 V, nothing powered from VIN alone can swing a rail
of several picofarads within the start-up budget, because an NMOS with VIN of gate
drive passes about 11 nA per um at ss_cold, and a rail that is clocked from VB has no
drive until VB exists.

The pieces that work are therefore known: an NMOS output stage on VB of 1.0 V, a
rail of about 8 units on boosted drivers to hold it, a VIN-level input chain with
PMOS at 0.15 of the NMOS width (benches/sweep/boosted/chain.sp) and a capacitive gate
doubler for start-up pull-downs (benches/sweep/boosted/start_rail.sp). What is
missing is a start path that lifts VB from 0 V to about 0.85 V within about 10 us at
ss_cold from VIN-level drive alone, because the pump itself needs about 80 us to
reach READY's threshold once its phases are strong.

The pump was also drawn at 24 units with 240/160 um switches (``layout/iwake_pump.py
--units 24 --nmos-width 240``, with the netlist and well areas to match). That core
measured 278.3 x 474.7 um (0.132 mm2, 0.073 mm2 of MIM and 4236 fF of wiring), was
clean in DRC, matched in LVS and gave a gain of 1.41 on its extraction
(``signoff run signoff/iwake_pump.toml``, run outside CI). With the landed buffer the
larger pump raised the typical VIN current at 2 uA to 26.7 uA and still collapsed at
ss_cold (0.046 V), because the buffer's edges slow further under the larger load
(``signoff sim signoff/iwake.toml startup`` at tt and ss_cold with the 24-unit core
extracted). The resize waits for a buffer that can drive it, so the landed pump stays
at 16 units.

Clamp
-----

The clamp is a stack of three NMOS diodes of 1.5 um, each with its body on its source
in a deep n-well island tied to its drain, so no junction sees more than one diode
drop. A stack of four would need wide devices to clamp at ss_cold, and the spread of
its knee over the corners grows with each diode.

.. list-table:: Clamp alone, DC sweep through 1 kohm, schematic (benches/clamp.sp)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - current at VOUT 1.0 V (nA)
     - 7.3
     - 1.1
     - 50.0
   * - voltage at 0.5 uA (V)
     - 1.501
     - 1.653
     - 1.316
   * - voltage at 1 uA (V)
     - 1.593
     - 1.741
     - 1.418
   * - voltage at 2 uA (V)
     - 1.693
     - 1.835
     - 1.527

The pump's open-circuit VOUT at VIN 0.5 V is 1.61 V at tt, 1.70 V at ss_cold and
1.28 V at ff_hot (schematic pump with the clock buffer, VOUT held, no clamp), so the
clamp only shapes the top of the range, and VOUT stays below 1.90 V at every corner.
Its knee of 0.1 uA lies at about 1.07 V at ff_hot, 1.3 V at tt and 1.5 V at ss_cold.

Discharge switch
----------------

An inverter on EN, powered from VIN, drives the gate of a 150 um NMOS from VOUT to
VSS in its own deep n-well. The switch's p-well is fed from its gate through a 4 um
NMOS gated by VOUT, so it gets forward body bias only while VOUT is charged and draws
nothing from VIN once VOUT is down. A 10 um NMOS on EN clears the body as EN rises.

The same gate also pulls V2 down through a 100 um switch and a 100 um NMOS gated by V2
itself, so the pump's inner stages do not keep their charge for milliseconds at
ss_cold and throw VOUT up on a restart. That NMOS leaves V2 near one threshold
(0.23 V after 50 us at ss_cold, VIN 0.5 V), because a grounded V2 would let the
first two stages leak about 0.6 uA from VIN at ff_hot. A 4 um NMOS on the gate clears
READY while EN is low, because the detector otherwise keeps about 0.08 V on READY
after a fast discharge. At ss_cold it loses to the detector's pull-up until VOUT
has fallen below about 0.5 V, so READY follows VOUT down first.

.. list-table:: Discharge switch alone, schematic (benches/discharge.sp)
   :header-rows: 1

   * - Corner, VIN
     - time to 0.1 V (us)
     - leakage from 1.95 V, EN high (nA)
     - driver current, EN low (nA)
   * - tt, 0.35 V, from 1.1 V
     - 6.38
     - 0.17
     - 0.064
   * - ss_cold, 0.35 V, from 1.1 V
     - 26.1
     - 0.013
     - 0.005
   * - ff_hot, 0.5 V, from 1.9 V
     - 0.24
     - 3.44
     - 1.48

The stand-in is a 57 pF MIM precharged to the starting voltage, which stands for the
20 pF output capacitor and the pump's stored charge. The whole macro's discharge is
judged in the start-up bench with restart = 1 (rows disable_vout and disable_ready).

READY detector
--------------

The detector runs from VOUT alone. A divider of four equal elements, each four
4 um NMOS diodes in series, gives three taps at about 0.11, 0.31 and 0.60 of VOUT.
A reference sink gated by the middle tap (four 40 um NMOS in series) feeds a mirror
of two stacks of 32 PMOS of 0.84 um into the sense node, which two sinks gated by
the lower tap (174 and 148 um) pull down through a cascode. Both sinks run in weak
inversion at the trip, so the NMOS threshold cancels in their current ratio, and
the PMOS enters only as the mirror. Once READY is high, the 148 um sink is switched
off, which sets the hysteresis, and a 48 um tail limit caps the pair's current,
which keeps the standing current at 1.0 V under 100 nA. MIMs across the divider
elements, sized to the division with the sinks' gates as load, keep the taps right
on fast edges. READY's output stage is a stack of eight minimum PMOS against a
32 um NMOS, so that a leaking pull-up cannot lift READY while VOUT is low, and a
50 fF MIM on READY divides down the coupling of a fast VOUT edge.

.. list-table:: READY detector alone, schematic (detector bench in signoff run signoff/iwake.toml)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - rising threshold (V)
     - 0.555
     - 0.570
     - 0.649
   * - falling threshold, slow ramp (V)
     - 0.441
     - 0.486
     - 0.457
   * - hysteresis (mV)
     - 114.2
     - 83.4
     - 192.9
   * - supply current at VOUT 1.0 V (nA)
     - 5.46
     - 0.466
     - 89.6
   * - highest READY below VOUT 0.5 V (V)
     - 0.027
     - 0.036
     - 0.048
   * - READY edges on the rippled ramp
     - 2
     - 1
     - 2
   * - READY falls above VOUT 1.0 V
     - 0
     - 0
     - 1
   * - READY fall after a collapse to 0.4 V (us)
     - none in 59 us
     - none in 59 us
     - none in 59 us

In 30 mismatch samples the rising threshold lies within 0.514 to 0.585 V at tt,
0.526 to 0.610 V at ss_cold and 0.629 to 0.689 V at ff_hot, and the hysteresis is at least
88.8, 68.3 and 163.9 mV. The standing current at 1.0 V reaches 101 nA in one ff_hot
sample, against the plan's budget of 100 nA, which ready_iq checks at the nominal
device only. The first detector's rising threshold had a sigma
of 36 mV at tt and reached 0.494 to 0.688 V at ss_cold and 0.735 V at ff_hot. The
sizes were chosen from the attempts below, each a schematic run of the detector
bench with 30 samples at the corner named, or a single nominal run.

.. list-table:: Detector sizing attempts (detector bench, schematic)
   :header-rows: 1

   * - Attempt
     - Change from the first detector
     - Result
   * - A
     - mirror PMOS four times wider
     - tt samples 0.556 to 0.650 V (sigma 21 mV), one never falls
   * - B
     - divider four times wider
     - tt samples 0.495 to 0.658 V (sigma 35 mV)
   * - C
     - reference and lower sinks four times wider
     - tt samples 0.534 to 0.659 V (sigma 26 mV), two never fall
   * - A and C
     - both
     - ss_cold samples 0.556 to 0.650 V, ff_hot 0.651 to 0.711 V
   * - A and C, sinks 206 and 170 um
     - lower ratio
     - nominal 0.574, 0.586 and 0.646 V, hysteresis 201 mV at tt
   * - A and C, sinks 290 and 86 um
     - less hysteresis
     - ss_cold 0.531 to 0.627 V, ff_hot 0.618 to 0.680 V, but 3 of 10 tt samples never fall
   * - C, mirror of 32 PMOS of 0.84 um, sinks 290 and 86 um
     - mirror matched with the first one's leakage
     - nominal 0.578, 0.589 and 0.679 V, hysteresis 56 and 37 mV at tt and ss_cold
   * - C, mirror of 32 PMOS of 0.84 um, sinks 204 and 172 um
     - as above with more hysteresis
     - tt 0.540 to 0.607 V, ss_cold 0.547 to 0.630 V, ff_hot 0.659 to 0.718 V
   * - as above, sinks 166 and 140 um
     - threshold about 30 mV lower
     - tt 0.506 to 0.578 V, ss_cold 0.519 to 0.604 V, ff_hot 0.619 to 0.679 V
   * - as above, sinks 174 and 148 um (kept)
     - centred in the window
     - see the figures above
   * - sinks 204 and 172 um, with an off PMOS stack from VOUT to the sense node
     - trim for ff_hot
     - ff_hot threshold only 12 mV lower, and READY no longer falls at tt

The wider mirror lowered the rising threshold at ff_hot through its leakage, but
the same leakage held READY high once the pair was limited, so the kept mirror has
the first one's leakage and more area. The threshold still rises with temperature
by about 80 mV from ss_cold to ff_hot, so the sinks were sized to centre the whole
spread of corners and samples, 0.514 to 0.689 V, in the window.
READY does not fall within 10 us of a collapse from 0.8 to 0.4 V, and at ss_cold it
does not fall on the rippled ramp, because the pair carries picoamperes once the
tail limit is in (doc/failures.rst). Above about 1.75 V at ff_hot READY drops and
rises again, where the reference sink reaches strong inversion. All of these are
listed in signoff/pending.

Crossing runs
-------------

``make crossings`` runs each block's shortest bench once at four crossings of the
specification's ranges, outside CI: ss at 0 C with nominal passives, ff at 70 C at
VIN 0.35 V, ss at 0 C with res and cap high, and ff at 70 C at VIN 0.5 V with res and
cap low. The pump is its extracted core. The figures are from that run, and the
detector's from a rerun after the divider MIMs were resized.

.. list-table:: Crossing runs (make crossings, pump extracted, other blocks schematic)
   :header-rows: 1

   * - Block, figure
     - ss, 0 C, nominal
     - ff, 70 C, 0.35 V
     - ss, 0 C, passives high
     - ff, 70 C, 0.5 V, passives low
   * - clock buffer, slowest phase edge (ns)
     - 94.9
     - 45.3
     - 95.6
     - 39.6
   * - clock buffer, EN current (uA)
     - 0.025
     - 1.95
     - 0.033
     - 7.67
   * - pump, gain of forward body bias
     - 1.47
     - 1.15
     - 1.47
     - 1.12
   * - clamp, VOUT at 1 uA (V)
     - 1.74
     - 1.42
     - 1.74
     - 1.42
   * - discharge, time to 0.1 V (us)
     - 28.7
     - 2.07
     - 31.2
     - 0.233
   * - READY rising threshold (V)
     - 0.590
     - 0.680
     - 0.591
     - 0.680
   * - READY hysteresis (mV)
     - 84.4
     - 205.6
     - 84.9
     - 205.5
   * - VIN current with EN low (uA)
     - 0.0003
     - 0.300
     - 0.0003
     - 0.495

No block stops working at a crossing. The gain of forward body bias falls to 1.12
to 1.15 at the fast crossings, below the 1.3 that the specification asks at the slow
corner and 0 C, because the switches there need little body bias. That case is
listed in signoff/pending. At the slow crossings the EN-low current is 0.26 to
0.30 nA, and signoff reads such a figure in microamperes as a possible unit error,
so those two leakage runs end as not measured. READY's misses at the crossings are
those of the CI corners (no fall on the rippled ramp at ss, a drop at high VOUT
at ff).

Benches
-------

Every bench is a plain ngspice deck in benches/ that feeds VIN from {vdd} through
200 ohm and drives CLK at 2 MHz with 10 ns edges through 1 kohm. The start-up and
leakage decks write their waveforms with ``wrdata``, and a Python script beside each
deck (benches/startup_figures.py, benches/leakage_figures.py,
benches/detector_figures.py, on benches/measure.py) turns them into figures. The
scripts fail on a missing or garbled waveform, and tests/ checks them on waveforms
with known answers.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit and stimulus
     - Figures
   * - startup
     - Whole macro. EN rises at 5 us with a 1 us edge. VOUT is loaded by 20 pF
       and a 4:1 transistor mirror that sinks {iload}, and READY drives an
       inverter on VOUT. With restart = 1, EN falls after tsettle, stays low for
       50 us and rises again.
     - vout_v, settle_mv, vout_peak_v, ripple_mv, iin_ua, ready_v, ready_us,
       ready_early_v, ph_edge_ns, vaux_fwd_v, and with restart vout_off_v,
       ready_off_v, ready_early_restart_v, vaux_fwd_restart_v, ready_restart_us
   * - fbb
     - Clock buffer, pump and wells beside a second buffer and the reference
       pump with its wells, each VOUT held at 0.6 V
     - i_fbb_ua, i_ref_ua, gain
   * - detector
     - iwake_ready alone, VOUT ramped from 0 to 1.95 V and back through 1 kohm,
       a fast start, a hold at 1.0 V, and a second run through the thresholds with
       65 mV of 2 MHz ripple
     - rise_v, fall_v, hyst_mv, iq_na, ready_low_v, ready_edges
   * - leakage
     - Whole macro with EN low and CLK running, from an operating point, 60 us,
       and a lone clock buffer on its own feed
     - iin_ua, drift_na, buffer_ua

The stated precharge of the start-up bench is every node at 0 V at time 0, with VIN
and CLK applied and EN low. The figures are taken as follows. vout_v, ready_v and
iin_ua are means over the last 10 us before EN falls (or the end of the run).
settle_mv is the change of mean VOUT between the last two 10 us windows.
ripple_mv is VOUT's peak to peak over the last 1 us. ready_us runs from EN crossing
half of VIN to READY crossing half of VOUT, read only while VOUT is at 0.5 V or
more, so that a READY leaking up with a low VOUT does not count. ready_early_v is the highest READY
before VOUT first reaches 0.5 V. ph_edge_ns is the slowest 10 to 90% edge of PH1 and
PH2 over the last 2 us. vaux_fwd_v is the largest forward bias of stage 3's n+ nodes
(A3, B3 and V2) against their island, which follows VAUX.
