# laibex

laibex is a capacitively coupled ECG and EMG amplifier channel in SKY130 for a wearable patch chip. Two electrodes couple through 20.6 pF MIM input capacitors into a two-stage class-AB Miller OTA. One-unit MIM feedback capacitors set 40 dB of gain, PMOS pseudo-resistor strings across them set the lower corner, and a beta-multiplier reference biases the OTA. The channel runs from 1.6 to 2.0 V and 0 to 70 C and drives a 10 pF load. A settle input ties both summing nodes and the output to vcm and holds the OTA's output stage off, so the channel is usable within milliseconds of power-up or an electrode step. A restore input, pulsed for up to 4 ms after settle, lets a small transconductor drive the output back to vcm through sum_n, which removes the step that the OTA's offset leaves at settle's fall. The OTA's sizing was chosen by a Monte Carlo yield search with optimal computing budget allocation (sizing/).

```
 inp ──┤C1├──┬── sum_p ─────────────────────┐
             ├─┤C2├──┐                      │   ┌─────────────┐
             ├─[Rpr]─┤ wells on vcm         └───┤+            │
             └─[S]───┴── vcm                    │ laibex_ota  ├──┬──┬── out ──┤10 pF
 inn ──┤C1├──┬── sum_n ─────────────────────────┤-   settle   │  │  └─[S]── vcm
             ├─┤C2├─────────────────────┐       └──────┬──────┘  │
             ├─[Rpr]────────────────────┤ wells on taps of a     │
             ├─[S]── vcm                └── divider vcm to out ──┤
             └───────────◄─ gm(out − vcm) ─[servo]◄──────────────┘
   settle ──► every [S] and the OTA                  iref
   restore ─► servo                             ┌──────┴──────┐
                                                │ laibex_bias │
                                                └─────────────┘
```

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes, through the bottom plates of the input capacitors |
| out | output | single-ended output, resting at vcm, 1 Vpp into 10 pF |
| vcm | input | common-mode reference, 0.65 V at every supply |
| settle | input | active high, 0 to vdd: ties both summing nodes and out to vcm and holds the OTA's output stage off; at least 1 ms. Hold it high through power-up, or pulse it once the supply is up, since without it the output returns to vcm only through the lower pole |
| restore | input | active high, 0 to vdd: closes the restore servo from out − vcm into sum_n; at most 4 ms, right after settle falls |
| vdd | supply | 1.6 to 2.0 V |
| vss | supply | ground and substrate |

## Results

Every block is drawn. Every transistor figure in this table simulates the channel with each leaf's extracted netlist, the top-level wires estimated and the strings' well-diode stand-ins in place. The model row compares the Verilog-A model with that circuit at the same corner. The figures come from `signoff run signoff/laibex.toml`, part of `make signoff`, in the clean-clone CI run given below (Setting up and running), over the locked corners tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C), ss_hot (1.6 V, 70 C) and ff_hot (2.0 V, 70 C). The datasheet in doc/datasheet.md gives every corner, and marks each figure as extracted, schematic or model. The assembled channel, extracted whole, has its own rows (Layout, below).

