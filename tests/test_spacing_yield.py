import numpy as np
import pytest
from scipy import stats

from zebra import spacing_yield
from zebra.spacing_yield import YieldError

PS = 1e-12
SEEDS = 20
# the zero-sum projection: eight errors of one cycle sum to zero
P = np.eye(8) - 1 / 8
# chi2_7 at 0.99865 is 23.580 (tables): a part's rms at the 3-sigma point is 1.7168 sigma
FACTOR = np.sqrt(23.580 / 8)
FEW = 1 << 18


def drawn(sigma, seed, shape=None):
    """SEEDS vectors of eight errors with a per-spacing sigma, summing to zero; shape mixes the draws
    before the projection."""
    normals = np.random.default_rng(seed).standard_normal((SEEDS, 8))
    if shape is not None:
        normals = normals @ shape.T
    return normals @ P * sigma


def directions():
    """Seven orthonormal zero-sum directions."""
    values, axes = np.linalg.eigh(P)
    return axes[:, values > 0.5].T


def test_the_chi2_factor_is_the_tables():
    assert spacing_yield.chi2_estimate(drawn(1 * PS, 1), 0.0)["quantile"] / \
        spacing_yield.chi2_estimate(drawn(1 * PS, 1), 0.0)["sigma"] == pytest.approx(FACTOR, rel=1e-4)


def test_an_exact_set_gives_sigma_and_both_quantiles():
    # fourteen vectors +-sqrt(7) sigma along seven orthonormal zero-sum directions: the pooled sigma is
    # sigma exactly, the covariance sigma^2 (I - J/8), and both methods give 1.7168 sigma
    sigma = 1.2 * PS
    vectors = np.concatenate([np.sqrt(7) * sigma * directions(), -np.sqrt(7) * sigma * directions()])
    found = spacing_yield.estimate(vectors, 0.0)
    assert found["chi2"]["sigma"] == pytest.approx(sigma, rel=1e-12)
    assert found["chi2"]["quantile"] == pytest.approx(FACTOR * sigma, rel=1e-4)
    assert found["covariance"]["covariance"] == pytest.approx(sigma ** 2 * P, abs=1e-6 * sigma ** 2)
    # the fixed-seed draw lies within 0.01 ps of the exact quantile
    assert found["covariance"]["quantile"] == pytest.approx(FACTOR * sigma, abs=0.005 * PS)
    assert found["figure"] == max(found["chi2"]["quantile"], found["covariance"]["quantile"])


def test_a_rank_one_set_gives_the_folded_normal_quantile():
    # every seed is +-v: a part's rms is |v| |z| / sqrt(8), so its 99.87 % point is |v| 3.2059 / sqrt(8)
    pattern = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 1.0 * PS
    vectors = np.array([pattern, -pattern] * 10)
    found = spacing_yield.estimate(vectors, 0.0)
    assert found["covariance"]["quantile"] == pytest.approx(1.0 * PS * 3.2059, abs=0.01 * PS)
    # the same mean square spread over seven spacings reads far less
    assert found["chi2"]["quantile"] == pytest.approx(np.sqrt(8 / 7) * PS * FACTOR, rel=1e-4)
    assert found["method"] == "covariance"


def test_the_draw_is_stable_to_a_hundredth_of_a_ps():
    covariance = (1.3 * PS) ** 2 * P
    first = spacing_yield.rms_quantile(np.zeros(8), covariance)
    assert first == spacing_yield.rms_quantile(np.zeros(8), covariance)
    for seed in (2, 3):
        assert spacing_yield.rms_quantile(np.zeros(8), covariance, seed=seed) == pytest.approx(first, abs=0.01 * PS)


def test_a_known_sigma_comes_back_within_the_stated_interval():
    sigma = 1.0 * PS
    found = spacing_yield.estimate(drawn(sigma, 11), 0.0)
    chi2 = found["chi2"]
    assert found["seeds"] == SEEDS and chi2["freedom"] == 7 * SEEDS
    assert chi2["sigma_low"] < sigma < chi2["sigma_high"]
    assert chi2["quantile_low"] < FACTOR * sigma < chi2["quantile_high"]
    # the 90 % interval of sigma from chi2 with 140 degrees of freedom spans about -9 % to +12 %
    assert chi2["sigma_high"] / chi2["sigma_low"] == pytest.approx(
        np.sqrt(stats.chi2.ppf(0.95, 140) / stats.chi2.ppf(0.05, 140)), rel=1e-9)
    assert 1.18 < chi2["sigma_high"] / chi2["sigma_low"] < 1.25
    # the covariance method reads high by its eigenvalues' sampling spread, within a fifth here
    assert FACTOR * sigma < found["covariance"]["quantile"] < 1.2 * FACTOR * sigma


def test_a_set_at_twice_the_sigma_is_told_apart():
    sigma = 1.0 * PS
    once = spacing_yield.estimate(drawn(sigma, 11), 0.0, draws=FEW)
    twice = spacing_yield.estimate(drawn(2 * sigma, 12), 0.0, draws=FEW)
    assert twice["chi2"]["sigma_low"] > once["chi2"]["sigma_high"]
    assert not twice["chi2"]["sigma_low"] < sigma < twice["chi2"]["sigma_high"]
    assert twice["chi2"]["quantile_low"] < 2 * FACTOR * sigma < twice["chi2"]["quantile_high"]
    assert twice["figure"] > 1.7 * once["figure"]
    # and at half the sigma
    half = spacing_yield.estimate(drawn(sigma / 2, 13), 0.0, draws=FEW)
    assert half["chi2"]["sigma_high"] < once["chi2"]["sigma_low"]


