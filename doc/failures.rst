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
