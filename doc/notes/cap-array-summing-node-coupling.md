# Capacitor array layout: coupling between the two summing nodes

Each column carries a sum_p stripe over its left half and a sum_n stripe over its right half, on met5. Each stripe therefore crosses the met4 top plates of the other side's units, half the units of its column. In the first full extraction (`signoff extract signoff/laibex_cap_array.toml laibex_cap_array`), sum_p to sum_n came to 843 fF with 2.4 um stripes.

The stripes are now at the met5 minimum of 1.6 um, which still holds a via4 with its 0.31 um enclosure. The same extraction then gives 720 fF. The two ratios move by less than 0.1 and the C2 mismatch stays at 0.

This capacitance does not change C1/C2. Across the OTA's inputs it acts as twice its value on each summing node for a differential signal, about 1.4 pF beside the 20.8 pF of C1 and C2 and the input pair's gate capacitance. It therefore raises the OTA's input-referred noise. With every leaf extracted the sign-off gives 2.28 uVrms of .noise at tt, against 2.12 uVrms with only the OTA drawn, 7.5% more, and the noise row holds at every corner with at most 4.15 uVrms (ff_hot).

Stripes drawn over the column gaps instead of the units would remove most of it, but they do not keep the point symmetry with an even number of columns, so we have not drawn them. We keep the cost, since the row has a margin of 1.85 uVrms at its worst corner.
