# laibex channel datasheet

laibex is one capacitively coupled biopotential amplifier channel. It takes two electrodes through 20.6 pF MIM input capacitors and gives 40 dB of differential gain into a 10 pF load, from a 1.6 to 2.0 V supply at 0 to 70 C. The channel is AC coupled, so no offset is specified.

Every figure here comes from the schematic; no block is drawn yet and the Verilog-A model is not built. Unless a line says otherwise, the figures come from `make signoff` (`signoff run signoff/laibex.toml`), with the kit's corners as locked: tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C, R and C high), ss_hot (1.6 V, 70 C, R and C high) and ff_hot (2.0 V, 70 C, R and C low). Each bench feeds the electrodes through 51 kOhm in parallel with 47 nF and the reference through 10 kOhm.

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
| laibex_ota | lvt PMOS input pair of 300 um2 a side in weak inversion, degenerated NMOS mirror load, class-AB output stage (push mirrored from a copy of the diode-side current, pull on the first-stage output), 3 pF Miller MIM, reference diode for iref |
| laibex_bias | beta multiplier on res_high_po with start-up and a 3.3 pF decoupling MIM, sinking 1 uA at iref |
| laibex_pseudores | four series elements of back-to-back pfet_01v8 with their wells brought out |
| laibex_input_cap | 100 repeated 10 x 10 um cap_mim_m3_1 units (C1) |
| laibex_feedback | C1 and one-unit C2 on each side, the two strings, the well divider of the negative string, three settle switches, estimated parasitics |
| laibex_settle_switch | lvt PMOS (0.42/0.35) from a summing node to vcm with its n-well on vcm, and its own inverter |
| laibex_output_switch | transmission gate (0.42/0.5) from out to vcm on ordinary wells, and its own inverter |

## Performance

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| midband gain at 100 Hz, dB | 39.5 to 40.5 | 39.88 | 39.88 | 39.89 | 39.90 |
| input-referred noise, 0.5 Hz to 1 kHz, uVrms | < 6 | 2.30 | 2.29 | 3.54 | 4.19 |
| lower -3 dB corner, Hz | < 2 | 0.0008 | 0.00006 | 0.069 | 0.090 |
| upper -3 dB corner, kHz | > 5 | 33.0 | 25.9 | 26.7 | 41.5 |
| phase margin, deg | ≥ 55 | 84.8 | 85.4 | 85.2 | 84.3 |
| THD at 1 Vpp and 1 kHz, 1.6 V supply, % | < 1 | 0.052 | 0.039 | 0.075 | 0.112 |
| THD after 12 s of the same tone, % | < 1 | 0.093 | 0.082 | 0.018 | 0.024 |
| input-referred PSRR at 1 kHz, dB | ≥ 60 | 75.9 | 75.0 | 74.4 | 68.6 |
| supply current, uA | < 20 at tt | 15.2 | 12.0 | 14.4 | 19.9 |
| tail headroom at 1.6 V, mV | ≥ 50 | 127.8 | 73.4 | 124.8 | 197.4 |
| start-up after a 10 us ramp at 0 and 70 C, us | ≤ 100 | 10.0, 8.4 | 9.4, 8.3 | 9.4, 8.3 | 7.3, 7.9 |
| tone gain over a 300 mV electrode offset, transient, dB | 39.5 to 40.5 | 39.88 | 39.88 | 39.88 | 39.89 |

The table comes from the last whole sign-off run, made before the settle switches went in, except the noise row, which was rerun with them (see Noise below). With the switches in, `signoff sim` runs of every deck at every corner met every row above except thd_settled, which was not rerun. THD at 1.6 V rose to 0.056% at tt and 0.124% at ff_hot in those runs.

The supply current at ss_cold, ss_hot and ff_hot is the operating point of the ac bench; the row itself holds only at tt, from a transient. The start-up figures are the ss corner at 0 C and 70 C for both ss_cold and ss_hot, because the row sets the temperature.

A sustained tone rectifies in the first junction of the negative string and moves the output mean, with the string's time constant of about 2 s at 70 C. The thd_settled bench, a row of our own, runs the 1 Vpp tone for 12 s at 1.6 V and measures THD over the last periods. It prints the move of the output mean from its resting point as shift_mv: +76 mV at ss_hot and +77 mV at ff_hot, where the mean has settled, and −23 mV at tt and −30 mV at ss_cold, where it has not. The swing stays inside the output stage's margins.

The stretch rows are run too. CMRR at 50 Hz over 30 mismatch samples at tt is 58.4 to 63.0 dB, short of 70 dB. The Monte Carlo yield on gain, noise and phase margin over 100 samples at tt is 100%.

### Noise

The .noise analysis leaves out the junction shot noise of the strings and of the open settle switches, so the noise bench adds two hand terms in power. Near zero bias each junction at a summing node is a resistance r that injects 4kT/r of current noise, which reaches the input through C1. The strings' term uses the first junction of a replica string (r_j) and the switches' term the p+ of a replica open switch (r_switch), both read in the same deck with 1 mV across, each counted for two summing nodes. The row's figure is the root sum of squares. Figures from `signoff sim signoff/laibex.toml noise --corner C` with the settle switches in (schematic).

