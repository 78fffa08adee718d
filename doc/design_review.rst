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
plan's body connections. That change was reviewed with the later ones, in the
last table below.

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

Review of the first landing
---------------------------

The landed schematic was read and run as a designer would, and each finding below
was measured on it with ``signoff sim`` of the named deck at one corner. Figures
after a fix are from ``signoff run signoff/iwake.toml`` with the pump core
extracted, unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The clock source powers the clock buffer. CLK drives about 4000 um of gate
       (7.7 uA delivered at tt, 8.7 uA at ff_hot with EN low), and EN feeds the
       p-well through 20 kohm (up to 7.7 uA at ff_hot).
     - high
     - Not fixed. An input stage on each pin that meets 0.2 uA was built and works
       at every corner, but its taper costs 46.8 uA at tt, which breaks iin_2ua, and
       it gives 0.316 uA into 0.75 V at ss_cold against 0.544 uA today.
     - clk_in, en_in, clk_off, en_off, listed in signoff/pending
   * - The pump at ss_cold is limited by its phases, and the buffer's weak
       pull-downs make each stage conduct backward at every edge.
     - high
     - Not fixed. Five clock paths were compared on one sweep (tapered, divide-by-two,
       VOUT-gated segments, bootstrapped gate drive, honest input stages), and none
       reached 1.1 uA into 0.75 V at ss_cold within the tt input budget. The NMOS at
       ss_cold gives 10.6 nA/um at a gate drive of VIN, and chains powered from VIN
       lose their pulses.
     - vout_1ua, function, ready_time and ph_edge at ss_cold, listed in
       signoff/pending, and the clock path comparison in the design notes
   * - READY stays high after VOUT has collapsed, for milliseconds at ss_cold.
     - high
     - Not fixed. The cause was traced to the cascode, which is cut off after a
       collapse, and to sinks that carry picoamperes at ss_cold. No sizing of this
       detector reaches 10 us within the 100 nA standing current.
     - ready_fall (new, every corner) and ready_edges, listed in signoff/pending
   * - READY's rising threshold has no room for mismatch at the corners (0.686 V
       at ff_hot, sigma 36 mV at tt).
     - medium
     - The mirror stacks were made twice as long and twice as wide, and the
       comparison sinks four times as wide. The sigma at tt fell to 17 mV. The
       threshold still rises by about 80 mV from ss_cold to ff_hot, so the sinks
       were sized to centre every corner and sample in the window: 0.514 to
       0.689 V over 90 samples.
     - ready_rise_mc_corners and ready_hyst_mc_corners (new, 30 samples at ss_cold
       and ff_hot), ready_rise_mc
   * - After EN falls, V2 and the stage-3 island stay charged, and a restart throws
       VOUT up at 0.7 V/us, lifting READY to 0.131 V at ss_cold.
     - medium
     - The discharge gate pulls V2 down through a switch and an NMOS gated by V2, to 0.23 V
       after 50 us at ss_cold, and clears READY while EN is low. The restart
       peak of READY is 0.037 V at ss_cold and 0.091 V at tt, against 0.1 V.
     - restart_ready_start and disable_ready at every corner; v2_off_v is printed
   * - With EN low, the island selectors and peak followers pass 0.3 to 0.38 uA
       each at ff_hot, and the pump and wells draw 0.385 uA.
     - low
     - Each follower is two PMOS in series. The pump and wells now draw about
       0.30 uA there. The V2 path adds about 0.07 uA, and leak_off reads 0.49 uA.
     - leak_off at ff_hot
   * - make sim stopped with "at.vdd takes numbers", and CI ran only make test.
     - low
     - Each parameter takes its own ``--at``, and .ci/run runs make sim before
       make test.
     - .ci/run

Review of the changes made while building
-----------------------------------------

