# laibex channel datasheet

laibex is one capacitively coupled biopotential amplifier channel for ECG and EMG. Two electrodes couple through 20.6 pF MIM input capacitors (C1) into a two-stage class-AB Miller OTA, and one-unit MIM feedback capacitors (C2) set 40 dB of differential gain into a 10 pF load. Series PMOS pseudo-resistor strings across C2 set the lower corner and hold both summing nodes at vcm. A beta-multiplier reference with its own start-up biases the OTA. The channel runs from a 1.6 to 2.0 V supply at 0 to 70 C and draws 15.1 uA at the typical corner. C1 blocks the electrodes' DC offset. A settle input empties C2 and lets C1 take a new offset within a 1 ms pulse, and a restore input, pulsed for up to 4 ms after it, lets a small transconductor from out − vcm into sum_n remove the step that the OTA's offset leaves at settle's fall.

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

## Sources of the figures

Every figure below says which view made it and which run.

Every per-corner table below comes from the clean-clone CI run of the commit that this datasheet describes, with the OTA's input range widened for a settle release (doc/notes/ota-common-mode-range.md) and the restore servo in place.

| view | meaning |
|---|---|
| extracted | the channel with every leaf's extracted netlist (layout/CELL.py, drawn and extracted by the sign-off), the top-level wires estimated in laibex_feedback, and the strings' well-diode stand-ins |
| extracted channel | the assembled channel extracted whole (layout/laibex_channel.py), without the well-diode stand-ins, which have no layout |
| schematic | every block as its schematic |
| model | the Verilog-A model, model/laibex_channel.va, with the parameters that the model bench measured on the extracted view at the same corner |

| run | command |
|---|---|
| sign-off | `make signoff`, which is `signoff run signoff/laibex.toml` and is also run by CI |
| block sign-offs | `signoff run signoff/CELL.toml` for each drawn block, also run by `make signoff` |
| channel sign-off | `signoff run signoff/laibex_channel.toml`, also run by `make signoff` |
| model bench | `signoff sim signoff/laibex.toml model --corner C`, the bench that the sign-off runs for the model rows |
| model records | `make model-records` (doc/notes/model-records.md, model/records.csv) |
| recovery samples | `signoff sim signoff/laibex.toml recovery --corner tt --samples 30`, also the sign-off's restore sample rows |
| release crossings | `signoff sim crossings/laibex_crossings.toml cmrr_release` (doc/notes/crossings.md) |
| devices | `make devices` |

The corners are the locked ones: tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C, resistors and capacitors high), ss_hot (1.6 V, 70 C, high) and ff_hot (2.0 V, 70 C, low). Every bench feeds the electrodes through 51 kOhm in parallel with 47 nF, vcm through 10 kOhm and settle and restore through 1 kOhm each, and loads out with 10 pF.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes, through the bottom plates of the input capacitors |
| out | output | single-ended output, resting at vcm, 1 Vpp into 10 pF |
| vcm | input | common-mode reference, 0.65 V at every supply |
| settle | input | active high, 0 to vdd: ties both summing nodes and out to vcm and holds the OTA's output stage off. Hold it high through power-up, or pulse it once the supply is up, since without it the output returns to vcm only through the lower pole |
| restore | input | active high, 0 to vdd: closes the restore servo from out − vcm into sum_n; at most 4 ms, from settle's fall |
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
| restore pulse, from settle's fall | | 3.998 ms | 4 ms |
| electrode source impedance, as benched | | 51 kOhm ∥ 47 nF | |

## Blocks

