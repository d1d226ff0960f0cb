import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import ocba  # noqa: E402

LIMITS = ocba.load_limits(names=ocba.SEARCH_ROWS)
YIELD_LIMITS = ocba.load_limits()
BOUND_PPM = LIMITS[-1].high


@dataclass
class Stub:
    """A synthetic candidate whose figures are independent normals; a spread of 0 is a fixed figure.

    Each figure is a (mean, spread) pair in the order of LIMITS. The defaults
    of the output offset and the signed common-mode gain lie 12 to 300 sigma
    inside their limits, so they leave the yield at that of the first three.
    """
    gain: tuple = (40.0, 0.05)
    noise: tuple = (3.0, 0.3)
    phase: tuple = (75.0, 2.0)
    offset: tuple = (0.0, 5.0)
    inphase: tuple = (0.0, 20.0)
    quadrature: tuple = (0.0, 1.0)
    stream: str = ""  # seed name; two stubs with one stream draw the same samples

    def normals(self):
        return (self.gain, self.noise, self.phase, self.offset, self.inphase, self.quadrature)

    def true_yield(self):
        result = 1.0
        for (mean, spread), limit in zip(self.normals(), LIMITS):
            low = -np.inf if limit.low is None else limit.low
            high = np.inf if limit.high is None else limit.high
            if spread == 0:
                result *= float(low <= mean <= high)
            else:
                result *= norm.cdf((high - mean) / spread) - norm.cdf((low - mean) / spread)
        return result

    def draw(self, seed):
        values = np.random.default_rng(seed).standard_normal(len(LIMITS))
        return {limit.figure: mean + spread * value for limit, (mean, spread), value in zip(LIMITS, self.normals(), values)}


def noise_limited(z_value):
    """A stub whose yield is Phi(z) on the noise limit, the other figures 10 sigma clear."""
    return Stub(gain=(40.0, 0.05), noise=(6 - 1.2 * z_value, 1.2), phase=(75.0, 2.0))


def common_mode(mean_ppm, spread_ppm):
    """A stub limited by its signed in-phase common-mode gain alone."""
    return Stub(inphase=(mean_ppm, spread_ppm))


def batch(stubs, garbled=None):
    """A sample_batch for run_search; garbled maps (name, index) to the figures to return instead."""
    garbled = garbled or {}

    def run(jobs):
        results = []
        for name, index in jobs:
            if (name, index) in garbled:
                results.append(garbled[name, index])
            else:
                results.append(stubs[name].draw(ocba.sample_seed(stubs[name].stream or name, index)))
        return results
    return run
