# laibex channel datasheet

laibex is one capacitively coupled biopotential amplifier channel. It takes two electrodes through 20.6 pF MIM input capacitors and gives 40 dB of differential gain into a 10 pF load, from a 1.6 to 2.0 V supply at 0 to 70 C. The channel is AC coupled, so no offset is specified.

The OTA is drawn (layout/laibex_ota.py), and every channel figure below simulates its extracted netlist, with the other blocks as schematics. The Verilog-A model is not built yet. Unless a line says otherwise, the figures come from `make signoff` (`signoff run signoff/laibex.toml`), with the kit's corners as locked: tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C, R and C high), ss_hot (1.6 V, 70 C, R and C high) and ff_hot (2.0 V, 70 C, R and C low). Each bench feeds the electrodes through 51 kOhm in parallel with 47 nF, the reference through 10 kOhm and settle through 1 kOhm.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes, through the bottom plates of the input capacitors |
| out | output | single-ended output, resting at vcm, 1 Vpp into 10 pF |
| vcm | input | common-mode reference, 0.65 V at every supply, fed through 10 kOhm |
| settle | input | active high, 0 to vdd: ties both summing nodes and out to vcm and holds the OTA's output stage off |
| vdd | supply | 1.6 to 2.0 V |
| vss | supply | ground and substrate |

## Blocks

| block | contents |
|---|---|
| laibex_ota | lvt PMOS input pair of 450 um2 a side in weak inversion, degenerated lvt NMOS mirror load, class-AB output stage (push mirrored from a copy of the diode-side current, lvt pull on the first-stage output, both held off while settle is high), 3 pF Miller MIM, 8 uA tail at W/L = 128/8 with its reference diode for iref; drawn |
| laibex_bias | beta multiplier on res_high_po with start-up and a 3.3 pF decoupling MIM, sinking 1 uA at iref |
| laibex_pseudores | four series elements of back-to-back pfet_01v8 with their wells brought out |
| laibex_input_cap | 100 repeated 10 x 10 um cap_mim_m3_1 units (C1) |
| laibex_feedback | C1 and one-unit C2 on each side, the two strings, the well divider of the negative string, three settle switches, estimated parasitics (schematic) |
| laibex_settle_switch | lvt PMOS (0.42/0.35) from a summing node to vcm with its n-well on vcm, and its own inverter |
| laibex_output_switch | transmission gate (0.42/0.5) from out to vcm on ordinary wells, and its own inverter |

## Performance

Every figure in this table is from the channel with the extracted OTA.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| midband gain at 100 Hz, dB | 39.5 to 40.5 | 39.84 | 39.85 | 39.86 | 39.83 |
| input-referred noise, 0.5 Hz to 1 kHz, uVrms | < 6 | 2.14 | 2.11 | 3.42 | 4.05 |
| lower -3 dB corner, Hz | < 2 | 0.0008 | 0.00006 | 0.069 | 0.089 |
| upper -3 dB corner, kHz | > 5 | 32.0 | 25.0 | 26.1 | 41.3 |
| phase margin, deg | ≥ 55 | 85.7 | 86.3 | 86.1 | 85.1 |
| THD at 1 Vpp and 1 kHz, 1.6 V supply, % | < 1 | 0.079 | 0.054 | 0.109 | 0.161 |
| THD after 12 s of the same tone, 1.6 V supply, % | < 1 | 0.147 | 0.120 | 0.025 | 0.036 |
| input-referred PSRR at 1 kHz, dB | ≥ 60 | 84.8 | 82.1 | 83.9 | 86.0 |
| supply current, uA | < 20 at tt | 15.2 | 12.0 | 14.4 | 20.2 |
| tail headroom at 1.6 V, mV | ≥ 50 | 186.6 | 112.7 | 182.1 | 277.2 |
| start-up after a 10 us ramp at 0 and 70 C, us | ≤ 100 | 10.0, 7.7 | 9.4, 8.8 | 9.4, 8.8 | 10.0, 7.6 |
| tone gain over a 300 mV electrode offset, transient, dB | 39.5 to 40.5 | 39.84 | 39.84 | 39.85 | 39.83 |
| first-stage balance, v(stage1) − v(mirror), mV | within 10 | −2.3 | −1.9 | −5.4 | −1.7 |
| pair V_SD, diode side and stage1 side, mV | ≥ 350 | 589, 591 | 693, 695 | 591, 596 | 464, 466 |
| CMRR at 50 Hz, nominal circuit, dB | ≥ 70 | 87.4 | 85.8 | 85.5 | 85.5 |
| output offset at rest, ac bench, mV | within 60 | −0.55 | −1.54 | −0.77 | −0.23 |

