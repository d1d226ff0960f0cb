# laibex channel datasheet

laibex is one capacitively coupled biopotential amplifier channel. It takes two electrodes through 20.6 pF MIM input capacitors and gives 40 dB of differential gain into a 10 pF load, from a 1.6 to 2.0 V supply at 0 to 70 C. The channel is AC coupled, so no offset is specified.

Every figure here comes from the schematic; no block is drawn yet and the Verilog-A model is not built. Unless a line says otherwise, the figures come from `make signoff` (`signoff run signoff/laibex.toml`), with the kit's corners as locked: tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C, R and C high), ss_hot (1.6 V, 70 C, R and C high) and ff_hot (2.0 V, 70 C, R and C low). Each bench feeds the electrodes through 51 kOhm in parallel with 47 nF and the reference through 10 kOhm.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes, through the bottom plates of the input capacitors |
| out | output | single-ended output, resting at vcm, 1 Vpp into 10 pF |
| vcm | input | common-mode reference, 0.65 V at every supply, fed through 10 kOhm |
| vdd | supply | 1.6 to 2.0 V |
| vss | supply | ground and substrate |

## Blocks

| block | contents |
|---|---|
| laibex_ota | lvt PMOS input pair of 300 um2 a side in weak inversion, degenerated NMOS mirror load, class-AB output stage (push mirrored from a copy of the diode-side current, pull on the first-stage output), 3 pF Miller MIM, reference diode for iref |
| laibex_bias | beta multiplier on res_high_po with start-up and a 3.3 pF decoupling MIM, sinking 1 uA at iref |
| laibex_pseudores | four series elements of back-to-back pfet_01v8 with their wells brought out |
| laibex_input_cap | 100 repeated 10 x 10 um cap_mim_m3_1 units (C1) |
| laibex_feedback | C1 and one-unit C2 on each side, the two strings, the well divider of the negative string, estimated parasitics |

## Performance

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| midband gain at 100 Hz, dB | 39.5 to 40.5 | 39.88 | 39.88 | 39.89 | 39.90 |
| input-referred noise, 0.5 Hz to 1 kHz, uVrms | < 6 | 2.30 | 2.29 | 3.39 | 3.97 |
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

The supply current at ss_cold, ss_hot and ff_hot is the operating point of the ac bench; the row itself holds only at tt, from a transient. The start-up figures are the ss corner at 0 C and 70 C for both ss_cold and ss_hot, because the row sets the temperature.

A sustained tone rectifies in the first junction of the negative string and moves the output mean, with the string's time constant of about 2 s at 70 C. The thd_settled bench, a row of our own, runs the 1 Vpp tone for 12 s at 1.6 V and measures THD over the last periods. It prints the move of the output mean from its resting point as shift_mv: +76 mV at ss_hot and +77 mV at ff_hot, where the mean has settled, and −23 mV at tt and −30 mV at ss_cold, where it has not. The swing stays inside the output stage's margins.

The stretch rows are run too. CMRR at 50 Hz over 30 mismatch samples at tt is 58.4 to 63.0 dB, short of 70 dB. The Monte Carlo yield on gain, noise and phase margin over 100 samples at tt is 100%.

### Noise

The .noise analysis leaves out the junction shot noise of the strings, so the noise bench adds a hand term in power. Near zero bias the summing node's first junction (resistance r_j, read from a replica string in the same deck) injects 4kT/r_j of current noise, which reaches the input through C1. The row's figure is the root sum of squares.

| corner | .noise, uVrms | string term, uVrms | r_j, TOhm | row figure, uVrms |
|---|---|---|---|---|
| tt | 2.28 | 0.26 | 58.7 | 2.30 |
| ss_cold | 2.29 | 0.07 | 659 | 2.29 |
| ss_hot | 2.38 | 2.41 | 0.60 | 3.39 |
| ff_hot | 2.42 | 3.14 | 0.60 | 3.97 |

The noise bench prints every device's contribution beside these.

### Operating point at 1.6 V

From the headroom bench with VCM at 0.65 V.

| corner | pair V_SG, mV | tail V_SD, mV | tail V_SD − V_DSAT, mV | output quiescent, uA | pull V_DS − V_DSAT, mV |
|---|---|---|---|---|---|
| tt | 487 | 463 | 322 | 2.97 | 552 |
| ss_cold | 608 | 342 | 226 | 2.46 | 565 |
| ss_hot | 490 | 460 | 313 | 2.96 | 538 |
| ff_hot | 345 | 605 | 426 | 3.82 | 524 |

The output rests 13 to 24 mV below vcm. That is the OTA's systematic input offset multiplied by 16, the DC gain that the well divider gives it (see the note on pseudo-resistor well leakage).

## Area

No block is drawn yet. `python3 benches/area.py` sums the drawn area of every device in circuits/ and applies a layout factor (1.44 for MIM units on a 12 um pitch, 2 for transistors and resistors). These are estimates, not layout figures.

| block | estimate, um2 |
|---|---|
| laibex_ota | 13,553 |
| laibex_bias | 3,058 |
| two pseudo-resistor strings | 21 |
| two input capacitors | 14,400 |
| laibex_feedback without its leaves (C2, divider) | 5,888 |
| channel | 51,342 |

## Open points

These stand in signoff/pending with their reasons.

- The Verilog-A model, its row and its planted fault are not built.
- The OTA is not drawn, so no figure comes from an extracted layout yet.
- After a 300 mV step on one electrode the output rails and comes back within 50 mV of vcm only after 10.6 s at ff_hot, 15.0 s at ss_hot, 1,199 s at tt and 18,890 s at ss_cold (`make recovery`, schematic). The strings are the only discharge path. A reset switch is needed.
- CMRR misses the stretch row's 70 dB.

## Plots

Generated by `python3 doc/plots/make_plots.py` (make plots) from the ac and loop benches, schematic.

![closed-loop gain](plots/closed_loop_gain.png)

![loop gain](plots/loop_gain.png)
