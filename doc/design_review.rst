IWAKE design review
===================

The plan was reviewed before design work by reading it against the specification,
with every current worked by hand from the kit's device cards. A second reading of
the plan added three cases. No limit was eased for any finding. The table keeps
each failing case, its severity, the fix and the row or run that covers it. Rows
named here are rows of ``signoff run signoff/iwake.toml``. Rows not met yet are on
signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain inverter at ss_cold and VIN 0.35 V driving a copy of itself needs
       about 0.45 us for an edge, longer than the 250 ns half-period, so the phases
       lose swing.
     - high
     - Every device of the clock path gets forward body bias while EN is high.
     - ph_edge at ss_cold (startup bench), vout_1ua and function at ss_cold
   * - With EN low at ff_hot and VIN 0.5 V, an off PMOS leaks about what an on PMOS
       gives at ss_cold, so a parked final driver leaks several uA.
     - high
     - Every buffer stage is gated through an NMOS footer and parks at VIN, so only
       off NMOS hold VIN off.
     - leak_off at ff_hot. The leakage bench prints the buffer's share (buffer_ua)
       from a second, lone buffer.
   * - 4 pF flying capacitors at ss_cold and 1 uA peak near 0.45 uA at any switch
       width, because the switches act as current sources.
     - high
     - Capacitors and switches are sized together from a sweep at ss_cold
       (``make sweep``).
     - vout_1ua and ready_time at ss_cold, and the sweep in the design notes
   * - A plain stack of two NMOS diodes as READY's threshold spans about 0.3 V over
       the corners and draws up to 1.2 uA at VOUT 1.0 V.
     - high
     - The threshold is referenced to NMOS devices, and the PMOS threshold enters
       only as a difference.
     - ready_rise, ready_rise_mc
   * - READY's first stage never reaches a rail, so at ff_hot it draws its crossover
       current, the pump sags below the threshold and READY oscillates.
     - high
     - The first stage is starved by series stacks.
     - ready_iq (detector bench, every corner), vout_1ua and function at ff_hot
   * - At ff_hot a leaking READY pull-up wins over an NMOS with little gate drive,
       so READY follows VOUT up to 0.2 to 0.3 V during start-up.
     - high
     - READY's output stage is a minimum PMOS against a much wider NMOS.
     - ready_start, ready_low (detector bench)
   * - A load that holds VOUT between READY's thresholds at VIN 0.5 V gives about
       65 mV of ripple, more than a 45 mV hysteresis, so READY toggles at 4 MHz.
     - medium
     - The hysteresis exceeds the ripple, or the sense node is filtered.
     - ready_edges (detector bench, a rippled ramp)
   * - Oversized switches make the pump capacitance-limited, so forward body bias
       gains only 1.25 to 1.43 at VOUT 0.6 V, against a limit of 1.3.
     - medium
     - The switches are sized to a window and VOUT margin comes from capacitance.
     - fbb_gain, and the gain against switch width in the sweep
   * - A two-point Thevenin model misses the knee of the pump's curve by about
       140 mV.
     - medium
     - The model tabulates the pump's current at six held VOUT for each VIN and
       corner and solves the current balance.
     - model_vout (the model is not built yet, see signoff/pending)
   * - While VOUT lags V2, the stage-3 n+ junctions see up to about 2 VIN of forward
       bias against VAUX, and VAUX sags.
     - low
     - The auxiliary stage is sized for the sag, and the well devices stay on A3
       and B3 in every bench.
     - vaux_fwd_v and vaux_fwd_restart_v, printed by the startup bench
   * - The detector bench swept VOUT only to 1.2 V, short of the 1.7 V that the
       model needs at VIN 0.5 V.
     - low
     - The detector bench sweeps to 1.95 V.
     - detector bench
   * - No bench lowered EN on a charged VOUT, so a dead discharge switch passed
       every row, and the restart was never run.
     - high
     - The startup bench, with restart = 1, settles, lowers EN for 50 us and raises
       it again.
     - disable_vout, disable_ready, restart_ready_time, vaux_fwd_restart_v
   * - In a fast unloaded start at VIN 0.5 V, READY's output gate can lag VOUT, so
       READY follows VOUT up before VOUT reaches 0.5 V. The locked ready_start row
       runs only at VIN 0.35 V and 1 uA.
     - high
     - The detector's pull-up path is sized for that VOUT slope.
     - ready_start_fast and restart_ready_start at every corner
   * - A model tabulated only at the VIN values where it is checked never tests its
       interpolation, and the switch current grows by a factor of e for about 37 mV
       of VIN at ss_cold.
     - medium
     - The model's comparison must include VIN values absent from its table, at
       least one between 0.35 and 0.42 V, and interpolate the current
       logarithmically in VIN.
     - model_vout (the model is not built yet, see signoff/pending)

Cases found while building
--------------------------

Two cases were found by simulation after the plan's review, and one changed the
plan's body connections. That change has not yet had a review of its own by
readers outside the design work, which the specification asks for an
architecture change.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Start-up from every node at 0 V at ss_cold. The first falling phase kicks
       the top plates to about -VIN, each stage's NMOS drains the node below it,
       and V(k) ends below V(k-1). An NMOS island on V(k) is then reverse-biased
       against its source and the stage stops, even with no load (V2 held at
       0.07 V). The plan's review had judged this start-up sound.
     - high
     - Each island takes the higher of V(k-1) and V(k) through a cross-coupled
       PMOS selector, and small PMOS peak followers from the top plates lift it
       at start-up. In operation the island still sits on the stage's output,
       within 10 mV of V(k) at ss_cold.
     - vout_1ua and function at tt and ff_hot, vout_max, ready_start_fast and
       the restart rows at every corner
   * - The pump's current at ss_cold. The plan expected 1.3 uA at VOUT 0.85 V from
       10 to 14 pF. The switches are current sources whose current falls steeply
       with the top-plate swing, so widening them stops paying at a top-plate
       share of 10 to 15%, and the current grows only about linearly with the
       capacitance. At 12 pF the pump gives about 0.3 to 0.45 uA.
     - high
     - None that fits the plan's area. About 30 pF or more for each flying
       capacitor would be needed. Three sizing attempts are recorded.
     - vout_1ua, function and ready_time at ss_cold, listed in signoff/pending
