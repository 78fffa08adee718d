IWAKE design failures
=====================

Each entry is a failure met while the blocks were built, with its cause and the fix
that was kept. Figures come from schematic runs of the block named.

Clock buffer
------------

The buffer's p-well stayed at 0.8 mV while 0.28 uA flowed into it, in the operating
point and in transient. A ps2dn diode sat directly on the body node of 16,000 um of
NMOS and gave a false solution, while the same netlist with the diode behind a 0 V
source solved correctly. The p-well junction is carried as a 7 pF capacitor.

ENB stayed at 0.27 V with EN high. A 2 um NMOS could not sink the n-well's forward
current at ss_cold. It is now a 200 um NMOS in the switched p-well.

The p-well took over 40 us to rise when fed from VIN by a stacked PMOS, which also
leaked at ff_hot with EN low. The well is about 100 pF. It is now charged from EN.

PH1 and PH2 crossed at 0.89 and 0.15 of VIN, because PH1 came straight from CLK and
PH2 one splitter delay later. A pass gate in the PH1 path matches the splitter's
delay, and the crossings moved to 0.38 and 0.44 of VIN at ss_cold.

Edges slowed by 20 to 27 ns once the kit's vertical bipolars were added to the
buffer. Those devices repeat the emitter junction already given by ad and as, so
they are left out of the buffer, with a comment.

Early edge readings were wrong because they were taken 4.5 us after EN rose, with
the p-well still at 0.27 V. The edges are now read after the well has settled.

Discharge switch
----------------

With its body on its gate, the discharge switch drew 3.1 uA from VIN at ff_hot with
EN low, through its forward-biased source junction at 0.5 V and 70 C. The body is
now fed from the gate through an NMOS gated by VOUT, so it is biased only while VOUT
is charged, and the driver draws 1.5 nA.

The switch leaked 386 nA at ff_hot, VIN 0.35 V and EN high, because a 1 um driver
NMOS lost to PMOS leakage and the gate floated up. The driver NMOS was widened.

The discharge gate took about 17 us to fall after EN rose at ss_cold, loading VOUT
during start-up, because a 10 um driver NMOS gives about 9 nA there. It is now
100 um and releases in 0.58 us.

A stack of two devices did not reach 0.1 V within 58 us at ss_cold, because the
stack and the partial body bias halved the current. A single device with the gated
body feed reaches it in 26 us.

Benches
-------

Threshold measures in ngspice control blocks failed because ``{vdd}`` is not
expanded inside ``.control``. The benches read the supply from the source node.

The start-up figures first failed on every run with a window that started at 0 s,
because ngspice writes its first point after the first time step. Every window now
starts at the first written point.

Kit models
----------

The kit's pw2dn diode gave zero current, with spikes of about 100 uA, in a ramp
test of its model in ngspice. It is not used. The p-well to deep n-well junctions
are carried as capacitance or, where both sides are tied, left out.

Clock buffer, second pass
-------------------------

An n-well pull-down of 1 Mohm left the n-well at 84 mV at ss_cold and slowed the PH2
rise to 90 ns, because the clock pumps about 0.1 uA into the well. The pull-down is
100 kohm, with a 300 um off PMOS from VIN that lifts the well only at the fast
corner.

A kick interlock, with the pass PMOS gated by PH2 and the splitter pull-up blocked by
PH1, locked both phases high at tt and ss_cold, each blocking the other's pull-up.
It was not kept.

The p-well settling measure found nothing at ff_hot, because the resistor-fed well
settles at 0.34 V, below 90% of VIN. The bench now measures 90% of the well's own
settled level.

Pump
----

Sweep runs of 60 us from a linear initial state still moved by 30% between 50 and
100 us while V2 redistributed. Every sweep point now runs 200 us and prints the
drift between two windows of ten periods.

With VOUT held at 0.6 V, V1 rose to 0.63 V and V2 fell to 0.31 V (12 pF, 160 um
NMOS and PMOS), and the gain of forward body bias dropped below 1. An NMOS well tied
to its own stage's output is positive feedback on that output. Doubling the PMOS
width restored a gain of 1.44 to 1.58.

PH2 lagged PH1 by 70 to 80 ns at ss_cold in the first clock buffer, so both plates
of a stage were high together and the pump's current halved (0.186 against
0.47 uA). The delay-matched PH1 path brought the skew under 30 ns.

An ideal 1 uA sink pulled VOUT to -0.41 V when the pump could not keep up, and drove
every node negative. Every bench sinks its load through a transistor mirror.