| corner | .noise, uVrms | string term, uVrms | r_j, TOhm | switch term, uVrms | r_switch, TOhm | row figure, uVrms |
|---|---|---|---|---|---|---|
| tt | 2.28 | 0.26 | 58.7 | 0.12 | 264 | 2.30 |
| ss_cold | 2.29 | 0.06 | 709 | 0.05 | 922 | 2.29 |
| ss_hot | 2.38 | 2.41 | 0.60 | 1.03 | 3.31 | 3.54 |
| ff_hot | 2.42 | 3.14 | 0.60 | 1.34 | 3.31 | 4.19 |

At ss_cold both resistances are close to the 1/gmin of the simulation.

The noise bench prints every device's contribution beside these.

### Settle

A settle pulse of at least 1 ms ties both summing nodes and out to vcm, so that C1 takes an electrode offset within the pulse. The recovery bench (`make recovery`, which runs `signoff sim signoff/laibex.toml recovery --corner C --at temp=0,70`, schematic) gives the largest |out − vcm| while settle is held, from 100 us into the pulse, and from 1 ms after release to the end of a 40 ms record. The step case applies 300 mV to one electrode and then a 1 ms pulse, and the power-up case holds settle through the first 1 ms of a supply ramp from zero. The rows of our own allow 50 mV while held and 100 mV after release.

| corner, temperature | held, step, mV | held, power-up, mV | release, step, mV | release, power-up, mV |
|---|---|---|---|---|
| tt, 0 C | 0.026 | 0.042 | 79.9 | 82.7 |
| tt, 70 C | 0.022 | 0.011 | 112.0 | 114.9 |
| ss, 0 C (ss_cold) | 0.010 | 0.009 | 76.8 | 80.1 |
| ss, 70 C (ss_hot) | 0.020 | 0.010 | 98.6 | 101.9 |
| ff_hot, 0 C | 0.018 | 0.001 | 85.7 | 88.2 |
| ff_hot, 70 C | 0.061 | 0.038 | 148.0 | 150.5 |

At release the loop closes with C2 empty, so the output lands at the OTA's input offset times about 101 and then relaxes over the strings' time constant. The release rows therefore miss at 70 C until the OTA's systematic offset is removed, and they stand in signoff/pending.

The summing-node switch meets its budgets at every corner (`signoff sim` of the settle and injection benches, schematic). While open it draws at most 0.44 fA (ff_hot) at the summing node's offset, gmin included, against 1 fA, and it leaves at most 0.31 fC (ff_hot) on the summing node at release, against 0.5 fC.

### Operating point at 1.6 V

From the headroom bench with VCM at 0.65 V.

| corner | pair V_SG, mV | tail V_SD, mV | tail V_SD − V_DSAT, mV | output quiescent, uA | pull V_DS − V_DSAT, mV |
|---|---|---|---|---|---|
| tt | 487 | 463 | 322 | 2.97 | 552 |
| ss_cold | 608 | 342 | 226 | 2.46 | 565 |
| ss_hot | 490 | 460 | 313 | 2.96 | 538 |
| ff_hot | 345 | 605 | 426 | 3.82 | 524 |

The output rests 18.6 to 28.3 mV below vcm with the settle switches in (idd bench, `signoff sim`), against 13 to 24 mV without them. Without the switches that is the OTA's systematic input offset multiplied by 16, the DC gain that the well divider gives it (see the note on pseudo-resistor well leakage). The open switch on sum_n is a junction to vcm that the negative string must feed, so the gain becomes 16·(1 + r_j/r_switch), about 19 at 27 and 70 C (see the note on the settle switches).

## Area

No block is drawn yet. `python3 benches/area.py` sums the drawn area of every device in circuits/ and applies a layout factor (1.44 for MIM units on a 12 um pitch, 2 for transistors and resistors). These are estimates, not layout figures.

| block | estimate, um2 |
|---|---|
| laibex_ota | 13,559 |
| laibex_bias | 3,058 |
| two pseudo-resistor strings | 21 |
| two input capacitors | 14,400 |
| laibex_feedback without its leaves (C2, divider) | 5,888 |
| summing-node settle switch, each of two | 4 |
| output switch | 6 |
| channel | 51,362 |

## Open points

These stand in signoff/pending with their reasons.

- The Verilog-A model, its row and its planted fault are not built.
- The OTA is not drawn, so no figure comes from an extracted layout yet.
- The output lands more than 100 mV from vcm after settle is released at 70 C at tt and ff_hot, and after power-up at 70 C on the ss corner (see Settle above).
- CMRR misses the stretch row's 70 dB.

## Plots

Generated by `python3 doc/plots/make_plots.py` (make plots) from the ac and loop benches, schematic.

![closed-loop gain](plots/closed_loop_gain.png)

![loop gain](plots/loop_gain.png)
