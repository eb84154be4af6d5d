import math

import numpy as np
import pytest

from rfcells import rf

BOLTZMANN = 1.380649e-23


# band picks

def test_worst_in_band_picks_the_largest_and_the_least_in_either_order():
    frequency = [2.39e9, 2.40e9, 2.44e9, 2.4835e9, 2.49e9]
    rising = [5.0, -12.0, -11.0, -10.5, 7.0]
    falling = [7.0, -10.5, -11.0, -12.0, 5.0]
    assert rf.worst_in_band(frequency, rising) == -10.5
    assert rf.worst_in_band(frequency, falling) == -10.5
    assert rf.worst_in_band(frequency, rising, worst="min") == -12.0
    assert rf.worst_in_band(frequency, falling, worst="min") == -12.0


def test_worst_in_band_fails_with_no_point_in_the_band():
    with pytest.raises(rf.FigureError, match="no point"):
        rf.worst_in_band([2.3e9, 2.39e9, 2.49e9], [1.0, 2.0, 3.0])


def test_worst_in_band_fails_on_a_value_that_is_not_a_number():
    with pytest.raises(rf.FigureError):
        rf.worst_in_band([2.41e9, 2.42e9], [1.0, float("nan")])


def test_at_frequency_refuses_a_sweep_without_the_point():
    assert rf.at_frequency([2.43e9, 2.44e9, 2.45e9], [1, 2, 3], 2.44e9) == 2
    with pytest.raises(rf.FigureError):
        rf.at_frequency([2.4395e9, 2.4405e9], [1, 2], 2.44e9)


# S-parameters from a terminated .ac run

def test_terminated_ac_gives_s11_and_s21_of_a_hand_divider():
    # 50 ohm source into 150 ohm, and half of that voltage on a 50 ohm load: S11 = 0.5, S21 = 0.75
    s11, s21 = rf.s_from_terminated_ac([0.75], [0.375], [1.0])
    assert s11[0] == pytest.approx(0.5)
    assert s21[0] == pytest.approx(0.75)


def test_largest_difference_takes_the_worst_point_in_either_order():
    first = np.array([0.5, 0.5, 0.5])
    second = np.array([0.5, 0.25, 0.5 * 10 ** (0.1 / 20)])
    assert rf.largest_difference_db(first, second) == pytest.approx(20 * math.log10(2))
    assert rf.largest_difference_db(second[::-1], first) == pytest.approx(20 * math.log10(2))


def test_a_factor_of_two_in_the_ac_arithmetic_fails_the_sp_vs_ac_limit():
    s11, s21 = rf.s_from_terminated_ac([0.75], [0.375], [1.0])
    _, doubled = rf.s_from_terminated_ac([0.75], [0.375], [2.0])
    assert rf.largest_difference_db(s21, s21) == 0
    assert rf.largest_difference_db(s21, doubled) > 0.1


# mu

def hand_two_port(frequency, s11, s21, s12, s22):
    ones = np.ones(len(frequency))
    return rf.network(frequency, s11 * ones, s21 * ones, s12 * ones, s22 * ones)


def test_mu_of_a_known_two_port_against_a_hand_figure():
    # S11 = 0.5j, S22 = 0.3, S12 = 0.1, S21 = 2. delta = 0.15j - 0.2, |S22 - delta conj(S11)| = |0.225 - 0.1j|
    # = 0.246221, so mu = 0.75 / (0.246221 + 0.2) = 1.68078. The source-side form would give 1.381, and
    # leaving the conjugate out 0.811.
    two_port = hand_two_port([2.44e9], 0.5j, 2.0, 0.1, 0.3)
    assert rf.mu_factor(two_port)[0] == pytest.approx(1.68078, abs=1e-5)


def test_mu_of_a_unilateral_amplifier():
    # with S12 = 0, S22 - delta conj(S11) = S22 (1 - |S11|^2), so mu = 1 / |S22|
    two_port = hand_two_port([2.44e9], 0.5, 5.0, 0.0, 0.3)
    assert rf.smallest_mu(two_port) == pytest.approx(1 / 0.3)