Ngspice stopped with "timestep too small" once deep n-well islands went below the
substrate during start-up. The cause is the ps2dn diode in forward bias. Removing
the islands' ps2dn diodes let the same run finish in 7 s. The island selectors
below keep every island above the substrate (the lowest island in any start-up run
reads +1 mV), and every start-up run now finishes in 20 to 55 s.

Start-up from every node at 0 V stalled at ss_cold, even with no load. The first
falling phase kicks the top plates to about -VIN, each stage's NMOS drains the node
below it, and V(k) ends below V(k-1), which reverse-biases stage k's island on V(k)
until the stage stops (V2 held at 0.07 V). Each island now takes the higher of
V(k-1) and V(k) through a cross-coupled PMOS selector.

The selector alone left the islands floating low. At ss_cold PW1 sat at 0.146 V
with VIN at 0.35 V and V1 at 0.38 V, and at tt with 1 uA VOUT reached only 0.694 V.
The selector's gate drive is the gap between a stage's input and output, under
0.1 V near the crossing. Two small PMOS peak followers from the top plates now lift
each island, since the top plates swing by a whole VIN.

Gating the selector's input side from VOUT locked stage 2 at tt, with V2 below V1
(0.498 against 0.596 V) and both selector devices off. The gate went back to the
stage output.

The npn under each n+ node counted the island's deep n-well junction once per
square micron, because each kit npn unit carries a whole 30 fF junction and m was
the n+ area. That put about 5.6 pF on each island. The npn's substrate terminal is
now on the island, and the island's ps2dn diode gives that junction once. VOUT at
150 us rose from 0.45 to 0.77 V (ss_cold, unloaded, selector only).

The sweep's fixed window for the top-plate step read a share of -0.62 once the real
clock buffer drove the pump. The window now sits on the measured PH1 edge.

Past 16 units, more MIM bought little on the real clock buffer. From 16 to 32 units
the current at ss_cold rose only from 0.52 to 0.66 uA, because the phase fall time
grew from 86 to 119 ns. The pump stays at 16 units.

READY detector
--------------

A PMOS mirror of short stacks leaked about 2 nA at ff_hot, more than its reference,
so READY rose at 0.38 V. The mirror became two long stacks of minimum PMOS and the
reference was raised.

The divider taps lagged a fast VOUT rise and READY went to 0.5 V during the 0.35 to
0.5 V step at ff_hot. Equal MIMs across the divider elements now keep the division
on fast edges.

The hold stage's pull-up was too weak below 0.35 V at ss_cold, so READY reached
0.16 V during a start. A MIM from VOUT to the hold node, a READY-gated pull-up, an
eight-device output pull-up stack and a 32 um pull-down brought it to 0.046 V.

A MIM from VOUT to the mirror gate, added against fast steps, rectified the 2 MHz
ripple and held READY high at 0.35 V. It was removed.

A reference gated by the upper tap against a sink on the middle tap reversed at high
VOUT, where the reference reached strong inversion, so READY never rose at ff_hot.
The reference stays on the middle tap and the sink on the lower one.

About 200 mV of hysteresis at tt put the falling threshold of a third of the
mismatch samples below 0.35 V, where READY never fell. The hysteresis was cut to
about 140 mV.

A ripple written as a repeated PWL, and then as a PULSE, got no timestep breakpoints
under the slow ramp's large maximum step, so the rippled ramp was never simulated.
The rippled ramp is now a second transient with a 62.5 ns maximum step.

Trapezoidal integration rang on READY's edge at 125 ns steps and counted as extra
edges. The detector deck uses Gear integration.

A sine source holds its offset before its delay, which shifted the first run by
32.5 mV and raised the standing current at tt from 150 to 212 nA. The sine has no
offset.

The supply current at 1.0 V read 77 nA at ss_cold after 200 us of hold, since the
taps take milliseconds to settle there. After 20 ms it reads 22 nA.

READY detector, second pass
---------------------------

A tail limit of 68 um drew 108 nA at ff_hot, and a limit of 36 um drew 74 nA there
but left the mismatch sample with the lowest rising threshold without a fall before
the slow ramp ended at 0.35 V. A 48 um limit, with the sense sinks split 62 and
51 um, keeps both, and that sample now falls at 0.363 V.

Widening the cascode from 2 to 6 um raised the rising threshold at ff_hot to
0.693 V and did not speed the fall, so it was reverted.

The tail raised READY at ff_hot to 0.051 V at VOUT 0.11 V in the fast start, where
no device conducts. An 18 fF MIM on READY brought it to 0.049 V.

