# Pseudo-resistor well leakage

## What we found

In the first cut each pseudo-resistor element was two back-to-back pfet_01v8 (W/L = 0.42/2, gate tied to drain) in a floating n-well tied to the element's middle node. The kit has no card for the n-well to p-substrate junction, so the deep n-well card (parasitic diode_ps2dn) stands in. Each well leaks to the substrate about six times the saturation current of the p+ junctions inside it, while a floating-well string can pass only about one junction's saturation current. The far wells therefore pulled the undriven end of each string down to the substrate, and both summing nodes sat about 650 mV below VCM at every corner. Resizing the devices does not help, because the well and p+ current densities are close.

## The fix

Every well is now driven from a low-impedance copy of the string's potentials, so its leakage bypasses the string. The four wells of laibex_pseudores are ports (well1 at the summing-node end).

- The positive string runs from sum_p to vcm, so all four wells sit on vcm.
- The negative string runs from sum_n to out. Its wells sit on the taps of a res_high_po divider between vcm and out, at vcm + f·(out − vcm) with f = 1/16, 1/8, 3/8 and 3/4 from the summing node out.
- The summing node then sees one junction into a driven well, so its DC resistance is r_j/f1 for the negative side and r_j for the positive side, where r_j is the zero-bias resistance of the first device.
- The divider is sixteen 500 kOhm units (w = 0.35, l = 500), 8 MOhm in all. That is 2,800 um² of poly body, about 7,000 um² once spacing and heads are added (an estimate until drawn).

We chose f1 = 1/16 because f1 multiplies the OTA input offset at out by 1/f1, and sets how far a sustained tone moves the output mean through the first junction (about A²·f1/(4nVt), near 0.1 V at 70 C for 1 Vpp; the thd_settled bench measures 76 to 77 mV). The larger fractions further along keep every interior element within three eighths of the output swing.

The OTA output resistance is about 3.8 MOhm, so the divider costs open-loop gain. The loop gain at 1 Hz from the loop bench at tt (schematic) was:

| divider total | loop gain at 1 Hz, dB | cost, dB |
|---|---|---|
| none | 46.1 | 0 |
| 2 MOhm | 36.9 | 9.3 |
| 4 MOhm | 40.3 | 5.8 |
| 8 MOhm | 42.7 | 3.4 |

The midband gain changes by less than 0.05 dB and THD at ss_hot by less than 0.01 % between 4 and 8 MOhm, so only the open-loop gain decides the value.

## Results

Schematic figures from `make signoff` (`signoff run signoff/laibex.toml`), with the sizing that the yield search chose for the OTA.

| corner | gain, dB | f_low, Hz | out offset, mV | noise, uVrms | string term, uVrms | r_j, TOhm |
|---|---|---|---|---|---|---|
| tt | 39.88 | 0.0008 | −15.2 | 2.30 | 0.26 | 58.7 |
| ss_cold | 39.88 | 0.00006 | −14.2 | 2.29 | 0.07 | 659 |
| ss_hot | 39.89 | 0.069 | −16.5 | 3.39 | 2.41 | 0.60 |
| ff_hot | 39.90 | 0.090 | −24.0 | 3.97 | 3.14 | 0.60 |

The summing-node offset stays under 0.08 mV at every corner. At ss_cold, f_low falls by 69% when gmin drops to 1e-17, because r_j there is near 1/gmin, so the figure at the working gmin errs high.

The noise bench's replica string has every well on its driven end and 1 mV across, so it reads r_j. In a scratch run that 1 mV reading agreed with the real part of the current at 1 uHz within 5% at tt, ss_cold and ff_hot, so abstol does not hide the current.

## Open points

- The output rests 13 to 24 mV below vcm, 16 times the OTA's systematic input offset. Rows of our own hold it within 60 mV on every bench.
- At the hot corners the first junction of each string sets the strings' noise, 3.1 uVrms of 3.97 uVrms at ff_hot. Its p+ is already the smallest the rules allow.
- A sustained 1 Vpp tone moves the output mean up by 76 to 77 mV at 70 C after 12 s, against the hand estimate of about 0.1 V (thd_settled bench). THD stays under 0.1% at every corner.
