"""Statistical eye tests"""

import dataclasses

import numpy as np
import pytest
from scipy.special import erfcinv

from ottra.model import eye

SAMPLES = 32
HEIGHT = 0.2


def one_cursor(value=HEIGHT, phase=10, span=4):
    pulse = np.zeros(SAMPLES * span)
    pulse[SAMPLES + phase] = value
    return pulse


def triangle(value=HEIGHT, span=8, centre=2 * SAMPLES):
    """A pulse rising linearly over one UI to `value` at `centre` and falling over the next."""
    index = np.arange(SAMPLES * span)
    return value * np.clip(1 - np.abs(index - centre) / SAMPLES, 0, None)


def q_inverse(probability):
    return np.sqrt(2) * erfcinv(2 * probability)


def test_one_cursor_eye_is_its_cursor():
    print("eye: a lone cursor opens the eye by exactly its height")
    bits = np.random.default_rng(1).integers(0, 2, 200)
    height, phase = eye.eye_height(one_cursor(), SAMPLES, bits)
    assert height == pytest.approx(HEIGHT)
    assert phase == pytest.approx(10 / SAMPLES)


def test_post_cursor_closes_the_eye_by_its_size_whatever_its_sign():
    print("eye: a post-cursor of either sign closes the eye by its size")
    bits = np.random.default_rng(2).integers(0, 2, 300)
    for sign in (1, -1):
        pulse = one_cursor()
        pulse[2 * SAMPLES + 10] = sign * 0.03
        height, _ = eye.eye_height(pulse, SAMPLES, bits)
        assert height == pytest.approx(HEIGHT - 0.03)


def test_eye_height_scales_with_the_pulse_and_ignores_the_base():
    bits = np.random.default_rng(3).integers(0, 2, 200)
    single, _ = eye.eye_height(one_cursor(), SAMPLES, bits, base=-0.1)
    double, _ = eye.eye_height(2 * one_cursor(), SAMPLES, bits, base=0.3)
    assert double == pytest.approx(2 * single)


def test_eye_height_refuses_bad_bits():
    with pytest.raises(eye.EyeError):
        eye.eye_height(one_cursor(), SAMPLES, [1] * 50)
    with pytest.raises(eye.EyeError):
        eye.eye_height(one_cursor(), SAMPLES, [0, 1, 2] * 50)
    with pytest.raises(eye.EyeError):
        eye.eye_height(one_cursor(), SAMPLES, [0, 1])


def test_gaussian_noise_gives_q_of_half_the_eye_over_sigma():
    print("eye: a clean eye in Gaussian noise errs at Q(h / 2 sigma)")
    for quality in (4.0, 7.0):
        sigma = HEIGHT / 2 / quality
        link = eye.Link(one_cursor(), SAMPLES, base=-HEIGHT / 2, offset=0.0, noise=sigma)
        rate = eye.error_probability(link, 10, [0.0])[0]
        assert rate == pytest.approx(float(eye.q_function(quality)), rel=1e-3)


def test_offset_moves_the_error_rate_in_its_own_direction():
    """An offset toward the zeros makes ones safer and zeros likelier to fail, and the
    rate is the mean of both, so a swapped sign shows on an eye that is not centred."""
    sigma = 0.02
    link = eye.Link(one_cursor(), SAMPLES, base=-0.08, noise=sigma)
    high = eye.error_probability(dataclasses.replace(link, offset=0.01), 10, [0.01])[0]
    low = eye.error_probability(dataclasses.replace(link, offset=-0.01), 10, [-0.01])[0]
    expected_high = 0.5 * (eye.q_function((0.12 - 0.01) / sigma) + eye.q_function((0.01 + 0.08) / sigma))
    expected_low = 0.5 * (eye.q_function((0.12 + 0.01) / sigma) + eye.q_function((-0.01 + 0.08) / sigma))
    assert high == pytest.approx(float(expected_high), rel=1e-3)
    assert low == pytest.approx(float(expected_low), rel=1e-3)
    assert low > high


def test_slicer_hysteresis_closes_the_eye_by_its_size():
    """With a threshold h lower after a 1 than after a 0, a lone cursor H opens by H - h
    and errs at half of Q((H - h)/2 sigma) + Q((H + h)/2 sigma)."""
    print("eye: the slicer's hysteresis acts as a cursor two UI after the main one")
    sigma, hysteresis = 0.02, 0.03
    link = eye.Link(one_cursor(), SAMPLES, base=-HEIGHT / 2, noise=sigma, hysteresis=hysteresis)
    rate = eye.error_probability(link, 10, [0.0])[0]
    expected = 0.5 * (eye.q_function((HEIGHT - hysteresis) / 2 / sigma)
                      + eye.q_function((HEIGHT + hysteresis) / 2 / sigma))
    assert rate == pytest.approx(float(expected), rel=1e-3)
    clean = eye.error_probability(dataclasses.replace(link, hysteresis=0.0), 10, [0.0])[0]
    assert rate > clean
    flipped = eye.error_probability(dataclasses.replace(link, hysteresis=-hysteresis), 10, [0.0])[0]
    assert flipped == pytest.approx(float(expected), rel=1e-3)


