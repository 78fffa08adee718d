# IWAKE

IWAKE is a cold-start charge-pump macro on SKY130 for the power-management chip of a
thermoelectric or low-voltage solar harvester. From a harvester input of 0.35 to
0.5 V and a 2 MHz clock at VIN swing, it pumps VOUT high enough to run a boost
converter's controller until the converter can supply itself. The pump is three
cross-coupled voltage doublers whose NMOS sit in deep n-well islands biased from
their stage's output and whose PMOS wells sit on their stage's input, so every
switch runs with forward body bias. Each island is taken from the higher of its
stage's input and output, so the pump also starts from every node at 0 V. An
auxiliary stage gives the last NMOS pair an unloaded copy of VOUT as its body bias.
A clock buffer, an output clamp, an EN-gated discharge switch and a READY detector
complete the macro. The pump core and its unit MIM array are drawn, and every
start-up figure is simulated on the core's extraction.

```
 CLK ──► iwake_clkbuf ──PH1──► iwake_pump ──────────────┬──────────────── VOUT
 EN ──┬─►  (from VIN) ──PH2──►  stages 1 to 3, aux      ├─ iwake_clamp
      │                          │ A, B, V1, V2, VAUX    ├─ iwake_discharge ◄── EN
      │                        iwake_wells              └─ iwake_ready ──────► READY
      └──────────────────────────────────────────────────┘  (from VOUT)
 VIN ──► stage-1 input, clock buffer, discharge gate driver
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VIN | power | 0.35 to 0.5 V | Harvester input, stage-1 input, supply of the clock buffer and the discharge gate driver |
| VSS | ground | 0 V | Ground and substrate |
| CLK | input | VIN swing, 2 MHz | Pump clock |
| EN | input | VIN swing | High runs the pump. Low parks both phases at VIN, discharges VOUT and V2, and clears READY |
| VOUT | output | up to 1.95 V | Pumped output, loaded outside by 20 pF and the controller |
| READY | output | VOUT swing | High once VOUT has crossed the rising threshold |

The top level is spice/iwake.spice (subcircuit `iwake VIN VSS CLK EN VOUT READY`).
Each block is one hand-written subcircuit in spice/, and each bench is a plain
ngspice deck in benches/.

## Results

Every figure below comes from the sign-off run that `make test` makes
(`signoff run signoff/iwake.toml`, run at commit 3bce507) at the three corners of CI: tt (0.35 V, 27 C),
ss_cold (ss, 0 C, MIM low) and ff_hot (ff, 70 C, MIM high). Where a row gives its
own VIN, that VIN is used. The pump core is drawn, and every start-up, fbb and
leakage figure (E in the Source column) simulates its extracted layout with the
other blocks as schematics. Detector figures (S) come from the schematic of
iwake_ready alone. Model figures (M) come from the Python model, whose parameters
come from block runs at the same corner in the same run. A dash marks a corner at
which the row is not run.

| Row | Condition | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| vout_1ua | VOUT at 1 uA, VIN 0.35 V | at least 0.75 V | 1.19 | 0.038 | 1.08 | E | missed at ss_cold |
| vout_max | VOUT with no load, VIN 0.5 V | at most 1.95 V | 1.69 | 1.77 | 1.46 | E | met |
| iin_2ua | VIN current at 2 uA, VIN 0.35 V | at most 25 uA | 23.6 | - | - | E | met |
| fbb_gain | current into 0.6 V over the body-tied pump, VIN 0.35 V | at least 1.3 | - | 1.47 | - | E | met |
| ready_time | READY after EN, 1 uA, VIN 0.35 V | at most 100 us | 23.7 | none | 13.2 | E | missed at ss_cold |
| ready_rise | VOUT at which READY rises | 0.50 to 0.70 V | 0.555 | 0.570 | 0.649 | S | met |
| ready_rise_mc | same, 30 mismatch samples at tt | 0.50 to 0.70 V | 0.514 to 0.585 | - | - | S | met |
| ready_hyst | READY hysteresis | at least 30 mV | 114.2 | 83.4 | 192.9 | S | met |
| ready_hyst_mc | same, 30 mismatch samples at tt | at least 30 mV | 88.8 at least | - | - | S | met |
| leak_off | VIN current with EN low, VIN 0.5 V | at most 1 uA | - | - | 0.495 | E | met |
| model_vout | model against transistors at 1 uA, VIN 0.35, 0.38 and 0.5 V | at most 30 mV | 5.1 | 13.4 | 7.8 | M against E | met |
| function_tt, function | READY at the end of a start-up, 1 uA, VIN 0.35 V | at least 0.75 V | 1.19 | 0.00 | 1.08 | E | met at tt, missed at ss_cold |
| ready_start | highest READY before VOUT reaches 0.5 V, 1 uA | at most 0.1 V | 0.012 | 0.007 | 0.036 | E | met |
| ready_0v30 (stretch) | READY at VIN 0.30 V and 0.5 uA | at least 0.5 V | 0.000 | - | - | E | missed |
| ripple (stretch) | VOUT peak to peak at 1 uA | at most 25 mV | 23.1 | - | - | E | met |

The project's own rows model_vout_v and model_vout_top read the model's VOUT at 1
uA and VIN 0.35 and 0.5 V against the specification's 0.75 V. The first is missed
at ss_cold (0.035 V), where the model collapses as the transistors do; the second
is met at every corner (1.41 V at ff_hot at worst). Counted with what CLK and EN
draw, which the product supplies from VIN, the typical input at 2 uA is 31.7 uA,
above the specification's 25 uA (iin_all, missed).

The project's own rows add the clock buffer's edges, the honest input of CLK and
EN, READY's behaviour at restarts, after a collapse of VOUT and under mismatch at
ss_cold and ff_hot, and settling. Their figures are in the design notes, and those
not met are in signoff/pending with their figures.

The binding rows that fail at ss_cold fail for one reason. The clock buffer's
pull-downs have only VIN of gate drive, so at ss_cold the pump gives about 0.5 uA
into 0.75 V and VOUT collapses under a 1 uA load. Five clock paths were built and
compared, and none reached the 1.1 uA that the row needs within the typical input
budget. The same buffer draws 7 to 8.4 uA from the bench's CLK source, which the
product's clock gate could not supply. READY does not fall promptly after VOUT
collapses. doc/design.rst records each attempt, and signoff/pending, which
`make test` prints, lists every unmet row with its figure and reason.

A buffer whose phase drivers take their gates from a boost rail VB is the planned
fix, and it is not built yet. Probes with ideal gate waveforms show that an all-NMOS
output stage with its gates at 0.9 V gives 1.33 uA into 0.75 V at ss_cold from a
24-unit pump. No buffer built so far lifts VB from 0 V to that level at ss_cold with
drive from VIN alone. doc/design.rst (Gate-boosted phase drivers) gives the probes,
and doc/failures.rst the attempts. The start-up run at 2 uA now settles for 300 us,
and the project row settle_2ua holds it to 10 mV, so iin_2ua is a settled figure.

## Release

`signoff run signoff/iwake_pump.toml --release` ends in SIGNOFF PASS: the drawn
core is clean in DRC, matches in LVS, and meets fbb_gain on its extraction.
`signoff run signoff/iwake.toml --release`, run at commit 9bfc105, fails, because the
release bars allow no open item, and the 12 rows listed in signoff/pending stand
open: vout_1ua, function, ready_time and ph_edge at ss_cold; clk_in, en_in, clk_off
and en_off; ready_edges, ready_fall and ready_drops_high; and model_vout_v at
ss_cold. Its figures equal those of the run above. So no release of IWAKE can be cut
yet. signoff/pending gives each row's best figure and reason, and the attempts
made are in doc/design.rst and doc/failures.rst.

## Use

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A with
libs.tech/combined), KLayout's Python (`$PYTHON_EXE`, with the klayout module),
Magic and netgen, Python 3 with pip, GNU make, and the sign-off command `signoff`,
which is the project's sign-off and is installed on the machine. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that
failed is listed in signoff/pending.

```
make sim     # draw the pump core, then the start-up bench at tt, VIN 0.35 V and 1 uA, printing its figures
make test    # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
```

Both commands install the Python packages of requirements.txt first and draw the
pump core (`make layout`, which writes build/layout/iwake_pump.gds from
layout/iwake_pump.py). `make sim` fails only when the bench prints no figures, since
the rows are judged by `make test`. signoff/iwake.toml judges the whole macro with
the pump core extracted, and signoff/iwake_pump.toml judges the drawn core alone:
DRC in KLayout and Magic, LVS in netgen, and fbb_gain on its extraction.

These targets are outside CI:

| Target | What it runs | Time |
|---|---|---|
| `make crossings` | each block's shortest bench at four crossing corners (benches/crossings/) | about 11 minutes on two cores |
| `make sweep` | the pump's sizing sweep at ss_cold (72 runs) | about 22 minutes on two cores |
| `make devices` | the device currents of the design notes | not timed |
| `make ramp` | READY's detector on VOUT ramps at 1, 2.5 and 5 times the typical restart slope (benches/sweep/ready_ramp.sp) | under a minute |
| `make datasheet` | after `make test`: the datasheet's results table (doc/results.py) and curves (model/curves.py) from that run's folders | under a minute |

`python3 benches/sweep/clock.py FOLDER...` compares clock paths, each a folder with
its own iwake_clkbuf, iwake_pump and iwake_wells netlists.
`python3 benches/sweep/boosted/run.py BENCH --at NAME=VALUES` runs the probes of the
gate-boosted drivers (output stages, rails, input chain, the third buffer attempt) on a
copy of the pump scaled to 24 units.

The datasheet, doc/datasheet.rst, gives every row with its condition, limit, figure
at each corner, source (model, schematic or extracted core) and status, the
model's comparison with the transistors, the curves of VOUT against load
(doc/iwake_vout_load.png) and of the pump's current (doc/iwake_pump_current.png),
and the integration notes. `make datasheet`, after `make test`, writes its table
(doc/results.rst, by doc/results.py) and its curves (by model/curves.py) from that
run.

The design notes are in doc/design.rst, the reviews in doc/design_review.rst and
the failures met while building in doc/failures.rst. doc/iwake_pump_layout.png
shows the drawn core and is written by layout/plot.py (`make picture`).
