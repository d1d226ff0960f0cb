# Switch layouts: first DRC run

Both switches are drawn with single-finger devices and 0.29 um of diffusion beside each gate, which gives the schematic's ad and as. The settle switch's PMOS has its own n-well, tied to hold by an n-tap, 1.27 um from the inverter's vdd well.

The first run (`signoff run signoff/laibex_settle_switch.toml --only drc,lvs`, and the same for laibex_output_switch) matched both blocks and failed DRC on four rules.

| rule | cause | fix |
|---|---|---|
| li.5 | li between two licons stopped at the licon centres, so it covered the end licons by 0 um | li runs 0.08 um past each end licon along its length |
| nwell.1 | the inverter's well was 0.78 um tall | wells are at least 0.84 um |
| nsdm.1, psdm.1 | the implants of the transmission gate and of the inverter were 0.25 um apart | one implant spans the gap |
| npc.2, li.3, m1.2 | the two gate contacts of the transmission gate sat 0.11 um apart | the rows are 1.7 um apart, with one contact near each row |

After the fix li.3 came back once in the settle switch, where the li from the switch's gate ran 0.08 um past the inverter's drain column towards the inverter's gate contact. It now stops at the column. The next runs passed both decks.

| block | bounding box | area |
|---|---|---|
| laibex_settle_switch | 4.74 x 2.92 um | 13.8 um² |
| laibex_output_switch | 3.70 x 2.91 um | 10.8 um² |
