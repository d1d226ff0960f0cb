# Settle switches

While settle is high, three switches in laibex_feedback tie sum_p, sum_n and out to vcm, and the OTA holds its output stage off. C2 is emptied and C1 takes the electrode offset within the pulse, instead of over minutes to hours through the strings. There is no switch across C2, because closing sum_n to out puts the OTA in unity feedback, where its Miller compensation leaves no phase margin.

| cell | devices | why |
|---|---|---|
| laibex_settle_switch | pfet_01v8_lvt, W/L = 0.42/0.35, n-well on hold; inverter of pfet_01v8 and nfet_01v8, 0.42/0.5 | the p+ at the summing node is at zero bias while open; minimum size keeps the channel charge, the overlap and the junction small; lvt because the closed gate has only VCM of drive |
| laibex_output_switch | nfet_01v8 and pfet_01v8 transmission gate, 0.42/0.5, ordinary wells; inverter as above | the OTA drives out while the gate is open, so its leakage does not matter |

The output switch sits in laibex_feedback beside the other two, because out and vcm are both ports there and the feedback network is where the architecture puts all three.

## What we found

### The open switch raises the output offset

The open switch on sum_n is a zero-bias junction from sum_n to vcm. sum_n rests at minus the OTA's input offset, so this junction carries a current that the negative string must supply, and the output moves until the string's first junction carries it. The output offset grows from 16 times the input offset to 16·(1 + r_j/r_switch) times it, where r_j is the string's first junction and r_switch the switch's.

The kit's cards give the lvt PMOS a p+ sidewall saturation current of 1.45e-10 A/m against 8.04e-10 A/m for pfet_01v8, with the same area term. At equal drawn size the lvt junction therefore has about five times the resistance, and the offset grows by about a fifth. A pfet_01v8 switch on the same well would nearly have doubled it. At ss_cold both resistances sit near 1/gmin, so the simulated growth there is close to double. The real junctions at 0 C lie far above the simulator's gmin floor, so that figure errs high.

Output offset at the operating point, from `signoff sim signoff/laibex.toml idd --corner C` (schematic):

| corner | without switches, mV | with switches, mV |
|---|---|---|
| tt | −15.1 | −18.6 |
| ss_cold | −13.2 | −25.2 |
| ff_hot | −24.0 | −28.3 |

The offset rows of our own allow 60 mV, so we accept this.

### The operating point at 0 C stopped converging

With the switches in, the ac deck's second operating point (gmin of 1e-17) failed at ss_cold, the startup deck's operating point failed at 0 C on the ss corner, and 3 of 30 cmrr mismatch samples failed at ss_cold. Each failed after dynamic gmin, true gmin and source stepping. In a scratch copy the output switch alone, which does not touch the summing nodes, also made the operating point at a gmin of 1e-17 fail at ss_cold. The cause is the conditioning of the summing nodes near 1/gmin rather than anything the switches do.

Raising ngspice's DC iteration limit (itl1) from 100 to 1000 in the sign-off configuration cured every case. With it, every deck bench except thd_settled ran at every corner (startup and recovery at 0 and 70 C, cmrr with its 30 samples), and no operating point failed.

### Two benches needed care

- The recovery deck holds two channels, one for the electrode step and one for power-up. With both powered at the operating point it failed at 0 C at every corner, while either one alone converged. The power-up channel's supply and settle drive now have a DC value of zero, which is also their value at the start of the ramp.
- The charge that the switch leaves on the summing node moves the node by only 3 to 17 uV. At the default reltol the integral of the sense current was wrong by up to a factor of 2. The injection deck holds a replica summing node without the channel and runs at reltol = 1e-7, where the integral agrees with the node's step times its capacitance within 2%.

## Results

Schematic figures from `signoff sim signoff/laibex.toml BENCH --corner C`, and for recovery with `--at temp=0,70`.

The settle bench holds an open switch at each summing node's offset in the channel, but at least 1 mV from vcm, and reads its current with gmin included. The injection bench reads the charge left on a replica summing node (C1, C2, wire and bridging estimates) when settle falls with a 100 ns edge through 1 kOhm.

