# OTA layout: unequal input wiring capacitance

In the channel, a difference ΔC between the wiring capacitances of the two OTA inputs to quiet nodes turns an electrode common-mode signal into output, with a gain of about (C1/C2)·ΔC/(C1 + C2), so 6 fF alone would limit the CMRR to about 70 dB, the specification's stretch limit. Coupling to the tail does not count here, since the tail follows the common mode.

The first routed layout gave, from the coupling capacitors of the extracted netlist (`signoff extract signoff/laibex_ota.toml laibex_ota`, summed from build/extracted/laibex_ota.spice):

| input | total, fF | to mirror, stage1 and vss, fF | to tail, fF |
|---|---|---|---|
| inp | 34.75 | 16.93 | 13.23 |
| inn | 32.55 | 10.62 | 17.32 |

Two causes were found. The source and drain tracks of each pair row sat at the bottom of the diffusion, next to the bottom gate bar (inp), while the top gate bar (inn) was 23 um away from them. The router also dropped the two inputs at different places, over different wiring.

The fix has three parts. The tracks are centred in the diffusion, so both gate bars see the same wiring. Each input's gate trunks are joined by a met3 riser over one end of the rows, inp on the left and inn on the right, and both risers cross the same trunks. The tail ring has a met2 trunk along its bottom as well as its top. The same extraction then gives:

| input | total, fF | to mirror, stage1 and vss, fF | to tail, fF |
|---|---|---|---|
| inp | 36.76 | 16.65 | 15.36 |
| inn | 36.81 | 16.53 | 15.49 |

The remaining 0.12 fF difference is worth more than 100 dB by the same estimate. Each input still couples more to its own device's drain (inp to stage1, inn to mirror), as its gate-drain overlap does.