| row | limit | tt | worst | worst corner |
|---|---|---|---|---|
| midband gain at 100 Hz | 40 ± 0.5 dB | 39.91 dB | 39.90 dB | ss_cold |
| input-referred noise, 0.5 Hz to 1 kHz | < 6 uVrms | 2.42 uVrms | 4.43 uVrms | ff_hot |
| lower -3 dB corner | < 2 Hz | 0.00096 Hz | 0.10 Hz | ff_hot |
| upper -3 dB corner | > 5 kHz | 28.7 kHz | 22.5 kHz | ss_cold |
| phase margin | ≥ 55° | 87.5° | 87.1° | ff_hot |
| THD at 1 Vpp, 1 kHz, 1.6 V | < 1% | 0.030% | 0.041% | ff_hot |
| THD after 12 s of the same tone (a row of our own) | < 1% | 0.049% | 0.049% | tt |
| input-referred PSRR at 1 kHz | ≥ 60 dB | 84.5 dB | 83.4 dB | ss_cold |
| supply current, whole channel | < 20 uA at tt | 15.1 uA | | |
| tail headroom at 1.6 V | ≥ 50 mV | 229.5 mV | 150.0 mV | ss_cold |
| start-up after a 10 us ramp | ≤ 100 us | 8.3 us at 0 C | 10.0 us | ss_cold at 0 C |
| gain of a 1 kHz tone over a 300 mV electrode offset (transient) | 40 ± 0.5 dB | 39.90 dB | 39.89 dB | ss_cold |
| first-stage balance (a row of our own) | within 10 mV | 0.3 mV | 1.8 mV | ss_cold |
| pair V_SD at VCM − 200 mV (rows of our own) | ≥ 250 mV | 474.3 mV | 363.4 mV | ff_hot |
| tail current's fall at VCM + 200 mV, 1.6 V (a row of our own) | ≤ 2.5% | 0.79% | 1.94% | ss_cold |
| CMRR at 50 Hz, nominal circuit (a row of our own) | ≥ 70 dB | 88.9 dB | 87.5 dB | ff_hot |
| CMRR at 50 Hz from 200 mVpp of common mode over 300 mV offset, transient (a row of our own) | ≥ 70 dB | 88.9 dB | 87.4 dB | ff_hot |
| CMRR at 50 Hz over the second after restore, settle released at either mains peak (a row of our own) | ≥ 70 dB | 88.6 dB | 84.4 dB | ss_cold, negative peak |
| gain of a 1 kHz tone over the same second (a row of our own) | 40 ± 0.5 dB | 39.90 dB | 39.89 dB | ss_cold, negative peak |
| 1 Hz gain over the same second less its ac gain (a row of our own, open) | within ± 0.5 dB | −0.004 dB | −4.64 dB | ff_hot, negative peak |
| output within 100 mV of vcm from 1 ms after settle, under mains (rows of our own) | ≤ 100 mV | 62.3 mV | 67.0 mV | ff_hot at 0 C, step |
| output within 100 mV of vcm from the end of restore, under mains (rows of our own) | ≤ 100 mV | 6.4 mV | 7.9 mV | ss_cold at 0 C, step |
| the same on the samples with the largest release step of each sign (rows of our own) | ≤ 100 mV | 23.2 mV | 24.2 mV | ff_hot at 70 C, step |
| mean and three sigmas of the output after restore, 30 samples at tt (rows of our own) | within 100 mV | 11.0 mV after a step, 8.2 mV after power-up | | |
| phase margin with restore held high (a row of our own) | ≥ 45° | 87.0° | 86.6° | ff_hot |
| open servo's leakage into sum_n (a row of our own) | < 1 fA | 0.004 fA | 0.30 fA | ss_hot |
| CMRR at 50 Hz, 30 mismatch samples (stretch) | ≥ 70 dB | 85.7 dB worst sample | | |
| transient CMRR design target (stretch) | ≥ 80 dB | 88.9 dB | 87.4 dB | ff_hot |
| release CMRR design target (stretch) | ≥ 80 dB | 88.6 dB | 84.4 dB | ss_cold, negative peak |
| yield on gain, noise and phase margin, 100 samples (stretch) | ≥ 99% | 100% | | |
| Verilog-A model's upper corner against the transistors | ≤ 10% | 0.18% | 0.22% | ff_hot |

The channel's sign-off ends SIGNOFF OPEN. Every row above is met but the 1 Hz figure after a release at the negative mains peak at the 70 C corners, where the strings' junctions conduct while the captured common mode relaxes (doc/notes/release-string-junctions.md). Also open are the rows of the devices bench, which reads devices by name and so runs on the schematic OTA alone (`make devices`). signoff/pending gives both reasons. Every drawn block's sign-off and the assembled channel's end SIGNOFF PASS (Layout, below). Rows of our own also bound every bench's supply current and offsets at every corner, the switches' and the servo's leakage and charge, and the model's gain, noise and PSRR against the transistors. The rows on the samples with the largest release step run on seeds 13 and 29, the samples of the 30 at tt with the largest release step of each sign. The release bench at the crossings is in doc/notes/crossings.md.

## Verilog-A model

model/laibex_channel.va is the channel's linear model: midband gain, lower and upper poles, input-referred white, 1/f and 1/f² noise, supply coupling, an input capacitance matrix and a settle hold, each a parameter. `make build` compiles it with OpenVAF into build/model/laibex_channel.osdi. The model bench (model/bench.py, the sign-off's model bench) simulates the channel at the corner of the run, takes every parameter from that run, runs the model on the same fixture and prints the errors. `make model-records` runs the records too long for CI on the model, a noise spectrum from 10 mHz and a 60 s record after a 300 mV electrode step (doc/notes/model-records.md).

## Planted faults

Each fault is a patch in tests/faults/ that the sign-off applies to a copy of the project, which it then rebuilds. Every one must fail its check. A fault in a drawn block makes the same slip in its schematic and its layout script, so LVS still matches and the row must catch it.

