# Yield estimate of the sizing search

The search first ranked candidates by Φ(mean/sd) of the worst normalised margin. That ranks wrongly when the worst margin switches between figures. We saw it on the synthetic pair from the design review: candidate A has a fixed phase margin of 0.30 and a noise margin of N(0.50, 0.20), so its true yield is Φ(2.5) = 99.38%. Candidate B has one margin of N(0.30, 0.10), so its true yield is Φ(3.0) = 99.87%. On 2,000 stub samples each, the worst-margin estimate gives A more than 99.999% and puts it above B. The search now fits a normal to each figure with a shrunk correlation and takes the joint pass probability. `test_worst_margin_ranks_the_review_pair_wrongly_and_the_joint_fit_does_not` in tests/test_ocba.py keeps both results.

We met two more faults on the stub. Neither came from a simulation of the circuit.

- **The allocation starved a candidate that looked certain.** With the allocation run on the yield and its standard error, a stub search of the review's pair (n0 = 10, Δ = 20, T = 400) gave A only 14 samples and picked it. Its first ten samples happened to understate the noise spread, so the search read 99.997% ± 0.01% for A. Near a yield of 1 the delta-method error shrinks with φ(z), so the search read A as certain and never sampled it again. We now rank and allocate on the sigma level z = Φ⁻¹(yield), whose error sqrt((1 + z²/2)/n) grows with z. After the change, the same run gives A 190 samples and B 210, and picks B.
- **Clipping the sigma level hid the error.** A yield within 1e-16 of 1 has no digits left, so z was first clipped at 8. The slope of a clipped z is zero, and a candidate with three close samples then had a standard error of zero. Beyond a failure rate of 1e-11 we now take the failure rate as the sum of the single tail probabilities. That sum leaves out the overlaps, which are of second order there.

## Ties at the ceiling on the real circuit

The first full search on the eight OTA candidates (n0 = 10, Δ = 16, T = 400 at tt, schematic) reported every candidate at a sigma level of exactly 37 with zero error, a probability of being best of 1/8 each, and the first candidate as winner by its place in the file. Every candidate sits 60 to 90 sigma from its nearest limit (the gain, 0.36 dB above 39.5 dB with a spread of about 0.005 dB), so the sum of the single tails underflowed to zero and the level was clipped at 37. The tails are now summed as logarithms and the level is found from the logarithm by bisection, so such candidates still rank. `test_candidates_far_beyond_the_floor_still_rank` in tests/test_ocba.py keeps a pair at 60 and 80 sigma in both orders. The search of record then picked pair300_l3_cc3 at 89 sigma with a probability of being best of 0.51.
