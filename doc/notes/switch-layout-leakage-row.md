# Settle switch layout: where to read the leakage

We first read the open switch's leakage with a 50 mV above hold, as the largest offset a summing node could show. That point cannot tell a well on hold from a well on vdd. At +50 mV the p+ at a is forward biased to a well on hold, by two thermal voltages, and leaks about six times its saturation current. A well on vdd holds the same p+ about 1 V in reverse, where it leaks its saturation current and gmin times 1 V.

Schematic figures, `signoff sim signoff/laibex_settle_switch.toml settle_switch --corner C --schematic`, and the same on a copy of the project with the switch's body on vdd:

| corner | well on hold, 50 mV, fA | well on vdd, 50 mV, fA | well on hold, 2 mV, fA | well on vdd, 2 mV, fA |
|---|---|---|---|---|
| tt | 0.37 | 1.20 | 0.008 | 1.25 |
| ss_cold | 0.06 | 0.90 | 0.002 | 0.95 |
| ss_hot | 29.5 | 12.9 | 0.61 | 12.9 |
| ff_hot | 29.5 | 13.3 | 0.61 | 13.3 |

At 70 C the right well leaks more than the wrong one at 50 mV. The row now reads a 2 mV above hold, twice the offset at which sum_n rests in the channel, with a limit of 1 fA. The 50 mV figure is still printed. The same fault also doubles to quadruples the closed resistance, through the body effect (122 kOhm at tt and 567 kOhm at ss_cold).
