# Pseudo-resistor convergence at ss_cold

At ss_cold the first device of each string is about 660 TOhm, close to 1/gmin, so the negative side's DC feedback is near 1e16 Ohm. The interior nodes between driven wells hang on two such devices. With the strings as drawn (four elements, wells driven), these runs fail at ss_cold after every fallback of ngspice (dynamic gmin, true gmin and source stepping):

- the operating point of thd and function, which set reltol = 1e-5 first,
- the DC sweep of VCM in headroom,
- the operating point of cmrr sample 14 of 30.

The other decks converge at every corner.

In scratch runs on a copy of the project, none of these brought the thd operating point back: itl1 of 1,000 or 20,000, gminsteps or srcsteps of 100 to 200, pivtol, pivrel, vntol, abstol, rshunt = 1e16, and nodesets taken from a converged solution. gmin = 1e-14 did, but that moves the strings.

What works is to leave out the six interior devices of each string, keeping the device at a and the one at b. With that change, at ss_cold, thd gives 0.058 % at 1.00 Vpp, function gives 39.85 dB and all 30 cmrr samples converge (63.7 to 67.7 dB). Once the wells are driven the interior devices carry no signal current, so we expect no other figure to move, but we have compared the two versions only at ss_cold.

The headroom sweep needs more in either version. With itl2 = 500 it reads vcm_limit at ss_cold (tail_mv of 92.8 mV), but it still aborts further up the sweep to 1.6 V. Without the interior devices, a sweep that stops at 0.9 V runs through cleanly. That deck would therefore need a raised itl2 and a sweep that ends near 0.9 V.
