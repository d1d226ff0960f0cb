# Crossings

The locked corners pair the slow process with a low supply and the fast process with a high supply and low passives. Before the corners count as closed, each block's shortest bench also runs once at the crossings that the specification's ranges allow (1.6 to 2.0 V, 0 to 70 C). This run is kept out of CI. `make crossings` runs it and `crossings/laibex_crossings.toml` holds its corners. That configuration includes the channel's own, so every bench, row and limit is the channel's, and it adds only corners.

## Corners

Where a corner gives no resistor and capacitor key, the kit's typical passives are simulated (the run's deck reads the nominal resistor and capacitor parameters). We gave sf and fs the typical passives, and the fast corners at 1.6 V the low passives of ff_hot.

| corner | process | vdd, V | temp, C | res and cap | crossing |
|---|---|---|---|---|---|
| ss_cold | ss | 1.6 | 0 | high | slow and cold (locked corner, run again here) |
| ss_cold_low | ss | 1.6 | 0 | low | slow and cold, passives against the transistors |
| ss_hot_low | ss | 1.6 | 70 | low | passives against the transistors |
| ff_hot_1v6 | ff | 1.6 | 70 | low | fast and hot at low supply |
| ff_cold_1v6 | ff | 1.6 | 0 | low | fast at low supply and cold |
| ff_hot_high | ff | 2.0 | 70 | high | passives against the transistors |
| sf_cold | sf | 1.6 | 0 | typical | mixed process, cold |
| sf_hot | sf | 1.6 | 70 | typical | mixed process, hot |
| fs_cold | fs | 1.6 | 0 | typical | mixed process, cold |
| fs_hot | fs | 1.6 | 70 | typical | mixed process, hot |
| sf_cold_low | sf | 1.6 | 0 | low | mixed process against the passives, cold |
| fs_hot_high | fs | 1.6 | 70 | high | mixed process against the passives, hot |

In the kit's fs parameters the lvt PMOS threshold is 155 mV smaller in magnitude and the NMOS threshold 27 mV higher, and sf moves them by 149 mV and 27 mV the other way. ss and ff move the lvt PMOS by only 90 mV, so for the lvt pair and tail the mixed corners are the extremes. For that reason we added sf_cold_low and fs_hot_high, where the passives push the bias current the same way as the PMOS.

## Benches

| block | bench | rows it carries |
|---|---|---|
| OTA in the channel | headroom | tail_headroom, first_stage_balance, pair_vsd_mirror, pair_vsd_stage1 |
| OTA in the channel | devices | devices_pull_saturation, devices_tail_reading |
| bias | startup, at 0 and 70 C | startup, bias_reference |
| feedback network and strings | ac | gain, f_low, f_high, gmin_shift |
| settle switches | settle, injection | settle_leakage_p, settle_leakage_n, settle_injection |
| whole channel | thd, at 1.6 V | thd, thd_drive |
| loop | loop | phase_margin |

Every bench except injection also carries its supply and offset rows. Each run is one `signoff sim` on one ngspice thread, three at a time. Every bench simulates the extracted OTA except devices, which reads the OTA's devices by name and therefore runs with `--schematic`. The injection bench holds a replica summing node and no OTA. The bias, feedback network and switches are schematics in every run. The startup bench runs at 0 and 70 C at each corner besides the corner's own temperature, and headroom, devices and thd run at 1.6 V besides the corner's supply, as their rows ask.

## Results

We ran `make crossings` once on all twelve corners. It made 96 `signoff sim` runs (156 ngspice simulations) in 228 s of wall time, three runs at a time. Every run exited 0.

No row was missed at any crossing, and no operating point failed. At 0 C, 18 operating points needed more than dynamic gmin stepping (true gmin stepping in 16, source stepping in 2), all in the headroom and ac decks at ss_cold, ss_cold_low, ff_cold_1v6, fs_cold and sf_cold_low, and each converged.

These figures are closest to their rows:

| figure | worst | corner | row | netlist |
|---|---|---|---|---|
| tail headroom | 51.5 mV | sf_cold_low | at least 50 mV | extracted OTA |
| tail headroom | 58.2 mV | sf_cold | at least 50 mV | extracted OTA |
| tail headroom | 71.9 mV | ss_cold_low | at least 50 mV | extracted OTA |
| pair V_SD, mirror side | 358.7 mV | fs_hot_high | at least 350 mV | extracted OTA |
| pair V_SD, mirror side | 360.2 mV | fs_hot | at least 350 mV | extracted OTA |
| first-stage balance | −8.04 mV | ff_hot_high at 2.0 V | within ± 10 mV | extracted OTA |
| pull V_DS − V_DSAT at the bottom of the swing | 14.5 mV | ss_hot_low | at least 0 | schematic |
| pull V_DS − V_DSAT at the bottom of the swing | 17.8 mV | ff_hot_1v6 | at least 0 | schematic |
| supply current | 19.5 uA | ss_hot_low | 5 to 30 uA (own row) | extracted OTA |
| injected charge | 0.368 fC | fs_hot | at most 0.5 fC | no OTA |
| THD at 1 Vpp | 0.164% | fs_hot | below 1% | extracted OTA |
| phase margin | 84.7° | ss_hot_low | at least 55° | extracted OTA |