Equal divider MIMs divided fast edges below the DC division, because the taps carry
gate loads, so at ss_cold the taps crept up for milliseconds after a fast rise. The
MIMs are now sized to the division.

READY detector, third pass
--------------------------

The detector bench's fast start of 0.3 V/us missed the restart slope of about
1 V/us, where VOUT rises again while the pump's inner nodes are still charged. On
such an edge, coupling from VOUT and the hold node lifted READY to 0.059 V at
ss_cold. The bench now also starts at 1 V/us from rest, and a 50 fF MIM on READY
brings the peak to 0.036 V.

A start from rest does not reproduce a restart. A fast discharge of VOUT leaves the
hold node about 0.1 V below VSS and READY up to 0.1 V above it at ss_cold, because
READY can only follow VOUT down through the reversed pull-up stack. That residue is
most of the peak that still fails restart_ready_start at ss_cold.

A 98 fF MIM on READY gave the lowest restart peak but held more charge on READY
after the discharge, so 7 of 30 ss_cold mismatch samples of the whole macro read
READY above 0.1 V after 50 us with EN low. The MIM was cut to 50 fF, which leaves 2
of 30 (0.102 V at most) in that mismatch run, which CI does not make.

PMOS return paths from READY to VOUT drained READY after the discharge but leaked
into READY at ff_hot at low VOUT (0.14 and 0.12 V). An NMOS from the hold node to
VSS gated by READY locked READY high at ss_cold. A shorter pull-up stack raised
READY at ff_hot to 0.072 V on the slow ramp, and a wider pull-down loaded the hold
node and made the restart worse. None was kept.

Restart and disable
-------------------

A switch that held V2 at VSS with EN low cleared the restart, but raised the
disabled input current at ff_hot and VIN 0.5 V from 0.42 to 1.07 uA, because the
first two stages then leak from VIN into a grounded V2. A second switch in series,
gated by VOUT, stopped that leak but opened before V2 had fallen below 0.93 V at
ss_cold. The second device is now gated by V2 itself, so V2 stops near one
threshold (0.23 V at ss_cold) and the disabled input current is 0.49 uA.

With V2 cleared, READY still rose to 0.14 V on a restart at ss_cold, because the
detector kept 0.085 V on READY after the discharge. READY is now cleared by the
discharge driver while EN is low, and the restart peak fell to 0.033 V.

Pump core layout
----------------

The first drawing ran wide metal-4 lines across whole rows of the MIM array, over
units of the other phase. That coupled about 380 fF from each top plate to the
other phase, and the forward-body-bias gain on the extraction fell to 0.37 against
1.76 on the schematic. Narrower lines gave 1.07. Each stage's units in a column are
now joined by a 3 um strip over those units only, with the strips of a net joined
in metal 5, and the gain on the extraction is 1.47.

Clock path
----------

A buffer tapered from a small input stage lost its pulses at ss_cold in every one
of 22 variants (fan-out 1.3 to 3, drivers up to 4000 um, with and without
non-overlap and keepers). The NMOS there gives 10.6 nA/um at a gate drive of
0.35 V with forward body bias, so a fan-out-of-one edge takes 43 to 52 ns and each
stage of a chain shortens the pulse. Where one chain survived, the other did not,
and the tt input current reached 47 uA.

A divide-by-two from VIN did not toggle reliably at ss_cold in 16 variants
(single-ended and differential latches, keepers, larger clock drivers). In
isolation the best latch divided correctly at 2 MHz only with clock edges under
about 100 ns, which the CLK input stage cannot give within its 0.2 uA.

An honest input stage in front of the present buffer worked at every corner but
needed a ten-stage taper at a fan-out of 1.5 to survive ss_cold. Its gates cost
46.8 uA at tt, which breaks iin_2ua, and it gave only 0.316 uA into 0.75 V at
ss_cold against 0.544 uA with CLK driving the splitter directly.

READY detector, fourth pass
---------------------------

A collapse of VOUT from 0.8 to 0.4 V did not bring READY down within 260 us at tt
or ss_cold. After the collapse the cascode's gate tap falls below the node under it,
so the cascode is off until the wide sinks' drain has discharged through the tail
limit, and the hold node's 0.29 pF coupling capacitor pulls the hold node below VSS.
At ss_cold the sinks are gated by taps near 0.1 V and carry picoamperes, so
within the 100 nA budget at ff_hot no sizing of this detector reaches 10 us there.