| block | contents |
|---|---|
| laibex_ota | lvt PMOS input pair of 450 um² a side in weak inversion, degenerated lvt NMOS mirror load of 160/4, class-AB output stage (push mirrored from a copy of the diode-side current, lvt pull on the first-stage output, both held off while settle is high), 3 pF Miller MIM, 8 uA tail at W/L = 256/8 with its reference diode for iref |
| laibex_bias | beta multiplier on res_high_po with start-up and a 3.3 pF decoupling MIM, sinking 1 uA at iref |
| laibex_pseudores | four series elements of back-to-back pfet_01v8 with their wells brought out |
| laibex_cap_array | C1p and C1n of 100 10 x 10 um cap_mim_m3_1 units each and one-unit C2p and C2n, in one common-centroid array with a dummy ring |
| laibex_well_divider | sixteen 0.35 x 500 um res_high_po units from vcm to out, with taps at 1/16, 1/8, 3/8 and 3/4 for the negative string's wells |
| laibex_restore_servo | PMOS transconductor on a tail of about 100 pA divided down from iref, sensing out − vcm and driving sum_n through an lvt PMOS switch in a well on its output node, which an NMOS holds at tap1 while restore is low |
| laibex_feedback | wiring of the array, the two strings, the divider, three settle switches, a fourth settle switch held open on sum_p to balance the servo's switch on sum_n, and the servo, with the strings' well-diode stand-ins and the top-level wire loads; not drawn, since the channel's assembly takes its place |
| laibex_settle_switch | lvt PMOS (0.42/0.35) from a summing node to vcm with its n-well on vcm, and its own inverter |
| laibex_output_switch | transmission gate (0.42/0.5) from out to vcm on ordinary wells, and its own inverter |

## Performance

Every row of the specification at each corner. The model row compares the model with the extracted view at the same corner.

| row | limit | tt | ss_cold | ss_hot | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| midband gain at 100 Hz, dB | 39.5 to 40.5 | 39.91 | 39.90 | 39.91 | 39.92 | extracted | sign-off |
| input-referred noise, 0.5 Hz to 1 kHz, uVrms | < 6 | 2.42 | 2.38 | 3.74 | 4.43 | extracted | sign-off |
| lower -3 dB corner, Hz | < 2 | 0.00096 | 0.0001 | 0.079 | 0.1 | extracted | sign-off |
| upper -3 dB corner, kHz | > 5 | 28.7 | 22.5 | 23.6 | 36.8 | extracted | sign-off |
| phase margin, deg | ≥ 55 | 87.5 | 87.7 | 87.6 | 87.1 | extracted | sign-off |
| THD at 1 Vpp and 1 kHz, 1.6 V supply, % | < 1 | 0.030 | 0.026 | 0.035 | 0.041 | extracted | sign-off |
| input-referred PSRR at 1 kHz, dB | ≥ 60 | 84.5 | 83.4 | 84.2 | 85.0 | extracted | sign-off |
| supply current, whole channel, uA | < 20 at tt | 15.1 | 11.8 | 14.2 | 19.9 | extracted | sign-off |
| tail headroom at 1.6 V, mV | ≥ 50 | 229.5 | 150.0 | 228.6 | 327.1 | extracted | sign-off |
| start-up after a 10 us ramp at 0 and 70 C, us | ≤ 100 | 8.3, 8.0 | 10.0, 9.1 | 10.0, 9.1 | 10.0, 7.5 | extracted | sign-off |
| tone gain over a 300 mV electrode offset, transient, dB (function and function_tt) | 39.5 to 40.5 | 39.90 | 39.89 | 39.90 | 39.91 | extracted | sign-off |
| model's upper -3 dB corner against the transistors, % | ≤ 10 | 0.18 | 0.18 | 0.18 | 0.22 | model and extracted | sign-off (model bench) |

The supply current row holds at tt alone, from a transient. Its figures at the other corners are the ac bench's operating point, and ff_hot's is not held to the tt limit. The start-up figures are the corner's process and supply at 0 C and at 70 C, because the row sets the temperature, so ss_cold and ss_hot give the same pair.

These rows of our own hold at every corner too.