| fault | block | fails |
|---|---|---|
| feedback_two_units | the negative C2 of two units, about 6 dB less gain | gain |
| no_startup | the bias start-up injector left out | start-up |
| settle_well_on_vdd | the summing-node switch's well on vdd | settle leakage (channel), switch leakage (switch sign-off) |
| bias_resistor_width | the bias resistor in its 0.69 um wide variant, so every current doubles and the model's upper pole, noise and supply coupling move | supply current |
| restore_servo_tail_decade | the restore servo's tail mirror at 2 um instead of 20 um, about a decade more gm | servo resistance (servo sign-off) |
| ota_pair_gate_swap | one input finger of the drawn pair on the wrong gate net, in the layout alone | LVS (OTA sign-off) |
| cap_array_top_plate_on_sum_n | one C1p unit's top plate strapped to sum_n, in the layout alone | LVS (array sign-off) |

## Layout

Every block is drawn by its own short klayout.db script in layout/, and `make build` writes build/gds/CELL.gds for each. layout/sky130.py holds the layer numbers and the rules they share. Each leaf has its own configuration in signoff/ (kind analog), which includes the locked corners of signoff/laibex_blocks.limits.toml and holds the leaf to DRC in the KLayout and Magic decks, LVS, extraction and rows of our own on that block alone. Every one ends SIGNOFF PASS. Areas are bounding boxes and wiring is the capacitance that extraction adds, both from the leaf's own sign-off.

| block | area, um² | wiring, fF | rows of our own, on the extracted leaf at every corner |
|---|---|---|---|
| laibex_cap_array | 39,407 (170.9 x 230.7 um) | 3,913 | C1/C2 on each side, 99.59 to 99.68 (99 to 101); C2n against C2p with wiring, 0.00% (within 0.5%) |
| laibex_ota | 12,969 (134.9 x 96.1 um) | 1,638 | supply current, reference current, output offset, drift |
| laibex_well_divider | 8,578 (64.7 x 132.7 um) | 50 | tap fractions within 1%; total 7.25 to 9.05 MOhm (6.5 to 10) |
| laibex_bias | 3,442 (63.1 x 54.5 um) | 216 | iref into a copy of the OTA's diode, 0.79 to 1.29 uA (0.7 to 1.45) |
| laibex_pseudores | 68 (25.7 x 2.7 um) | 11 | asymmetry of ±100 mV across the string, −8.3 to −4.3% (−12 to −2%); inner nodes between their wells |
| laibex_settle_switch | 14 (4.7 x 2.9 um) | 1.7 | open leakage at 2 mV, at most 0.61 fA (1 fA); closed, 39 to 122 kOhm (25 to 200) |
| laibex_output_switch | 11 (3.7 x 2.9 um) | 2.4 | closed, 9.6 to 41 kOhm (5 to 80) |
| laibex_restore_servo | 2,918 (114.6 x 25.5 um) | 185 | 1/gm 0.63 to 0.92 GOhm (0.31 to 1.8) at 0 and 70 C; offset 1.7 to 2.3 mV, 30-sample mean ± 3 sigma −3.7 to 6.6 mV (10); open leakage at most 0.30 fA (1); charge at restore's fall at most 0.19 fC (0.5); doc/notes/restore-servo.md |

The capacitor array is a checkerboard of C1p and C1n units with both centroids on the centre, C2n and C2p side by side in the middle row, and a ring of dummies on vss, inside a substrate ring. Its routing is point-symmetric with the two sides exchanged, which the script checks on every build, so sum_p and sum_n see the same neighbours. The OTA's input pair is two rows of four fingers, ABBA over BAAB, with end dummies, its mirror load a checkerboard of four-finger units, and its degeneration resistors in common centroid. The bias's core row is common-centroid about M1.

layout/laibex_channel.py places the leaves and draws the top-level wires on fixed tracks, with no router. Every track that follows the OTA (its place, the via4 pads on its met4 port lines, the buses over and under it and the met5 risers across it) is read from the OTA's GDS when the channel is built, so a resize of the OTA needs no new numbers. sum_p leaves the array's top spine and enters the OTA's positive input from above, and sum_n is its mirror image from the bottom spine. The two wires are the same length, and the strings and switches on each summing node sit in mirrored places with the same stubs, 4 um clear of the input pair's ends (doc/notes/channel-ota-resize-and-servo.md). The restore servo sits on sum_n, below the bottom buses and 6 um clear of the sum_n wire. Its sum pin leaves its side on met1, and sum_p carries the same met1 and via stack, which ends on an open settle switch, the mirror image of the servo's sum pin, so each summing node carries one open zero-bias junction. The servo's other pins rise on met3 out of it and cross the buses on met4.