Mirror stacks four times wider cut the rising threshold's spread, but their leakage
floor at ff_hot and tt held the sense node up once READY was high, and 3 of 10 tt
mismatch samples never fell on the slow ramp. Stacks twice as long and twice as
wide give the same matching area with the old leakage.

An off PMOS stack from VOUT to the sense node, meant to lower the rising threshold
at ff_hot only, moved it by 12 mV and stopped READY from falling at tt. It was
removed.

The collapse run first rose to 0.8 V at 1 V/us and held for 200 us, and 2 of 30
ss_cold mismatch samples had not raised READY by then, because the taps settle for
hundreds of microseconds after such an edge. The hold is now 1 ms.

At ff_hot READY dropped near the top of the detector bench's ramp, above about
1.75 V, and rose again below 1.63 V. The falling threshold read that drop and gave a
hysteresis of -1067 mV. The falling threshold is now read on the slow ramp down, and
the drop is counted by its own row, ready_drops_high.

Planted faults
--------------

The first planted circuit fault gated the READY detector's hysteresis switch from
READY in place of HOLD. It was caught, but with the hysteresis near zero READY
toggled on every ripple and each detector run took over 15 minutes a corner, far
beyond CI's time. The planted fault now closes the reference stack at its sixteenth
device, which moves the rising threshold to 0.81 V at ff_hot in a run of about two
minutes.

Model
-----

The first pump table held VOUT with an ideal source. At ff_hot and VIN 0.35 V it
gave 0.72 uA at 1.077 V, where the whole macro settles with the load sink drawing
1.06 uA and the clamp and detector about 0.21 uA, so the model sat 22 to 33 mV below
the transistors (bench runs of benches/model.py outside signoff, extracted core, tt
and ff_hot). The macro's VOUT ripples by 65 mV there, and the pump delivers most of
its charge in the low part of each ripple. Holding the same point through 20 pF and
an inductor, so that only the mean is held, gave 1.28 uA. The table is now taken
that way.

With VOUT held at exactly 0 V, ngspice stopped on the clock buffer's output at
ss_cold and VIN 0.5 V (time step too small, with gear integration too). The lowest
table point is now 0.1 VIN.

The first sign-off run of the model bench (signoff run signoff/iwake.toml, extracted
core, pump table at VIN 0.35, 0.42 and 0.5 V) put the model 397 mV from the
transistors at ss_cold, against 13.2 mV at tt and 17.2 mV at ff_hot. Three causes
were found, each by a bench run at ss_cold outside the sign-off run:

- The whole macro at VIN 0.38 V was still rising by 3.4 mV every microsecond after
  150 us. Run for 500 us it settled at 1.2247 V after about 400 us. An unsettled
  run is now made again with 450 us of settling.
- The log of the pump's current bends against VIN at ss_cold: the current grows six
  times from 0.35 to 0.40 V and less than twice from 0.40 to 0.50 V, so a straight
  line in log current between rows 70 mV apart fell 15 to 20% short between them,
  and the model stopped at 0.648 V. The table now has rows at 0.35, 0.40, 0.45 and
  0.5 V, and the current is interpolated across them by PCHIP in its log. With a
  0.40 V row added, the straight line still gave 1.010 V and PCHIP gave 1.205 V.
- At VIN 0.35 V the macro collapses to 0.038 V, and the model gave 0.080 V. The
  table's first point started with V1, V2 and VAUX preset to VIN and gave 1.02 uA at
  0.1 VIN, where a start from the operating point gives 0.59 uA, as the macro's
  start-up from 0 V does. The preset is gone; the other points moved by 1 to 6%.

With all three, the bench at ss_cold (signoff sim signoff/iwake.toml model --corner
ss_cold) gave 13.4 mV: 0.0373 against 0.0377 V at VIN 0.35 V, 1.2112 against 1.2245
V at 0.38 V, and 1.7203 against 1.7193 V at 0.5 V.

READY at VIN 0.30 V
-------------------

The stretch row ready_0v30 was missed on the sign-off run, where VOUT is read 150 us
after EN. A run of the start-up bench at tt, VIN 0.30 V and 0.5 uA with 600 us of
settling (`signoff sim signoff/iwake.toml startup --corner tt --at vdd=0.3 --at
iload=5e-7 --at tsettle=6e-4`, extracted core) settled at 0.530 V (1.4 mV change
between the last two windows). That is 25 mV below READY's rising threshold of
0.555 V at tt, so a longer wait does not assert READY. Lowering the threshold would
take the mismatch samples at tt (lowest 0.514 V) below the 0.5 V floor of
ready_rise, so the row stays missed. This is one recorded attempt.

