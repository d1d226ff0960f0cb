# Bias start-up

The beta multiplier runs M1 and M2 in weak inversion with a ratio of 4 and about 55 kOhm of res_high_po. Its start-up pulls the PMOS gates down through an injector while a weak pull-up of three standard pfet_01v8 (0.42/20 each, gates on nbias) holds the injector's gate high. Once the core runs, a small NMOS on nbias pulls that gate low. The start-up changes the reference current by less than 0.03% at tt, ss_cold and ff_hot, compared with the same core started by nodesets.

Schematic figures from plain ngspice runs of the bias block alone with a pfet_01v8_lvt diode (W/L = 10/2) on iref. The supply current includes the 1 uA into the diode.

| corner | iref, uA | core, two branches, uA | start-up residual, nA | supply current, uA |
|---|---|---|---|---|
| tt | 1.011 | 1.903 | 26 | 2.94 |
| ss_cold | 0.812 | 1.566 | 3 | 2.38 |
| ss_hot | 0.965 | 1.852 | 8 | 2.82 |
| ff_hot | 1.316 | 2.438 | 86 | 3.84 |

The reference moves from −20% at ss_cold to +30% at ff_hot, because a weak-inversion core gives a PTAT current over a resistor that follows its corner.

After a 10 us ramp from 0 V, iref stays within 10% of its final value from 8.2 us at tt, 10.0 us at tt and 0 C, 9.3 us at ss and 0 C, 9.1 us at ss and 70 C, 10.0 us at ff and 0 C (2.0 V) and 7.5 us at ff and 70 C, counted from the start of the ramp.

With the injector removed, the core still starts from leakage, because its loop gain in weak inversion is about 4 at zero current. It then settles in 16.7 us at tt, 24.7 us at tt and 0 C, 84 us at ss_cold and 10.4 us at ff_hot. A planted fault that only removes the injector will therefore pass the 100 us start-up limit in these runs.