| corner | sum_n offset, mV | leakage at sum_p, fA | leakage at sum_n, fA | injected charge, fC | node step, uV |
|---|---|---|---|---|---|
| tt | −0.95 | 0.004 | 0.004 | 0.18 | 8.5 |
| ss_cold | −0.84 | 0.001 | 0.001 | 0.08 | 3.4 |
| ss_hot | −1.03 | 0.30 | 0.30 | 0.15 | 6.4 |
| ff_hot | −1.50 | 0.30 | 0.44 | 0.31 | 17.3 |

Both summing nodes receive about the same charge at release. By hand, the charge on sum_n moves the output by −Q/C2 and the charge on sum_p moves it by about 101·Q/20.8 pF, which is nearly the same amount the other way. Either share alone is at most 1.5 mV (ff_hot).

The noise bench reads the open switch's resistance from a replica with 1 mV across, as it does for the strings, and adds 4kT/r for two switches, referred to the input through C1.

| corner | r_switch, TOhm | switch term, uVrms | string term, uVrms | vn_uvrms |
|---|---|---|---|---|
| tt | 264 | 0.12 | 0.26 | 2.30 |
| ss_cold | 922 | 0.05 | 0.06 | 2.29 |
| ss_hot | 3.31 | 1.03 | 2.41 | 3.54 |
| ff_hot | 3.31 | 1.34 | 3.14 | 4.19 |

At ss_cold r_switch is set by gmin (1e-15 S is 1,000 TOhm).

The recovery bench runs two cases in one transient of 40 ms. In the first, one electrode steps by 300 mV at 1 ms and settle is high from 2 to 3 ms. In the second, the supply and settle ramp up together from zero in 10 us and settle falls at 1 ms. Held is the largest |out − vcm| from 100 us into the pulse to its end, and release the largest from 1 ms after settle falls to the end.

| corner, temperature | held, step, mV | held, power-up, mV | release, step, mV | release, power-up, mV |
|---|---|---|---|---|
| tt, 0 C | 0.026 | 0.042 | 79.9 | 82.7 |
| tt, 70 C | 0.022 | 0.011 | 112.0 | 114.9 |
| ss, 0 C (ss_cold) | 0.010 | 0.009 | 76.8 | 80.1 |
| ss, 70 C (ss_hot) | 0.020 | 0.010 | 98.6 | 101.9 |
| ff_hot, 0 C | 0.018 | 0.001 | 85.7 | 88.2 |
| ff_hot, 70 C | 0.061 | 0.038 | 148.0 | 150.5 |

ss_cold and ss_hot differ only in temperature, so each ss line stands for both corners. At the end of the pulse both summing nodes sit within 0.03 mV of vcm at every corner, so C1 has taken the step.

The release figure misses 100 mV at 70 C at tt and ff_hot, and for power-up on the ss corner. The output lands at the OTA's input offset times about 101 (1.1 mV at tt and 1.5 mV at ff_hot, 70 C), because C2n starts empty, and only then relaxes toward 16·(1 + r_j/r_switch) times the offset over the strings' time constant, seconds at 70 C. Over the 40 ms record it moves back by up to 7.4 mV after the step and up to 2.9 mV after power-up. The charge injection is at most 1.5 mV of this. The balance of the first stage, which removes the OTA's systematic offset, is what can bring this row in.

## After the first-stage balance

The figures above were taken on the first cut's unbalanced OTA. With the balanced OTA, the pair of 450 um² a side and the OTA extracted from its layout, `make signoff` gives a release figure of 31.7 to 44.1 mV for the step and 22.5 to 36.9 mV for power-up over the four corners at 0 and 70 C, and every recovery row is met. The output now rests within 2 mV of vcm at every corner on every bench. The leakage and injection figures are unchanged, since they depend on the switch alone.

Over 30 mismatch samples at tt the release figure spreads from 3.7 to 171 mV for the step and from 0.9 to 186 mV for power-up, because each sample's input offset is multiplied by about 101 (`signoff sim signoff/laibex.toml recovery --corner tt --samples 30`, extracted OTA). The datasheet gives this spread.
