# laibex

laibex is a capacitively coupled ECG and EMG amplifier channel in SKY130 for a wearable patch chip. Two electrodes couple through 20.6 pF MIM input capacitors into a two-stage class-AB Miller OTA. One-unit MIM feedback capacitors set 40 dB of gain, PMOS pseudo-resistor strings across them set the lower corner, and a beta-multiplier reference biases the OTA. The channel runs from 1.6 to 2.0 V and 0 to 70 C and drives a 10 pF load. A settle input ties both summing nodes and the output to vcm and holds the OTA's output stage off, so the channel is usable within milliseconds of power-up or an electrode step. The OTA's sizing was chosen by a Monte Carlo yield search with optimal computing budget allocation (sizing/).

```
 inp ──┤C1├──┬── sum_p ─────────────────────┐
             ├─┤C2├──┐                      │   ┌─────────────┐
             ├─[Rpr]─┤ wells on vcm         └───┤+            │
             └─[S]───┴── vcm                    │ laibex_ota  ├──┬──┬── out ──┤10 pF
 inn ──┤C1├──┬── sum_n ─────────────────────────┤-   settle   │  │  └─[S]── vcm
             ├─┤C2├─────────────────────┐       └──────┬──────┘  │
             ├─[Rpr]────────────────────┤ wells on taps of a     │
             └─[S]── vcm                └── divider vcm to out ──┘
   settle ──► every [S] and the OTA                  iref
                                                ┌──────┴──────┐
                                                │ laibex_bias │
                                                └─────────────┘
```

## Results

The OTA is drawn, and every transistor figure in this table simulates the channel with the extracted OTA and the other blocks as schematics. The model row compares the Verilog-A model with that circuit at the same corner. The figures come from `make signoff`, which runs `signoff run` on both configurations in signoff/, over the locked corners tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C), ss_hot (1.6 V, 70 C) and ff_hot (2.0 V, 70 C). The datasheet in doc/datasheet.md gives every corner, and marks each figure as extracted, schematic or model.

| row | limit | tt | worst | worst corner |
|---|---|---|---|---|
| midband gain at 100 Hz | 40 ± 0.5 dB | 39.84 dB | 39.83 dB | ff_hot |
| input-referred noise, 0.5 Hz to 1 kHz | < 6 uVrms | 2.14 uVrms | 4.05 uVrms | ff_hot |
| lower -3 dB corner | < 2 Hz | 0.8 mHz | 0.089 Hz | ff_hot |
| upper -3 dB corner | > 5 kHz | 32.0 kHz | 25.0 kHz | ss_cold |
| phase margin | ≥ 55° | 85.7° | 85.1° | ff_hot |
| THD at 1 Vpp, 1 kHz, 1.6 V | < 1% | 0.079% | 0.161% | ff_hot |
| THD after 12 s of the same tone (a row of our own) | < 1% | 0.147% | 0.147% | tt |
| input-referred PSRR at 1 kHz | ≥ 60 dB | 84.8 dB | 82.1 dB | ss_cold |
| supply current, whole channel | < 20 uA at tt | 15.2 uA | | |
| tail headroom at 1.6 V | ≥ 50 mV | 186.6 mV | 112.7 mV | ss_cold |
| start-up after a 10 us ramp | ≤ 100 us | 10.0 us at 0 C | 10.0 us | tt and ff_hot at 0 C |
| gain of a 1 kHz tone over a 300 mV electrode offset (transient) | 40 ± 0.5 dB | 39.84 dB | 39.83 dB | ff_hot |
| first-stage balance (a row of our own) | within 10 mV | −2.3 mV | −5.4 mV | ss_hot |
| CMRR at 50 Hz, nominal circuit (a row of our own) | ≥ 70 dB | 87.4 dB | 85.5 dB | ff_hot |
| output within 100 mV of vcm from 1 ms after settle (rows of our own) | ≤ 100 mV | 39.4 mV | 44.1 mV | ff_hot at 0 C |
| CMRR at 50 Hz, 30 mismatch samples (stretch) | ≥ 70 dB | 83.2 dB worst sample | | |
| yield on gain, noise and phase margin, 100 samples (stretch) | ≥ 99% | 100% | | |
| Verilog-A model's upper corner against the transistors | ≤ 10% | 0.26% | 0.41% | ff_hot |

The channel's sign-off ends SIGNOFF OPEN. Every row above is met. What stays open is the rows of the devices bench, which reads devices by name and so runs on the schematic OTA alone (`make devices`), and signoff/pending gives the reason. The OTA's own sign-off ends SIGNOFF PASS. Rows of our own also bound every bench's supply current and offsets at every corner, the settle switches' leakage and charge injection, and the model's gain, noise and PSRR against the transistors.

