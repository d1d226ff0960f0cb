# Bias start-up

The beta multiplier runs M1 and M2 in weak inversion with a ratio of 4 and about 55 kOhm of res_high_po. Its start-up pulls the PMOS gates down through an injector while a weak pull-up of three standard pfet_01v8 (0.42/20 each, gates on nbias) holds the injector's gate high. Once the core runs, a small NMOS on nbias pulls that gate low. A 40 × 40 um cap_mim_m3_1 (about 3.3 pF, top plate on nbias) decouples the bias line.

## What we found

In the first cut, with no capacitor on nbias, the core also started without its injector, from leakage and from the supply ramp coupling into the PMOS gates. Its loop gain in weak inversion is about 4 at zero current. Without the injector it settled in 16.7 us at tt, 24.7 us at tt and 0 C, 84 us at ss_cold and 10.4 us at ff_hot, so a missing injector passed the 100 us start-up limit.

## The fix

The capacitor on nbias holds the line against supply and substrate steps and filters the core's noise. The core can no longer charge it from leakage, so only the injector starts it. It adds no DC current and leaves the start-up residual as it was.

## Results

Schematic figures. Start-up is from the startup bench in `make signoff`, a 10 us supply ramp from 0 V with the channel as load, counted from the start of the ramp. The residual is the current into the pull-up chain at the operating point, from plain ngspice runs of the bias block with a pfet_01v8_lvt diode on iref.

| corner | iref, uA | settle at 0 C, us | settle at 70 C, us | without injector, 0 and 70 C | start-up residual, nA |
|---|---|---|---|---|---|
| tt | 0.94 / 1.11 | 10.00 | 8.36 | not started by 300 us | 26 |
| ss (ss_cold, ss_hot) | 0.81 / 0.96 | 9.42 | 8.31 | not started by 300 us | 3 (0 C), 8 (70 C) |
| ff_hot | 1.12 / 1.31 | 7.26 | 7.94 | not started by 300 us | 86 (70 C) |

iref is given at 0 C and 70 C. The runs without the injector were made on a scratch copy of the project with the injector line removed. At every corner and at both temperatures the reference stayed more than 99.9 % below its final value at 300 us, and the bench printed settle_us = 300.

A smaller capacitor gives less margin. With 20 × 20 um (about 0.8 pF), the core without its injector still started at 68 us at tt and 70 C and at 27 us at ff_hot and 70 C. With 32 × 32 um it started at 155 us at ff_hot and 70 C.

The reference still moves from −20 % at ss_cold to +30 % at ff_hot, because a weak-inversion core gives a PTAT current over a resistor that follows its corner.