Gate-boosted clock buffer
-------------------------

Attempts were made on a clock buffer whose phase drivers take their gates from a
boost rail VB. Each ran with the 24-unit pump (240 um NMOS and 160 um PMOS
switches) as a schematic at ss_cold, VIN 0.35 V, with VOUT held at 0.75 V and every
buffer node starting at 0 V. The first three count as the attempts on vout_1ua for
this design, and none of the eight arrangements below reached a working phase. The
runs were made with scratch decks in the build folder. benches/sweep/boosted/ keeps
the netlist of the third attempt and its decks, and the others are described here
only. The second and fourth were read from ngspice runs without the kit's
ngbehavior setting, so their devices with more than one finger were modelled
differently. The others ran through ``signoff sim``.

The first attempt had an all-NMOS output stage. Each phase had a pull-up NMOS from
VIN with its body on the phase and a pull-down NMOS, both gated from VB through a
capacitively shifted level shifter and a dead-time loop of NOR gates. VB came from a
three-stage cross-coupled rail of 10 pF a capacitor, clocked by the same gates. VB
stayed at 0.08 to 0.10 V for 20 us. Nothing powered from VIN alone could swing the
rail, because its only VIN-level drive was a 4 um start path whose NMOS carries
about 40 nA at ss_cold, and the rail's caps need microamperes.

The second attempt added a start rail of three 0.29 pF stages with 4 um switches,
clocked straight from the VIN front end. Its first top plate swung from -0.03 to
0.29 V instead of VIN to 2 VIN, because its 4 um refill NMOS at VIN of gate drive
could not recharge it within a half-period, and its island selector sat below VIN.
VB stayed at 0.08 V.

The third attempt drove the main rail's bottom plates from VIN-level inverters with
100 um NMOS, fed from the front end, in parallel with the boosted pull-downs. The
front end's second node then swung only 0.04 to 0.16 V under that gate load. VB was
0.27 V 5 us after EN and 0.36 V from 20 us to the end of the 80 us run, short of the
0.9 V that the NMOS pull-ups need (``python3 benches/sweep/boosted/run.py point``).

Two more starts were tried after these. In the fourth, tapered start drivers from
the front end (six stages to 200/400 um tri-state outputs, released once VB passes
about two thresholds) drove PH1 and PH2 themselves, and the rail hung on the phases.
With VOUT held at 0.75 V, PH1 swung 0.13 to 0.36 V and PH2 0.22 to 0.35 V, the rail's
first stage sat below VIN (0.17 to 0.28 V) and VB stayed at 0.03 V. In the fifth, the
landed buffer served as the start driver, its footer gated by the start detector. The
detector's 2 um gate could not charge the 8000 um footer, so the start signal reached
0.32 V after 40 us and VB did not rise. Neither is kept.

Three later arrangements kept the rail's own boosted drivers and gave it a start
path from the front end alone: tapered VIN-level chains to tri-state start drivers on
the rail's bottom plates, a separate small start rail, and start pull-downs gated
from a capacitive gate doubler on the front end. Each lost its pulses in the VIN-level
chain at ss_cold, so the start drivers never toggled and VB stayed between 0.1 and
0.27 V. The cause was the PMOS sizing, not the taper. With PMOS at a quarter of the
NMOS width a rise at ss_cold is about five times faster than a fall, so the duty cycle
moved by about 15% a stage (42, 73, 28 and 90% over four stages) until the pulses
vanished. With PMOS at 0.15 of the NMOS width and a taper of 1.5, a six-stage chain
from a NOR input stage holds 47 and 53% at ss_cold and toggles fully at tt and ff_hot
(benches/sweep/boosted/chain.sp). With that chain the start drivers swung the rail's
bottom plates only 0.07 to 0.31 V after 40 us, the rail's first stage stayed below VIN
and VB reached 0.08 V, because a cross-coupled rail on VIN-level drive starts as slowly
as the pump itself. The gate doubler itself works on a sharp enough input (benches/sweep/boosted/start_rail.sp):
its nodes swing from 0.25 to 0.58 V, and a start rail of 4 units with 40 um drivers
from it delivers 66 to 87 nA into 0.9 V.

The cause is common to all of them. At ss_cold and VIN 0.35 V an NMOS with VIN of gate
drive passes about 11 nA per um even with forward body bias, so whatever first
swings the rail's capacitors from VIN alone is either wide enough to cost the front
end its own edges or too weak to lift VB within the start-up budget. A rail that
bootstraps itself from VB has no drive until VB exists. The fix is not found yet.