| row | limit | tt | ss_cold | ss_hot | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| THD after 12 s of the same tone, 1.6 V, % | < 1 | 0.049 | 0.047 | 0.017 | 0.024 | extracted | sign-off |
| first-stage balance, v(stage1) − v(mirror), mV | within 10 | 0.3 | 1.8 | −1.3 | −1.1 | extracted | sign-off |
| pair V_SD, diode side and stage1 side, mV | ≥ 350 | 675, 674 | 770, 768 | 683, 685 | 562, 563 | extracted | sign-off |
| pair V_SD with the input common mode at VCM − 200 mV, diode side and stage1 side, mV | ≥ 250 | 476, 474 | 571, 568 | 484, 485 | 363, 364 | extracted | sign-off |
| fall of the tail current at VCM + 200 mV, 1.6 V, % | ≤ 2.5 | 0.79 | 1.94 | 0.78 | 0.48 | extracted | sign-off |
| CMRR at 50 Hz, nominal circuit, dB | ≥ 70 | 88.9 | 88.1 | 88.1 | 87.5 | extracted | sign-off |
| CMRR at 50 Hz from 200 mVpp of common mode over 300 mV offset, transient, dB | ≥ 70 (80 as a stretch row) | 88.9 | 87.9 | 88.3 | 87.4 | extracted | sign-off |
| bias reference current into the OTA, uA | 0.5 to 2 | 0.99 | 0.79 | 0.94 | 1.30 | extracted | sign-off |
| model's gain error at 100 Hz, dB | ≤ 0.1 | 0.0000 | 0.0000 | 0.0003 | 0.0004 | model and extracted | sign-off (model bench) |
| model's noise error, 0.5 Hz to 1 kHz, % | ≤ 10 | 0.026 | 0.026 | 0.027 | 0.014 | model and extracted | sign-off (model bench) |
| model's PSRR error at 1 kHz, dB | ≤ 1 | 0.004 | 0.005 | 0.005 | 0.004 | model and extracted | sign-off (model bench) |

A sustained tone rectifies in the first junction of the negative string and moves the output mean, with the string's time constant of about 2 s at 70 C. The thd_settled bench therefore runs the tone for 12 s before it measures.

## Stretch rows and mismatch

| figure | samples at tt | least | greatest | view | run |
|---|---|---|---|---|---|
| CMRR at 50 Hz (stretch row, ≥ 70 dB) | 30 | 85.7 dB | 95.5 dB | extracted | sign-off |
| yield on gain, noise and phase margin (stretch row, ≥ 99%) | 100 | 100% passing | | extracted | sign-off |
| output offset at rest, cmrr bench | 30 | −32.3 mV | 38.2 mV (sd 14.8) | extracted | sign-off |
| output 50 us after settle falls, the release step, step case | 30 | −145.2 mV | 273.8 mV (sd 87.5) | extracted | sign-off (restore sample rows) |
| mean output over the mains period from 1 ms after restore ends, step case | 30 | 0.0 mV | 8.1 mV (sd 1.9) | extracted | sign-off (restore sample rows) |
| the same, power-up case | 30 | 0.5 mV | 7.3 mV (sd 1.5) | extracted | sign-off (restore sample rows) |

Both stretch rows are met. The restore rows hold the mean and three sigmas of the last two figures within 100 mV: 11.0 mV for the step case and 8.2 mV for power-up. The yield search of record (sizing/record.csv, `make yield-search`, schematic, at tt) puts the chosen sizing at a sigma level of 4.38 over 146 samples on gain, noise, phase margin, output offset and CMRR, every one passing. It was run on the OTA before its load, pull and tail were resized, and has not been run again. That level lies beyond the largest margin any sample reached (3.54 spreads), so it is an extrapolation of the normal fit, and the record says so.

## Output offset

The channel is AC coupled, so its output rests at vcm plus the OTA's input offset times 16, the DC gain that the first tap of the well divider sets. The nominal circuit rests within 1 mV of vcm at every corner (the ac_output_offset row of our own, ±60 mV, extracted, sign-off): 0.04 mV at tt, −0.27 mV at ss_cold, −0.16 mV at ss_hot and −0.13 mV at ff_hot. Under mismatch the resting offset spreads as the table above gives.