Extracted, sum_p and sum_n carry 132.9 and 132.1 fF to vss, and the wiring beside C2 is 9.77 fF on the positive side and 9.41 fF on the negative side, where the array alone gives 9.41 fF on both. The servo's inner nodes take 0.12 fF from sum_n that sum_p does not see, and, leaving out the inputs and the summing nodes' own coupling, sum_n carries 0.20 fF more than sum_p. doc/plots/channel_layout.png (`make layout-plot`) shows the assembled channel.

The script writes the channel's LEF beside its GDS. All metal but the pins is under OBS, so a router reaches each pin only from outside the block, on the pin's own layer. Each port ends at an edge as the straight end of its own wire, signals on met3 and power on the met5 risers, and one table in the script (PINS) sets them, so a new port is one row and a wire to its pin. A pin holds at least a wire's width and a via's enclosure, 0.3 and 0.09 um on met3 in the kit's sky130hd technology LEF, with margin. The first LEF's settle pin, on met5 alone, stopped OpenROAD (doc/notes/channel-lef-pins.md).

| port | direction | layer | edge | pin, um |
|---|---|---|---|---|
| inp | input | met3 | left | 1 x 2 |
| inn | input | met3 | bottom | 1 x 2 |
| out | output | met3 | top | 1 x 2 |
| vcm | input | met3 | bottom | 1 x 2 |
| settle | input | met3 | bottom | 1 x 2 |
| restore | input | met3 | bottom | 1 x 2 |
| vdd | power | met5 | bottom | 1.6 x 2 |
| vss | ground | met5 | bottom | 1.6 x 2 |

flow/route_pins.tcl, run by flow/route_pins.py (`make route-pins`), checks that a router takes them. It places the macro in a die twice its width and height with the kit's sky130hd technology LEF, gives each signal pin of the LEF a top-level IO, and routes a wire from the die edge to each with OpenROAD, signals up to met4 as under a met5 power grid. The wrapper prints the detailed router's violations and the signal pins left with no wire, counting the extracted netlist's ports that the LEF lacks among them. In `signoff run signoff/laibex_channel.toml -j 2` both were 0.

signoff/laibex_channel.toml judges the assembled channel as one cell: DRC, LVS against a schematic of kit devices alone (circuits/lvs/laibex_channel.spice, written by circuits/lvs_schematic.py), extraction, the LEF check, rows on the extracted whole channel at every corner, and the route to every signal pin of its LEF (rows of our own at tt alone, since no corner changes the LEF). `signoff run signoff/laibex_channel.toml -j 2` ends SIGNOFF PASS. The channel is 394.7 x 242.5 um, 95,711 um², and extraction adds 6,350.7 fF of wiring.

The table gives the channel's two rows from that run (extracted whole) beside the same figures with every leaf extracted and the top-level wires estimated, from `signoff sim signoff/laibex.toml ac` and `cmrr --samples 0` at each corner.

| corner | gain, leaves extracted, dB | gain, channel extracted whole, dB | nominal CMRR, leaves extracted, dB | nominal CMRR, channel extracted whole, dB |
|---|---|---|---|---|
| tt | 39.910 | 39.910 | 88.87 | 92.36 |
| ss_cold | 39.901 | 39.901 | 88.13 | 90.86 |
| ss_hot | 39.913 | 39.913 | 88.06 | 91.19 |
| ff_hot | 39.916 | 39.916 | 87.49 | 90.87 |

The channel's rows run without the strings' well-diode stand-ins, which have no layout, so their leakage into the driven wells is left out there. The channel extracted whole reads 2.7 to 3.5 dB more rejection than the estimate and the same gain to 0.001 dB. Without the balancing switch on sum_p, the servo's open T on sum_n alone gave a quadrature common-mode gain of 38 to 49 ppm at 70 C and 81.7 dB at ff_hot with the leaves extracted (doc/notes/channel-ota-resize-and-servo.md).

