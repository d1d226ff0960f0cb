# OTA pull device at the bottom of the swing

The first class-AB output stage had its pull NMOS at the current density of the first, undegenerated mirror load (W/L = 12/8), so that its quiescent current would follow the load. That device has 0.11 to 0.14 V of V_DSAT across the corners. At ss_hot and 1.6 V the output swings to 0.15 V, where that device enters triode. On the schematic, in the closed-loop bench with ideal feedback capacitors and a 10 pF load, THD at 1 Vpp and 1 kHz was 0.24% at ss_hot.

The quiescent current does not need that match. The push side copies the first stage's diode current, and the loop moves the first-stage output until the pull sinks the same current. We therefore sized the pull for weak inversion (W/L = 32/8). The same bench then gives 0.069% at ss_hot and 0.040% at ss_cold, and the pull keeps 53 mV of V_DS − V_DSAT at the 0.15 V output minimum at ss_hot (72 mV at ss_cold). The quiescent output current stays between 3.04 and 3.20 uA over the four corners.