- The tail headroom is 1.5 mV above its row at sf_cold_low and 8 mV above it at sf_cold. The slow lvt PMOS of sf needs the largest pair V_SG of the run (652 mV at sf_cold_low), and the low bias resistor raises the tail current to 8.1 uA, so the tail node sits at 1.30 V and the tail keeps 298 mV of V_SD. The locked ss_cold gives 84.9 mV, which is also below the plan's design target of 100 mV there.
- At fs_hot_high the fast lvt PMOS needs only 243 mV of V_SG, so the tail node sits low, and the slow NMOS mirror sits high. The pair half on the mirror side keeps 359 mV of V_SD, 9 mV above its row (360 mV at fs_hot). The architecture sets 350 mV because the common-mode gain grows quickly near the knee. The cmrr bench was not run at these corners.
- The supply current at the crossings is not a binding row, since the specification holds it at the typical corner. It reaches 19.5 uA at ss_hot_low because the bias resistor is low.
- At 0 C the ac deck's lower corner falls by 68 to 69% when gmin drops from 1e-15 to 1e-17 S, so gmin still sets it there, as at ss_cold. gmin_shift bounds only a rise.

## What was not run

Only the benches listed above ran at the crossings. noise, psrr, idd, function, cmrr, recovery and thd_settled were not run there. fs and sf were run at 1.6 V only, and ff with high passives at 2.0 V only. No mismatch samples were run.

## Figures

The tables below were collected from the logs of this run (build/crossings/logs), one a bench. `C` in each command stands for each corner above. Figure names carry their unit. charge is in coulombs, out_bottom, pull_bottom, out_bottom_v, sum_before and sum_after in volts, settle_s in seconds, and gain_1k in V/V. Where a deck prints a figure twice (its measure and its echo), `signoff sim` shows both as least..greatest. The OTA column says which OTA netlist each run simulated. A corner at 1.6 V shows its 1.6 V run twice, once for the corner and once for the rows held at 1.6 V.

### headroom

`signoff sim crossings/laibex_crossings.toml headroom --corner C -j 1 --out build/crossings/runs/headroom.C`

| where | OTA | idd_ua | sum_offset_mv | out_offset_mv | tail_ua | pair_vsg_mv | tail_vsd_mv | balance_mv | pair_vsd_mirror_mv | pair_vsd_stage1_mv | tail_mv | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold vdd=1.6 | extracted | 12.011 | 0.024992 | -0.23942 | 6.3457 | 584.97 | 365.01 | -1.6174 | 693 | 694.61 | 84.863 | none |
| ss_cold | extracted | 12.011 | 0.024992 | -0.23942 | 6.3457 | 584.97 | 365.01 | -1.6174 | 693 | 694.61 | 84.863 | none |
| ss_cold_low vdd=1.6 | extracted | 16.24 | -0.018469 | 0.27621 | 8.5805 | 601.92 | 348.1 | 1.9409 | 694.93 | 692.99 | 71.89 | none |
| ss_cold_low | extracted | 16.24 | -0.018469 | 0.27621 | 8.5805 | 601.92 | 348.1 | 1.9409 | 694.93 | 692.99 | 71.89 | none |
| ss_hot_low vdd=1.6 | extracted | 19.459 | 3.951e-05 | 0.012181 | 10.307 | 482.35 | 467.65 | -0.20445 | 592.65 | 592.86 | 122.85 | none |
| ss_hot_low | extracted | 19.459 | 3.951e-05 | 0.012181 | 10.307 | 482.35 | 467.65 | -0.20445 | 592.65 | 592.86 | 122.85 | none |
| ff_hot_1v6 vdd=1.6 | extracted | 18.756 | -1.3855e-05 | 0.052019 | 9.9479 | 316.81 | 633.19 | 0.034056 | 468.32 | 468.29 | 212.94 | none |
| ff_hot_1v6 | extracted | 18.756 | -1.3855e-05 | 0.052019 | 9.9479 | 316.81 | 633.19 | 0.034056 | 468.32 | 468.29 | 212.94 | none |
| ff_cold_1v6 vdd=1.6 | extracted | 15.727 | -0.013045 | -0.97218 | 8.3289 | 437 | 513.01 | 2.027 | 569.68 | 567.65 | 154.35 | none |
| ff_cold_1v6 | extracted | 15.727 | -0.013045 | -0.97218 | 8.3289 | 437 | 513.01 | 2.027 | 569.68 | 567.65 | 154.35 | none |
| ff_hot_high vdd=1.6 | extracted | 13.981 | -5.0868e-05 | -0.78219 | 7.4135 | 297.23 | 652.77 | -5.1833 | 465.31 | 470.49 | 223.45 | none |
| ff_hot_high | extracted | 15.12 | -2.8622e-05 | -1.23 | 7.9813 | 302.07 | 1047.9 | -8.0417 | 460.38 | 468.42 | 346.41 | none |
| sf_cold vdd=1.6 | extracted | 12.957 | 0.045991 | 0.49187 | 6.8367 | 642.3 | 307.65 | 1.208 | 794.85 | 793.65 | 58.183 | none |
| sf_cold | extracted | 12.957 | 0.045991 | 0.49187 | 6.8367 | 642.3 | 307.65 | 1.208 | 794.85 | 793.65 | 58.183 | none |
| sf_hot vdd=1.6 | extracted | 15.642 | 0.012362 | -0.24239 | 8.2789 | 521.22 | 428.77 | -1.9396 | 693.18 | 695.12 | 108.4 | none |
| sf_hot | extracted | 15.642 | 0.012362 | -0.24239 | 8.2789 | 521.22 | 428.77 | -1.9396 | 693.18 | 695.12 | 108.4 | none |
| fs_cold vdd=1.6 | extracted | 14.129 | 0.0070668 | -0.52901 | 7.4871 | 372.73 | 577.26 | -1.3626 | 462.55 | 463.92 | 201.8 | none |
| fs_cold | extracted | 14.129 | 0.0070668 | -0.52901 | 7.4871 | 372.73 | 577.26 | -1.3626 | 462.55 | 463.92 | 201.8 | none |
| fs_hot vdd=1.6 | extracted | 16.86 | 8.5691e-05 | -0.73568 | 8.9481 | 251.78 | 698.22 | -4.2915 | 360.23 | 364.52 | 247.03 | none |
| fs_hot | extracted | 16.86 | 8.5691e-05 | -0.73568 | 8.9481 | 251.78 | 698.22 | -4.2915 | 360.23 | 364.52 | 247.03 | none |
| sf_cold_low vdd=1.6 | extracted | 15.302 | 0.025294 | 0.77546 | 8.0731 | 651.58 | 298.39 | 3.1896 | 795.89 | 792.7 | 51.476 | none |
| sf_cold_low | extracted | 15.302 | 0.025294 | 0.77546 | 8.0731 | 651.58 | 298.39 | 3.1896 | 795.89 | 792.7 | 51.476 | none |
| fs_hot_high vdd=1.6 | extracted | 14.791 | 5.8508e-05 | -1.1661 | 7.8495 | 242.97 | 707.04 | -6.6552 | 358.71 | 365.36 | 250.4 | none |
| fs_hot_high | extracted | 14.791 | 5.8508e-05 | -1.1661 | 7.8495 | 242.97 | 707.04 | -6.6552 | 358.71 | 365.36 | 250.4 | none |