def test_smallest_mu_picks_the_least_in_either_order():
    low = (0.5, 5.0, 0.0, 0.4)      # mu 2.5
    high = (0.5, 5.0, 0.0, 0.1)     # mu 10
    for first, second in ((low, high), (high, low)):
        two_port = rf.network([1e9, 2e9], *(np.array([a, b]) for a, b in zip(first, second)))
        assert rf.smallest_mu(two_port) == pytest.approx(2.5)


# noise figure

def test_noise_figure_at_85_c_by_hand():
    # 50 ohm source at 290 K, 200 ohm shunt at 85 C: F = 1 + (358.15 / 290) (50 / 200) = 1.30875
    temperature = 358.15
    source, shunt = 50.0, 200.0
    gain = shunt / (source + shunt)
    output = 4 * BOLTZMANN * 290 * source * gain ** 2 + 4 * BOLTZMANN * temperature * shunt * (source / (source + shunt)) ** 2
    input_noise = math.sqrt(output) / gain
    expected = 10 * math.log10(1.30875)
    assert rf.noise_figure_db(input_noise) == pytest.approx(expected, abs=1e-9)

    # the same amplifier with a noiseless source, its 4kT0Rs added back
    own = math.sqrt(4 * BOLTZMANN * temperature * shunt * (source / (source + shunt)) ** 2) / gain
    assert rf.noise_figure_added_source_db(own) == pytest.approx(expected, abs=1e-9)


def test_a_source_at_the_corner_temperature_misses_the_hand_figure():
    input_noise = math.sqrt(4 * BOLTZMANN * 358.15 * 50 * 1.25)
    assert abs(rf.noise_figure_db(input_noise) - 10 * math.log10(1.30875)) > 0.5


# tones

def test_tone_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0, 200e-9], rng.uniform(0, 200e-9, 200_000)]))
    signal = 0.3 * np.cos(2 * np.pi * 2.43e9 * time + 0.4) + 0.2 * np.cos(2 * np.pi * 2.45e9 * time) \
        + 1e-3 * np.sin(2 * np.pi * 2.41e9 * time) + 0.05
    assert rf.tone_amplitude(time, signal, 2.43e9, 100e-9, 200e-9) == pytest.approx(0.3, rel=1e-3)
    assert rf.tone_amplitude(time, signal, 2.45e9, 100e-9, 200e-9) == pytest.approx(0.2, rel=1e-3)
    assert rf.tone_amplitude(time, signal, 2.41e9, 100e-9, 200e-9) == pytest.approx(1e-3, rel=1e-2)
    assert rf.tone_amplitude(time, signal, 2.42e9, 100e-9, 200e-9) < 1e-5


def test_tone_amplitude_refuses_a_window_of_part_periods():
    time = np.linspace(0, 200e-9, 100_001)
    signal = np.cos(2 * np.pi * 2.44e9 * time)
    with pytest.raises(rf.FigureError, match="whole"):
        rf.tone_amplitude(time, signal, 2.44e9, 100e-9, 110e-9)


def test_tone_amplitude_refuses_a_window_outside_the_run():
    time = np.linspace(100e-9, 200e-9, 10_001)
    with pytest.raises(rf.FigureError, match="not inside"):
        rf.tone_amplitude(time, np.zeros_like(time), 10e6, 50e-9, 150e-9)


def test_power_conversions():
    assert rf.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0)
    assert rf.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0)
    assert rf.available_dbm(rf.source_amplitude(-23.5)) == pytest.approx(-23.5)


# P1dB

def cubic_output_dbm(levels, a1=5.0, a3=362.0):
    """Output dBm of v = a1 x - a3 x^3 driven by a matched 50 ohm source, for the fundamental."""
    output = []
    for level in levels:
        inside = rf.source_amplitude(level) / 2
        output.append(rf.dbm(a1 * inside - 0.75 * a3 * inside ** 3))
    return output


