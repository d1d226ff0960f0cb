# Yield estimate of the sizing search

The search first ranked candidates by Φ(mean/sd) of the worst normalised margin. That ranks wrongly when the worst margin switches between figures. We saw it on the synthetic pair from the design review: candidate A has a fixed phase margin of 0.30 and a noise margin of N(0.50, 0.20), so its true yield is Φ(2.5) = 99.38%. Candidate B has one margin of N(0.30, 0.10), so its true yield is Φ(3.0) = 99.87%. On 2,000 stub samples each, the worst-margin estimate gives A more than 99.999% and puts it above B. The search now fits a normal to each figure with a shrunk correlation and takes the joint pass probability. `test_worst_margin_ranks_the_review_pair_wrongly_and_the_joint_fit_does_not` in tests/test_ocba.py keeps both results.

We met two more faults on the stub. Neither came from a simulation of the circuit.

- **The allocation starved a candidate that looked certain.** With the allocation run on the yield and its standard error, a stub search of the review's pair (n0 = 10, Δ = 20, T = 400) gave A only 14 samples and picked it. Its first ten samples happened to understate the noise spread, so the search read 99.997% ± 0.01% for A. Near a yield of 1 the delta-method error shrinks with φ(z), so the search read A as certain and never sampled it again. We now rank and allocate on the sigma level z = Φ⁻¹(yield), whose error sqrt((1 + z²/2)/n) grows with z. After the change, the same run gives A 190 samples and B 210, and picks B.
- **Clipping the sigma level hid the error.** A yield within 1e-16 of 1 has no digits left, so z was first clipped at 8. The slope of a clipped z is zero, and a candidate with three close samples then had a standard error of zero. Beyond a failure rate of 1e-11 we now take the failure rate as the sum of the single tail probabilities. That sum leaves out the overlaps, which are of second order there.

## Ties at the ceiling on the real circuit

The first full search on the eight OTA candidates (n0 = 10, Δ = 16, T = 400 at tt, schematic) reported every candidate at a sigma level of exactly 37 with zero error, a probability of being best of 1/8 each, and the first candidate as winner by its place in the file. Every candidate sits 60 to 90 sigma from its nearest limit (the gain, 0.36 dB above 39.5 dB with a spread of about 0.005 dB), so the sum of the single tails underflowed to zero and the level was clipped at 37. The tails are now summed as logarithms and the level is found from the logarithm by bisection, so such candidates still rank. `test_candidates_far_beyond_the_floor_still_rank` in tests/test_ocba.py keeps a pair at 60 and 80 sigma in both orders. The search of record then picked pair300_l3_cc3 at 89 sigma with a probability of being best of 0.51.

## Every row that mismatch moves

That record shows the search ranking on a figure that mismatch barely moves. Every candidate passed every sample, so each sigma level was the tail of a normal fit far beyond any sampled margin, and the order followed how close the mean gain lay to 40.0 dB. The search's pass now covers every row that mismatch moves at tt: gain, noise and phase margin as before, the output offset of the ac bench (the ac_output_offset row, ± 60 mV) and the CMRR of 70 dB. Each bound is read from the file that holds its row, and the leaf cells of the candidate netlist come from the sign-off configuration's library.

CMRR in dB is skewed near balance, so the search fits the signed common-mode gain relative to the differential gain, in phase and in quadrature, each against ± 316 ppm. On 2,000 stub samples, a pair with in-phase gains of N(0, 90) ppm (true yield 99.956%) and N(180, 52) ppm (99.56%) fits in that order on the signed figures, while a normal fit of the same samples in dB puts them the other way round (`test_signed_fit_ranks_the_folded_pair_and_the_db_fit_does_not` in tests/test_ocba.py). The two bounds form a box, which holds the row's disc and reaches past it at the corners. We use the box both in the pass of one sample and in the fit, so the pass count and the fit judge the same region, and the record counts the samples that land in the corners (cmrr_box_corner).

The record now gives sampled_sigma, the largest normalised margin that any sample reached toward a limit, and marks with extrapolated = 1 every candidate whose sigma level lies beyond it. The sign-off's yield bench still judges gain, noise and phase margin alone on the ac, noise and loop decks. The search runs the cmrr deck as well, through `sample.py --search`.

On the first cut, before the balance, the CI search (`python3 sizing/search.py --n0 3 --delta 2 --budget 12 --candidates pair300_l2_cc3,pair300_l3_cc3 --workers 2`, schematic, tt) failed both candidates on every sample on the in-phase bound, with means of 1279 and 946 ppm, which is the first stage's systematic imbalance.

## Search of record on the balanced OTA

The candidates in sizing/candidates.toml are six balanced sizings. Each keeps the lvt load at W/L = 8 with about 14 kOhm of degeneration, so the first stage stays balanced, and they differ in the pair's area and shape, the load's area and the resistors' width, which set the output offset, the figure nearest its limit under mismatch. `make yield-search` (K = 6, n0 = 10, Δ = 16, T = 400, schematic OTA with the settle switches, tt) wrote sizing/record.csv. Every sample of every candidate passed, and each candidate now ranks at 2.8 to 4.4 sigma instead of 60 to 89. The output offset sets the level, with a spread of 13 to 20 mV against ± 60 mV. The in-phase common-mode gain spreads by 8 to 14 ppm against ± 316 ppm.

| candidate | samples | sigma level | sampled sigma | output offset sd, mV | probability best |
|---|---|---|---|---|---|
| pair300_l3 | 64 | 3.42 | 2.58 | 16.6 | 0.009 |
| pair450_l3 | 146 | 4.38 | 3.54 | 13.2 | 0.919 |
| pair400_l4 | 30 | 3.00 | 2.91 | 18.7 | 0.003 |
| pair300_l2 | 62 | 3.69 | 3.40 | 15.5 | 0.060 |
| load3200_l20 | 77 | 3.44 | 3.18 | 16.5 | 0.008 |
| resistor_w2 | 21 | 2.80 | 2.35 | 19.9 | 0.002 |

The winner, pair450_l3, is the sizing in circuits/laibex_ota.spice. Every sigma level in the record lies beyond its sampled sigma, so each is an extrapolation of the normal fit, and the record marks each with extrapolated = 1. The search ran on the schematic OTA, without the wiring of the layout.
