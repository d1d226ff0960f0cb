# Capacitor array layout: the two inner dummies on the feedback nets

The floorplan keeps the centroids of C1p and C1n on the centre with two dummies in the middle row, one on each side of the feedback pair. Their plates must both be on vss, so each ties its bottom plate through a tab and via3 to a met4 line in the gap beside it, which runs to the dummy ring.

The first full LVS (`signoff run signoff/laibex_cap_array.toml --only drc,lvs`) failed with "cap_mim_m3_1: 6 in the layout, 4 in the schematic ... port out also has 1 cap_mim_m3_1 bottom plate; port vcm also has 1 cap_mim_m3_1 bottom plate" and two unmatched top-plate nets. Two faults in the script were behind it.

- The direction of each line was chosen by the side of the array its unit sits on. C2n sits just left of the centre line and C2p just right of it, so out ran left and vcm right, each over the tab of the inner dummy on that side, and took that dummy's bottom plate.
- Only the ring dummies had their met4 top plate drawn out over their tab. The inner dummies' top plates floated.

Each line now has its destination by net, and every dummy, inner or ring, has its top plate drawn over its own tab's via3. The same run then matched, with the 64 shorted dummies dropped.