The last four rows are rows of our own. The supply current at ss_cold, ss_hot and ff_hot is the operating point of the ac bench; the row itself holds only at tt, from a transient. The start-up figures are the ss corner at 0 C and 70 C for both ss_cold and ss_hot, because the row sets the temperature. The ff_hot supply current of 20.2 uA lies above the tt row's limit, which the specification sets at tt alone.

A sustained tone rectifies in the first junction of the negative string and moves the output mean, with the string's time constant of about 2 s at 70 C. The thd_settled bench, a row of our own, runs the 1 Vpp tone for 12 s at 1.6 V and measures THD over the last periods. Its shift_mv, the move of the output mean from its resting point, is +76 mV at ss_hot and +77 mV at ff_hot, where the mean has settled, and −23 mV at tt and −30 mV at ss_cold, where it has not.

### Stretch rows and mismatch

| figure | samples at tt | least | greatest |
|---|---|---|---|
| CMRR at 50 Hz (stretch row, 70 dB) | 30 | 83.2 dB | 95.8 dB |
| yield on gain, noise and phase margin (stretch row, 99%) | 100 | 100% passing | |
| output offset at rest, cmrr bench | 30 | −38.2 mV | +22.4 mV (mean −1.8, sd 14.2) |

Both stretch rows are met, from `make signoff` with the extracted OTA. The yield search of record (sizing/record.csv, schematic OTA, at tt) puts the chosen sizing at a sigma level of 4.38 over 146 samples on gain, noise, phase margin, output offset and CMRR, every one passing. That level lies beyond the largest margin any sample reached (3.54 spreads), so it is an extrapolation of the normal fit, and the record says so.

### Noise

The .noise analysis leaves out the junction shot noise of the strings and of the open settle switches, so the noise bench adds two hand terms in power. Near zero bias each junction at a summing node is a resistance r that injects 4kT/r of current noise, which reaches the input through C1. The strings' term uses the first junction of a replica string (r_j) and the switches' term the p+ of a replica open switch (r_switch), both read in the same deck with 1 mV across, each counted for two summing nodes. The row's figure is the root sum of squares. Figures from `make signoff`, extracted OTA.

| corner | .noise, uVrms | string term, uVrms | r_j, TOhm | switch term, uVrms | r_switch, TOhm | row figure, uVrms |
|---|---|---|---|---|---|---|
| tt | 2.12 | 0.26 | 58.7 | 0.12 | 264 | 2.14 |
| ss_cold | 2.11 | 0.06 | 709 | 0.05 | 922 | 2.11 |
| ss_hot | 2.20 | 2.41 | 0.60 | 1.03 | 3.31 | 3.42 |
| ff_hot | 2.18 | 3.14 | 0.60 | 1.34 | 3.31 | 4.05 |

At ss_cold both resistances are close to the 1/gmin of the simulation. The noise bench prints every device's contribution beside these.

### Settle

A settle pulse of at least 1 ms ties both summing nodes and out to vcm, so that C1 takes an electrode offset within the pulse. The recovery bench gives the largest |out − vcm| while settle is held, from 100 us into the pulse, and from 1 ms after release to the end of a 40 ms record. The step case applies 300 mV to one electrode and then a 1 ms pulse, and the power-up case holds settle through the first 1 ms of a supply ramp from zero. The rows of our own allow 50 mV while held and 100 mV after release on the nominal circuit. Figures from `make signoff`, extracted OTA.

