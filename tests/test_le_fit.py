"""The logical-effort fit d = tau (g h + p): known g and p come back from synthetic lines,
a doubled slope or swapped edges come back as such, bad point sets are refused in one line,
and the inverter's linearity gate fails just past its limit and passes just inside."""
import numpy as np
import pytest

from etchsizer import spec as S
from etchsizer.le import fit

H = [1, 2, 4, 6, 8]
TAU = 0.018                                    # ns
RISE = {"g": 1.4, "p": 1.1}
FALL = {"g": 0.8, "p": 0.7}
ENERGY = {"e0": 0.0025, "e1": 0.0031}          # pJ
NOISE_PS = 0.1                                 # rms noise added to every delay, ps


def line(tau, g, p, h=H):
    return [tau * (g * x + p) for x in h]


def points(rise=RISE, fall=FALL, noise_ns=0.0, seed=1):
    rng = np.random.default_rng(seed)
    jitter = lambda values: list(np.asarray(values) + rng.normal(0.0, noise_ns, len(values)))
    return {"h": H,
            "delay_rise": jitter(line(TAU, **rise)),
            "delay_fall": jitter(line(TAU, **fall)),
            "energy": [ENERGY["e0"] + ENERGY["e1"] * x for x in H]}


def assert_one_line(err):
    assert isinstance(err.value, S.EtchError) and "\n" not in str(err.value)


# ---------------------------------------------------------------- known lines come back

def test_exact_lines_give_their_g_and_p():
    got = fit.fit_stage(points(), TAU)
    for edge, want in (("rise", RISE), ("fall", FALL)):
        assert got[edge]["g"] == pytest.approx(want["g"], rel=1e-9)
        assert got[edge]["p"] == pytest.approx(want["p"], rel=1e-9)
        assert got[edge]["rms"] == pytest.approx(0.0, abs=1e-9)
    # the mean of two lines is the line of the means
    assert got["mean"]["g"] == pytest.approx(1.1, rel=1e-9)
    assert got["mean"]["p"] == pytest.approx(0.9, rel=1e-9)
    assert got["energy"]["e0"] == pytest.approx(ENERGY["e0"], rel=1e-9)
    assert got["energy"]["e1"] == pytest.approx(ENERGY["e1"], rel=1e-9)


def test_noisy_lines_give_g_and_p_within_a_percent_and_report_the_noise():
    got = fit.fit_stage(points(noise_ns=NOISE_PS * 1e-3), TAU)
    for edge, want in (("rise", RISE), ("fall", FALL)):
        assert got[edge]["g"] == pytest.approx(want["g"], rel=0.01)
        assert got[edge]["p"] == pytest.approx(want["p"], rel=0.01)
        assert 0.1 * NOISE_PS < got[edge]["rms"] * 1e3 < 3 * NOISE_PS      # rms is in ns
        assert got[edge]["worst_rel"] > 0


def test_inverter_gives_tau_and_p_inv():
    """The inverter's mean delay is tau (h + p_inv); its rise and fall need not be equal."""
    inv = points(rise={"g": 1.2, "p": 0.95}, fall={"g": 0.8, "p": 0.75})
    tau, p_inv = fit.tau_from_inverter(inv)
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert p_inv == pytest.approx(0.85, rel=1e-9)
    assert fit.fit_stage(inv, tau)["mean"]["g"] == pytest.approx(1.0, rel=1e-9)


def test_a_doubled_slope_gives_twice_g_and_is_told_apart():
    noisy = dict(noise_ns=NOISE_PS * 1e-3)
    doubled = fit.fit_stage(points(rise={"g": 2 * RISE["g"], "p": RISE["p"]}, **noisy), TAU)
    assert doubled["rise"]["g"] == pytest.approx(2 * RISE["g"], rel=0.01)
    assert doubled["rise"]["g"] != pytest.approx(RISE["g"], rel=0.5)       # not the undoubled g
    assert doubled["fall"]["g"] == pytest.approx(FALL["g"], rel=0.01)     # the other edge unmoved


def test_swapped_rise_and_fall_give_swapped_g():
    swapped = fit.fit_stage(points(rise=FALL, fall=RISE), TAU)
    assert swapped["rise"]["g"] == pytest.approx(FALL["g"], rel=1e-9)
    assert swapped["fall"]["g"] == pytest.approx(RISE["g"], rel=1e-9)
    assert swapped["rise"]["g"] != pytest.approx(RISE["g"], rel=0.2)


# ---------------------------------------------------------------- refused

@pytest.mark.parametrize("h, d, why", [
    ([1, 2], [0.03, 0.05], "at least 3"),
    ([1, 2, 2, 4], [0.03, 0.05, 0.05, 0.09], "increase"),
    ([1, 4, 2, 8], [0.03, 0.09, 0.05, 0.17], "increase"),
    ([1, 2, 4], [0.03, 0.05], "one length"),
    ([1, 2, 4], [0.03, float("nan"), 0.09], "finite"),
])
def test_bad_points_are_one_line_errors(h, d, why):
    with pytest.raises(fit.FitError, match=why) as err:
        fit.fit_line(h, d)
    assert_one_line(err)


def test_three_increasing_points_are_enough():
    assert fit.fit_line([1, 2, 4], [0.03, 0.05, 0.09]).slope == pytest.approx(0.02)


def test_bad_tau_and_a_flat_inverter_are_refused():
    with pytest.raises(fit.FitError, match="tau must be positive") as err:
        fit.fit_stage(points(), 0.0)
    assert_one_line(err)
    flat = points(rise={"g": -0.1, "p": 5.0}, fall={"g": -0.1, "p": 5.0})
    with pytest.raises(fit.FitError, match="does not grow") as err:
        fit.tau_from_inverter(flat)
    assert_one_line(err)


# ---------------------------------------------------------------- the linearity gate

def bent(worst_rel: float) -> fit.Line:
    """A line fitted to 15, 20, 25, 30 ps-like points plus residuals e*(+1, -1, -1, +1): that
    pattern is orthogonal to 1 and h, so the fit is exactly 10 + 5h and its worst relative
    residual is e / (15 + e) at h = 1 (for e < 2.5). Solved for e, the bend is known exactly."""
    e = 15 * worst_rel / (1 - worst_rel)
    h = [1, 2, 3, 4]
    d = [10 + 5 * x + e * r for x, r in zip(h, (1, -1, -1, 1))]
    return fit.fit_line(h, d)


def test_worst_rel_of_a_known_bend():
    got = bent(0.01)
    assert (got.slope, got.intercept) == (pytest.approx(5.0), pytest.approx(10.0))
    assert got.worst_rel == pytest.approx(0.01, rel=1e-9)


def test_linearity_gate_just_inside_and_just_past():
    limit = S.spec()["le"]["linearity_rel"]
    assert fit.nonlinear(bent(limit * 0.99)) is None
    assert "le.linearity_rel" in fit.nonlinear(bent(limit * 1.01))