## Verilog-A model

model/laibex_channel.va is the channel's linear model: midband gain, lower and upper poles, input-referred white, 1/f and 1/f² noise, supply coupling, an input capacitance matrix and a settle hold, each a parameter. `make build` compiles it with OpenVAF into build/model/laibex_channel.osdi. The model bench (model/bench.py, the sign-off's model bench) simulates the channel at the corner of the run, takes every parameter from that run, runs the model on the same fixture and prints the errors. `make model-records` runs the records too long for CI on the model, a noise spectrum from 10 mHz and a 60 s record after a 300 mV electrode step (doc/notes/model-records.md).

## Planted faults

Each fault is a patch in tests/faults/ that the sign-off applies to a copy of the project. Every one must fail its check.

| fault | block | fails |
|---|---|---|
| feedback_two_units | the negative C2 of two units, about 6 dB less gain | gain |
| no_startup | the bias start-up injector left out | start-up |
| settle_well_on_vdd | the summing-node switch's well on vdd | settle leakage |
| bias_resistor_width | the bias resistor in its 0.69 um wide variant, so every current doubles and the model's upper pole, noise and supply coupling move | supply current |
| ota_pair_gate_swap | one input finger of the drawn pair on the wrong gate net | LVS (OTA sign-off) |

## Drawn OTA

layout/laibex_ota.py draws the OTA with klayout.db, and `make build` writes build/gds/laibex_ota.gds. The input pair is two rows of four fingers, ABBA over BAAB, with a dummy shorted to the end drain at each end of each row, in its own n-well on the tail. The mirror load is a checkerboard of two-finger units with the push copy in the centre, and the degeneration resistors sit side by side in common centroid. Tap rings surround the pair, the load, the supply-side PMOS and the pull devices. Device sizes are named constants at the top of the script. doc/plots/ota_layout.png (`make layout-plot`) shows the drawn cell.

signoff/laibex_ota.toml judges the cell alone. `signoff run signoff/laibex_ota.toml` ends SIGNOFF PASS with these figures:

| check | result |
|---|---|
| area (bounding box) | 11,140 um² (138.7 x 80.3 um) |
| DRC, KLayout and Magic decks | no error |
| LVS | 18 devices and 8 ports match |
| wiring capacitance, extracted | 1,408 fF |
| ota_supply_current, extracted OTA at tt (limit 20 uA) | 13.10 uA |
| planted pair gate swap | caught by LVS |

## Setting up and running

The machine needs ngspice, OpenVAF, the SKY130 kit under `$PDK_ROOT` and the `signoff` command, which is the sign-off tool this project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off.

```
python3 -m pip install -r requirements.txt
make test        # build from source, then the unit tests and the CI yield search
make signoff     # signoff run on every configuration in signoff/
```

CI runs `.ci/run`, which installs what it uses, prints signoff/pending and runs both commands. On a clean clone with an empty HOME it took 17 min 1 s on 8 cores: 212 tests in 86 s, the channel's sign-off in about 15 min (its spec check 900 s, most of it thd_settled), and the OTA's in under a minute. Other targets:

| target | what it does |
|---|---|
| make sim BENCH=ac CORNER=tt | one bench at one corner |
| make yield-search | the full yield search over sizing/candidates.toml, writing sizing/record.csv |
| make recovery | the settle recovery bench (electrode step and power-up) at every corner, at 0 and 70 C |
| make devices | the device reads by name (tail reading, pull saturation) on the schematic OTA at every corner |
| make crossings | each block's shortest bench once at the crossings of the supply, temperature, process and passive ranges, outside CI (doc/notes/crossings.md) |
| make model-records | the model's noise from 10 mHz and its 60 s record after an electrode step, at every corner, writing model/records.csv |
| make plots | redraws the datasheet's plots from signoff sim runs |
| make layout-plot | redraws doc/plots/ota_layout.png from the built OTA layout |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; laibex_input_cap.spice is generated by input_cap.py |
| benches/ | one ngspice deck a bench, the electrode and load fixture, tone.py (THD and tone gain) and area.py |
| layout/ | laibex_ota.py, the klayout.db script that draws the OTA into build/gds/laibex_ota.gds |
| model/ | the Verilog-A model, its bench and decks, and the long records with their results |
| crossings/ | laibex_crossings.toml, the channel's configuration with the crossing corners added, run by make crossings outside CI |
| sizing/ | the yield search, its candidates and its record |
| signoff/ | laibex.toml and laibex_ota.toml, the copies of the locked limits, and pending |
| tests/ | pytest; tests/cases for our own inputs, tests/faults for the planted faults |
| doc/ | datasheet, design review table, notes on design failures |
