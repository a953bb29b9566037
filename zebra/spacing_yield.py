"""Phase-spacing yield: the rms of a part's eight spacing errors at the 3-sigma (99.87 %) point over
parts, estimated from the error vectors of a set of mismatch seeds by two methods, the larger reported.

chi2: the eight errors of a part sum to zero, so with one sigma for every spacing a part's rms is
sigma * sqrt(chi2_7 / 8); sigma is pooled over the seeds with seven degrees of freedom each, and its
confidence interval is that of chi2 with 7 n degrees of freedom. covariance: the Gaussian of the seeds'
mean vector and covariance (both by maximum likelihood, so that the two methods carry the same mean
square and differ only by its shape), whose rms quantile is taken from a fixed-seed draw of DRAWS parts.

Hazard: the covariance of a few seeds spreads its eigenvalues by sampling alone, and a spread reads as
a heavier tail: with 20 seeds of uncorrelated errors the covariance method reads about 10 % above the
chi2 one, so it sets the figure unless the seeds share a fixed pattern.
"""
import numpy as np
from scipy import stats

POINT = 0.99865
CONFIDENCE = 0.90
SPACINGS = 8
# parts drawn for the covariance method's quantile, in chunks: its spread between draw seeds is about
# 0.1 % of the quantile (0.002 ps at 2 ps), under the 0.01 ps the figure is printed to
DRAWS = 1 << 22
CHUNK = 1 << 20
DRAW_SEED = 1
# rounding of the errors (differences of times near 10 ns) against their size
ROUNDING = 1e-9


class YieldError(ValueError):
    pass


def checked(vectors, jitter):
    """The seeds' error vectors (seconds) as an n x 8 array, n of two or more. jitter is how far each
    vector's sum may lie from zero (seconds, one for all or one a vector): the errors of a cycle sum to
    that cycle's length less the mean period, so jitter is the period's wander the caller's run allows."""
    try:
        vectors = np.array(vectors, dtype=float)
        jitter = np.broadcast_to(np.asarray(jitter, dtype=float), vectors.shape[:1])
    except (TypeError, ValueError) as problem:
        raise YieldError(f"the error vectors are not a table of numbers: {problem}") from problem
    if vectors.ndim != 2 or vectors.shape[1] != SPACINGS:
        raise YieldError(f"each seed needs {SPACINGS} spacing errors, the set has shape {vectors.shape}")
    if vectors.shape[0] < 2:
        raise YieldError(f"a yield estimate needs two or more seeds, has {vectors.shape[0]}")
    if not np.all(np.isfinite(vectors)):
        raise YieldError("a spacing error is not finite")
    if not np.all(np.isfinite(jitter)) or np.any(jitter < 0):
        raise YieldError("the allowed period wander must be finite and not negative")
    sums = np.abs(vectors.sum(axis=1))
    allowed = jitter + ROUNDING * np.abs(vectors).sum(axis=1)
    if np.any(sums > allowed):
        index = int(np.argmax(sums - allowed))
        raise YieldError(f"the errors of vector {index} sum to {vectors[index].sum():.4g} s, not zero within "
                         f"{allowed[index]:.4g} s: not the spacings of one cycle")
    if not np.any(vectors):
        raise YieldError("every spacing error is zero: not a set of mismatch seeds")
    return vectors


def chi2_estimate(vectors, jitter, point=POINT, confidence=CONFIDENCE):
    """sigma pooled over the seeds (sum of squares over 7 n), its confidence interval, and the rms
    quantile sigma * sqrt(chi2_7^-1(point) / 8) with the same interval."""
    vectors = checked(vectors, jitter)
    freedom = (SPACINGS - 1) * vectors.shape[0]
    sigma = float(np.sqrt(np.sum(vectors ** 2) / freedom))
    tail = (1 - confidence) / 2
    low = sigma * float(np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)))
    high = sigma * float(np.sqrt(freedom / stats.chi2.ppf(tail, freedom)))
    factor = float(np.sqrt(stats.chi2.ppf(point, SPACINGS - 1) / SPACINGS))
    return {"sigma": sigma, "sigma_low": low, "sigma_high": high, "quantile": sigma * factor,
            "quantile_low": low * factor, "quantile_high": high * factor, "freedom": freedom}


def rms_quantile(mean, covariance, point=POINT, draws=DRAWS, seed=DRAW_SEED):
    """The point-quantile of sqrt(e.e / 8) for e Gaussian with that mean and covariance (any rank), from
    `draws` fixed-seed draws along the covariance's eigenvectors."""
    mean = np.asarray(mean, dtype=float)
    covariance = np.asarray(covariance, dtype=float)
    if mean.shape != (SPACINGS,) or covariance.shape != (SPACINGS, SPACINGS):
        raise YieldError("the covariance method needs a mean of 8 and a covariance of 8 x 8")
    if not (np.all(np.isfinite(mean)) and np.all(np.isfinite(covariance))):
        raise YieldError("the mean or covariance is not finite")
    values, axes = np.linalg.eigh((covariance + covariance.T) / 2)
    if values.min() < -1e-9 * max(values.max(), 0.0) or values.max() <= 0:
        raise YieldError("the covariance is not positive semidefinite with a positive eigenvalue")
    spread = np.sqrt(np.clip(values, 0, None))
    offset = axes.T @ mean
    rng = np.random.default_rng(seed)
    squares = np.empty(int(draws))
    for first in range(0, squares.size, CHUNK):
        count = min(CHUNK, squares.size - first)
        squares[first:first + count] = np.sum((offset + spread * rng.standard_normal((count, SPACINGS))) ** 2, axis=1)
    return float(np.sqrt(np.quantile(squares, point) / SPACINGS))


def covariance_estimate(vectors, jitter, point=POINT, draws=DRAWS):
    """The seeds' mean vector and covariance (over n), its eigenvalues, and the rms quantile under them."""
    vectors = checked(vectors, jitter)
    mean = vectors.mean(axis=0)
    covariance = np.cov(vectors, rowvar=False, ddof=0)
    return {"mean": mean, "covariance": covariance, "eigenvalues": np.linalg.eigvalsh(covariance)[::-1],
            "quantile": rms_quantile(mean, covariance, point, draws)}


def larger(chi2, covariance):
    """(figure, method): the larger of the two quantiles, 'chi2' on a tie."""
    chi2, covariance = float(chi2), float(covariance)
    if not (np.isfinite(chi2) and np.isfinite(covariance) and chi2 > 0 and covariance > 0):
        raise YieldError(f"the quantiles {chi2} and {covariance} are not positive numbers")
    return (covariance, "covariance") if covariance > chi2 else (chi2, "chi2")


def estimate(vectors, jitter, point=POINT, confidence=CONFIDENCE, draws=DRAWS):
    """Both methods' quantiles, sigma and its interval, and the figure: the larger quantile and its method."""
    by_chi2 = chi2_estimate(vectors, jitter, point, confidence)
    by_covariance = covariance_estimate(vectors, jitter, point, draws)
    figure, method = larger(by_chi2["quantile"], by_covariance["quantile"])
    return {"figure": figure, "method": method, "chi2": by_chi2, "covariance": by_covariance,
            "seeds": len(vectors), "point": point, "confidence": confidence}