### devices

`signoff sim crossings/laibex_crossings.toml devices --corner C -j 1 --out build/crossings/runs/devices.C --schematic`

| where | OTA | idd_ua | sum_offset_mv | out_offset_mv | tail_ua | tail_id_ua | tail_agree_pct | tail_margin_mv | push_margin_mv | pull_margin_mv | output_quiescent_ua | out_bottom | pull_bottom | out_bottom_v | pull_bottom_mv | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | schematic | 12.091 | -0.017063 | 0.63562 | 6.3907 | 6.3907 | 3.2218e-09 | 249.5 | 833.4 | 560.79 | 2.5018 | 0.15151 | 0.058286 | 0.15151 | 58.286 | none |
| ss_cold vdd=1.6 | schematic | 12.091 | -0.017063 | 0.63562 | 6.3907 | 6.3907 | 3.2218e-09 | 249.5 | 833.4 | 560.79 | 2.5018 | 0.15151 | 0.058286 | 0.15151 | 58.286 | none |
| ss_cold_low | schematic | 16.337 | -0.030979 | 0.5257 | 8.6353 | 8.6353 | 1.1638e-08 | 217.38 | 818.47 | 549.35 | 3.3634 | 0.1517 | 0.046649 | 0.15169 | 46.648 | none |
| ss_cold_low vdd=1.6 | schematic | 16.337 | -0.030979 | 0.5257 | 8.6353 | 8.6353 | 1.1638e-08 | 217.38 | 818.47 | 549.35 | 3.3634 | 0.1517 | 0.046649 | 0.15169 | 46.648 | none |
| ss_hot_low | schematic | 19.554 | 6.8446e-05 | 0.32849 | 10.361 | 10.361 | 7.1698e-10 | 301.29 | 782.02 | 516.98 | 4.0403 | 0.15324 | 0.014474 | 0.15324 | 14.474 | none |
| ss_hot_low vdd=1.6 | schematic | 19.554 | 6.8446e-05 | 0.32849 | 10.361 | 10.361 | 7.1698e-10 | 301.29 | 782.02 | 516.98 | 4.0403 | 0.15324 | 0.014474 | 0.15324 | 14.474 | none |
| ff_hot_1v6 | schematic | 18.675 | 0.01212 | 0.37473 | 9.9001 | 9.9001 | 2.9661e-06 | 454.73 | 768.17 | 519.97 | 3.8885 | 0.15326 | 0.017795 | 0.15326 | 17.795 | none |
| ff_hot_1v6 vdd=1.6 | schematic | 18.675 | 0.01212 | 0.37473 | 9.9001 | 9.9001 | 2.9661e-06 | 454.73 | 768.17 | 519.97 | 3.8885 | 0.15326 | 0.017795 | 0.15326 | 17.795 | none |
| ff_cold_1v6 | schematic | 15.645 | 0.035038 | -0.092315 | 8.2802 | 8.2802 | 1.5384e-09 | 370.67 | 805.82 | 550.58 | 3.2471 | 0.15106 | 0.048047 | 0.15106 | 48.047 | none |
| ff_cold_1v6 vdd=1.6 | schematic | 15.645 | 0.035038 | -0.092315 | 8.2802 | 8.2802 | 1.5384e-09 | 370.67 | 805.82 | 550.58 | 3.2471 | 0.15106 | 0.048047 | 0.15106 | 48.047 | none |
| ff_hot_high | schematic | 15.05 | 4.0314e-05 | -0.88487 | 7.9395 | 7.9395 | 2.8186e-09 | 885.83 | 1184.2 | 528.61 | 3.2017 | 0.15138 | 0.026562 | 0.15138 | 26.561 | none |
| ff_hot_high vdd=1.6 | schematic | 13.913 | -2.2286e-05 | -0.45925 | 7.3736 | 7.3736 | 2.1983e-09 | 494.74 | 789.42 | 533.53 | 2.9114 | 0.15154 | 0.0314 | 0.15154 | 31.4 | none |
| sf_cold | schematic | 13.109 | 0.0023452 | 0.10727 | 6.9179 | 6.9179 | 4.2349e-07 | 192.9 | 835.05 | 557.36 | 2.7155 | 0.15107 | 0.054776 | 0.15107 | 54.776 | none |
| sf_cold vdd=1.6 | schematic | 13.109 | 0.0023452 | 0.10727 | 6.9179 | 6.9179 | 4.2349e-07 | 192.9 | 835.05 | 557.36 | 2.7155 | 0.15107 | 0.054776 | 0.15107 | 54.776 | none |
| sf_hot | schematic | 15.793 | 0.012493 | 0.057089 | 8.3589 | 8.3589 | 1.596e-05 | 281.77 | 801.85 | 528.01 | 3.2819 | 0.15224 | 0.025572 | 0.15224 | 25.572 | none |
| sf_hot vdd=1.6 | schematic | 15.793 | 0.012493 | 0.057089 | 8.3589 | 8.3589 | 1.596e-05 | 281.77 | 801.85 | 528.01 | 3.2819 | 0.15224 | 0.025572 | 0.15224 | 25.572 | none |
| fs_cold | schematic | 13.991 | 0.0091732 | -1.5475 | 7.4121 | 7.4121 | 5.1995e-09 | 434.63 | 806.65 | 553.41 | 2.9036 | 0.14955 | 0.051016 | 0.14955 | 51.016 | none |
| fs_cold vdd=1.6 | schematic | 13.991 | 0.0091732 | -1.5475 | 7.4121 | 7.4121 | 5.1995e-09 | 434.63 | 806.65 | 553.41 | 2.9036 | 0.14955 | 0.051016 | 0.14955 | 51.016 | none |
| fs_hot | schematic | 16.724 | 3.4864e-05 | -0.34653 | 8.8739 | 8.8739 | 1.6993e-09 | 520.18 | 768.89 | 524.43 | 3.4894 | 0.15255 | 0.022661 | 0.15255 | 22.661 | none |
| fs_hot vdd=1.6 | schematic | 16.724 | 3.4864e-05 | -0.34653 | 8.8739 | 8.8739 | 1.6993e-09 | 520.18 | 768.89 | 524.43 | 3.4894 | 0.15255 | 0.022661 | 0.15255 | 22.661 | none |
| sf_cold_low | schematic | 15.472 | 0.023596 | 1.3336 | 8.1636 | 8.1636 | 1.7452e-08 | 175.55 | 825.88 | 552.34 | 3.1949 | 0.15243 | 0.049638 | 0.15243 | 49.638 | none |
| sf_cold_low vdd=1.6 | schematic | 15.472 | 0.023596 | 1.3336 | 8.1636 | 8.1636 | 1.7452e-08 | 175.55 | 825.88 | 552.34 | 3.1949 | 0.15243 | 0.049638 | 0.15243 | 49.638 | none |
| fs_hot_high | schematic | 14.666 | 2.5416e-05 | -0.7751 | 7.7809 | 7.7809 | 2.1703e-09 | 538.45 | 778.75 | 530.36 | 3.0671 | 0.15167 | 0.028534 | 0.15167 | 28.534 | none |
| fs_hot_high vdd=1.6 | schematic | 14.666 | 2.5416e-05 | -0.7751 | 7.7809 | 7.7809 | 2.1703e-09 | 538.45 | 778.75 | 530.36 | 3.0671 | 0.15167 | 0.028534 | 0.15167 | 28.534 | none |

