# laibex channel datasheet

laibex is one capacitively coupled biopotential amplifier channel for ECG and EMG. Two electrodes couple through 20.6 pF MIM input capacitors (C1) into a two-stage class-AB Miller OTA, and one-unit MIM feedback capacitors (C2) set 40 dB of differential gain into a 10 pF load. Series PMOS pseudo-resistor strings across C2 set the lower corner and hold both summing nodes at vcm. A beta-multiplier reference with its own start-up biases the OTA. The channel runs from a 1.6 to 2.0 V supply at 0 to 70 C and draws 15.2 uA at the typical corner. C1 blocks the electrodes' DC offset. A settle input empties C2 and lets C1 take a new offset within a 1 ms pulse.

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

## Sources of the figures

Every figure below says which view made it and which run.

| view | meaning |
|---|---|
| extracted | the channel with the OTA's extracted netlist (layout/laibex_ota.py, drawn and extracted by the sign-off) and the other blocks as schematics with estimated wire loads |
| schematic | every block as its schematic |
| model | the Verilog-A model, model/laibex_channel.va, with the parameters that the model bench measured on the extracted view at the same corner |

| run | command |
|---|---|
| sign-off | `make signoff`, which is `signoff run signoff/laibex.toml` and is also run by CI |
| OTA sign-off | `signoff run signoff/laibex_ota.toml` |
| model bench | `signoff sim signoff/laibex.toml model --corner C`, the bench that the sign-off runs for the model rows |
| model records | `make model-records` (doc/notes/model-records.md, model/records.csv) |
| recovery samples | `signoff sim signoff/laibex.toml recovery --corner tt --samples 30` |
| devices | `make devices` |

The corners are the locked ones: tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C, resistors and capacitors high), ss_hot (1.6 V, 70 C, high) and ff_hot (2.0 V, 70 C, low). Every bench feeds the electrodes through 51 kOhm in parallel with 47 nF, vcm through 10 kOhm and settle through 1 kOhm, and loads out with 10 pF.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes, through the bottom plates of the input capacitors |
| out | output | single-ended output, resting at vcm, 1 Vpp into 10 pF |
| vcm | input | common-mode reference, 0.65 V at every supply |
| settle | input | active high, 0 to vdd: ties both summing nodes and out to vcm and holds the OTA's output stage off |
| vdd | supply | 1.6 to 2.0 V |
| vss | supply | ground and substrate |

## Operating conditions

| condition | minimum | typical | maximum |
|---|---|---|---|
| supply vdd | 1.6 V | 1.8 V | 2.0 V |
| temperature | 0 C | 27 C | 70 C |
| vcm | | 0.65 V | |
| output swing about vcm | | | 1 Vpp (0.15 to 1.15 V) |
| load | | 10 pF | |
| settle pulse | 1 ms | | |
| electrode source impedance, as benched | | 51 kOhm ∥ 47 nF | |

## Blocks

| block | contents |
|---|---|
| laibex_ota | lvt PMOS input pair of 450 um² a side in weak inversion, degenerated lvt NMOS mirror load, class-AB output stage (push mirrored from a copy of the diode-side current, lvt pull on the first-stage output, both held off while settle is high), 3 pF Miller MIM, 8 uA tail at W/L = 128/8 with its reference diode for iref; drawn |
| laibex_bias | beta multiplier on res_high_po with start-up and a 3.3 pF decoupling MIM, sinking 1 uA at iref |
| laibex_pseudores | four series elements of back-to-back pfet_01v8 with their wells brought out |
| laibex_input_cap | 100 repeated 10 x 10 um cap_mim_m3_1 units (C1) |
| laibex_feedback | C1 and one-unit C2 on each side, the two strings, the well divider of the negative string, three settle switches, estimated parasitics |
| laibex_settle_switch | lvt PMOS (0.42/0.35) from a summing node to vcm with its n-well on vcm, and its own inverter |
| laibex_output_switch | transmission gate (0.42/0.5) from out to vcm on ordinary wells, and its own inverter |

