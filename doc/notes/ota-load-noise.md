# OTA mirror load noise

The first OTA cut used a plain nfet_01v8 mirror load (W/L = 16/8). On the schematic, in a closed-loop bench with ideal 20.6 pF and 0.206 pF feedback capacitors, 10 pF load and an ideal 1 uA reference sink, the input-referred noise from 0.5 Hz to 1 kHz was 6.8 uVrms at tt. The load's flicker noise gave 4.5 uVrms a side, against 1.5 uVrms a side from the lvt pair. The NMOS flicker coefficient is several times the lvt PMOS one, and a load in moderate inversion has a gm close to the pair's, so its noise reaches the input almost unscaled.

We tried area first. A 160/20 load in weak inversion (3,200 um² a side) still gave 1.5 uVrms a side, because its thermal term then equals the pair's. Longer channels alone stop at the kit's 20 um limit.

The fix is source degeneration with res_high_po. We first used about 50 kOhm (0.2 V of drop), which brought the noise to 2.2 uVrms at tt but left the diode-side pair device with 0.10 V of V_SD at ff_hot. There the open-loop gain fell to 63 dB and the PSRR at 1 kHz to 59 dB. The pair's V_SG is only 0.28 V at ff_hot, so the tail node sits near 0.93 V and the mirror node must stay well below it.

The OTA now has an 80/20 load with about 25 kOhm under each side (0.11 V of drop) and the push copy scaled to a quarter with four times the resistance. The same bench gives 2.33 uVrms at tt and 2.39 uVrms at ff_hot, with 0.18 V of V_SD margin on the diode-side pair device at ff_hot and 85 dB or more of open-loop gain at every corner.

| corner | noise, uVrms | load, uVrms a side | degeneration resistor, uVrms a side | diode-side pair V_SD − V_DSAT, V |
|---|---|---|---|---|
| tt | 2.33 | 0.55 | 0.26 | 0.30 |
| ff_hot | 2.39 | 0.65 | 0.30 | 0.18 |
| ss_cold | 2.29 | 0.49 | 0.24 | 0.40 |
