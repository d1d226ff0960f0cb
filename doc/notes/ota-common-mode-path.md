# Common-mode path left after the balance

With the first stage balanced, the nominal common-mode gain at 50 Hz fell from 919 ppm of the differential gain to 17 ppm at tt, and from 7,309 to 13 ppm at ff_hot (cmrr deck, `cm_inphase_ppm`, schematic). It did not fall to zero, so we looked for the element behind the rest. All runs in this note are on the schematic, with the channel and the fixture of the cmrr deck. The runs of the first table were made on the balanced OTA before the yield search widened the pair, and those of the second with the pair of 450 um² a side.

## What we ran

- `.sens v(out) ac lin 1 50 50` with the common-mode source alone, at ss_cold. Normalised by each instance's multiplier, it ranked C2n first and the sixteen divider resistors next. Both set the gain that carries any common mode to the output, so they say where it goes, not where it comes from. The pair, the pull and the load followed far behind.
- The balance was moved on purpose, by 38 and 46 squares of degeneration in place of 42. The common-mode gain changed by −1.5 ppm per mV of imbalance at ss_cold, −2.4 at tt and −7.7 at ff_hot, and at zero imbalance it still read 41, 17 and 13 ppm. So the rest is not the drain balance.
- A diagnostic copy of the OTA with its tail fed through a 1 MH inductor, which removes the tail's conductance at 50 Hz and keeps its DC current. The common-mode gain fell to −0.13 ppm at ss_cold, 1.2 ppm at tt and −0.07 ppm at ff_hot.
- A second diagnostic copy with the push copy's gate filtered by 1 GOhm and 1 uF. The common-mode gain rose to 93, 38 and 30 ppm, so the class-AB feed-forward from the mirror node cancels part of the path rather than causing it.

| run | ss_cold, ppm | tt, ppm | ff_hot, ppm |
|---|---|---|---|
| balanced OTA | 41.2 | 17.3 | 12.6 |
| tail behind 1 MH | −0.13 | 1.2 | −0.07 |
| push copy gate filtered | 92.6 | 38.0 | 29.9 |
| tail at W/L = 128/8 | 4.2 | −12.0 | −62.3 |

## Cause

The element is the tail device's output conductance. The tail node follows the input common mode, so a 50 Hz common mode moves the tail current through g_ds of the tail. A five-transistor stage with a mirror load turns that current change into a small output even when both drains are balanced. Its common-mode gain is about 1/(2·g_m,load·r_tail), and the class-AB push copy takes part of it back out.

A first try at a longer tail, W/L = 128/8 with the reference diode left at 8/4, changed the tail current and with it the balance, so ss_cold fell to 4 ppm while ff_hot rose to −62 ppm (last row of the table). With the reference diode lengthened to 16/8 as well, so that the mirror ratio holds, the longer tail lowered the path at every corner of the schematic (`signoff sim signoff/laibex.toml cmrr --corner C --schematic --samples 0`):

| tail W/L | tt, ppm | ss_cold, ppm | ss_hot, ppm | ff_hot, ppm |
|---|---|---|---|---|
| 64/4 | 17.4 | 37.7 | 33.2 | 13.3 |
| 128/8, diode 16/8 | 11.0 | 23.7 | 23.2 | 5.2 |

It also raised the tail headroom at ss_cold from about 85 to 113 mV, because the 1% fall of the tail current is set mostly by its output conductance. The OTA now has the longer tail. Its figures on the extracted OTA are in the datasheet.
