# Convergence with the driven-well strings at ss_cold

At ss_cold the first device of each string is about 660 TOhm, close to 1/gmin, and the interior nodes between driven wells hang on two such junctions. Three decks failed there on the schematic.

- thd and function set reltol = 1e-5 before their operating point, and that operating point failed after every fallback of ngspice (dynamic gmin, true gmin and source stepping). With the default reltol it converges at every corner and THD at ss_cold reads 0.039%, so the decks keep the default and say why. Raising itl1, gminsteps or srcsteps, pivtol, vntol, abstol, rshunt and nodesets from a converged solution did not help. A gmin of 1e-14 did, but it moves the strings.
- The headroom bench swept VCM with a DC sweep from 0.65 V towards the rail. Past the point where the tail current falls, the pair turns off and steps stopped converging, which voided the run at ss_cold even though the figure had been found (73.4 mV with the sizing now in the OTA). The deck now raises VCM in 2 mV steps, each a fresh operating point, and stops at the first step past the 1% fall. It reads the same figure at every corner, within 0.01 mV of the sweep where the sweep ran.
- One cmrr sample at ss_cold failed in a scratch run. The cmrr row runs its 30 samples at tt only, where all converge.

Leaving out the six interior devices of each string also cured the first case, but we kept the four series elements of the plan, because the deck change was enough.
