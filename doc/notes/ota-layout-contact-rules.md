# OTA layout: contact and via rules in the first DRC run

The first DRC run on the drawn OTA (`signoff run signoff/laibex_ota.toml --only drc`, KLayout and Magic decks on build/gds/laibex_ota.gds) failed on four rules. Each came from the layout script, and each is fixed there.

| rule | count | cause | fix |
|---|---|---|---|
| ct.2, mcon.2: mcon spacing 0.19 um | 1,430 (KLayout), 2,860 (Magic) | gate-contact mcons were placed on the licon pitch of 0.34 um, which leaves 0.17 um between them | the mcons over a gate contact have their own 0.36 um pitch |
| via.5a: met1 enclosure of via1 on adjacent edges 0.085 um | 2 (KLayout), 8 (Magic) | the gate bar of the settle devices (XM11, XM14) ended 0.07 um past its end via1 in both directions | gate bars run 0.1 um past the outermost contact |
| via3.1_b: via3 longer than 0.2 um | 6 | two drops of one net crossing a bus less than 0.2 um apart drew overlapping via3 squares | one via per place and net |
| m4.4a: met4 area 0.24 um² | 2 (KLayout), 6 (Magic) | a bus whose drops all sat at one x was only 0.4 um long | buses are at least 0.8 um long |

The next run passed both decks with no error.
