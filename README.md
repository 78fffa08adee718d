# IWAKE

IWAKE is a cold-start charge-pump macro on SKY130 for the power-management chip of a
thermoelectric or low-voltage solar harvester. From a harvester input of 0.35 to
0.5 V and a 2 MHz clock at VIN swing, it pumps VOUT high enough to run a boost
converter's controller until the converter can supply itself. The pump is three
cross-coupled voltage doublers whose NMOS sit in deep n-well islands biased from
their stage's output and whose PMOS wells sit on their stage's input, so every
switch runs with forward body bias. An auxiliary stage gives the last NMOS pair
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

RESULTS_TABLE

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
runs the pump's sizing sweep at ss_cold (about 7 minutes on two cores) and
`make devices` prints the device currents of the design notes. Neither is part of
CI.

The design notes are in doc/design.rst, the review of the plan in
doc/design_review.rst and the failures met while building in doc/failures.rst.
