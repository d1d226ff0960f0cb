# Pseudo-resistor layout: gate ties that no figure sees

We looked for a figure of the drawn string that a slip in one element would move far out of its window. The bench (benches/pseudores.sp) holds a at vcm, puts b 100 mV above or below it, and drives the wells from a divider at 1/16, 1/8, 3/8 and 3/4, as in the negative string. We tried edited copies of the schematic at tt and ss_cold in scratch runs (`signoff sim` on a copy of the configuration).

| slip | asymmetry at a, tt, % | asymmetry at a, ss_cold, % | worst split, tt | worst split, ss_cold |
|---|---|---|---|---|
| none | −8.34 | −4.29 | 0.118 | 0.042 |
| gate of the device at a on its well | −8.34 | −1.22 | 0.118 | 0.042 |
| gate of the second device of element 2 on its well | −8.34 | −4.29 | 0.118 | 0.042 |
| gate of the device at b on its well | −8.34 | −4.29 | 0.118 | 0.042 |
| element 3 on well4 | −8.34 | −4.29 | 1.21 | 0.93 |
| element 1 on well2 | −16.29 | −6.63 | 0.50 | 0.51 |

At tt the gate ties move no figure beyond the fourth digit, and at 400 mV across the string the gate of the device at a moves the asymmetry by 2% of its value. At these biases the p+ to well junctions carry the current, about 10 fA at 70 C, and a pfet_01v8 at a V_SG of a few mV adds little to it. Only at ss_cold, where the junction current is smallest, does the gate of the device at a show, and it takes the asymmetry just past the row's limit of −2%. So LVS is the real check of the gate ties, and the rows check the wells.

- pseudores_asymmetry holds (I(+100 mV) + I(−100 mV))/(I(+100 mV) − I(−100 mV)) at a between −12% and −2%. The schematic gives −8.3% at tt and −4.3% at ss_cold, where gmin dilutes the junction. A first element on the wrong well doubles it at tt.
- pseudores_split holds each inner node within 0.2 of the middle of its two wells. The schematic gives 0.04 to 0.12, and a device on the wrong well throws its node outside its wells.

The first cut of the layout script passed DRC in both decks and LVS on its first run. The extracted string gives the schematic's figures at every corner, since its only change is the area of the shared middle diffusion, which sits on the well.
