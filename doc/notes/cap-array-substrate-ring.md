# Capacitor array layout: the floating substrate

The first drawn array had no substrate tap. Its extraction (`signoff extract signoff/laibex_cap_array.toml laibex_cap_array`) put the substrate under the array on a node of its own, untied_substrate, with 330 fF to each of inp and inn and 47 fF to each summing node. In the channel's own configuration every leaf is simulated from its extraction, so that node floated there, held only by gmin.

- Through the floating node inp and inn coupled to each other and to both summing nodes, where the real substrate is vss.
- The assembled channel did see the substrate as vss, through the other leaves' taps, but only through the substrate's own extracted resistance far from the array.

A p-tap ring on vss now runs 1 um outside the array's spines and lines, strapped in li and met1, and two opposite corners join it to the dummy ring's met4, so the layout stays point-symmetric. The same extraction then has no untied node, sum_p to vss is 112.0 fF (65.0 fF before, the rest was on the floating node), and the rows of the array's sign-off are unchanged. The array grew from 38,033 to 39,407 um², but the ring fits inside the channel's existing tracks, so the channel's area did not change.

| channel sign-off, nominal CMRR at 50 Hz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| array without the ring, dB | 84.74 | 83.72 | 83.62 | 83.24 |
| array with the ring, dB | 87.76 | 85.99 | 85.87 | 86.10 |

Both rows are from `signoff run signoff/laibex_channel.toml`, on the extracted whole channel.
