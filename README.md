# IWAKE

IWAKE is a cold-start charge-pump macro on SKY130 for the power-management chip of a
thermoelectric or low-voltage solar harvester. From a harvester input of 0.35 to
0.5 V and a 2 MHz clock at VIN swing, it pumps VOUT high enough to run a boost
converter's controller until the converter can supply itself. The pump is three
cross-coupled voltage doublers whose NMOS sit in deep n-well islands biased from
their stage's output and whose PMOS wells sit on their stage's input, so every
switch runs with forward body bias. Each island is taken from the higher of its
stage's input and output, so the pump also starts from every node at 0 V. An auxiliary stage gives the last NMOS pair
an unloaded copy of VOUT as its body bias. A clock buffer, an output clamp, an
EN-gated discharge switch and a READY detector complete the macro.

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
| EN | input | VIN swing | High runs the pump. Low parks both phases at VIN and discharges VOUT |
| VOUT | output | up to 1.95 V | Pumped output, loaded outside by 20 pF and the controller |
| READY | output | VOUT swing | High once VOUT has crossed the rising threshold |

The top level is spice/iwake.spice (subcircuit `iwake VIN VSS CLK EN VOUT READY`).
Each block is one hand-written subcircuit in spice/, and each bench is a plain
ngspice deck in benches/.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the
sign-off run that `make test` makes (`signoff run signoff/iwake.toml`) at the
three corners of CI: tt (0.35 V, 27 C), ss_cold (ss, 0 C, MIM low) and ff_hot
(ff, 70 C, MIM high). Where a row gives its own VIN, that VIN is used. A dash marks
a corner at which the row is not run.

| Row | Condition | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| vout_1ua | VOUT at 1 uA, VIN 0.35 V | at least 0.75 V | 1.20 | 0.043 | 1.08 | missed at ss_cold |
| vout_max | VOUT with no load, VIN 0.5 V | at most 1.95 V | 1.69 | 1.77 | 1.46 | met |
| iin_2ua | VIN current at 2 uA, VIN 0.35 V | at most 25 uA | 23.1 | - | - | met |
| fbb_gain | current into 0.6 V over the body-tied pump, VIN 0.35 V | at least 1.3 | - | 1.64 | - | met |
| ready_time | READY after EN, 1 uA, VIN 0.35 V | at most 100 us | 23.7 | none | 12.8 | missed at ss_cold |
| ready_rise | VOUT at which READY rises | 0.50 to 0.70 V | 0.609 | 0.618 | 0.686 | met |
| ready_rise_mc | same, 30 mismatch samples at tt | 0.50 to 0.70 V | 0.514 to 0.673 | - | - | met |
| ready_hyst | READY hysteresis | at least 30 mV | 108.8 | 74.1 | 247.4 | met |
| ready_hyst_mc | same, 30 mismatch samples at tt | at least 30 mV | 88.1 at least | - | - | met |
| leak_off | VIN current with EN low, VIN 0.5 V | at most 1 uA | - | - | 0.499 | met |
| model_vout | model against transistors at 1 uA | at most 30 mV | - | - | - | model not built |
| function_tt, function | READY at the end of a start-up, 1 uA, VIN 0.35 V | at least 0.75 V | 1.20 | 0.004 | 1.08 | met at tt, missed at ss_cold |
| ready_start | highest READY before VOUT reaches 0.5 V, 1 uA | at most 0.1 V | 0.022 | 0.008 | 0.041 | met |
| ready_0v30 (stretch) | READY at VIN 0.30 V and 0.5 uA | at least 0.5 V | 0.000 | - | - | missed |
| ripple (stretch) | VOUT peak to peak at 1 uA | at most 25 mV | 23.9 | - | - | met |

The binding rows that fail at ss_cold fail for one reason. The pump gives 0.52 uA
into VOUT held at 0.85 V there, against the 1.3 uA that the plan budgeted, so VOUT
collapses under a 1 uA load. The largest load that it holds at 0.75 V at ss_cold
is about 0.54 uA. The design notes give the three sizing attempts and what the row
would take. Every unmet row, with its figure and reason, is listed in
signoff/pending, which `make test` prints.

## Use

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A with
libs.tech/combined), Python 3 with pip, GNU make, and the sign-off command
`signoff`, which is the project's sign-off and is installed on the machine. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in signoff/pending.

```
make sim     # start-up bench at tt, VIN 0.35 V and 1 uA, printing its figures
make test    # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
```

Both commands install the Python packages of requirements.txt first. `make sweep`
runs the pump's sizing sweep at ss_cold (72 runs, about 22 minutes on two cores) and
`make devices` prints the device currents of the design notes. Neither is part of
CI.

The design notes are in doc/design.rst, the review of the plan in
doc/design_review.rst and the failures met while building in doc/failures.rst.
