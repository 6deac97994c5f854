import math

import numpy as np
import pytest
from scipy import optimize

from measure import fit


def resonance(frequency, center, quality, gain):
    detune = frequency / center - center / frequency
    return gain / (1 + 1j * quality * detune)


# band-pass

@pytest.mark.parametrize("center, quality, gain", [(58e9, 1.8, 12.0), (63e9, 4.0, 3.0)])
def test_band_pass_recovers_a_known_resonance(center, quality, gain):
    frequency = np.linspace(40e9, 80e9, 81)
    # a small ripple so that the fit is not handed an exact curve
    ripple = 1 + 0.002 * np.cos(frequency / 1.3e9)
    response = resonance(frequency, center, quality, gain) * ripple
    fitted = fit.band_pass(frequency, response, 50e9, 70e9)
    assert fitted.center_frequency == pytest.approx(center, rel=0.005)
    assert fitted.quality_factor == pytest.approx(quality, rel=0.02)
    assert 20 * math.log10(fitted.peak_gain / gain) == pytest.approx(0, abs=0.05)
    assert fitted.residual_db < 0.05


def test_band_pass_accepts_a_real_magnitude():
    frequency = np.linspace(50e9, 70e9, 21)
    magnitude = np.abs(resonance(frequency, 61e9, 2.5, 7.0))
    fitted = fit.band_pass(frequency, magnitude, 50e9, 70e9)
    assert fitted.center_frequency == pytest.approx(61e9, rel=1e-4)
    assert fitted.quality_factor == pytest.approx(2.5, rel=1e-3)


def test_band_pass_with_swapped_edges_fails():
    frequency = np.linspace(40e9, 80e9, 81)
    response = resonance(frequency, 58e9, 1.8, 12.0)
    with pytest.raises(fit.FitError, match="low edge first"):
        fit.band_pass(frequency, response, 70e9, 50e9)


def test_band_pass_on_four_points_fails():
    frequency = np.array([56e9, 58e9, 60e9, 62e9])
    response = resonance(frequency, 58e9, 1.8, 12.0)
    with pytest.raises(fit.FitError, match="only 4 points"):
        fit.band_pass(frequency, response, 50e9, 70e9)


def test_band_pass_with_nan_fails():
    frequency = np.linspace(40e9, 80e9, 81)
    response = resonance(frequency, 58e9, 1.8, 12.0)
    response[40] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.band_pass(frequency, response, 50e9, 70e9)


def test_band_pass_with_zero_response_fails():
    frequency = np.linspace(40e9, 80e9, 81)
    response = resonance(frequency, 58e9, 1.8, 12.0)
    response[30] = 0
    with pytest.raises(fit.FitError, match="zero"):
        fit.band_pass(frequency, response, 50e9, 70e9)


def test_band_pass_on_falling_frequency_fails():
    frequency = np.linspace(80e9, 40e9, 81)
    response = resonance(frequency, 58e9, 1.8, 12.0)
    with pytest.raises(fit.FitError, match="increasing"):
        fit.band_pass(frequency, response, 50e9, 70e9)


def test_band_pass_with_centre_outside_the_band_fails():
    frequency = np.linspace(40e9, 80e9, 81)
    response = resonance(frequency, 66e9, 3.0, 12.0)
    with pytest.raises(fit.FitError, match="outside"):
        fit.band_pass(frequency, response, 45e9, 58e9)


# limiter

def envelope_limiter(u, saturation, sharpness):
    return saturation * np.tanh((u / saturation) ** sharpness) ** (1 / sharpness)


def stepped_levels(gain, saturation, sharpness, am_pm=0.0, phase=30.0, lowest_db=-30.0,
                   step_db=0.5, top_db=6.0):
    """Complex outputs of an envelope limiter at levels around its saturation."""
    reference = saturation / gain
    amplitude = reference * 10 ** (np.arange(lowest_db, top_db + 1e-9, step_db) / 20)
    magnitude = envelope_limiter(gain * amplitude, saturation, sharpness)
    compression = 20 * np.log10(gain * amplitude / magnitude)
    angle = np.radians(phase + am_pm * compression)
    return amplitude, magnitude * np.exp(1j * angle)


