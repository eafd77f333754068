"""Tests of measure/fits.py: signals with known answers, tight enough to catch a factor of two or a
swapped sign or edge, and inputs that are missing or garbled, which must fail."""
import math
import os

import pytest

from measure import fits

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_read_table_reads_named_columns():
    table = fits.read_table(os.path.join(CASES, "wrdata_good.txt"), ["zr", "zi"])
    assert list(table) == ["frequency", "zr", "zi"]
    assert table["frequency"] == [10.0, 100.0, 1000.0]
    assert table["zi"][2] == -1e5


@pytest.mark.parametrize("name, columns", [("wrdata_garbled.txt", ["zr"]), ("wrdata_good.txt", ["hr"]),
                                           ("no_such_file.txt", ["zr"])])
def test_read_table_fails_on_garbled_missing_column_or_file(name, columns):
    with pytest.raises(fits.FitError):
        fits.read_table(os.path.join(CASES, name), columns)


def test_polyfit_recovers_a_cubic():
    x = [-0.4 + 0.05 * k for k in range(17)]
    c = [1e-3, 2.0, -0.03, 0.5]
    y = [fits.polyval(c, v) for v in x]
    got = fits.polyfit(x, y, 3)
    for a, b in zip(got, c):
        assert a == pytest.approx(b, rel=1e-9, abs=1e-12)


def test_polyfit_needs_more_points_than_coefficients():
    with pytest.raises(fits.FitError):
        fits.polyfit([0.0, 1.0, 2.0], [0.0, 1.0, 8.0], 3)


@pytest.mark.parametrize("f0, q", [(45e3, 0.68), (20e3, 2.0)])
def test_pole_pair_recovers_f0_and_q(f0, q):
    freq = [10 * 10 ** (k / 20) for k in range(100)]
    response = [12.5e6 / (1 + 1j * f / (q * f0) - (f / f0) ** 2) for f in freq]
    got_f0, got_q = fits.pole_pair(freq, response)
    assert got_f0 == pytest.approx(f0, rel=1e-3)
    assert got_q == pytest.approx(q, rel=1e-3)


def test_pole_pair_fails_on_a_rising_response_and_unordered_frequencies():
    freq = [10 * 10 ** (k / 20) for k in range(60)]
    growing = [1 / (1 - 1j * f / 1e4) for f in freq]     # a right-half-plane pole: not a damped pair
    with pytest.raises(fits.FitError):
        fits.pole_pair(freq, growing)
    with pytest.raises(fits.FitError):
        fits.pole_pair(freq[::-1], [1.0] * len(freq))


def test_window_mean_of_a_ramp_and_a_window_outside():
    t = [k * 1e-6 for k in range(11)]
    y = [2 * v for v in t]
    assert fits.window_mean(t, y, 2e-6, 6e-6) == pytest.approx(8e-6, rel=1e-12)
    with pytest.raises(fits.FitError):
        fits.window_mean(t, y, 5e-6, 20e-6)