## Performance

Every row of the specification at each corner. The model row compares the model with the extracted view at the same corner.

| row | limit | tt | ss_cold | ss_hot | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| midband gain at 100 Hz, dB | 39.5 to 40.5 | 39.84 | 39.85 | 39.86 | 39.83 | extracted | sign-off |
| input-referred noise, 0.5 Hz to 1 kHz, uVrms | < 6 | 2.14 | 2.11 | 3.42 | 4.05 | extracted | sign-off |
| lower -3 dB corner, Hz | < 2 | 0.0008 | 0.00006 | 0.069 | 0.089 | extracted | sign-off |
| upper -3 dB corner, kHz | > 5 | 32.0 | 25.0 | 26.1 | 41.3 | extracted | sign-off |
| phase margin, deg | ≥ 55 | 85.7 | 86.3 | 86.1 | 85.1 | extracted | sign-off |
| THD at 1 Vpp and 1 kHz, 1.6 V supply, % | < 1 | 0.079 | 0.054 | 0.109 | 0.161 | extracted | sign-off |
| input-referred PSRR at 1 kHz, dB | ≥ 60 | 84.8 | 82.1 | 83.9 | 86.0 | extracted | sign-off |
| supply current, whole channel, uA | < 20 at tt | 15.2 | 12.1 | 14.4 | 20.0 | extracted | sign-off |
| tail headroom at 1.6 V, mV | ≥ 50 | 186.6 | 112.7 | 182.1 | 277.2 | extracted | sign-off |
| start-up after a 10 us ramp at 0 and 70 C, us | ≤ 100 | 10.0, 7.7 | 9.4, 8.8 | 9.4, 8.8 | 10.0, 7.6 | extracted | sign-off |
| tone gain over a 300 mV electrode offset, transient, dB (function and function_tt) | 39.5 to 40.5 | 39.84 | 39.84 | 39.85 | 39.83 | extracted | sign-off |
| model's upper -3 dB corner against the transistors, % | ≤ 10 | 0.26 | 0.23 | 0.27 | 0.41 | model and extracted | sign-off (model bench) |

The supply current row holds at tt alone, from a transient. Its figures at the other corners are the ac bench's operating point, and ff_hot's 20.0 uA is not held to the tt limit. The start-up figures are the corner's process and supply at 0 C and at 70 C, because the row sets the temperature, so ss_cold and ss_hot give the same pair.

These rows of our own hold at every corner too.

| row | limit | tt | ss_cold | ss_hot | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| THD after 12 s of the same tone, 1.6 V, % | < 1 | 0.147 | 0.120 | 0.025 | 0.036 | extracted | sign-off |
| first-stage balance, v(stage1) − v(mirror), mV | within 10 | −2.3 | −1.9 | −5.4 | −1.7 | extracted | sign-off |
| pair V_SD, diode side and stage1 side, mV | ≥ 350 | 589, 591 | 693, 695 | 591, 596 | 464, 466 | extracted | sign-off |
| CMRR at 50 Hz, nominal circuit, dB | ≥ 70 | 87.4 | 85.8 | 85.5 | 85.5 | extracted | sign-off |
| bias reference current into the OTA, uA | 0.5 to 2 | 1.00 | 0.81 | 0.96 | 1.31 | extracted | sign-off |
| model's gain error at 100 Hz, dB | ≤ 0.1 | 0.0000 | 0.0001 | 0.0003 | 0.0003 | model and extracted | sign-off (model bench) |
| model's noise error, 0.5 Hz to 1 kHz, % | ≤ 10 | 0.006 | 0.038 | 0.011 | 0.011 | model and extracted | sign-off (model bench) |
| model's PSRR error at 1 kHz, dB | ≤ 1 | 0.004 | 0.004 | 0.004 | 0.003 | model and extracted | sign-off (model bench) |