## Settle and restore

A settle pulse of at least 1 ms ties both summing nodes and out to vcm, so that C1 takes an electrode offset within the pulse. At its fall the loop closes with C2 empty, and the output steps to the OTA's input offset times about 101 (the release step in the table above). A restore pulse of up to 4 ms follows. While restore is high the servo drives gm(out − vcm) into sum_n, the loop moves that charge onto C2n, and the output returns to vcm with C2/gm, 0.13 to 0.19 ms. The servo's current saturates at about 100 pA for either sign, so the largest step of 30 samples returns well within the pulse. While restore is low the servo is open as a T, its middle held at tap1, and an open settle switch on sum_p balances the junction that it leaves on sum_n.

The recovery bench runs two channels under 200 mVpp of 50 Hz on the body. The step case applies 300 mV to one electrode, then a 1 ms settle pulse and a 3.998 ms restore pulse. The power-up case holds settle through a supply ramp from zero and then pulses restore. Settle falls at the negative mains peak, which a sweep of the phase in steps of 45 degrees found worst for the output after restore. The table gives the largest |out − vcm| while settle is held from 100 us into the pulse, from 1 ms after settle falls, and from the end of restore to the end of the 45 ms record. Rows of our own allow 50 mV while held and 100 mV after release and after restore. Figures from the sign-off, extracted.

| corner, temperature | held, step, mV | held, power-up, mV | after release, step, mV | after release, power-up, mV | after restore, step, mV | after restore, power-up, mV |
|---|---|---|---|---|---|---|
| tt, 0 C | 0.049 | 0.077 | 62.3 | 55.9 | 6.4 | 4.5 |
| tt, 70 C | 0.034 | 0.009 | 25.7 | 22.2 | 5.2 | 4.1 |
| ss_cold, 0 C | 0.027 | 0.267 | 57.9 | 53.9 | 7.9 | 5.5 |
| ss_cold, 70 C | 0.019 | 0.379 | 37.9 | 34.5 | 5.1 | 4.1 |
| ff_hot, 0 C | 0.010 | 0.010 | 67.0 | 58.7 | 5.6 | 4.0 |
| ff_hot, 70 C | 0.068 | 0.040 | 5.5 | 5.0 | 4.5 | 3.9 |

ss_cold and ss_hot differ only in temperature, and the rows set it, so their runs are the same and ss_cold stands for both. With no differential signal at the inputs during restore, the output sits within 8 mV of vcm after restore at every corner and temperature. A signal present while restore falls leaves a larger offset. At 70 C the captured common mode forward-biases the strings' first junctions after a release at the negative peak. Before the balancing switch on sum_p, the servo's junction on sum_n alone made the two sides' charges move unequally then, and the output drifted by up to 58 mV over the record (ff_hot, in a clean-clone CI run of the commit before the switch).

The two samples of the 30 at tt with the largest release step of each sign (seeds 13 and 29, +273 and −142 mV at tt) run at every corner at 0 and 70 C with their mismatch on (release_samples bench, extracted, sign-off). The output after restore stays within 25 mV of vcm in every one of those runs.

| corner, temperature | largest positive step, step case, mV | power-up, mV | largest negative step, step case, mV | power-up, mV |
|---|---|---|---|---|
| tt, 0 C | 8.8 | 5.2 | 7.3 | 2.2 |
| tt, 70 C | 23.2 | 5.3 | 13.4 | 2.4 |
| ss_cold, 0 C | 4.1 | 6.1 | 10.5 | 4.0 |
| ss_cold, 70 C | 21.8 | 4.6 | 11.7 | 2.5 |
| ff_hot, 0 C | 7.5 | 4.7 | 7.4 | 2.2 |
| ff_hot, 70 C | 24.2 | 6.6 | 15.6 | 2.5 |

