IWAKE datasheet
===============

IWAKE is a cold-start charge-pump macro on SKY130 for the power-management chip of
a thermoelectric or low-voltage solar harvester. From a harvester input of 0.35 to
0.5 V and a 2 MHz clock at VIN swing, it pumps VOUT high enough to run a boost
converter's controller until the converter can supply itself, and raises READY
once VOUT is usable.

Inside are three cross-coupled voltage doublers whose switches all run with forward
body bias, an auxiliary stage that gives the last NMOS pair an unloaded copy of VOUT
as body bias, a clock buffer powered from VIN, a three-diode output clamp, an
EN-gated discharge switch and a READY detector powered from VOUT.

Every figure in this datasheet names where it comes from:

- **E**: a transistor simulation of the whole macro, or of the drawn pump core
  alone, with the pump core as its extracted layout (capacitances of the drawn
  core, from Magic) and the other blocks as schematics with junction areas and
  estimated wire loads;
- **S**: a transistor simulation of a block's schematic alone;
- **M**: the Python model (model/iwake_model.py), whose parameters come from block
  runs at the same corner in the same sign-off run.

Unless a table says otherwise, the figures come from one run of
``signoff run signoff/iwake.toml`` and ``signoff run signoff/iwake_pump.toml``, whose
commit is named in the results table's heading.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VIN
     - power
     - 0.35 to 0.5 V
     - Harvester input. Feeds the first pump stage, the clock buffer and the
       discharge gate driver.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate.
   * - CLK
     - input
     - VIN swing, 2 MHz
     - Pump clock. Drive it from a small gate powered from VIN; see Integration.
   * - EN
     - input
     - VIN swing
     - High runs the pump. Low parks both phases at VIN, discharges VOUT and the
       second stage, and clears READY.
   * - VOUT
     - output
     - 0 to 1.95 V
     - Pumped output. Needs 20 pF to VSS outside the macro; the controller's load
       hangs here.
   * - READY
     - output
     - VOUT swing
     - High once VOUT has crossed the rising threshold (0.50 to 0.70 V), low again
       below the falling threshold.

The top level is spice/iwake.spice, subcircuit ``iwake VIN VSS CLK EN VOUT READY``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - VIN
     - 0.35 to 0.5 V
     - Benches feed it through 200 ohm, a harvester's source resistance.
   * - Clock
     - 2 MHz, VIN swing, 10 ns edges
     - Benches feed it through 1 kohm.
   * - Temperature
     - 0 to 70 C
     - CI's corners: tt at 27 C, ss at 0 C, ff at 70 C.
   * - Output capacitance
     - 20 pF
     - Outside the macro. The ripple figures assume it.
   * - Load
     - up to 1 uA at VIN 0.35 V
     - See VOUT against load for what each corner holds.

The CI corners are tt (tt, VIN 0.35 V, 27 C, nominal passives), ss_cold (ss, VIN
0.35 V, 0 C, MIM and poly low) and ff_hot (ff, VIN 0.5 V, 70 C, MIM and poly high).
A row that names its own VIN runs at that VIN at every corner.

Integration
-----------

- **Clock and enable.** CLK drives the clock buffer's splitter and its phase-1
  drivers directly, and the bench's CLK source delivers 7.0 to 8.4 uA over the
  corners; EN feeds the clock buffer's p-well through 20 kohm and delivers 0.44 to
  2.0 uA. The specification asks 0.2 uA of each, and these rows are unmet (see
  Unmet rows). The gate that drives CLK and EN must be powered from VIN and sized
  for these currents. Counted with VIN, these take the typical input at 2 uA to
  31.7 uA, above the specification's 25 uA.
- **Output capacitor.** Place 20 pF from VOUT to VSS. The ripple figures and the
  model's ripple assume it.
- **Load.** The last table under Electrical characteristics gives, by the model,
  the largest constant load with which a start-up from 0 V reaches 0.75 V at each
  corner and VIN. At VIN 0.35 V it is 2.37 uA at tt and 0.34 uA at ss_cold (model
  bench of the run at commit 3bce507), so at the slow corner and 0 C a 1 uA load
  pulls VOUT down to a few tens of millivolts; from VIN 0.38 V up the pump carries
  1 uA there. Keep the controller's draw below that table's figure at your worst
  corner and lowest VIN.
- **Clamp.** With no load VOUT rises to the clamp's level, 1.46 to 1.77 V over the
  corners at VIN 0.5 V (row vout_max), below the 1.95 V limit.
- **READY.** The detector is powered from VOUT and draws under 100 nA at VOUT 1.0
  V (row ready_iq). While a slow VOUT ramp is below 0.5 V, READY stays under 0.05 V
  (row ready_low); read it as a logic level only once VOUT is above 0.5 V. It does
  not fall promptly after a collapse of VOUT (see Unmet rows).
- **Disable.** EN low parks both phases at VIN, discharges VOUT below 0.1 V within
  50 us and clears READY (rows disable_vout and disable_ready). The VIN current with EN low is under 1 uA at ff_hot.

Electrical characteristics
--------------------------

