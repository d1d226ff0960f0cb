# Bias layout: first extraction and DRC

The bias is drawn in three parts. The core row holds XM5, XM2, XM1, XM2 and XM5 side by side (common centroid about XM1, every finger 5/4 um), then XS4 and XS5. All core gates are nbias, so the fingers hang from one poly bar above the row, and XM1's drain is tied to that bar in li. Above the row one vdd well holds XM3 and XM4 on a shared source and the three pull-up devices as three 0.42 um strips under one 20 um poly gate, which joins the core bar. The 40 x 40 um MIM sits above, with R1 as two 27.5 um res_high_po_0p35 segments beside it.

## What we found

- The first extraction (`signoff extract signoff/laibex_bias.toml laibex_bias`) reported that pbias did not match, with the two XM3 and XM4 gates on a net of their own. The poly bar joining those gates stopped at the edge of XM4's last gate, and the licon meant to tie it to XM4's drain sat beyond it, on no poly. The bar now runs to the end of the diffusion, and the same command reports a match.
- The first DRC run (`signoff run signoff/laibex_bias.toml --only drc,lvs`) failed li.3, m1.2 and Magic's licon.9 + psdm.5a, all at XS5's gate contact, which sat 0.15 um above the substrate tap strip. The strip now lies 0.86 um below the gate contacts, and the next run passed both decks.

## Results

| item | figure |
|---|---|
| bounding box | 63.14 x 54.51 um, 3,442 um² |
| wiring on nbias | 178.5 fF, mostly the top plate's fringe to the bottom plate |
| wiring on pbias | 16.6 fF |
| wiring on iref | 8.0 fF |

The estimates of 5 fF on nbias and pbias are gone from the schematic.

Current sunk by iref into a copy of the OTA's input diode, 250 to 300 us after a 10 us supply ramp (`signoff sim signoff/laibex_bias.toml bias --corner C`, with `--schematic` for the schematic):

| corner | schematic, uA | extracted layout, uA |
|---|---|---|
| tt | 1.005 | 0.987 |
| ss_cold | 0.807 | 0.788 |
| ss_hot | 0.959 | 0.939 |
| ff_hot | 1.309 | 1.291 |

The layout runs about 2% low, because the split resistor adds a head resistance in series. The row allows 0.7 to 1.45 uA.