With restore held high the loop's phase margin is 87.0, 87.5, 87.1 and 86.6 degrees at tt, ss_cold, ss_hot and ff_hot, against a row of our own of 45 (extracted, sign-off). The servo's zero at gm/(2π C2), about 1 kHz, lies far below the loop's crossover.

The servo's own figures are in its sign-off (signoff/laibex_restore_servo.toml, extracted leaf, doc/notes/restore-servo.md): 1/gm of 0.63 to 0.92 GOhm at every corner at 0 and 70 C against the window of 0.31 to 1.8 GOhm, saturated currents of 77 to 127 pA whose ratio lies within 0.94 to 0.96, an input offset of 1.7 to 2.3 mV, at most 0.19 fC left on sum_n when restore falls, and 33 to 35 nA from the supply while restore is high.

The summing-node switches and the open servo meet their budgets at every corner (settle and injection benches, extracted, sign-off). While open, the settle switches draw at most 0.30 fA and the servo 0.30 fA at the summing node's offset, gmin included, against 1 fA. At release the settle switch leaves at most 0.32 fC on the summing node, against 0.5 fC.

## Common mode after settle

While settle is high, C1 charges to the electrodes' voltage at that instant, mains included. After its fall the OTA's inputs rest off vcm by the mains' value at the release and swing ±100 mV about it, so with 200 mVpp of 50 Hz their common mode spans vcm − 200 mV to vcm + 200 mV until the strings bring it back. The OTA's input range was widened for it (doc/notes/ota-common-mode-range.md): the pair keeps at least 250 mV of V_SD with its inputs at vcm − 200 mV, and the tail loses at most 2.5% of its current at vcm + 200 mV and 1.6 V (Performance, above).

The release bench lets settle fall exactly at the positive or the negative mains peak over a 300 mV electrode offset, pulses restore after it, and reads the second after restore ends. It gives the 50 Hz rejection from the output's residue, the gain of a 2 mVpp tone at 1 kHz, and the gain of a 4 mVpp tone at 1 Hz less its gain from an ac run, read from the difference of two channels so that the drift after the release does not enter it. Figures from the sign-off, extracted.

| corner | CMRR, positive peak, dB | CMRR, negative peak, dB | 1 kHz tone gain, dB | 1 Hz gain shift, positive peak, dB | 1 Hz gain shift, negative peak, dB |
|---|---|---|---|---|---|
| tt | 88.8 | 88.6 | 39.90, 39.90 | −0.001 | −0.004 |
| ss_cold | 89.0 | 84.4 | 39.89, 39.89 | −0.000 | −0.001 |
| ss_hot | 88.1 | 85.3 | 39.90, 39.90 | 0.026 | −4.158 |
| ff_hot | 85.5 | 85.8 | 39.91, 39.91 | 0.030 | −4.639 |

The rejection rows (70 dB) and the tone rows (40 ± 0.5 dB) are met at every corner. The 80 dB design target is met as well. The 1 Hz row (± 0.5 dB) is met everywhere but after a release at the negative peak at 70 C, where it stands in signoff/pending: the summing nodes then rise up to 200 mV above the strings' wells, the p+ junctions conduct, and the lower corner rises above 1 Hz just after restore and falls back as the common mode relaxes. Taken as a first-order corner, the 1 Hz loss in the table at ss_hot and ff_hot puts its mean over the first second above 1 Hz. Over the second second after restore a run with a two-second record gave −1.11 dB at ss_hot, before the balancing switch on sum_p was added (`signoff sim signoff/laibex.toml cmrr_release --corner ss_hot --at release=-1 --at window=2`). No timing of the release avoids the capture, since the chip does not know the mains' phase, and neither the OTA nor restore moves it (doc/notes/release-string-junctions.md).

At the crossings of the supply, temperature, process and passive ranges the release bench is run outside CI (doc/notes/crossings.md).

## Noise

