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