A reviewer who had no part in the design read the specification, the plan and a
list of the changes (island selectors and stacked peak followers, the discharge of
V2, READY cleared with EN low, the drawn pump core, the READY detector's new
sizes), and ran scratch copies of the benches. The selectors, the V2 discharge and
the drawn core were found sound: the extracted macro starts from every node at 0 V
at ss_cold, restarts at ss_cold and ff_hot, no device sees more than 1.95 V, and the
extracted gain of forward body bias is 1.47. Mismatch at ss_cold and tt, DRC, LVS,
the clock buffer and the clamp were not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The wider READY sinks load the divider taps, whose MIMs were not resized, so
       the taps lag a start-up ramp. On the tt start-up waveform READY rose at
       VOUT 0.781 V (0.689 V before the change), and at 0.958 V at ss_cold.
     - high
     - The tap MIMs were resized for the new gate loads. On the same waveforms
       READY now rises at 0.648 V at tt and 0.778 V at ss_cold (scratch run of the
       detector alone). No row yet reads READY's rise on a start-up-speed ramp.
     - ready_time at tt and ff_hot
   * - The rising threshold still reaches 0.718 V in one of 30 samples at ff_hot.
     - high
     - The lower sinks were narrowed to 174 and 148 um, which centres the spread:
       0.514 to 0.585 V at tt, 0.526 to 0.610 V at ss_cold and 0.629 to 0.689 V at
       ff_hot.
     - ready_rise_mc_corners, ready_rise_mc
   * - At ss_cold with VOUT held at 1.0 V, the 4 um NMOS that clears READY with EN
       low loses to the detector's pull-up, and READY falls only once VOUT is
       below 0.48 V. Its comment claimed otherwise.
     - low
     - The comment was corrected. Clearing the detector's sense node instead would
       work at every corner, but no row asks for READY low while VOUT is still
       charged, so it was not built.
     - disable_ready, restart_ready_start
   * - The V2 hold device was described as a diode, but its gate is on V2.
     - low
     - The description was corrected. It stops V2 near one threshold as intended.
     - v2_off_v, leak_off
   * - The islands are not discharged with EN low (0.47 to 0.57 V after 50 us at
       ss_cold), although the change list said so.
     - low
     - The wording was corrected. A restart from there is faster, which no row
       limits.
     - restart rows

Review of the gate-boosted phase drivers
----------------------------------------

The plan's revision for the slow corner moves the phase drivers' gates to a boost
rail VB. Before any buffer was built, one outside reviewer estimated five cases by
hand from the specification and the plan, and each was then probed with ideal gate
waveforms on the landed schematic pump. The buffer itself has not been made to work
yet (doc/failures.rst, Gate-boosted clock buffer), so the runs listed here are probes
and bench runs of the landed design, and no row of the new buffer exists.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The typical budget at 2 uA. Two 1000 um PMOS pull-ups take about 3.8 uA of
       gate charge and leak about 4 nA/um with forward body bias, so iin_2ua can pass
       25 uA.
     - high
     - An all-NMOS output stage was probed instead of the PMOS pull-ups, since its
       gates are small. At tt with VB of 1.0 V and 40/10 um devices the 24-unit pump
       gives 4.28 uA into 1.0 V for 22.6 uA from VIN, gate charge not counted
       (benches/sweep/boosted/drive_nmos.sp). The start-up bench at tt and 2 uA was
       not run with a boosted buffer, because none works. The landed design now
       settles for 300 us at 2 uA and draws 23.6 uA there.
     - iin_2ua and settle_2ua. iin_all is missed: 31.7 uA with CLK and EN
       (signoff/pending).
   * - The rail's level. Into 0.75 V the pump's current falls from 1.41 to 0.82 uA
       as the boosted gates fall from 0.65 to 0.55 V, and a lone doubler cannot hold
       0.65 V under its load at ss_cold.
     - high
     - With an NMOS output stage the rail must hold about 0.9 V at ss_cold (1.15 to
       1.50 uA into 0.75 V at 0.90 V, under 0.2 uA at 0.70 V). A three-stage rail of
       8 units on boosted drivers gives 581 nA into 1.0 V, and the same rail on
       VIN-level drivers 203 nA (benches/sweep/boosted/, design notes).
     - The row vb_v is not built.
   * - The start under load. With ideal boosted gates the 24-unit pump reaches 0.6 V
       at 81 us from every node at 0 V under 1 uA at ss_cold.
     - high
     - Not resolved. None of the boosted buffers built lifted VB above 0.36 V at
       ss_cold, so the pump's own start time was never reached.
     - ready_time, vout_1ua and function at ss_cold (missed, in signoff/pending)
   * - Level shifters with unequal edges let a phase's pull-up and pull-down overlap.
     - high
     - The buffers built make dead time in the VB domain from each output device's
       own gate, with NOR loops after single-input shifters whose pull-ups are cut
       off by a capacitively shifted gate. None reached a working phase, so no dead
       time was measured.
     - Not covered yet
   * - READY on a restart. restart_ready_start was 0.131 V when VOUT rose at
       0.7 V/us, and a stiffer pump raises the slope 2 to 2.5 times.
     - medium
     - Checked on the landed design. The steepest restart slope is 0.71 V/us at tt
       and 0.50 V/us at ss_cold and ff_hot, with READY at 0.079, 0.037 and 0.033 V.
       On a ramp from rest (``make ramp``) READY stays at or below 0.047 V at
       2.5 times the tt slope and at or below 0.052 V at 5 times, at every corner. A ramp from rest
       misses the restart's stored state: driven with the whole restart history
       on the detector alone, without the discharge switch's clearing device, READY
       reached 0.098 V at ss_cold, and a faster ramp lowered it. The slope is
       therefore not the risk, and no change was made.
     - restart_ready_start; ``make ramp`` outside CI