The .noise analysis leaves out the junction shot noise of the strings, of the open settle switches and of the open servo, so the noise bench adds hand terms in power. Near zero bias each junction at a summing node is a resistance r that injects 4kT/r of current noise, which reaches the input through C1 as a density that falls as 1/f². The switch term counts three open settle switches, one on each summing node and the one that balances the servo on sum_p. Figures from the sign-off, extracted.

| corner | .noise, uVrms | string term, uVrms | r_j, TOhm | switch term, uVrms | r_switch, TOhm | servo term, uVrms | r_servo, TOhm | row figure, uVrms |
|---|---|---|---|---|---|---|---|---|
| tt | 2.40 | 0.26 | 58.7 | 0.15 | 264 | 0.09 | 249 | 2.42 |
| ss_cold | 2.37 | 0.07 | 659 | 0.07 | 922 | 0.04 | 922 | 2.38 |
| ss_hot | 2.46 | 2.41 | 0.604 | 1.26 | 3.31 | 0.73 | 3.31 | 3.74 |
| ff_hot | 2.49 | 3.14 | 0.601 | 1.64 | 3.31 | 0.95 | 3.31 | 4.43 |

The drawn array holds 0.72 pF between the two summing nodes, which raises the .noise figure by about 7% (doc/notes/cap-array-summing-node-coupling.md).

At ss_cold the resistances are close to the 1/gmin of the simulation. Below the specification's band the junction terms dominate at the hot corners. From 0.05 Hz to 150 Hz the model gave 2.16 uVrms at tt, 1.95 at ss_cold, 8.52 at ss_hot and 11.0 at ff_hot in the model records, which were run before the OTA's resize and the servo. The specification holds no row for that band.

## Operating point at 1.6 V

From the headroom bench with vcm at 0.65 V and the supply at 1.6 V (extracted, sign-off), and from the devices bench for the pull's margin, which reads devices by name and so runs on the schematic (schematic, devices).

| corner | tail current, uA | pair V_SG, mV | tail V_SD, mV | tail headroom, mV | pair V_SD, diode and stage1 side, mV | pull V_DS − V_DSAT at the 0.15 V bottom, mV |
|---|---|---|---|---|---|---|
| tt | 7.63 | 461 | 489 | 229.5 | 676, 674 | 88.7 |
| ss_cold | 6.26 | 584 | 366 | 150.0 | 770, 768 | 96.9 |
| ss_hot | 7.52 | 461 | 489 | 228.6 | 683, 685 | 80.7 |
| ff_hot | 9.82 | 315 | 635 | 327.1 | 564, 564 | 75.9 |

The tail current read through vdd_tail agrees with the tail device's own within 1e-5% on the schematic at every corner (devices).

## Verilog-A model

model/laibex_channel.va is linear and continuous-time, and `make build` compiles it with OpenVAF into build/model/laibex_channel.osdi. Its ports are those of laibex_channel. The output is

out − vcm = (1 − h) · A · s/(s + 2π(f_low + h·f_settle)) · 1/(1 + s/(2π·f_high)) · (v(inp) − v(inn) + e_n + k_supply · (vdd − vss))

where h is the settle input through a logistic step at vdd/2. The input-referred noise e_n has the density white + flicker/f + junction/f². The inputs present a 2 x 2 capacitance matrix to vcm whose currents return to vss, and vdd draws idd.

The model bench (model/bench.py) simulates the channel at the corner of the run, with every leaf extracted, and takes every parameter from that run.

- The gain is the peak of the channel's AC response, and each pole is a least-squares fit of a first-order roll-off to the magnitude on its own side, from 0.05 to 6 dB below midband.
- The noise terms are a relative least-squares fit of the .noise density from 0.5 Hz to 1 kHz. The junction term adds the strings' and switches' hand term of the noise bench.
- The supply coupling is the ratio of the supply and signal responses at 1 kHz, with its sign.
- The capacitance matrix comes from differential and common-mode drives at 1 kHz, and f_settle from the on-resistance of a closed settle switch with C1.