| corner, temperature | held, step, mV | held, power-up, mV | release, step, mV | release, power-up, mV |
|---|---|---|---|---|
| tt, 0 C | 0.0002 | 0.003 | 39.4 | 31.1 |
| tt, 70 C | 0.023 | 0.009 | 35.2 | 27.1 |
| ss, 0 C (ss_cold) | 0.021 | 0.001 | 36.5 | 27.0 |
| ss, 70 C (ss_hot) | 0.014 | 0.055 | 31.7 | 22.5 |
| ff_hot, 0 C | 0.023 | 0.001 | 44.1 | 36.9 |
| ff_hot, 70 C | 0.057 | 0.057 | 40.6 | 33.7 |

At release the loop closes with C2 empty, so the output lands at the OTA's input offset times about 101 and then relaxes toward 16 times it over the strings' time constant. Under mismatch that offset spreads. Over 30 samples at tt (`signoff sim signoff/laibex.toml recovery --corner tt --samples 30`, extracted OTA, each case in its own channel with its own draw), the release figure ran from 3.7 to 171 mV for the step (sd 42 mV) and from 0.9 to 186 mV for power-up (sd 56 mV). 7 of 30 step samples and 7 of 30 power-up samples lay beyond 100 mV. The signed output 1 ms after release spread from −171 to +154 mV after the step and from −156 to +186 mV after power-up. An application that needs the output near vcm sooner than the strings can bring it there must allow for this spread.

The summing-node switch meets its budgets at every corner (settle and injection benches, schematic switches). While open it draws at most 0.30 fA (ss_hot) at the summing node's offset, gmin included, against 1 fA, and it leaves at most 0.31 fC (ff_hot) on the summing node at release, against 0.5 fC.

### Operating point at 1.6 V

From the headroom bench with VCM at 0.65 V (extracted OTA), and the devices bench for the device margins, which reads devices by name and so runs on the schematic OTA (`make devices`, `signoff sim ... devices --schematic`).

| corner | pair V_SG, mV | tail V_SD, mV | tail V_SD − V_DSAT, mV | output quiescent, uA | pull V_DS − V_DSAT at rest, mV | at the 0.15 V bottom, mV |
|---|---|---|---|---|---|---|
| tt | 462 | 488 | 349 | 3.03 | 545 | 42 |
| ss_cold | 585 | 365 | 251 | 2.51 | 560 | 58 |
| ss_hot | 463 | 487 | 341 | 3.01 | 531 | 29 |
| ff_hot | 317 | 633 | 456 | 3.88 | 520 | 18 |

The tail current read through vdd_tail agrees with the tail device's own within 1e-5% on the schematic at every corner.

## Area

The OTA's area is the bounding box of its layout, from `signoff run signoff/laibex_ota.toml`: 11,140 um² (138.7 x 80.3 um), with 1,408 fF of extracted wiring capacitance. The other blocks are not drawn. `python3 benches/area.py` sums the drawn area of every device in circuits/ and applies a layout factor (1.44 for MIM units on a 12 um pitch, 2 for transistors and resistors), so their figures are estimates, not layout figures.

| block | area, um2 | source |
|---|---|---|
| laibex_ota | 11,140 | layout |
| laibex_bias | 3,058 | estimate |
| two pseudo-resistor strings | 42 | estimate |
| two input capacitors | 28,800 | estimate |
| laibex_feedback without its leaves (C2, divider) | 5,888 | estimate |
| two summing-node settle switches | 8 | estimate |
| output switch | 6 | estimate |
| channel | 48,942 | sum |

## Open points

These stand in signoff/pending with their reasons.

- The Verilog-A model, its row and its planted fault are not built.
- The devices bench reads devices by name, which the extracted OTA does not keep, so its rows run on the schematic with `make devices`.

## Plots

Generated by `python3 doc/plots/make_plots.py` (make plots) from the ac and loop benches, extracted OTA, and by `make layout-plot` from the built layout.

![closed-loop gain](plots/closed_loop_gain.png)

![loop gain](plots/loop_gain.png)

![OTA layout](plots/ota_layout.png)