| view | file | made by |
|---|---|---|
| schematic | circuits/CELL.spice | hand-written, except laibex_cap_array.spice, which circuits/cap_array.py writes |
| LVS schematic of the channel | circuits/lvs/laibex_channel.spice | circuits/lvs_schematic.py from the simulation netlist |
| GDS | build/gds/CELL.gds | `make build`, from layout/CELL.py |
| extracted netlist | build/signoff/NAME/netlists/CELL.spice | the sign-off's extraction (Magic), also `signoff extract signoff/NAME.toml CELL` into build/extracted/ |
| LEF | build/lef/laibex_channel.lef | `make build`, from layout/laibex_channel.py |
| route to the pins | build/flow/routed.def and route_pins.log | `make route-pins`, from flow/route_pins.tcl (the sign-off's run writes under build/signoff/laibex_channel/) |
| model | build/model/laibex_channel.osdi | `make build`, from model/laibex_channel.va |

## Setting up and running

The machine needs ngspice, OpenVAF, the SKY130 kit under `$PDK_ROOT` and the `signoff` command, which is the sign-off tool this project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off.

```
make test        # build from source, then the unit tests and the CI yield search
make signoff     # signoff run on every configuration in signoff/, several at a time
```

Each command installs the Python packages of requirements.txt on its first run, through a stamp in build/, and again when the list changes.

CI runs `.ci/run`, which installs what it uses, prints signoff/pending, builds, and then runs `make signoff` while `make test` and `make devices` run beside it. On a clean clone with an empty HOME it took 22 min 32 s on 8 cores, of which `make signoff` took 1,334 s and the 255 tests 86 s in pytest. The channel's own configuration sets that time, most of it the four single-threaded thd_settled runs. The other configurations run one after another beside it, each on two cores. The figures of the README and the datasheet that name the sign-off come from the clean-clone CI run of an earlier commit with the same circuits, benches and layout. The figures that this run printed, the failing 1 Hz row and the four stretch rows, are the same.

| configuration | cores | wall time in CI |
|---|---|---|
| signoff/laibex.toml | 6 | 1,334 s |
| signoff/laibex_restore_servo.toml | 2 | 278 s |
| signoff/laibex_channel.toml | 2 | 27 s |
| signoff/laibex_ota.toml | 2 | 15 s |
| signoff/laibex_cap_array.toml | 2 | 11 s |
| signoff/laibex_settle_switch.toml | 2 | 7 s |
| signoff/laibex_bias.toml | 2 | 7 s |
| signoff/laibex_output_switch.toml | 2 | 6 s |
| signoff/laibex_pseudores.toml | 2 | 5 s |
| signoff/laibex_well_divider.toml | 2 | 4 s |

Other targets:

| target | what it does |
|---|---|
| make sim BENCH=ac CORNER=tt | one bench at one corner |
| make yield-search | the full yield search over sizing/candidates.toml, writing sizing/record.csv |
| make recovery | the recovery bench (electrode step and power-up, settle then restore, under mains) at every corner, at 0 and 70 C |
| make devices | the device reads by name (tail reading, pull saturation) on the schematic OTA at every corner |
| make crossings | each block's shortest bench once at the crossings of the supply, temperature, process and passive ranges, outside CI (doc/notes/crossings.md) |
| make model-records | the model's noise from 10 mHz and its 60 s record after an electrode step, at every corner, writing model/records.csv |
| make plots | redraws the datasheet's plots from signoff sim runs |
| make layout-plot | redraws doc/plots/ota_layout.png and doc/plots/channel_layout.png from the built layouts |
| make route-pins | routes a wire from a die's edge to every signal pin of the channel's LEF with OpenROAD, writing build/flow/ |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; laibex_cap_array.spice is generated by cap_array.py; lvs/ holds the channel's LVS schematic, written by lvs_schematic.py |
| benches/ | one ngspice deck a bench, the electrode and load fixture, and tone.py (THD, tone gain and transient common mode) |
| layout/ | one klayout.db script a block, laibex_channel.py for the assembly and its LEF, and sky130.py with the layers and rules they share |
| flow/ | route_pins.tcl, the OpenROAD route to the channel's pins, and route_pins.py, which runs it and prints its figures |
| model/ | the Verilog-A model, its bench and decks, and the long records with their results |
| crossings/ | laibex_crossings.toml, the channel's configuration with the crossing corners added, run by make crossings outside CI |
| sizing/ | the yield search, its candidates and its record |
| signoff/ | laibex.toml for the channel's rows, one configuration a drawn block, laibex_channel.toml for the assembly, the copies of the locked limits, and pending |
| tests/ | pytest; tests/cases for our own inputs, tests/faults for the planted faults |
| doc/ | datasheet, design review table, notes on design failures |