# 1 dB compression of the cubic: (3/4)(a3/a1) v^2 = 1 - 10^(-1/20), and P = v^2 / 100 W at a matched input
CUBIC_P1DB = 10 * math.log10((1 - 10 ** (-1 / 20)) * 4 / 3 * 5 / 362 / 100 / 1e-3)


def test_p1db_of_a_cubic_against_the_hand_figure():
    levels = [-40, -22, -19, -16, -13]
    assert CUBIC_P1DB == pytest.approx(-16.983, abs=1e-3)
    assert rf.input_p1db(levels, cubic_output_dbm(levels)) == pytest.approx(CUBIC_P1DB, abs=0.05)


def test_p1db_fails_when_the_sweep_never_compresses():
    levels = [-40, -30, -25]
    with pytest.raises(rf.FigureError, match="never falls 1 dB"):
        rf.input_p1db(levels, cubic_output_dbm(levels))


def test_p1db_refuses_levels_that_do_not_rise():
    levels = [-40, -16, -19, -13]
    with pytest.raises(rf.FigureError, match="rise"):
        rf.input_p1db(levels, cubic_output_dbm(levels))


def test_p1db_reads_past_an_early_expansion():
    levels = [-40, -30, -20, -19]
    output = [-30, -19.5, -11, -11]
    assert rf.input_p1db(levels, output) == pytest.approx(-20)


# IIP3

TONES = (2.43e9, 2.45e9)


def test_im3_frequencies():
    assert rf.im3_frequencies(*TONES) == pytest.approx((2.41e9, 2.47e9))
    assert rf.im3_frequencies(TONES[1], TONES[0]) == pytest.approx((2.41e9, 2.47e9))


def synthetic_two_tone(level, lower_iip3, upper_iip3, gains=(10.0, 9.0)):
    """Output of a two-tone run at one level, with IM3 set by each side's intercept (dBm) and gain (dB)."""
    time = np.linspace(200e-9, 300e-9, 50_001)
    signal = np.zeros_like(time)
    lower, upper = rf.im3_frequencies(*TONES)
    for frequency, gain in zip(TONES, gains):
        signal += math.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain) / 10)) * np.cos(2 * np.pi * frequency * time)
    for frequency, gain, iip3 in ((lower, gains[0], lower_iip3), (upper, gains[1], upper_iip3)):
        product = level + gain - 2 * (iip3 - level)
        signal += math.sqrt(2 * 50 * 1e-3 * 10 ** (product / 10)) * np.sin(2 * np.pi * frequency * time)
    return time, signal


def sides_from_runs(runs, levels):
    lower_im3, upper_im3 = rf.im3_frequencies(*TONES)
    sides = []
    for tone, im3 in ((TONES[0], lower_im3), (TONES[1], upper_im3)):
        fundamental = [rf.dbm(rf.tone_amplitude(t, s, tone, 200e-9, 300e-9)) for t, s in runs]
        product = [rf.dbm(rf.tone_amplitude(t, s, im3, 200e-9, 300e-9)) for t, s in runs]
        sides.append(rf.intercept(levels, fundamental, product))
    return sides


def test_intercepts_of_synthetic_tones_with_known_im3():
    levels = (-40, -35)
    runs = [synthetic_two_tone(level, -7.0, -9.0) for level in levels]
    (lower_iip3, lower_slope), (upper_iip3, upper_slope) = sides_from_runs(runs, levels)
    assert lower_iip3 == pytest.approx(-7.0, abs=1e-3)
    assert upper_iip3 == pytest.approx(-9.0, abs=1e-3)
    assert lower_slope == pytest.approx(3.0, abs=1e-3)
    assert upper_slope == pytest.approx(3.0, abs=1e-3)


