# thd_settled: the run time with every leaf extracted

The first sign-off of the channel with every leaf drawn (`signoff run signoff/laibex.toml -j 6`) failed the four rows of the thd_settled bench. None of its four runs finished within the bench's 20 minutes. The 12 s transient of a 1 kHz tone at a 10 us step had taken about 15 minutes with only the OTA extracted, and the extracted divider (64 segments where the schematic has 16), the array's and the bias's wiring capacitors made each step dearer.

We cut the deck to 0.3 s and ran it with ngspice alone, one thread, at tt and 1.6 V.

| solver | wall time for 0.3 s | THD in the last 10 ms |
|---|---|---|
| default sparse | 27.3 s | 0.0836% |
| KLU | 19.0 s | 0.0838% |

KLU takes about a third off and changes the figure in its third digit, so the deck now sets `.options klu`. It runs no .noise analysis, which KLU breaks. Alone, the full 12 s then takes about 13 minutes.

Beside the other benches it still took 18.3 to 19.6 minutes in the next whole sign-off, close to the time-out, because five runs at once on this machine each take about 1.7 times as long as one alone. The bench's time-out is now 30 minutes, the sign-off's longest.

We also tried a coarser step. At 20 us the THD read 0.0853% and the output mean moved by −1.14 mV over 0.3 s, against 0.0838% and −0.46 mV at 10 us and 0.0828% and −0.07 mV at 5 us, so the mean's drift is partly a step error and a coarser step would make it worse. The step stays at 10 us.
