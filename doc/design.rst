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

Pump sizing sweep
-----------------

The flying capacitors and the switches were sized together at ss_cold and VIN
0.35 V by ``make sweep`` (benches/sweep/sweep.py with the deck
benches/sweep/hold.sp). Each point holds VOUT at 0.85 V and at 0.6 V and runs
200 us. The pump and its well devices are the schematic, but PH1 and PH2 come from
bench sources at VIN swing with 60 ns edges through 300 ohm, standing in for the
clock buffer. The reference pump is run the same way for the gain at 0.6 V. Each
current is the mean over the last ten periods. The table below is that run's
output for the first-pass pump, before the start-up selector of the NMOS islands
was added. C is the number of 1 pF units in each flying capacitor.

.. list-table:: Pump current at ss_cold, VIN 0.35 V, stand-in phases (schematic)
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
     - 0.316
     - 0.242
     - 0.189
     - 1.28
     - 0.10
   * - 8
     - 80
     - 320
     - 0.225
     - 0.249
     - 0.137
     - 1.82
     - 0.14
   * - 8
     - 80
     - 480
     - 0.158
     - 0.183
     - 0.096
     - 1.90
     - 0.18
   * - 8
     - 160
     - 160
     - 0.347
     - 0.232
     - 0.209
     - 1.11
     - 0.16
   * - 8
     - 160
     - 320
     - 0.262
     - 0.278
     - 0.161
     - 1.73
     - 0.20
   * - 8
     - 160
     - 480
     - 0.192
     - 0.217
     - 0.118
     - 1.83
     - 0.24
   * - 8
     - 240
     - 160
     - 0.309
     - 0.202
     - 0.186
     - 1.08
     - 0.21
   * - 8
     - 240
     - 320
     - 0.244
     - 0.240
     - 0.149
     - 1.60
     - 0.25
   * - 8
     - 240
     - 480
     - 0.183
     - 0.204
     - 0.114
     - 1.80
     - 0.29
   * - 8
     - 360
     - 160
     - 0.235
     - 0.156
     - 0.142
     - 1.10
     - 0.29
   * - 8
     - 360
     - 320
     - 0.193
     - 0.183
     - 0.119
     - 1.54
     - 0.33
   * - 8
     - 360
     - 480
     - 0.149
     - 0.164
     - 0.094
     - 1.75
     - 0.37
   * - 12
     - 80
     - 160
     - 0.447
     - 0.310
     - 0.266
     - 1.17
     - 0.07
   * - 12
     - 80
     - 320
     - 0.358
     - 0.387
     - 0.216
     - 1.80
     - 0.10
   * - 12
     - 80
     - 480
     - 0.280
     - 0.315
     - 0.169
     - 1.86
     - 0.12
   * - 12
     - 160
     - 160
     - 0.546
     - 0.334
     - 0.334
     - 1.00
     - 0.11
   * - 12
     - 160
     - 320
     - 0.470
     - 0.412
     - 0.286
     - 1.44
     - 0.13
   * - 12
     - 160
     - 480
     - 0.378
     - 0.414
     - 0.232
     - 1.78
     - 0.16
   * - 12
     - 240
     - 160
     - 0.522
     - 0.320
     - 0.333
     - 0.96
     - 0.14
   * - 12
     - 240
     - 320
     - 0.485
     - 0.372
     - 0.295
     - 1.26
     - 0.17
   * - 12
     - 240
     - 480
     - 0.399
     - 0.422
     - 0.245
     - 1.72
     - 0.20
   * - 12
     - 360
     - 160
     - 0.458
     - 0.279
     - 0.290
     - 0.96
     - 0.19
   * - 12
     - 360
     - 320
     - 0.440
     - 0.322
     - 0.268
     - 1.20
     - 0.22
   * - 12
     - 360
     - 480
     - 0.370
     - 0.365
     - 0.228
     - 1.60
     - 0.25
   * - 16
     - 80
     - 160
     - 0.537
     - 0.351
     - 0.317
     - 1.11
     - 0.05
   * - 16
     - 80
     - 320
     - 0.459
     - 0.486
     - 0.274
     - 1.77
     - 0.07
   * - 16
     - 80
     - 480
     - 0.380
     - 0.421
     - 0.229
     - 1.84
     - 0.09
   * - 16
     - 160
     - 160
     - 0.664
     - 0.403
     - 0.427
     - 0.94
     - 0.08
   * - 16
     - 160
     - 320
     - 0.641
     - 0.494
     - 0.389
     - 1.27
     - 0.10
   * - 16
     - 160
     - 480
     - 0.546
     - 0.583
     - 0.333
     - 1.75
     - 0.12
   * - 16
     - 240
     - 160
     - 0.674
     - 0.408
     - 0.453
     - 0.90
     - 0.11
   * - 16
     - 240
     - 320
     - 0.702
     - 0.493
     - 0.426
     - 1.16
     - 0.13
   * - 16
     - 240
     - 480
     - 0.609
     - 0.587
     - 0.373
     - 1.57
     - 0.15
   * - 16
     - 360
     - 160
     - 0.638
     - 0.382
     - 0.429
     - 0.89
     - 0.14
   * - 16
     - 360
     - 320
     - 0.689
     - 0.458
     - 0.419
     - 1.09
     - 0.17
   * - 16
     - 360
     - 480
     - 0.610
     - 0.492
     - 0.374
     - 1.31
     - 0.19

The switches work as current sources limited by their gate drive. A wider NMOS
adds about 5 fF/um to the top plate, which lowers the swing, and the current falls
steeply with the swing. At each capacitance the current therefore peaks at a
top-plate share of about 10 to 15%, and the peak grows about linearly with the
capacitance (0.35, 0.55 and 0.70 uA at 8, 12 and 16 pF). The chosen point is 12 pF
with 160 um NMOS and 320 um PMOS, which gives a gain of 1.44 at 0.6 V with stand-in
phases. Wider PMOS raise the gain because each NMOS well tied to its own stage's
output is positive feedback on that output, and a weak PMOS let V2 collapse to
0.31 V with VOUT held at 0.6 V.

The plan expected 1.3 uA at VOUT 0.85 V from 10 to 14 pF. The sweep gives 0.47 uA
at the chosen point, and 0.34 uA with the real clock buffer. By the trend above,
1.3 uA at ss_cold would need about 30 pF for each flying capacitor, about 180 pF of
MIM (0.09 mm2), beyond the plan's core area of 0.06 mm2.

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