### startup

`signoff sim crossings/laibex_crossings.toml startup --corner C -j 1 --out build/crossings/runs/startup.C`

| where | OTA | idd_ua | sum_offset_mv | out_offset_mv | iref_ua | error_end | settle_s | settle_us | rows missed |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold temp=0 | extracted | 12.011 | -0.026993 | -0.55711 | 0.80748 | 9.7322e-07 | 9.3755e-06 | 9.3755 | none |
| ss_cold temp=70 | extracted | 14.427 | 0.012354 | -0.76005 | 0.9598 | 4.5973e-06 | 8.7522e-06 | 8.7522 | none |
| ss_cold | extracted | 12.011 | -0.026993 | -0.55711 | 0.80748 | 9.7322e-07 | 9.3755e-06 | 9.3755 | none |
| ss_cold_low temp=0 | extracted | 16.24 | -0.041102 | 0.59095 | 1.094 | 2.3611e-06 | 8.8066e-06 | 8.8066 | none |
| ss_cold_low temp=70 | extracted | 19.459 | 0.00010919 | 0.013316 | 1.2973 | 2.5232e-06 | 8.2582e-06 | 8.2582 | none |
| ss_cold_low | extracted | 16.24 | -0.041102 | 0.59095 | 1.094 | 2.3611e-06 | 8.8066e-06 | 8.8066 | none |
| ss_hot_low temp=0 | extracted | 16.24 | -0.041102 | 0.59095 | 1.094 | 2.3611e-06 | 8.8066e-06 | 8.8066 | none |
| ss_hot_low temp=70 | extracted | 19.459 | 0.00010919 | 0.013316 | 1.2973 | 2.5232e-06 | 8.2582e-06 | 8.2582 | none |
| ss_hot_low | extracted | 19.459 | 0.00010919 | 0.013316 | 1.2973 | 2.5232e-06 | 8.2582e-06 | 8.2582 | none |
| ff_hot_1v6 temp=0 | extracted | 15.727 | 0.0036448 | -0.65173 | 1.0432 | 6.8516e-06 | 1e-05 | 10 | none |
| ff_hot_1v6 temp=70 | extracted | 18.756 | 1.1819e-05 | 0.052054 | 1.2344 | 3.5881e-06 | 9.0168e-06 | 9.0168 | none |
| ff_hot_1v6 | extracted | 18.756 | 1.1819e-05 | 0.052054 | 1.2344 | 3.5881e-06 | 9.0168e-06 | 9.0168 | none |
| ff_cold_1v6 temp=0 | extracted | 15.727 | 0.0036448 | -0.65173 | 1.0432 | 6.8516e-06 | 1e-05 | 10 | none |
| ff_cold_1v6 temp=70 | extracted | 18.756 | 1.1819e-05 | 0.052054 | 1.2344 | 3.5881e-06 | 9.0168e-06 | 9.0168 | none |
| ff_cold_1v6 | extracted | 15.727 | 0.0036448 | -0.65173 | 1.0432 | 6.8516e-06 | 1e-05 | 10 | none |
| ff_hot_high temp=0 | extracted | 12.882 | 0.028532 | -0.049732 | 0.83653 | 8.6403e-06 | 1.0006e-05 | 10.006 | none |
| ff_hot_high temp=70 | extracted | 15.12 | -2.7148e-05 | -1.2306 | 0.97661 | 1.9312e-06 | 7.6236e-06 | 7.6236 | none |
| ff_hot_high | extracted | 15.12 | -2.7148e-05 | -1.2306 | 0.97661 | 1.9312e-06 | 7.6236e-06 | 7.6236 | none |
| sf_cold temp=0 | extracted | 12.957 | 0.0064015 | -0.13064 | 0.87741 | 3.2722e-06 | 9.2684e-06 | 9.2684 | none |
| sf_cold temp=70 | extracted | 15.642 | 0.012333 | -0.2426 | 1.0457 | 5.7557e-06 | 9.3844e-06 | 9.3844 | none |
| sf_cold | extracted | 12.957 | 0.0064015 | -0.13064 | 0.87741 | 3.2722e-06 | 9.2684e-06 | 9.2684 | none |
| sf_hot temp=0 | extracted | 12.957 | 0.0064015 | -0.13064 | 0.87741 | 3.2722e-06 | 9.2684e-06 | 9.2684 | none |
| sf_hot temp=70 | extracted | 15.642 | 0.012333 | -0.2426 | 1.0457 | 5.7557e-06 | 9.3844e-06 | 9.3844 | none |
| sf_hot | extracted | 15.642 | 0.012333 | -0.2426 | 1.0457 | 5.7557e-06 | 9.3844e-06 | 9.3844 | none |
| fs_cold temp=0 | extracted | 14.129 | -0.012908 | -1.1877 | 0.93233 | 2.3607e-06 | 9.0441e-06 | 9.0441 | none |
| fs_cold temp=70 | extracted | 16.86 | 0.011562 | -0.73824 | 1.1028 | 5.8482e-06 | 7.9264e-06 | 7.9264 | none |
| fs_cold | extracted | 14.129 | -0.012908 | -1.1877 | 0.93233 | 2.3607e-06 | 9.0441e-06 | 9.0441 | none |
| fs_hot temp=0 | extracted | 14.129 | -0.012908 | -1.1877 | 0.93233 | 2.3607e-06 | 9.0441e-06 | 9.0441 | none |
| fs_hot temp=70 | extracted | 16.86 | 0.011562 | -0.73824 | 1.1028 | 5.8482e-06 | 7.9264e-06 | 7.9264 | none |
| fs_hot | extracted | 16.86 | 0.011562 | -0.73824 | 1.1028 | 5.8482e-06 | 7.9264e-06 | 7.9264 | none |
| sf_cold_low temp=0 | extracted | 15.302 | -0.0059534 | -0.16195 | 1.0376 | 3.0617e-06 | 9.6719e-06 | 9.6719 | none |
| sf_cold_low temp=70 | extracted | 18.453 | 6.719e-05 | 0.17555 | 1.2351 | 1.0898e-06 | 9.3492e-06 | 9.3492 | none |
| sf_cold_low | extracted | 15.302 | -0.0059534 | -0.16195 | 1.0376 | 3.0617e-06 | 9.6719e-06 | 9.6719 | none |
| fs_hot_high temp=0 | extracted | 12.375 | -0.030687 | -1.1439 | 0.81571 | 2.0018e-06 | 9.9352e-06 | 9.9352 | none |
| fs_hot_high temp=70 | extracted | 14.791 | 9.7516e-05 | -1.1654 | 0.96599 | 3.3451e-06 | 8.3898e-06 | 8.3898 | none |
| fs_hot_high | extracted | 14.791 | 9.7516e-05 | -1.1654 | 0.96599 | 3.3451e-06 | 8.3898e-06 | 8.3898 | none |