@pytest.mark.parametrize("sharpness", [1.0, 3.0])
def test_limiter_recovers_saturation_and_sharpness(sharpness):
    amplitude, output = stepped_levels(5.0, 0.7, sharpness)
    fitted = fit.limiter(amplitude, output)
    assert fitted.small_signal_gain == pytest.approx(5.0, rel=1e-3)
    assert fitted.small_signal_phase == pytest.approx(30.0, abs=1e-6)
    assert fitted.saturation == pytest.approx(0.7, rel=0.02)
    assert fitted.sharpness == pytest.approx(sharpness, rel=0.02)
    assert fitted.am_pm == pytest.approx(0.0, abs=1e-6)
    assert fitted.linear_share == pytest.approx(0.0, abs=0.01)
    assert fitted.residual_db < 0.01
    assert fitted.levels_used >= 3


@pytest.mark.parametrize("share, sharpness", [(0.7, 3.9), (0.3, 1.5)])
def test_limiter_recovers_a_linear_share(share, sharpness):
    # a gain that falls to a floor, as the driver's does under the output stage's load
    gain, saturation = 7.0, 0.1
    amplitude = saturation / gain * 10 ** (np.arange(-30.0, 12.0, 1.0) / 20)
    output = fit.limited(gain * amplitude, saturation, sharpness, share).astype(complex)
    fitted = fit.limiter(amplitude, output)
    assert fitted.linear_share == pytest.approx(share, abs=0.02)
    assert fitted.sharpness == pytest.approx(sharpness, rel=0.05)
    assert fitted.saturation == pytest.approx(saturation, rel=0.05)
    assert fitted.residual_db < 0.01


@pytest.mark.parametrize("am_pm", [-4.0, 4.0, -1.5])
def test_limiter_recovers_am_pm_with_its_sign(am_pm):
    # near 180 degrees the phase wraps, which must not upset the slope
    amplitude, output = stepped_levels(2.0, 1.3, 1.5, am_pm=am_pm, phase=178.0)
    fitted = fit.limiter(amplitude, output)
    assert fitted.am_pm == pytest.approx(am_pm, rel=0.02)
    assert fitted.saturation == pytest.approx(1.3, rel=0.02)


def test_limiter_corrects_a_slightly_compressed_lowest_level():
    # the lowest level is 0.1 dB down, so its own gain is 0.1 dB under the true one
    gain, saturation = 5.0, 0.7
    x = optimize.brentq(lambda v: 20 * math.log10(v / math.tanh(v)) - 0.1, 0.01, 2)
    amplitude = x * saturation / gain * 10 ** (np.arange(0, 12, 0.5) / 20)
    output = envelope_limiter(gain * amplitude, saturation, 1.0).astype(complex)
    fitted = fit.limiter(amplitude, output)
    assert fitted.small_signal_gain == pytest.approx(gain, rel=0.002)
    assert fitted.saturation == pytest.approx(saturation, rel=0.02)


def test_limiter_with_a_compressed_lowest_level_fails():
    gain, saturation = 5.0, 0.7
    x = optimize.brentq(lambda v: 20 * math.log10(v / math.tanh(v)) - 0.5, 0.01, 2)
    amplitude = x * saturation / gain * 10 ** (np.arange(0, 14, 0.5) / 20)
    output = envelope_limiter(gain * amplitude, saturation, 1.0).astype(complex)
    with pytest.raises(fit.FitError, match="lowest level"):
        fit.limiter(amplitude, output)


@pytest.mark.parametrize("order", ["falling", "shuffled"])
def test_limiter_on_levels_out_of_order_fails(order):
    amplitude, output = stepped_levels(5.0, 0.7, 1.0)
    if order == "falling":
        index = np.arange(len(amplitude))[::-1]
    else:
        index = np.random.default_rng(3).permutation(len(amplitude))
    with pytest.raises(fit.FitError, match="must rise"):
        fit.limiter(amplitude[index], output[index])