It then runs the model on the same fixture and compares. Every parameter holds at one corner with a 10 pF load. The table is from the sign-off's model bench in the clean-clone CI run. The model has no restore input, so its runs keep restore low.

| parameter, model bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain, dB | 39.91 | 39.90 | 39.91 | 39.92 |
| f_low, Hz | 0.00095 | 0.0001 | 0.079 | 0.1 |
| f_high, kHz | 28.7 | 22.5 | 23.6 | 36.8 |
| white noise, nV/√Hz | 34.8 | 34.7 | 38.3 | 35.8 |
| 1/f noise at 1 Hz, nV/√Hz | 770 | 762 | 776 | 796 |
| 1/f² noise at 1 Hz, nV/√Hz | 256 | 136 | 1,856 | 2,423 |
| supply coupling, input-referred, ppm | −59.4 | −68.0 | −61.4 | −56.0 |
| supply current, uA | 15.1 | 11.8 | 14.2 | 19.9 |
| input capacitance c_pp, c_pn, pF | 0.51, 0.26 | 0.54, 0.26 | 0.53, 0.26 | 0.49, 0.25 |
| input capacitance c_np, c_nn, pF | −21.8, 22.5 | −24.5, 25.3 | −24.5, 25.3 | −19.2, 20.0 |
| f_settle, kHz | 115 | 50 | 73 | 200 |
| model's upper -3 dB corner, kHz | 28.66 | 22.47 | 23.55 | 36.70 |
| transistors' upper -3 dB corner, kHz | 28.71 | 22.51 | 23.60 | 36.78 |

The positive summing node follows inp through C1, so inp sees only about 0.5 pF while inn sees C1 against that node. The model's roll-off stays first-order, so above about 200 kHz it lies more than 1 dB over the transistors, whose second pole then acts.

What the model leaves out is clipping and slewing, the OTA's offset and so the recovery residue after settle, the switches' resistance, injection and leakage, and temperature inside one card. Its settle hold is a smooth switch.

### Long records

Records too long for CI run on the model (model records, doc/notes/model-records.md). They were run before the leaves other than the OTA were drawn, with the model's parameters from that channel, and have not been run again since.

- **Noise from 10 mHz.** From 10 mHz to 0.5 Hz, below the band it was fitted in, the model gives 2.41, 1.45, 18.4 and 23.9 uVrms at tt, ss_cold, ss_hot and ff_hot. The transistors with their junction terms give 2.47, 1.52, 18.4 and 24.0 uVrms (model bench).
- **60 s after a 300 mV electrode step.** With a 1 ms settle pulse, the output is outside the 1 Vpp swing only between the step and the pulse, and from 1 ms after release it stays within 54 mV of vcm, which is the 1 mVpp test tone and a few millivolts of baseline. Without settle the output returns only through the lower pole. It stays out of the swing for the whole 60 s at tt and ss_cold, and for 9.5 s at ss_hot and 7.3 s at ff_hot. The tone's gain over the last 10 s agrees with the model's midband gain within 0.0005 dB at every corner.

## Assembled channel

layout/laibex_channel.py places the leaves and draws the top-level wires, and signoff/laibex_channel.toml holds the assembly to DRC, LVS, extraction, the LEF check and two rows on the extracted whole channel (channel sign-off). The table sets those rows beside the same figures with every leaf extracted and the top-level wires estimated (`signoff sim signoff/laibex.toml ac` and `cmrr --samples 0`). The whole channel is simulated without the strings' well-diode stand-ins, which have no layout.

| corner | gain, leaves extracted, dB | gain, channel extracted whole, dB | nominal CMRR, leaves extracted, dB | nominal CMRR, channel extracted whole, dB |
|---|---|---|---|---|
| tt | 39.910 | 39.910 | 88.87 | 92.36 |
| ss_cold | 39.901 | 39.901 | 88.13 | 90.86 |
| ss_hot | 39.913 | 39.913 | 88.06 | 91.19 |
| ff_hot | 39.916 | 39.916 | 87.49 | 90.87 |

