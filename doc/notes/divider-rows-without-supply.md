# Well divider: rows refused on a block with no supply

The first whole sign-off of the drawn divider (`signoff run signoff/laibex_well_divider.toml`) passed DRC in both decks, LVS and extraction, and failed on its two rows with "the deck of bench well_divider never uses {vdd}". The locked corners set vdd, and the sign-off expects every deck to feed the block from it. The divider has no supply port, so nothing in the deck can use it.

Each row now gives its reason, that the corners' vdd reaches no device and the bench holds out 0.5 V above vcm at every corner. The next run passed. The string's configuration takes the same reason for the same cause.

## The drawn divider

Each 500 um unit is four straight 125 um segments that turn at alternate ends, so every unit begins and ends at the bottom of the bank. The taps, vcm and out then all come out on one edge, on met2 stubs past the p-tap ring. One dummy segment at each side has both ends on the ring, and LVS drops it as a shorted device.

| port | where |
|---|---|
| vcm, tap1, tap2, tap3, tap4, out | met2 stubs below the ring, left to right |
| vss | met1 of the p-tap ring, top side |

The bank is 64.67 x 132.65 um (8,578 um²), below the 13,000 um² of the area budget, with 0.6 um between segments as in the OTA's resistors.

Netgen merges the four segments of a unit and the units between two taps, and stops at the taps because they are ports. It then compares five resistors, 500, 500, 2,000, 3,000 and 2,000 um long.

Splitting a unit adds three heads of about 680 Ohm and 0.74 um of effective length by the kit's card, about 0.45% of the unit. Every unit gets the same, so the fractions stay exact. The extracted total is 0.4 to 0.6% above the schematic's.

| corner | total, schematic, MOhm | total, extracted, MOhm | worst tap error, extracted, % |
|---|---|---|---|
| tt | 7.975 | 8.021 | below 1e-7 |
| ss_cold | 8.671 | 8.721 | below 1e-7 |
| ss_hot | 8.994 | 9.045 | below 1e-7 |
| ff_hot | 7.204 | 7.245 | below 1e-7 |

Schematic figures are from `signoff sim signoff/laibex_well_divider.toml well_divider --schematic` at each corner, extracted ones from the whole sign-off run.