The tables below are written by doc/results.py from the two sign-off runs'
reports and run folders. The first two give every row of the specification and
of the project: its condition, limit, the figure at each corner (a range where a
row has mismatch samples), the worst figure, the source and the status. A dash
marks a corner at which the row is not run, and "none" a run that gave no value.
A stretch row gates nothing. The third compares the model with the whole macro, and the last
gives the load that a start-up carries to 0.75 V.

.. include:: results.rst

The model
---------

model/iwake_model.py balances the pump's current against the load and the output
blocks' currents:

- **Pump.** The pump's mean current into VOUT, held at fixed multiples of VIN
  (0.1 to 3.9 VIN) at VIN 0.35, 0.40, 0.45 and 0.5 V, interpolated by PCHIP in VOUT
  and, across VIN, by PCHIP in the logarithm of the current. VOUT is held through an
  inductor beside the 20 pF, so that it ripples as in use and only its mean is held.
- **Clamp, READY detector, discharge switch and load sink.** Each is its own
  current curve against VOUT; the clamp's is interpolated in the logarithm of its
  current.
- **Balance (droop).** VOUT settles where the pump's current first equals the
  sum of the load and the output blocks' currents, scanning up from 0 V as a
  start-up does.
- **Ripple.** Each half period's delivered charge plus the charge exchanged at the
  clock edges, divided by the output capacitance.

benches/model.py makes these runs at each corner and compares the model's VOUT
with the whole macro's transistors at 1 uA and VIN 0.35, 0.38 and 0.5 V, of which
0.38 V is not in the pump table. Its largest distance is row model_vout: 5.1 mV at
tt, 13.4 mV at ss_cold and 7.8 mV at ff_hot, against 30 mV (model bench of the run
at commit 3bce507; the third table under Electrical characteristics gives each
point and the ripple beside the transistors').

To use the model on a run's parameters::

    import sys; sys.path.insert(0, "model")
    import iwake_model
    macro, data = iwake_model.load("build/signoff/iwake/spec/model/tt/model_parameters.json")
    macro.settle_v(0.42, 0.5)         # VOUT at VIN 0.42 V and 0.5 uA
    macro.ripple_mv(0.42, 0.5, 20.0)  # its peak-to-peak ripple with 20 pF

Curves
------

.. figure:: iwake_vout_load.png

   VOUT against load at VIN 0.35, 0.42 and 0.5 V at each corner (M, lines), and the
   whole macro's transistors at 1 uA (E, circles). Its footer names the run.

.. figure:: iwake_pump_current.png

   The pump's current into VOUT against VOUT (M, lines through the table's
   points, which are E), and the clamp's, READY detector's and discharge switch's
   current drawn from VOUT (S). Its footer names the run.

Drawn pump core
---------------

.. figure:: iwake_pump_layout.png

   The pump core and its unit MIM array, drawn by layout/iwake_pump.py.

The core measures 263.5 by 330.7 um (0.0871 mm2). ``signoff run
signoff/iwake_pump.toml`` checks it: DRC in KLayout and Magic, LVS in netgen against
spice/iwake_pump.spice, and fbb_gain on its extraction. The results table gives that
run's verdict.

Crossing corners
----------------

``make crossings`` runs each block's shortest bench at four crossings of the
specification's ranges, outside CI. Its figures and the run that made them are in
the design notes, section Crossing runs. No block stops working at a crossing;
the gain of forward body bias is 1.12 to 1.15 at the two fast crossings, where the
specification asks 1.3 at the slow corner and 0 C only.

Unmet rows
----------

signoff/pending lists every row not met, with its best figure and its reason, and
``make test`` prints it. In short:

- **VOUT at ss_cold.** vout_1ua, function, ready_time and ph_edge fail at ss_cold
  only. The clock buffer's pull-downs have VIN of gate drive, so the pump gives
  about 0.5 uA into 0.75 V at the slow corner and 0 C and VOUT collapses under 1 uA.
  The pump's sizing (three attempts) and five clock paths, over 150 variants, are
  recorded in the design notes, sections Attempts on VOUT at ss_cold and Clock path
  comparison.
- **Input currents.** clk_in, en_in, clk_off and en_off: CLK and EN drive the
  buffer directly (see Integration). The honest input stage that meets 0.2 uA costs
  46.8 uA of VIN current at tt, which breaks iin_2ua. iin_all: counted with what
  CLK and EN draw, the typical input at tt and 2 uA is 31.7 uA against 25 uA (VIN
  23.6 uA at 2 uA, CLK 7.6 and EN 0.5 uA read at 1 uA; run at commit 3bce507,
  extracted core).
- **READY after a collapse.** ready_fall, ready_edges at ss_cold and
  ready_drops_high at ff_hot, from the detector bench alone.
- **ready_0v30** (stretch): at VIN 0.30 V VOUT settles at 0.530 V at tt, below
  READY's rising threshold of 0.555 V (design failures, READY at VIN 0.30 V).

Files
-----

- spice/: one subcircuit a block, and the top level.
- benches/: the ngspice benches and their figure readers; benches/model.py is the
  model's bench.
- model/: the model and model/curves.py, which draws the two curves above
  (``make curves`` after a sign-off run).
- layout/: the pump core's drawing script and its picture.
- doc/design.rst, doc/design_review.rst, doc/failures.rst: design notes, reviews and
  failures.