### ac

`signoff sim crossings/laibex_crossings.toml ac --corner C -j 1 --out build/crossings/runs/ac.C`

| where | OTA | idd_ua | sum_offset_mv | out_offset_mv | gain_db | gain_peak_db | f_low_hz | f_high_hz | f_low_gmin_hz | f_low_gmin_pct | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | extracted | 12.011 | -0.0036175 | 0.3901 | 39.848..39.848 | 39.851..39.851 | 6.0046e-05..6.0046e-05 | 24859..24859 | 1.847e-05..1.847e-05 | -69.24 | none |
| ss_cold_low | extracted | 16.24 | -0.022695 | 0.27615 | 39.828..39.828 | 39.83..39.83 | 7.7803e-05 | 40821..40821 | 2.394e-05..2.394e-05 | -69.23 | none |
| ss_hot_low | extracted | 19.459 | 0.00011365 | 0.013424 | 39.833..39.833 | 39.835..39.835 | 0.088842..0.088842 | 42324..42324 | 0.088793..0.088793 | -0.05458 | none |
| ff_hot_1v6 | extracted | 18.756 | 0.012149 | 0.051524 | 39.83..39.83 | 39.832..39.832 | 0.089356..0.089356 | 39244..39244 | 0.089266..0.089266 | -0.10081 | none |
| ff_cold_1v6 | extracted | 15.727 | 0.02383 | 0.6039 | 39.829..39.829 | 39.831..39.831 | 7.8101e-05..7.8101e-05 | 38294..38294 | 2.4248e-05..2.4248e-05 | -68.953 | none |
| ff_hot_high | extracted | 15.12 | -3.4028e-05 | -1.2299 | 39.857..39.857 | 39.859..39.859 | 0.069066..0.069066 | 26141..26141 | 0.069027..0.069027 | -0.056815 | none |
| sf_cold | extracted | 12.957 | 0.0045094 | 0.17894 | 39.835..39.835 | 39.838..39.838 | 6.8017e-05..6.8017e-05 | 29846..29846 | 2.091e-05..2.091e-05 | -69.258 | none |
| sf_hot | extracted | 15.642 | 0.012416 | -0.24258 | 39.844..39.844 | 39.846..39.846 | 0.077727..0.077727 | 31548 | 0.07766..0.07766 | -0.085479 | none |
| fs_cold | extracted | 14.129 | -0.019005 | -0.87233 | 39.84..39.84 | 39.843..39.843 | 6.9511e-05..6.9511e-05 | 30627..30627 | 2.2318e-05..2.2318e-05 | -67.893 | none |
| fs_hot | extracted | 16.86 | 4.9042e-05 | -0.73656 | 39.834..39.834 | 39.837..39.837 | 0.079246..0.079246 | 31265..31266 | 0.079204..0.079204 | -0.053239 | none |
| sf_cold_low | extracted | 15.302 | 0.028944 | 0.77433 | 39.824..39.824 | 39.827..39.827 | 7.7691e-05..7.7691e-05 | 38957..38957 | 2.3945e-05..2.3945e-05 | -69.179 | none |
| fs_hot_high | extracted | 14.791 | 9.4437e-05 | -1.165 | 39.846..39.846 | 39.849..39.849 | 0.069935..0.069936 | 25205..25205 | 0.069898 | -0.054336 | none |

