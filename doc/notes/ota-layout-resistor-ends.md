# OTA layout: open ends in the resistor bank

The degeneration resistors are drawn as equal res_high_po segments of at most 37.5 um, side by side in the order XR3 XR3 XR3 XR3 XR1 XR2 XR2 XR1 XR3 XR3 XR3 XR3. Neighbouring segments of one resistor that meet at the same end are joined by a met1 strap. Every other end gets a met2 trunk, and the router joins the trunks of each net.

In the first extraction (`signoff extract signoff/laibex_ota.toml laibex_ota`, on the extracted layout) LVS failed with "res_high_po: 2 in the layout, 3 in the schematic (parallel ones as one); in the layout, port vss lacks 2 res_high_po end". The grounded ends of XR1 and XR2 sit next to each other in the middle of the bank and were strapped together. The script gave trunks only to ends that had no strap, so that strapped pair reached nothing else and both resistors floated at their vss end.

An end now gets a trunk whenever its net leaves the bank or has more ends than the strapped group. Only the turns inside a resistor stay without one. The same command then reported a match.

Splitting a resistor adds one head resistance and 0.247 um of effective length per segment in the kit's model card. By that card, XR1 and XR2 come out about 1.6% and XR3 about 2.8% above the single-piece schematic values. XR3 is then exactly four times XR1, where the schematic's single pieces give 3.95 times.
