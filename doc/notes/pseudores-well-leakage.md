# Pseudo-resistor well leakage

Each pseudo-resistor element is two back-to-back pfet_01v8 (W/L = 0.42/2, gate tied to drain) in one n-well tied to the element's middle node. The kit has no card for the n-well to p-substrate junction, so the deep n-well card (parasitic diode_ps2dn) stands in, sized for a well of about 5.2 um² and 12.4 um of perimeter. On that card the well leaks about 5 fA at 27 C and 1.5 pA at 70 C at 0.65 V, mostly through its perimeter.

That leakage collapses the summing node at every corner. The string carries fA to pA with a small-signal resistance of 10^13 to 10^15 Ohm, so no string value can supply a well's leakage within 20 mV. Each well sits below the p+ junctions it contains and forward-biases them, and the leakage of the far wells pulls the undriven end of the string down to the substrate. The well card's saturation current is about six times that of the p+ junctions inside the well, and the two densities are close, so resizing the devices does not change this.

Schematic figures from a plain ngspice op with gmin = 1e-15, one string with one end at 0.65 V and the other on 20.8 pF:

| corner | end offset, mV | string resistance, both ends at 0.65 V, Ohm | same without the well diodes, Ohm |
|---|---|---|---|
| tt | −650 | 1.5e14 | 4.7e14 |
| ss_cold | −650 (op not converged) | 4.9e15 | 1.9e15 (op not converged) |
| ss_hot | −650 | 1.5e13 | 4.9e12 |
| ff_hot | −650 | 6.3e12 | 4.9e12 |

The resistance is the real part of the AC current at 1 uHz. A 1 mV DC step gave noise, because the currents lie below ngspice's default abstol. Without the well diodes the string alone clears the 0.91 TOhm floor at every corner.

In the channel at tt with the schematic OTA, both summing nodes sit 650 mV below VCM, the output 634 mV below it, and the gain at 100 Hz is −55 dB. The channel does not work with this string.

## Variants tried outside the repository

- Without the well diodes (the leakage ignored), the channel gives 39.86 dB at 100 Hz, f_low of 1.6 mHz and f_high of 36.8 kHz at tt, and 39.90 dB, 0.18 Hz and 47.9 kHz at ff_hot. The tt operating point converges only with itl1 = 1000, and the ss_cold one does not converge at all.
- All wells of a string tied to its driven end (vcm for the positive string, out for the negative one) hold every offset under 3 mV and give 39.77 to 39.80 dB, with f_low of 1.09 Hz at ss_hot and 1.42 Hz at ff_hot. At 1 Vpp and 1 kHz at ss_hot, THD is 0.38%, but the junction at sum_n forward-biases on the negative swing and pumps the output midpoint up to 0.92 V within 8 ms. We do not consider this variant usable.

Both the string and the offset need a change of plan, for example a well potential held by a low-impedance copy of the summing node. We have not tried that.