### settle

`signoff sim crossings/laibex_crossings.toml settle --corner C -j 1 --out build/crossings/runs/settle.C`

| where | OTA | idd_ua | sum_offset_mv | out_offset_mv | sum_n_offset_mv | leak_p_offset_mv | leak_n_offset_mv | leak_p_fa | leak_n_fa | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | extracted | 12.011 | -0.0423 | -0.24106 | -0.056363 | -1 | -1 | 0.0011926 | 0.0011926 | none |
| ss_cold_low | extracted | 16.24 | -0.019782 | 0.59188 | -0.0037158 | -1 | -1 | 0.0011926 | 0.0011926 | none |
| ss_hot_low | extracted | 19.459 | 6.2707e-05 | 0.013255 | -0.0015276 | 1 | -1 | 0.30217 | 0.2949 | none |
| ff_hot_1v6 | extracted | 18.756 | 0.012119 | 0.051248 | 0.012432 | 1 | 1 | 0.30249 | 0.30249 | none |
| ff_cold_1v6 | extracted | 15.727 | 0.055336 | 1.2339 | 0.072248 | 1 | 1 | 0.0010842 | 0.0010842 | none |
| ff_hot_high | extracted | 15.12 | -7.3898e-05 | -1.2308 | -0.068249 | -1 | -1 | 0.29469 | 0.29469 | none |
| sf_cold | extracted | 12.957 | 0.016827 | 0.17955 | 0.027365 | 1 | 1 | 0.0010842 | 0.0010842 | none |
| sf_hot | extracted | 15.642 | 0.012345 | -0.24117 | -0.0031377 | 1 | -1 | 0.30206 | 0.29469 | none |
| fs_cold | extracted | 14.129 | 0.0047008 | -0.8504 | -0.0072212 | 1 | -1 | 0.00097578 | 0.0011926 | none |
| fs_hot | extracted | 16.86 | 2.8059e-05 | -0.73976 | -0.041786 | 1 | -1 | 0.30488 | 0.29751 | none |
| sf_cold_low | extracted | 15.302 | 0.012051 | 0.14934 | 0.039129 | 1 | 1 | 0.0010842 | 0.0010842 | none |
| fs_hot_high | extracted | 14.791 | 2.2883e-05 | -1.1631 | -0.064816 | 1 | -1 | 0.30488 | 0.29751 | none |