def test_crossings_tell_rising_from_falling():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert fits.crossings(t, y, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert fits.crossings(t, y, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_exp_fit_recovers_step_tau_and_sign():
    t = [k * 10e-9 for k in range(300)]
    for step in (60e-6, -60e-6):
        y = [1e-3 + step * math.exp(-v / 180e-9) for v in t]
        end, got_step, tau = fits.exp_fit(t, y, 0.0, 1e-9, 10e-6)
        assert got_step == pytest.approx(step, rel=1e-3)
        assert tau == pytest.approx(180e-9, rel=1e-3)
        assert end == pytest.approx(1e-3, abs=1e-9)


def test_exp_fit_fails_on_a_flat_wave_and_a_tau_at_the_search_end():
    t = [k * 10e-9 for k in range(100)]
    with pytest.raises(fits.FitError):
        fits.exp_fit(t, [0.5] * 100, 0.0, 1e-9, 1e-6)
    y = [math.exp(-v / 1e-6) for v in t]
    with pytest.raises(fits.TauAtBound):
        fits.exp_fit(t, y, 0.0, 1e-9, 20e-9)


def test_odd_step_fits_a_decaying_step_of_either_sign():
    t = [k * 2e-9 for k in range(1000)]
    for step in (63e-6, -63e-6):
        got = fits.odd_step(t, [2e-6 + step * math.exp(-v / 177e-9) for v in t], 1e-9, 10e-6)
        assert got[0] == pytest.approx(step, rel=1e-3)
        assert got[1] == pytest.approx(177e-9, rel=1e-3)
        assert got[2] is True


def test_odd_step_is_zero_only_where_the_tau_search_ends_at_a_bound():
    t = [k * 2e-9 for k in range(1000)]
    # a straight trend: no decay within 1 ns .. 10 us, the search ends at its upper bound
    ramp = [1e-6 + 1e-3 * v for v in t]
    with pytest.raises(fits.TauAtBound):
        fits.exp_fit(t, ramp, 0.0, 1e-9, 10e-6)
    assert fits.odd_step(t, ramp, 1e-9, 10e-6) == (0.0, 1e-9, False)


@pytest.mark.parametrize("odd", [
    [float("nan")] + [1e-6 * k for k in range(999)],     # a garbled value
    [1e-6, 2e-6, 3e-6],                                   # too short
    [5e-5] * 1000,                                        # flat: nothing to fit, and not a bound
    [1e-6 * k for k in range(999)],                       # one value fewer than times
])
def test_odd_step_fails_on_a_garbled_short_flat_or_ragged_input(odd):
    t = [k * 2e-9 for k in range(1000)]
    with pytest.raises(fits.FitError) as caught:
        fits.odd_step(t, odd, 1e-9, 10e-6)
    assert not isinstance(caught.value, fits.TauAtBound)


def test_gain_line_through_the_two_ends_in_either_order():
    # the design review's RL-6 at tt: 1.9953 at 0.42 V, 2.0045 at 0.58 V
    for args in ((0.42, 1.9953, 0.58, 2.0045), (0.58, 2.0045, 0.42, 1.9953)):
        g0, slope, v0 = fits.gain_line(*args)
        assert slope == pytest.approx(0.0575, rel=1e-9)
        assert g0 == pytest.approx(1.9999, rel=1e-12)
        assert v0 == pytest.approx(0.5, rel=1e-12)
    # a gain that falls with V_clamp gives a negative slope
    assert fits.gain_line(0.42, 2.0045, 0.58, 1.9953)[1] == pytest.approx(-0.0575, rel=1e-9)


@pytest.mark.parametrize("args", [(0.5, 2.0, 0.5, 2.001), (0.42, float("nan"), 0.58, 2.0), (0.42, 2.0, float("inf"), 2.0)])
def test_gain_line_fails_on_one_level_or_a_garbled_gain(args):
    with pytest.raises(fits.FitError):
        fits.gain_line(*args)


def test_swap_ripple_splits_odd_step_from_common_dip():
    # A -> B at 10 us: +step; B -> A at 15 us: -step; both swaps add the same dip of 2 mV (tau 40 ns)
    step, tau_r, dip, tau_d = 60e-6, 180e-9, -2e-3, 40e-9
    t = [k * 2e-9 for k in range(12000)]

    def wave(v):
        out = 0.0
        for swap, sign in ((10e-6, 1), (15e-6, -1)):
            if v >= swap:
                out += sign * step * math.exp(-(v - swap) / tau_r) + dip * math.exp(-(v - swap) / tau_d)
        return out

    y = [wave(v) for v in t]
    got = fits.swap_ripple(t, y, 10e-6, 15e-6, 10e-9, 2e-6, tau_min=1e-9, tau_max=10e-6)
    assert got[0] == pytest.approx(step, rel=0.02)
    assert got[1] == pytest.approx(tau_r, rel=0.02)
    assert got[2] == pytest.approx(dip, rel=0.02)
    assert got[3] == pytest.approx(tau_d, rel=0.02)
    # the swaps given the other way round turn the step's sign, not the dip's
    back = fits.swap_ripple(t, y, 15e-6, 10e-6, 10e-9, 2e-6, tau_min=1e-9, tau_max=10e-6)
    assert back[0] == pytest.approx(-step, rel=0.05)
    assert back[2] == pytest.approx(dip, rel=0.02)


def test_noise_fit_recovers_white_and_flicker():
    freq = [10 ** (k / 50) for k in range(0, 251)]          # 1 Hz .. 100 kHz
    white, flicker = 1.5e-27, 4e-25
    got_w, got_k = fits.noise_fit(freq, [white + flicker / f for f in freq])
    assert got_w == pytest.approx(white, rel=0.02)
    assert got_k == pytest.approx(flicker, rel=0.02)


def test_noise_fit_takes_a_band_whose_ends_are_rounded():
    freq = [10 ** (k / 50) * (1 + 1e-10) for k in range(0, 251)]   # as ngspice's .noise writes them
    got_w, got_k = fits.noise_fit(freq, [2e-27 + 1e-25 / f for f in freq])
    assert got_w == pytest.approx(2e-27, rel=0.02)
    assert got_k == pytest.approx(1e-25, rel=0.02)


def test_noise_fit_fails_on_a_short_band_or_a_negative_density():
    freq = [10 ** (k / 50) for k in range(0, 151)]          # 1 Hz .. 1 kHz: short of 10 kHz
    with pytest.raises(fits.FitError):
        fits.noise_fit(freq, [1e-27] * len(freq))
    freq = [10 ** (k / 50) for k in range(0, 251)]
    with pytest.raises(fits.FitError):
        fits.noise_fit(freq, [-1e-27] + [1e-27] * (len(freq) - 1))