def alternate(rho):
    """Mixing that correlates spacings k and k +- 2 by rho before the projection."""
    correlation = np.eye(8)
    for index in range(8):
        correlation[index, (index + 2) % 8] = correlation[index, (index - 2) % 8] = rho
    return np.linalg.cholesky(correlation)


def test_correlated_alternate_spacings_give_a_heavier_tail():
    shape = alternate(0.45)
    # the parts themselves: the chi2 form with the same mean square reads short of the true quantile
    covariance = (1.0 * PS) ** 2 * P @ shape @ shape.T @ P
    true = spacing_yield.rms_quantile(np.zeros(8), covariance)
    assert true > 1.08 * np.sqrt(np.trace(covariance) / 7) * FACTOR
    # twenty seeds of them: the covariance method reads above the chi2 one, by more than the same
    # normals read without the correlation, and sets the figure
    plain = spacing_yield.estimate(drawn(1.0 * PS, 21), 0.0, draws=FEW)
    found = spacing_yield.estimate(drawn(1.0 * PS, 21, shape), 0.0, draws=FEW)
    assert found["covariance"]["quantile"] > found["chi2"]["quantile"]
    assert found["covariance"]["quantile"] / found["chi2"]["quantile"] > \
        1.05 * plain["covariance"]["quantile"] / plain["chi2"]["quantile"]
    assert (found["figure"], found["method"]) == (found["covariance"]["quantile"], "covariance")


def test_a_fixed_pattern_with_little_scatter_is_set_by_chi2():
    # every part carries the same alternation of 1.5 ps and 0.2 ps of scatter: the parts hardly vary, so the
    # covariance method reads about (1.5 sqrt(8) + 3 x 0.2) / sqrt(8) = 1.71 ps, while the chi2 form spreads
    # the same mean square as random
    pattern = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 1.5 * PS
    vectors = pattern + drawn(0.2 * PS, 31)
    found = spacing_yield.estimate(vectors, 0.0, draws=FEW)
    assert found["covariance"]["quantile"] == pytest.approx(1.71 * PS, abs=0.06 * PS)
    assert found["chi2"]["quantile"] > 1.5 * found["covariance"]["quantile"]
    assert (found["figure"], found["method"]) == (found["chi2"]["quantile"], "chi2")


@pytest.mark.parametrize("chi2, covariance, figure, method", [
    (2.0, 2.5, 2.5, "covariance"), (2.5, 2.0, 2.5, "chi2"), (2.2, 2.2, 2.2, "chi2")])
def test_the_larger_quantile_is_reported_in_either_order(chi2, covariance, figure, method):
    assert spacing_yield.larger(chi2 * PS, covariance * PS) == (pytest.approx(figure * PS), method)


@pytest.mark.parametrize("chi2, covariance", [(float("nan"), 2 * PS), (2 * PS, float("inf")), (0.0, 2 * PS)])
def test_the_larger_refuses_a_missing_quantile(chi2, covariance):
    with pytest.raises(YieldError):
        spacing_yield.larger(chi2, covariance)


def test_a_vector_that_does_not_sum_to_zero_fails():
    vectors = drawn(1.0 * PS, 41)
    # within the allowed period wander it is taken, beyond it refused
    vectors[5, 2] += 0.2 * PS
    spacing_yield.estimate(vectors, 0.25 * PS, draws=FEW)
    vectors[5, 2] += 0.1 * PS
    with pytest.raises(YieldError, match="vector 5"):
        spacing_yield.estimate(vectors, 0.25 * PS, draws=FEW)
    with pytest.raises(YieldError, match="vector 5"):
        spacing_yield.chi2_estimate(vectors, 0.0)
    # the absolute errors of a set do not sum to zero
    with pytest.raises(YieldError):
        spacing_yield.chi2_estimate(np.abs(drawn(1.0 * PS, 41)), 0.25 * PS)


def test_one_seed_fails():
    with pytest.raises(YieldError, match="two or more"):
        spacing_yield.estimate(drawn(1.0 * PS, 51)[:1], 0.0, draws=FEW)
    with pytest.raises(YieldError):
        spacing_yield.estimate(drawn(1.0 * PS, 51)[0], 0.0, draws=FEW)
    with pytest.raises(YieldError):
        spacing_yield.covariance_estimate([], 0.0)


@pytest.mark.parametrize("kind", ["nan", "inf", "seven", "nine", "ragged", "text", "zeros"])
def test_a_missing_or_garbled_value_fails(kind):
    vectors = drawn(1.0 * PS, 61).tolist()
    if kind == "nan":
        vectors[3][4] = float("nan")
    elif kind == "inf":
        vectors[0][0] = float("inf")
    elif kind == "seven":
        vectors = [row[:7] for row in vectors]
    elif kind == "nine":
        vectors = [row + [0.0] for row in vectors]
    elif kind == "ragged":
        vectors[7] = vectors[7][:7]
    elif kind == "text":
        vectors[2][2] = "garbled"
    elif kind == "zeros":
        vectors = np.zeros((SEEDS, 8))
    with pytest.raises(YieldError):
        spacing_yield.estimate(vectors, 0.0, draws=FEW)


@pytest.mark.parametrize("jitter", [float("nan"), -1e-13, [0.0] * 3])
def test_a_garbled_allowance_fails(jitter):
    with pytest.raises(YieldError):
        spacing_yield.chi2_estimate(drawn(1.0 * PS, 71), jitter)