### injection

`signoff sim crossings/laibex_crossings.toml injection --corner C -j 1 --out build/crossings/runs/injection.C`

| where | OTA | charge | sum_before | sum_after | inject_fc | inject_signed_fc | step_uv | step_charge_fc | rows missed |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | no OTA | 7.9934e-17 | 0.65 | 0.65 | 0.079934 | 0.079934 | 3.4 | 0.0804 | none |
| ss_cold_low | no OTA | 8.0152e-17 | 0.65 | 0.65 | 0.080152 | 0.080152 | 4.4 | 0.080006 | none |
| ss_hot_low | no OTA | 1.5308e-16 | 0.65 | 0.65001 | 0.15308 | 0.15308 | 8.4 | 0.15274 | none |
| ff_hot_1v6 | no OTA | 3.0878e-16 | 0.65 | 0.65002 | 0.30878 | 0.30878 | 17 | 0.30911 | none |
| ff_cold_1v6 | no OTA | 2.2351e-16 | 0.65 | 0.65001 | 0.22351 | 0.22351 | 12.3 | 0.22365 | none |
| ff_hot_high | no OTA | 3.1307e-16 | 0.65 | 0.65001 | 0.31307 | 0.31307 | 13.2 | 0.31214 | none |
| sf_cold | no OTA | 4.5418e-17 | 0.65 | 0.65 | 0.045417 | 0.045417 | 2.2 | 0.045799 | none |
| sf_hot | no OTA | 1.0609e-16 | 0.65 | 0.65001 | 0.10609 | 0.10609 | 5.1 | 0.10617 | none |
| fs_cold | no OTA | 2.8505e-16 | 0.65 | 0.65001 | 0.28505 | 0.28505 | 13.7 | 0.2852 | none |
| fs_hot | no OTA | 3.6846e-16 | 0.65 | 0.65002 | 0.36846 | 0.36846 | 17.7 | 0.36847 | none |
| sf_cold_low | no OTA | 4.5463e-17 | 0.65 | 0.65 | 0.045463 | 0.045463 | 2.5 | 0.045458 | none |
| fs_hot_high | no OTA | 3.6751e-16 | 0.65 | 0.65002 | 0.36751 | 0.36751 | 15.6 | 0.3689 | none |

### thd

`signoff sim crossings/laibex_crossings.toml thd --corner C -j 1 --out build/crossings/runs/thd.C`