def test_limiter_with_nan_fails():
    amplitude, output = stepped_levels(5.0, 0.7, 1.0)
    output[len(output) // 2] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.limiter(amplitude, output)


def test_limiter_with_too_few_levels_in_the_window_fails():
    # the run stops at about 0.23 dB of compression, two levels into the window
    amplitude, output = stepped_levels(5.0, 0.7, 1.0, top_db=-11.0)
    compression = 20 * np.log10(5.0 * amplitude / np.abs(output))
    assert np.count_nonzero(compression >= 0.2) == 2
    with pytest.raises(fit.FitError, match="levels lie between"):
        fit.limiter(amplitude, output)


def test_limiter_with_mismatched_lengths_fails():
    amplitude, output = stepped_levels(5.0, 0.7, 1.0)
    with pytest.raises(fit.FitError, match="length"):
        fit.limiter(amplitude[:-1], output)


def test_limiter_with_a_dead_level_fails():
    amplitude, output = stepped_levels(5.0, 0.7, 1.0)
    output[-1] = 0
    with pytest.raises(fit.FitError, match="no output"):
        fit.limiter(amplitude, output)


def test_limiter_on_an_expanding_stage_fails():
    amplitude, output = stepped_levels(5.0, 0.7, 1.0)
    output[5:] *= 10 ** (0.8 / 20)
    with pytest.raises(fit.FitError, match="expansion"):
        fit.limiter(amplitude, output)


def test_limited_matches_its_closed_form():
    u = np.array([0.0, 1e-4, 0.1, 0.5, 1.0, 2.0, 8.0])
    assert fit.limited(u, 0.7, 1.0) == pytest.approx(0.7 * np.tanh(u / 0.7), rel=1e-9)
    assert fit.limited(u, 0.7, 3.0) == pytest.approx(envelope_limiter(u, 0.7, 3.0), rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("sharpness", [0.5, 1.0, 4.0])
def test_limiter_series_joins_the_closed_form(sharpness):
    # x^(2p) = 1e-6 is where both the model and the fit switch to the series
    edge = 1e-6 ** (1 / (2 * sharpness))
    below, above = fit.limiter_ratio(np.array([edge * (1 - 1e-9), edge * (1 + 1e-9)]), sharpness)
    assert below == pytest.approx(above, abs=1e-10)


def test_limited_refuses_a_negative_amplitude():
    with pytest.raises(fit.FitError, match="not negative"):
        fit.limited(np.array([0.1, -0.1]), 1.0, 1.0)


# chain

def test_chain_op1db_of_one_tanh_stage():
    gain, saturation = 8.0, 0.4
    x = optimize.brentq(lambda v: math.tanh(v) / v - 10 ** (-1 / 20), 0.1, 3)
    point = fit.chain_op1db(np.array([1e-4, 1.0]), [fit.Limiter(gain, 0, saturation, 1.0, 0, 0, 0)])
    assert point.input_amplitude == pytest.approx(x * saturation / gain, rel=1e-6)
    assert point.output_amplitude == pytest.approx(saturation * math.tanh(x), rel=1e-6)


def test_chain_op1db_of_a_linear_stage_then_a_limiter():
    first = fit.Limiter(3.0, 0, 1e6, 1.0, 0, 0, 0)
    second = fit.Limiter(2.0, 0, 0.5, 2.0, 0, 0, 0)
    x = optimize.brentq(lambda v: math.tanh(v ** 2) ** 0.5 / v - 10 ** (-1 / 20), 0.1, 3)
    point = fit.chain_op1db(np.array([1e-4, 1.0]), [first, second])
    assert point.input_amplitude == pytest.approx(x * 0.5 / 6.0, rel=1e-6)


def test_chain_op1db_that_never_compresses_fails():
    stage = fit.Limiter(2.0, 0, 10.0, 1.0, 0, 0, 0)
    with pytest.raises(fit.FitError, match="never falls"):
        fit.chain_op1db(np.array([1e-4, 0.1]), [stage])


def test_chain_op1db_already_compressed_fails():
    stage = fit.Limiter(2.0, 0, 0.01, 1.0, 0, 0, 0)
    with pytest.raises(fit.FitError, match="already"):
        fit.chain_op1db(np.array([1.0, 10.0]), [stage])


def test_chain_op1db_on_falling_amplitudes_fails():
    stage = fit.Limiter(2.0, 0, 0.5, 1.0, 0, 0, 0)
    with pytest.raises(fit.FitError, match="rising"):
        fit.chain_op1db(np.array([1.0, 1e-4]), [stage])


# saturation at a band edge

@pytest.mark.parametrize("saturation", [0.55, 0.9])
def test_limiter_with_a_held_form_fits_the_saturation_alone(saturation):
    form = fit.limiter(*stepped_levels(5.0, 0.7, 1.5))
    # a stage of the same form at another frequency: less gain, another saturation
    amplitude, output = stepped_levels(3.0, saturation, 1.5, am_pm=2.0)
    fitted = fit.limiter(amplitude, output, form=form)
    assert fitted.saturation == pytest.approx(saturation, rel=0.01)
    assert fitted.small_signal_gain == pytest.approx(3.0, rel=1e-3)
    assert fitted.sharpness == form.sharpness and fitted.linear_share == form.linear_share
    assert fitted.am_pm == pytest.approx(2.0, rel=0.02)


def test_limiter_with_a_held_form_keeps_a_linear_share():
    gain, saturation, sharpness, share = 7.0, 0.1, 3.9, 0.7
    amplitude = saturation / gain * 10 ** (np.arange(-30.0, 12.0, 1.0) / 20)
    form = fit.limiter(amplitude, fit.limited(gain * amplitude, saturation, sharpness, share).astype(complex))
    output = fit.limited(gain * amplitude, 0.13, sharpness, share).astype(complex)
    fitted = fit.limiter(amplitude, output, form=form)
    assert fitted.saturation == pytest.approx(0.13, rel=0.05)
    assert fitted.linear_share == form.linear_share


def test_limiter_with_a_held_form_and_too_few_levels_fails():
    form = fit.limiter(*stepped_levels(5.0, 0.7, 1.5))
    amplitude, output = stepped_levels(5.0, 0.7, 1.5, lowest_db=-30.0, step_db=6.0, top_db=6.0)
    with pytest.raises(fit.FitError, match="levels lie between"):
        fit.limiter(amplitude, output, form=form)


def test_law_detune_is_the_log_within_the_band():
    # the limit that keeps the law finite while a drive starts moves the
    # detune by less than 1 % from 57 to 64 GHz, and bounds it far off
    for frequency in np.linspace(57e9, 64e9, 15):
        exact = np.log(frequency / 60e9)
        assert fit.law_detune(frequency, 60e9) == pytest.approx(exact, rel=0.01, abs=1e-12)
    assert abs(fit.law_detune(6e12, 60e9)) <= fit.DETUNE_LIMIT
    assert fit.law_detune(60e9, 60e9) == 0.0


@pytest.mark.parametrize("exponent", [-2.0, 1.5])
def test_saturation_law_of_a_power_law(exponent):
    frequencies = np.array([57e9, 64e9])
    saturations = 1.2 * np.exp(exponent * fit.law_detune(frequencies, 60e9))
    fitted, curvature, misfit = fit.saturation_law(frequencies, saturations, 60e9, 1.2)
    assert fitted == pytest.approx(exponent, rel=1e-9)
    assert curvature == pytest.approx(0.0, abs=1e-6)
    assert misfit < 1e-9
    # (f / 60 GHz)^exponent itself, read through the limited detune
    plain = fit.saturation_law(frequencies, 1.2 * (frequencies / 60e9) ** exponent, 60e9, 1.2)
    assert plain[0] == pytest.approx(exponent, rel=0.02)
    # the same points in the other order
    assert fit.saturation_law(frequencies[::-1], saturations[::-1], 60e9, 1.2)[0] == pytest.approx(exponent)


def test_saturation_law_passes_a_saturation_up_on_both_sides():
    # 57 GHz 1 dB up and 64 GHz 1 dB up: no power law through 60 GHz passes
    # both (its best misfit is about 1 dB); the law's curvature does
    frequencies = np.array([57e9, 64e9])
    saturations = 1.2 * 10 ** (np.array([1.0, 1.0]) / 20)
    exponent, curvature, misfit = fit.saturation_law(frequencies, saturations, 60e9, 1.2)
    assert curvature > 0 and misfit < 1e-9
    for frequency, saturation in zip(frequencies, saturations):
        assert fit.saturation_at(1.2, frequency, 60e9, exponent, curvature) == pytest.approx(saturation, rel=1e-9)


def test_saturation_law_of_three_points_reports_its_misfit():
    # a cubic in the log of frequency: the law fits it by least squares
    frequencies = np.array([57e9, 62e9, 64e9])
    detune = fit.law_detune(frequencies, 60e9)
    saturations = 1.2 * np.exp(3.0 * detune + 2000.0 * detune ** 3)
    exponent, curvature, misfit = fit.saturation_law(frequencies, saturations, 60e9, 1.2)
    basis = np.column_stack([detune, detune ** 2])
    best, *_ = np.linalg.lstsq(basis, np.log(saturations / 1.2), rcond=None)
    assert (exponent, curvature) == pytest.approx(tuple(best), rel=1e-9)
    residual = 20 / np.log(10) * (np.log(saturations / 1.2) - basis @ best)
    assert misfit == pytest.approx(np.sqrt(np.mean(residual ** 2)), rel=1e-9)
    assert misfit > 0.01


def test_saturation_at_the_reference_is_unmoved():
    assert fit.saturation_at(0.7, 60e9, 60e9, 5.0, 40.0) == 0.7
    offset = 0.4 * np.tanh(np.log(1.1) / 0.4)
    assert fit.saturation_at(0.7, 66e9, 60e9, -2.0, 10.0) == pytest.approx(
        0.7 * np.exp(-2.0 * offset + 10.0 * offset ** 2), rel=1e-12)


@pytest.mark.parametrize("frequencies, saturations, message", [
    ([57e9, 64e9], [1.0], "differ in length"),
    ([57e9, -64e9], [1.0, 1.1], "must be positive"),
    ([57e9, 64e9], [1.0, 0.0], "must be positive"),
    ([60e9], [1.1], "two frequencies"),
    ([57e9], [1.1], "two frequencies"),
    ([57e9, 57e9, 60e9], [1.0, 1.0, 1.1], "two frequencies"),
    ([], [], "two frequencies"),
    ([57e9, float("nan")], [1.0, 1.1], "not finite"),
])
def test_saturation_law_with_bad_points_fails(frequencies, saturations, message):
    with pytest.raises(fit.FitError, match=message):
        fit.saturation_law(frequencies, saturations, 60e9, 1.2)


def test_range_parameters_carry_the_saturation_law():
    values = fit.range_parameters("long", fit.BandPass(60e9, 2.0, 9.0, 0.0),
                                  fit.Limiter(4.0, 0, 0.6, 1.5, 0, 0, 5), 60e9, exponent=-2.1,
                                  curvature=35.0)
    assert values["long_saturation_exponent"] == -2.1
    assert values["long_saturation_curvature"] == 35.0
    card = fit.model_card("chirp_output", {**values, "saturation_frequency": 60e9})
    assert "+ long_saturation_exponent=-2.1" in card.splitlines()
    assert "+ long_saturation_curvature=35" in card.splitlines()
    assert "+ saturation_frequency=6e+10" in card.splitlines()


# tanh driver into a hard clipper, in the time domain

THETA = 2 * np.pi * (np.arange(4096) + 0.5) / 4096


def fundamental(waveform):
    return 2 * np.mean(waveform * np.exp(-1j * THETA))


def driver(x, gain, saturation):
    return saturation * np.tanh(gain * x / saturation)


def clipper(x, gain, threshold):
    return gain * np.clip(x, -threshold, threshold)


def true_chain(amplitude, stages):
    (driver_gain, driver_saturation), (clip_gain, threshold) = stages
    waveform = driver(amplitude * np.sin(THETA), driver_gain, driver_saturation)
    return abs(fundamental(clipper(waveform, clip_gain, threshold)))


@pytest.mark.parametrize("driver_saturation, low, high", [(2.0, 0.0, 0.1), (0.8, 0.4, 0.7)])
def test_fitted_stages_predict_the_chain_op1db(driver_saturation, low, high):
    driver_gain, clip_gain, threshold = 4.0, 3.0, 0.3
    stages = ((driver_gain, driver_saturation), (clip_gain, threshold))
    small = driver_gain * clip_gain

    def loss(amplitude):
        return 20 * math.log10(small * amplitude / true_chain(amplitude, stages)) - 1

    true_input = optimize.brentq(loss, 0.01 * threshold / driver_gain, 10 * threshold / driver_gain)
    true_output = true_chain(true_input, stages)
    driver_at_1db = abs(fundamental(driver(true_input * np.sin(THETA), driver_gain, driver_saturation)))
    driver_loss = 20 * math.log10(driver_gain * true_input / driver_at_1db)
    assert low <= driver_loss <= high

    steps = 10 ** (np.arange(-30, 12, 0.5) / 20)
    drive = true_input * steps
    driver_fit = fit.limiter(drive, [fundamental(driver(a * np.sin(THETA), driver_gain, driver_saturation))
                                     for a in drive])
    clip_drive = threshold * steps
    clipper_fit = fit.limiter(clip_drive, [fundamental(clipper(a * np.sin(THETA), clip_gain, threshold))
                                           for a in clip_drive])
    point = fit.chain_op1db(true_input * np.array([1e-3, 1e2]), [driver_fit, clipper_fit])
    assert 20 * math.log10(point.output_amplitude / true_output) == pytest.approx(0, abs=0.5)
    assert 20 * math.log10(point.input_amplitude / true_input) == pytest.approx(0, abs=0.5)

    # the driver's share of the compression at the predicted point
    driver_output = fit.limited(driver_fit.small_signal_gain * point.input_amplitude,
                                driver_fit.saturation, driver_fit.sharpness)
    predicted_loss = 20 * math.log10(driver_fit.small_signal_gain * point.input_amplitude / driver_output)
    assert predicted_loss == pytest.approx(driver_loss, abs=0.1)


# model card

def test_range_parameters_refer_the_gain_to_the_resonator_peak():
    band = fit.BandPass(58e9, 2.0, 9.0, 0.0)
    fitted = fit.Limiter(4.0, 10.0, 0.6, 1.5, -3.0, 0.01, 5)
    # at f0 (1 + 1/(2Q)) the detuning term is 0.9, so the resonator is at 1/sqrt(1.81)
    frequency = 58e9 * 1.25
    values = fit.range_parameters("short", band, fitted, frequency, load_share=0.5)
    assert values["short_gain"] == pytest.approx(4.0 * math.sqrt(1.81) / 0.5, rel=1e-9)
    assert values["short_saturation"] == pytest.approx(1.2, rel=1e-9)
    assert values["short_center_frequency"] == 58e9
    assert values["short_quality_factor"] == 2.0
    assert values["short_sharpness"] == 1.5
    assert values["short_am_pm"] == -3.0


def test_range_parameters_of_an_unknown_range_fail():
    with pytest.raises(fit.FitError, match="unknown range"):
        fit.range_parameters("medium", fit.BandPass(58e9, 2.0, 9.0, 0.0),
                             fit.Limiter(4.0, 0, 0.6, 1.5, 0, 0, 5), 60e9)


def test_model_card_lists_the_parameters():
    card = fit.model_card("chirp_driver", {"long_gain": 4.5, "short_am_pm": -2.25,
                                           "input_resistance": 50})
    lines = card.splitlines()
    assert lines[0] == ".model chirp_driver chirp_stage"
    assert lines[1:] == ["+ long_gain=4.5", "+ short_am_pm=-2.25", "+ input_resistance=50"]


def test_model_card_with_an_unknown_parameter_fails():
    with pytest.raises(fit.FitError, match="no parameter long_gian"):
        fit.model_card("chirp_driver", {"long_gian": 4.5})


def test_model_card_with_nan_fails():
    with pytest.raises(fit.FitError, match="not finite"):
        fit.model_card("chirp_driver", {"long_gain": float("nan")})