A sustained tone rectifies in the first junction of the negative string and moves the output mean, with the string's time constant of about 2 s at 70 C. The thd_settled bench therefore runs the tone for 12 s before it measures.

## Stretch rows and mismatch

| figure | samples at tt | least | greatest | view | run |
|---|---|---|---|---|---|
| CMRR at 50 Hz (stretch row, ≥ 70 dB) | 30 | 83.2 dB | 95.8 dB | extracted | sign-off |
| yield on gain, noise and phase margin (stretch row, ≥ 99%) | 100 | 100% passing | | extracted | sign-off |
| output offset at rest, cmrr bench | 30 | −38.2 mV | +22.4 mV (mean −1.8, sd 14.5) | extracted | sign-off |
| output 1 ms after settle falls, after a 300 mV step | 30 | 3.7 mV | 171 mV (sd 42) | extracted | recovery samples |
| output 1 ms after settle falls, after power-up | 30 | 0.9 mV | 186 mV (sd 56) | extracted | recovery samples |

Both stretch rows are met. The yield search of record (sizing/record.csv, `make yield-search`, schematic, at tt) puts the chosen sizing at a sigma level of 4.38 over 146 samples on gain, noise, phase margin, output offset and CMRR, every one passing. That level lies beyond the largest margin any sample reached (3.54 spreads), so it is an extrapolation of the normal fit, and the record says so.

## Output offset

The channel is AC coupled, so its output rests at vcm plus the OTA's input offset times 16, the DC gain that the first tap of the well divider sets. The nominal circuit rests within 2 mV of vcm at every corner (the ac_output_offset row of our own, ±60 mV, extracted, sign-off): −0.55 mV at tt, −1.54 mV at ss_cold, −0.77 mV at ss_hot and −0.23 mV at ff_hot. Under mismatch the resting offset spreads as the table above gives.

## Settle and recovery

A settle pulse of at least 1 ms ties both summing nodes and out to vcm, so that C1 takes an electrode offset within the pulse. The recovery bench gives the largest |out − vcm| while settle is held, from 100 us into the pulse, and from 1 ms after release to the end of a 40 ms record. The step case applies 300 mV to one electrode and then the pulse, and the power-up case holds settle through the first 1 ms of a supply ramp from zero. Rows of our own allow 50 mV while held and 100 mV after release on the nominal circuit. Figures from the sign-off, extracted.

| corner, temperature | held, step, mV | held, power-up, mV | release, step, mV | release, power-up, mV |
|---|---|---|---|---|
| tt, 0 C | 0.0002 | 0.003 | 39.4 | 31.1 |
| tt, 70 C | 0.023 | 0.009 | 35.2 | 27.1 |
| ss, 0 C (ss_cold) | 0.021 | 0.001 | 36.5 | 27.0 |
| ss, 70 C (ss_hot) | 0.014 | 0.055 | 31.7 | 22.5 |
| ff_hot, 0 C | 0.023 | 0.001 | 44.1 | 36.9 |
| ff_hot, 70 C | 0.057 | 0.057 | 40.6 | 33.7 |

At release the loop closes with C2 empty, so the output lands at the OTA's input offset times about 101 and then relaxes toward 16 times it over the strings' time constant. Under mismatch that offset spreads (recovery samples, above), and 7 of 30 samples lie beyond 100 mV in each case. An application that needs the output near vcm sooner than the strings can bring it there must allow for this spread.

The summing-node switch meets its budgets at every corner (settle and injection benches, schematic switches, sign-off). While open it draws at most 0.30 fA (ss_hot) at the summing node's offset, gmin included, against 1 fA. At release it leaves at most 0.31 fC (ff_hot) on the summing node, against 0.5 fC.

## Noise

The .noise analysis leaves out the junction shot noise of the strings and of the open settle switches, so the noise bench adds two hand terms in power. Near zero bias each junction at a summing node is a resistance r that injects 4kT/r of current noise, which reaches the input through C1 as a density that falls as 1/f². Figures from the sign-off, extracted.

