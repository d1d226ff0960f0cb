# Model input currents and vcm

The first model returned the currents of its input capacitance matrix into the vcm port. On the channel's fixture vcm is fed through 10 kOhm, so above a few hundred kilohertz the input current moved vcm, and the output, which the model writes relative to vcm, followed it. The closed-loop gain of the model then flattened at +4 to +6 dB near 10 MHz, while the transistors fell to about −30 dB (model bench, gain.txt, every corner).

In the channel the current into inn flows through C1 and C2 to the OTA's output stage, and only the small current of inp's C2 reaches vcm. The model now returns both input currents to vss, so vcm carries none of them. The model's gain then falls at 20 dB a decade above its upper pole. Above about 200 kHz it lies more than 1 dB over the transistors, whose second pole acts there. The agreement rows at the upper corner did not move by more than 0.1 percentage point.