def test_distribution_keeps_probability_and_mean():
    spread = eye.distribution([0.0123, -0.0457, 0.0031], [((0.01, -0.02), (0.5, 0.5))])
    assert spread.density.sum() == pytest.approx(1.0)
    mean = float(np.sum(spread.levels * spread.density))
    assert mean == pytest.approx(0.5 * (0.0123 - 0.0457 + 0.0031) - 0.005, abs=1e-9)


def test_bathtub_of_a_triangle_has_the_width_worked_by_hand():
    """A triangular pulse two UI wide leaves one cursor h|t|/UI at an offset t from its
    peak, so with the threshold midway the error rate reaches 1e-12 where
    (h/2 - h|t|/UI)/sigma = Q^-1(2e-12), and the opening is 1 - 2 sigma Q^-1(2e-12)/h."""
    print("eye: the bathtub of a triangular pulse matches the hand calculation")
    sigma = 0.005
    link = eye.Link(triangle(), SAMPLES, base=-HEIGHT / 2, offset=0.0, noise=sigma)
    found = eye.bathtub(link, jitter=0.0, samples_per_ui=SAMPLES * 8)
    expected = 1 - 2 * sigma * q_inverse(2e-12) / HEIGHT
    assert found.width_ui == pytest.approx(expected, abs=0.01)
    assert found.centre_ui == pytest.approx(0.0, abs=0.01) or found.centre_ui == pytest.approx(1.0, abs=0.01)


def test_jitter_narrows_the_bathtub():
    link = eye.Link(triangle(), SAMPLES, base=-HEIGHT / 2, offset=0.0, noise=0.005)
    clean = eye.bathtub(link, jitter=0.0, samples_per_ui=SAMPLES * 8)
    jittered = eye.bathtub(link, jitter=5e-12, samples_per_ui=SAMPLES * 8)
    assert jittered.width_ui < clean.width_ui - 0.02


def test_jitter_average_keeps_a_flat_rate():
    rates = np.full(64, 1e-9)
    assert eye.with_jitter(rates, 64, 2e-12) == pytest.approx(rates)


def test_opening_finds_the_widest_run_across_the_wrap():
    rates = np.full(100, 1.0)
    rates[90:] = 1e-15
    rates[:20] = 1e-15
    rates[40:45] = 1e-15
    centre, width = eye.opening(rates, 1e-12)
    assert 0.29 <= width <= 0.31
    assert centre == pytest.approx(0.045, abs=0.01)


def test_opening_of_a_closed_eye_is_zero():
    centre, width = eye.opening(np.full(50, 0.1), 1e-12)
    assert width == 0.0


def test_random_crosstalk_spreads_the_levels_by_its_cursors():
    interferer = np.zeros(SAMPLES * 4)
    interferer[SAMPLES + 10] = 0.01
    interferer[2 * SAMPLES + 10] = -0.004
    link = eye.Link(one_cursor(), SAMPLES, interferers=(eye.Interferer(interferer),))
    main, spread = eye.phase_distribution(link, 10)
    levels = spread.levels[spread.density > 1e-12]
    assert main == pytest.approx(HEIGHT)
    assert levels.min() == pytest.approx(-0.004, abs=1e-6)
    assert levels.max() == pytest.approx(0.01, abs=1e-6)


def test_clock_crosstalk_takes_one_of_its_two_sums():
    interferer = np.zeros(SAMPLES * 4)
    interferer[10] = 0.01
    interferer[SAMPLES + 10] = 0.004
    link = eye.Link(one_cursor(), SAMPLES, interferers=(eye.Interferer(interferer, "clock"),))
    _, spread = eye.phase_distribution(link, 10)
    held = sorted(spread.levels[spread.density > 0.25])
    assert held == pytest.approx([0.004, 0.01], abs=1e-6)


def test_link_refuses_a_garbled_pulse():
    with pytest.raises(eye.EyeError):
        eye.Link(np.array([0.1, np.nan] * SAMPLES), SAMPLES)
    with pytest.raises(eye.EyeError):
        eye.Link(np.zeros(SAMPLES), SAMPLES)
    with pytest.raises(eye.EyeError):
        eye.Link(one_cursor(), SAMPLES, interferers=(eye.Interferer(one_cursor(), "burst"),))
