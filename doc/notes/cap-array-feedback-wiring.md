# Capacitor array layout: wiring capacitance of the feedback units

The channel's gain is set by C1/C2 with the wiring of each, so a feedback unit must carry the same wiring capacitance to its summing node as an input unit does. From `signoff extract signoff/laibex_cap_array.toml laibex_cap_array`, an input unit's plate and tab add 8.67 fF to its own summing node (866.6 fF over 100 units), on the 206 fF of the unit at tt.

In the first routed array, vcm left C2p on a met4 line along the gap below the middle row, out left C2n along the gap above it, each to the side of the block. Each line ran under 13 met5 summing-node stripes over seven columns.

| layout | sum_p to vcm, fF | C1p/C2p, extracted, tt |
|---|---|---|
| met4 lines along the gaps beside the unit | 13.25 | 97.9 (estimate from the C cards) |
| same, line moved to the middle of the gap | 12.96 | |
| line cut 3 um past the tab (trial, not a layout) | 8.93 | |
| met3 lines down and up a 3.2 um centre gap | 9.57 | 99.58 |

The trial showed that about 4 fF came from the line under the stripes alone, twice the 2 fF that the 99 to 101 row allows. The gap between the two middle columns is now 3.2 um, where the other column gaps are 1.6 um. vcm runs down it and out runs up it on met3, 1.4 um from each unit, with no stripe above, and a short met4 piece joins each feedback unit's tab to its line. The wider gap is on the centre line, so both centroids stay on the centre and the area grew from 37,317 to 38,033 um².

With the stripes at 1.6 um (see the note on summing-node coupling), sum_p to vcm is 9.41 fF and sum_n to out the same, and the extracted ratio is 99.59 to 99.68 over the four corners (`signoff run signoff/laibex_cap_array.toml`). The layout is point-symmetric with the two sides exchanged, which the script checks on every build, so the C2 mismatch extracts as 0.