def test_a_swapped_tone_or_a_sign_error_misses_the_known_intercept():
    levels = (-40, -35)
    runs = [synthetic_two_tone(level, -7.0, -9.0) for level in levels]
    t, s = runs[0]

    # the lower product read beside the upper tone, or at a frequency that holds no product
    fundamental = rf.dbm(rf.tone_amplitude(t, s, TONES[1], 200e-9, 300e-9))
    product = rf.dbm(rf.tone_amplitude(t, s, 2.41e9, 200e-9, 300e-9))
    assert abs(-40 + (fundamental - product) / 2 - (-7.0)) > 0.4
    assert rf.tone_amplitude(t, s, 2.42e9, 200e-9, 300e-9) < 1e-9

    # the difference taken the other way round
    fundamental = rf.dbm(rf.tone_amplitude(t, s, TONES[0], 200e-9, 300e-9))
    assert abs(-40 + (product - fundamental) / 2 - (-7.0)) > 10


def test_one_level_intercept_by_hand_and_in_the_two_level_one():
    # 20 dB of gain and a product 60 dB under the tone at -35 dBm put the intercept 30 dB above the level
    assert rf.level_intercept(-35, -15, -75) == pytest.approx(-5)
    assert rf.level_intercept(-35, -75, -15) == pytest.approx(-65)
    assert rf.intercept((-35, -30), (-15, -10), (-75, -60))[0] == rf.level_intercept(-35, -15, -75)


def test_intercept_refuses_falling_levels():
    with pytest.raises(rf.FigureError):
        rf.intercept((-35, -40), (0, 0), (-60, -70))


def test_worse_side_in_either_order():
    assert rf.worse_side((-7.0, 3.1), (-9.0, 2.95)) == (-9.0, 3.1)
    assert rf.worse_side((-9.0, 2.95), (-7.0, 3.1)) == (-9.0, 3.1)
    assert rf.worse_side((-7.0, 2.8), (-7.5, 3.1)) == (-7.5, 2.8)
    assert rf.worse_side((-7.5, 3.1), (-7.0, 2.8)) == (-7.5, 2.8)


# start-up and mirror

STARTUP_LIMIT_PCT = 5


def test_a_reference_that_never_starts_reads_100_and_fails_the_limit():
    error = rf.startup_error_pct((0.0, 4.4e-3), 4.4e-3)
    assert error == pytest.approx(100)
    assert error > STARTUP_LIMIT_PCT


def test_startup_error_is_the_larger_ramp_in_either_order():
    assert rf.startup_error_pct((4.2e-3, 4.5e-3), 4.0e-3) == pytest.approx(12.5)
    assert rf.startup_error_pct((4.5e-3, 4.2e-3), 4.0e-3) == pytest.approx(12.5)
    assert rf.startup_error_pct((3.9e-3, 4.3e-3), 4.0e-3) == pytest.approx(7.5)
    assert rf.startup_error_pct((4.3e-3, 3.9e-3), 4.0e-3) == pytest.approx(7.5)


def test_startup_error_just_past_the_limit():
    assert rf.startup_error_pct((4.0e-3, 4.21e-3), 4.0e-3) > STARTUP_LIMIT_PCT
    assert rf.startup_error_pct((4.0e-3, 4.19e-3), 4.0e-3) < STARTUP_LIMIT_PCT


def test_startup_refuses_an_operating_point_without_current():
    with pytest.raises(rf.FigureError):
        rf.startup_error_pct((1e-3, 1e-3), 0.0)


def test_mirror_error_is_the_larger_branch_in_either_order():
    targets = {"M1": 2.0, "M3": 1.0}
    assert rf.mirror_error_pct({"M1": 2.1, "M3": 0.9}, targets) == pytest.approx(10)
    assert rf.mirror_error_pct({"M1": 1.8, "M3": 1.05}, targets) == pytest.approx(10)
    assert rf.mirror_error_pct({"M3": 1.05, "M1": 1.8}, {"M3": 1.0, "M1": 2.0}) == pytest.approx(10)


def test_mirror_error_refuses_unmatched_branches():
    with pytest.raises(rf.FigureError):
        rf.mirror_error_pct({"M1": 2.0}, {"M1": 2.0, "M3": 1.0})