| where | OTA | idd_ua | sum_offset_mv | out_offset_mv | gain_1k | thd_pct | vout_vpp | rows missed |
|---|---|---|---|---|---|---|---|---|
| ss_cold vdd=1.6 | extracted | 12.011 | -0.0036175 | 0.3901 | 98.17 | 0.051271 | 0.99894 | none |
| ss_cold | extracted | 12.011 | -0.0036175 | 0.3901 | 98.17 | 0.051271 | 0.99894 | none |
| ss_cold_low vdd=1.6 | extracted | 16.24 | -0.022695 | 0.27615 | 97.998 | 0.068476 | 0.9986 | none |
| ss_cold_low | extracted | 16.24 | -0.022695 | 0.27615 | 97.998 | 0.068476 | 0.9986 | none |
| ss_hot_low vdd=1.6 | extracted | 19.459 | 0.00011365 | 0.013424 | 98.058 | 0.16083 | 0.99692 | none |
| ss_hot_low | extracted | 19.459 | 0.00011365 | 0.013424 | 98.058 | 0.16083 | 0.99692 | none |
| ff_hot_1v6 vdd=1.6 | extracted | 18.756 | 0.012149 | 0.051524 | 98.016 | 0.16195 | 0.99686 | none |
| ff_hot_1v6 | extracted | 18.756 | 0.012149 | 0.051524 | 98.016 | 0.16195 | 0.99686 | none |
| ff_cold_1v6 vdd=1.6 | extracted | 15.727 | 0.02383 | 0.6039 | 98.003 | 0.067153 | 0.99861 | none |
| ff_cold_1v6 | extracted | 15.727 | 0.02383 | 0.6039 | 98.003 | 0.067153 | 0.99861 | none |
| ff_hot_high vdd=1.6 | extracted | 13.981 | -7.1309e-05 | -0.7821 | 98.228 | 0.11081 | 0.99784 | none |
| ff_hot_high | extracted | 15.12 | -3.4028e-05 | -1.2299 | 98.278 | 0.13086 | 0.99779 | none |
| sf_cold vdd=1.6 | extracted | 12.957 | 0.0045094 | 0.17894 | 98.054 | 0.055381 | 0.99887 | none |
| sf_cold | extracted | 12.957 | 0.0045094 | 0.17894 | 98.054 | 0.055381 | 0.99887 | none |
| sf_hot vdd=1.6 | extracted | 15.642 | 0.012416 | -0.24258 | 98.156 | 0.11742 | 0.99773 | none |
| sf_hot | extracted | 15.642 | 0.012416 | -0.24258 | 98.156 | 0.11742 | 0.99773 | none |
| fs_cold vdd=1.6 | extracted | 14.129 | -0.019005 | -0.87233 | 98.116 | 0.064384 | 0.99867 | none |
| fs_cold | extracted | 14.129 | -0.019005 | -0.87233 | 98.116 | 0.064384 | 0.99867 | none |
| fs_hot vdd=1.6 | extracted | 16.86 | 4.9042e-05 | -0.73656 | 98.047 | 0.16431 | 0.99682 | none |
| fs_hot | extracted | 16.86 | 4.9042e-05 | -0.73656 | 98.047 | 0.16431 | 0.99682 | none |
| sf_cold_low vdd=1.6 | extracted | 15.302 | 0.028944 | 0.77433 | 97.956 | 0.064013 | 0.99869 | none |
| sf_cold_low | extracted | 15.302 | 0.028944 | 0.77433 | 97.956 | 0.064013 | 0.99869 | none |
| fs_hot_high vdd=1.6 | extracted | 14.791 | 9.4437e-05 | -1.165 | 98.15 | 0.13774 | 0.99733 | none |
| fs_hot_high | extracted | 14.791 | 9.4437e-05 | -1.165 | 98.15 | 0.13774 | 0.99733 | none |

### loop

`signoff sim crossings/laibex_crossings.toml loop --corner C -j 1 --out build/crossings/runs/loop.C`

| where | OTA | idd_ua | sum_offset_mv | out_offset_mv | loop_100hz_db | f_cross_hz | phase_cross | pm_deg | rows missed |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | extracted | 12.011 | -0.021122 | -0.86788 | 39.833 | 22854..22854 | -93.658 | 86.342 | none |
| ss_cold_low | extracted | 16.24 | -0.0043329 | 0.27572 | 40.335..40.335 | 36552..36552 | -94.954 | 85.046 | none |
| ss_hot_low | extracted | 19.459 | 9.3111e-05 | 0.014359 | 40.878..40.878 | 37711..37711 | -95.274 | 84.726 | none |
| ff_hot_1v6 | extracted | 18.756 | -6.5654e-05 | 0.048725 | 40.558..40.558 | 35174..35174 | -94.898 | 85.102 | none |
| ff_cold_1v6 | extracted | 15.727 | 0.04075 | 0.60581 | 40.468..40.468 | 34498..34498 | -94.685 | 85.315 | none |
| ff_hot_high | extracted | 15.12 | -2.6008e-05 | -1.2302 | 40.772..40.772 | 24061 | -93.742 | 86.258 | none |
| sf_cold | extracted | 12.957 | 0.049148 | 0.49236 | 39.835..39.835 | 27157..27157 | -94.159 | 85.841 | none |
| sf_hot | extracted | 15.642 | 0.012401 | -0.24011 | 40.684..40.685 | 28550..28550 | -94.484 | 85.516 | none |
| fs_cold | extracted | 14.128 | -0.0071896 | -0.20718 | 40.264..40.264 | 27950 | -94.015 | 85.985 | none |
| fs_hot | extracted | 16.86 | 1.1429e-05 | -0.73739 | 39.646 | 28432..28432 | -94.105 | 85.895 | none |
| sf_cold_low | extracted | 15.302 | 0.016307 | -0.4723 | 40.064..40.064 | 34904..34904 | -94.876 | 85.124 | none |
| fs_hot_high | extracted | 14.791 | 9.5399e-06 | -1.1655 | 39.62..39.62 | 23194..23194 | -93.599 | 86.401 | none |