| corner | .noise, uVrms | string term, uVrms | r_j, TOhm | switch term, uVrms | r_switch, TOhm | row figure, uVrms |
|---|---|---|---|---|---|---|
| tt | 2.12 | 0.26 | 58.7 | 0.12 | 264 | 2.14 |
| ss_cold | 2.11 | 0.06 | 709 | 0.05 | 922 | 2.11 |
| ss_hot | 2.20 | 2.41 | 0.60 | 1.03 | 3.31 | 3.42 |
| ff_hot | 2.18 | 3.14 | 0.60 | 1.34 | 3.31 | 4.05 |

At ss_cold both resistances are close to the 1/gmin of the simulation. Below the specification's band the junction terms dominate at the hot corners. From 0.05 Hz to 150 Hz the model gives 2.16 uVrms at tt, 1.95 at ss_cold, 8.52 at ss_hot and 11.0 at ff_hot (model records). The specification holds no row for that band.

## Operating point at 1.6 V

From the headroom bench with vcm at 0.65 V (extracted, sign-off), and from the devices bench for the device margins, which reads devices by name and so runs on the schematic OTA (schematic, devices).

| corner | pair V_SG, mV | tail V_SD, mV | tail V_SD − V_DSAT, mV | output quiescent, uA | pull V_DS − V_DSAT at rest, mV | at the 0.15 V bottom, mV |
|---|---|---|---|---|---|---|
| tt | 462 | 488 | 349 | 3.03 | 545 | 42 |
| ss_cold | 585 | 365 | 251 | 2.51 | 560 | 58 |
| ss_hot | 463 | 487 | 341 | 3.01 | 531 | 29 |
| ff_hot | 317 | 633 | 456 | 3.88 | 520 | 18 |

The tail current read through vdd_tail agrees with the tail device's own within 1e-5% on the schematic at every corner.

## Verilog-A model

model/laibex_channel.va is linear and continuous-time, and `make build` compiles it with OpenVAF into build/model/laibex_channel.osdi. Its ports are those of laibex_channel. The output is

out − vcm = (1 − h) · A · s/(s + 2π(f_low + h·f_settle)) · 1/(1 + s/(2π·f_high)) · (v(inp) − v(inn) + e_n + k_supply · (vdd − vss))

where h is the settle input through a logistic step at vdd/2. The input-referred noise e_n has the density white + flicker/f + junction/f². The inputs present a 2 x 2 capacitance matrix to vcm whose currents return to vss, and vdd draws idd.

The model bench (model/bench.py) simulates the channel at the corner of the run, with the extracted OTA, and takes every parameter from that run.

- The gain is the peak of the channel's AC response, and each pole is a least-squares fit of a first-order roll-off to the magnitude on its own side, from 0.05 to 6 dB below midband.
- The noise terms are a relative least-squares fit of the .noise density from 0.5 Hz to 1 kHz. The junction term adds the strings' and switches' hand term of the noise bench.
- The supply coupling is the ratio of the supply and signal responses at 1 kHz, with its sign.
- The capacitance matrix comes from differential and common-mode drives at 1 kHz, and f_settle from the on-resistance of a closed settle switch with C1.

It then runs the model on the same fixture and compares. Every parameter holds at one corner with a 10 pF load.