The channel extracted whole reads 2.7 to 3.5 dB more rejection than the estimate with the leaves extracted, whose equal wire loads on the two summing nodes are a little coarser than the drawn wiring. Extracted, sum_p and sum_n carry 132.9 and 132.1 fF to vss, and the wiring beside C2 is 9.77 fF on the positive side and 9.41 fF on the negative side (doc/notes/channel-ota-resize-and-servo.md). The servo's open T on sum_n and the open settle switch that balances it on sum_p each put one zero-bias junction on their summing node, and without the balancing switch the rejection fell to 81.7 dB at ff_hot. The channel's LEF (build/lef/laibex_channel.lef) puts each port's pin at the edge of the block, inp on the left, out at the top and the others at the bottom, with every other metal under OBS. Signal pins are 1 x 2 um ends of met3 wires and power pins the 1.6 x 2 um ends of the met5 risers. OpenROAD routes a wire from a die's edge to every signal pin with the kit's sky130hd technology LEF, with no violation and no pin left unrouted (channel sign-off).

## Area

Every area is the bounding box of the block's layout, and every wiring figure the capacitance that extraction adds, both from the block's own sign-off (block sign-offs, channel sign-off).

| block | width x height, um | area, um² | wiring, fF |
|---|---|---|---|
| laibex_cap_array | 170.9 x 230.7 | 39,407 | 3,913 |
| laibex_ota | 134.9 x 96.1 | 12,969 | 1,638 |
| laibex_well_divider | 64.7 x 132.7 | 8,578 | 50 |
| laibex_bias | 63.1 x 54.5 | 3,442 | 216 |
| laibex_pseudores, one of two | 25.7 x 2.7 | 68 | 11 |
| laibex_settle_switch, one of three | 4.7 x 2.9 | 14 | 1.7 |
| laibex_output_switch | 3.7 x 2.9 | 11 | 2.4 |
| laibex_restore_servo | 114.6 x 25.5 | 2,918 | 185 |
| sum of the leaves | | 67,503 | |
| laibex_channel, assembled | 394.7 x 242.5 | 95,711 | 6,350.7 |

The leaves fill 71% of the channel. The plan's estimate of 0.08 mm² allowed 15% for top-level wiring. We placed the divider beside the OTA and the bias above it, which leaves empty corners above and below the divider, so the channel comes to 0.096 mm².

## Open points

These stand in signoff/pending with their reasons.

- The devices bench reads devices by name, which the extracted OTA does not keep. Its rows (tail reading through vdd_tail, pull saturation at the bottom of the swing, supply and offsets) run on the schematic OTA with `make devices`, where every one is met.
- The gain at 1 Hz over the first second after restore falls by about 4 dB after a settle released at the negative mains peak at 70 C, since the lower corner rises above 1 Hz just after restore and falls back as the common mode relaxes (Common mode after settle).

These are not rows, and are worth knowing:

- The model has no restore input, and its long records were run before the OTA's resize and the servo.
- At the crossings the tail current's fall at vcm + 200 mV exceeds its 2.5% row at sf_cold, sf_cold_low and ss_cold_low (doc/notes/crossings.md).

## Plots

`make plots` (doc/plots/make_plots.py) runs the model, loop and recovery benches through `signoff sim` at the four corners and draws these from the files that the runs leave. `make layout-plot` draws the OTA and the assembled channel from their built layouts.

![closed-loop gain, extracted and model](plots/closed_loop_gain.png)

![input-referred noise density, extracted and model](plots/noise_density.png)

![loop gain and phase, extracted](plots/loop_gain.png)

![recovery after a 300 mV electrode step, extracted](plots/recovery.png)

![OTA layout](plots/ota_layout.png)

![assembled channel layout](plots/channel_layout.png)