| parameter, model bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain, dB | 39.84 | 39.85 | 39.86 | 39.83 |
| f_low, Hz | 0.00080 | 0.000060 | 0.068 | 0.089 |
| f_high, kHz | 32.0 | 25.0 | 26.2 | 41.3 |
| white noise, nV/√Hz | 32.1 | 32.3 | 35.5 | 32.5 |
| 1/f noise at 1 Hz, nV/√Hz | 677 | 670 | 686 | 698 |
| 1/f² noise at 1 Hz, nV/√Hz | 203 | 59 | 1,852 | 2,415 |
| supply coupling, input-referred, ppm | −57.4 | −78.3 | −63.6 | −50.3 |
| supply current, uA | 15.2 | 12.1 | 14.4 | 20.0 |
| input capacitance c_pp, c_pn, pF | 0.49, −0.05 | 0.52, −0.05 | 0.52, −0.05 | 0.47, −0.06 |
| input capacitance c_np, c_nn, pF | −20.1, 20.6 | −22.9, 23.3 | −22.9, 23.3 | −17.6, 18.0 |
| f_settle, kHz | 126 | 54 | 79 | 222 |
| model's upper -3 dB corner, kHz | 31.95 | 24.93 | 26.08 | 41.12 |
| transistors' upper -3 dB corner, kHz | 32.03 | 24.99 | 26.15 | 41.29 |

The positive summing node follows inp through C1, so inp sees only about 0.5 pF while inn sees C1 against that node. The model's roll-off stays first-order, so above about 200 kHz it lies more than 1 dB over the transistors, whose second pole then acts.

What the model leaves out is clipping and slewing, the OTA's offset and so the recovery residue after settle, the switches' resistance, injection and leakage, and temperature inside one card. Its settle hold is a smooth switch.

### Long records

Records too long for CI run on the model (model records, doc/notes/model-records.md).

- **Noise from 10 mHz.** From 10 mHz to 0.5 Hz, below the band it was fitted in, the model gives 2.41, 1.45, 18.4 and 23.9 uVrms at tt, ss_cold, ss_hot and ff_hot. The transistors with their junction terms give 2.47, 1.52, 18.4 and 24.0 uVrms (model bench).
- **60 s after a 300 mV electrode step.** With a 1 ms settle pulse, the output is outside the 1 Vpp swing only between the step and the pulse, and from 1 ms after release it stays within 54 mV of vcm, which is the 1 mVpp test tone and a few millivolts of baseline. Without settle the output returns only through the lower pole. It stays out of the swing for the whole 60 s at tt and ss_cold, and for 9.5 s at ss_hot and 7.3 s at ff_hot. The tone's gain over the last 10 s agrees with the model's midband gain within 0.0005 dB at every corner.

## Area

The OTA's area is the bounding box of its layout, from the OTA sign-off: 11,140 um² (138.7 x 80.3 um), with 1,408 fF of extracted wiring capacitance. The other blocks are not drawn. `python3 benches/area.py` sums the drawn area of every device in circuits/ and applies a layout factor (1.44 for MIM units on a 12 um pitch, 2 for transistors and resistors), so their figures are estimates, not layout figures.

| block | area, um² | source |
|---|---|---|
| laibex_ota | 11,140 | layout (extracted) |
| laibex_bias | 3,058 | estimate |
| two pseudo-resistor strings | 42 | estimate |
| two input capacitors | 28,800 | estimate |
| laibex_feedback without its leaves (C2, divider) | 5,888 | estimate |
| two summing-node settle switches | 8 | estimate |
| output switch | 6 | estimate |
| channel | 48,942 | sum of layout and estimates |

## Open points

These stand in signoff/pending with their reasons.

- The devices bench reads devices by name, which the extracted OTA does not keep. Its rows (tail reading through vdd_tail, pull saturation at the bottom of the swing, supply and offsets) run on the schematic OTA with `make devices`, where every one is met.

## Plots

`make plots` (doc/plots/make_plots.py) runs the model, loop and recovery benches through `signoff sim` at the four corners and draws these from the files that the runs leave. `make layout-plot` draws the OTA from its built layout.

![closed-loop gain, extracted and model](plots/closed_loop_gain.png)

![input-referred noise density, extracted and model](plots/noise_density.png)

![loop gain and phase, extracted](plots/loop_gain.png)

![recovery after a 300 mV electrode step, extracted](plots/recovery.png)

![OTA layout](plots/ota_layout.png)
