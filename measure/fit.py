"""Fits of the chirp_stage behavioural model to block-run data."""

import math
from typing import NamedTuple

import numpy as np
from scipy import optimize


class FitError(ValueError):
    pass


class BandPass(NamedTuple):
    center_frequency: float
    quality_factor: float
    peak_gain: float
    residual_db: float


class Limiter(NamedTuple):
    small_signal_gain: float
    small_signal_phase: float
    saturation: float
    sharpness: float
    am_pm: float
    residual_db: float
    levels_used: int
    linear_share: float = 0.0


class CompressionPoint(NamedTuple):
    input_amplitude: float
    output_amplitude: float


PARAMETERS = (
    "long_center_frequency", "short_center_frequency",
    "long_quality_factor", "short_quality_factor",
    "long_gain", "short_gain",
    "long_saturation", "short_saturation",
    "long_sharpness", "short_sharpness",
    "long_am_pm", "short_am_pm",
    "long_linear_share", "short_linear_share",
    "long_saturation_exponent", "short_saturation_exponent",
    "long_saturation_curvature", "short_saturation_curvature", "saturation_frequency",
    "input_resistance", "output_resistance",
    "envelope_bandwidth", "range_threshold", "range_width", "bias_time_constant",
)

SHARPNESS_BOUNDS = (0.5, 10.0)
LINEAR_SHARE_BOUNDS = (0.0, 0.95)
WINDOW_DB = (0.2, 1.5)
LOWEST_LEVEL_DB = 0.2
EXPANSION_DB = 0.5

# below this value of x^(2p) the limiter uses its series, as the model does
SERIES_LIMIT = 1e-6


def _vector(values, name, complex_data=False):
    try:
        array = np.asarray(values, dtype=complex if complex_data else float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise FitError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def normalised_band_pass(frequency, center_frequency, quality_factor):
    """Magnitude of the model's resonator, 1 at the centre frequency."""
    frequency = np.asarray(frequency, dtype=float)
    detune = frequency / center_frequency - center_frequency / frequency
    return 1.0 / np.sqrt(1.0 + (quality_factor * detune) ** 2)


def band_pass(frequency, response, low, high):
    """Fit centre, Q and peak gain to |response| between low and high (Hz), in dB."""
    frequency = _vector(frequency, "frequency")
    response = _vector(response, "response", complex_data=True)
    if len(frequency) != len(response):
        raise FitError("frequency and response differ in length")
    if not (math.isfinite(low) and math.isfinite(high)) or not low < high:
        raise FitError(f"the band must be given low edge first ({low:g} to {high:g} Hz)")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must be positive and increasing")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise FitError("the response is zero at some frequency")

    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 5:
        raise FitError(f"only {int(inside.sum())} points lie between {low:g} and {high:g} Hz")
    band = frequency[inside]
    level = 20.0 * np.log10(magnitude[inside])
    reference = float(np.sqrt(band[0] * band[-1]))

    def residual(values):
        center, log_q, peak_db = values
        shape = normalised_band_pass(band, center * reference, math.exp(log_q))
        return peak_db + 20.0 * np.log10(shape) - level

    peak = int(np.argmax(level))
    best = None
    for start_q in (0.5, 2.0, 8.0):
        start = [band[peak] / reference, math.log(start_q), level[peak]]
        result = optimize.least_squares(residual, start, method="lm", max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise FitError(f"band-pass fit did not converge: {best.message}")
    center = float(best.x[0] * reference)
    if not band[0] <= center <= band[-1]:
        raise FitError(
            f"fitted centre {center / 1e9:.2f} GHz lies outside the data "
            f"({band[0] / 1e9:.2f} to {band[-1] / 1e9:.2f} GHz)")
    return BandPass(
        center_frequency=center,
        quality_factor=float(math.exp(best.x[1])),
        peak_gain=float(10.0 ** (best.x[2] / 20.0)),
        residual_db=float(np.sqrt(np.mean(best.fun ** 2))),
    )


def limiter_ratio(x, sharpness):
    """L(x)/x with L(x) = tanh(x^p)^(1/p), 1 at small x."""
    x = np.asarray(x, dtype=float)
    if np.any(x < 0):
        raise FitError("the limiter takes amplitudes, which are not negative")
    power = x ** (2.0 * sharpness)
    series = power < SERIES_LIMIT
    safe = np.where(series, 1.0, x)
    exact = np.tanh(safe ** sharpness) ** (1.0 / sharpness) / safe
    return np.where(series, 1.0 - power / (3.0 * sharpness), exact)


def stage_ratio(x, sharpness, linear_share=0.0):
    """Gain of the limiter with its linear share, over its small-signal gain."""
    return linear_share + (1.0 - linear_share) * limiter_ratio(x, sharpness)


def limited(u, saturation, sharpness, linear_share=0.0):
    """Output amplitude for a small-signal output amplitude u, as in chirp_stage.va."""
    u = np.asarray(u, dtype=float)
    return u * stage_ratio(u / saturation, sharpness, linear_share)


def compression_db(amplitude, output):
    """Each level's loss of gain (dB) against the lowest level's."""
    gain = np.abs(output) / amplitude
    return 20.0 * np.log10(gain[0] / gain)


def in_window(compression):
    """Which levels' compression (dB) lies in the fit window, WINDOW_DB."""
    compression = np.asarray(compression, dtype=float)
    return (compression >= WINDOW_DB[0]) & (compression <= WINDOW_DB[1])


def _wrap_degrees(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def limiter(input_amplitude, output, form=None):
    """Fit gain, saturation, sharpness and AM-PM to a stepped compression run.

    input_amplitude holds the drive amplitude of every held level, rising,
    and output the complex fundamental of the stage output at each level.
    Given form, a limiter fitted elsewhere, its sharpness and linear share
    are kept and only the saturation is fitted, as at a band edge.
    """
    amplitude = _vector(input_amplitude, "input amplitude")
    output = _vector(output, "output", complex_data=True)
    if len(amplitude) != len(output):
        raise FitError("input amplitude and output differ in length")
    if len(amplitude) < 3:
        raise FitError(f"only {len(amplitude)} levels were given")
    if np.any(amplitude <= 0):
        raise FitError("every level needs a positive drive")
    if np.any(np.diff(amplitude) <= 0):
        raise FitError("drive levels must rise")
    magnitude = np.abs(output)
    if np.any(magnitude == 0):
        raise FitError("a level has no output")

    gain_ss = magnitude[0] / amplitude[0]
    phase_ss = math.degrees(float(np.angle(output[0])))
    compression = compression_db(amplitude, output)
    if compression.min() < -EXPANSION_DB:
        worst = int(np.argmin(compression))
        raise FitError(
            f"gain rises {-compression[worst]:.2f} dB at level {worst}, "
            "an expansion the limiter cannot follow")
    window = in_window(compression)
    if window.sum() < 3:
        raise FitError(
            f"only {int(window.sum())} levels lie between {WINDOW_DB[0]} and "
            f"{WINDOW_DB[1]} dB of compression")
    drive = amplitude[window]
    measured = compression[window]

    # The lowest level may itself be a little compressed, so the curve is
    # compared relative to it, with the true small-signal gain solved for.
    def true_gain(saturation, sharpness, share):
        gain = gain_ss
        for _ in range(60):
            gain = gain_ss / float(stage_ratio(gain * amplitude[0] / saturation, sharpness, share))
        return gain

    def unpack(values):
        if form is not None:
            return math.exp(values[0]), form.sharpness, form.linear_share
        return math.exp(values[0]), values[1], values[2]

    def residual(values):
        saturation, sharpness, share = unpack(values)
        gain = true_gain(saturation, sharpness, share)
        lowest = stage_ratio(gain * amplitude[0] / saturation, sharpness, share)
        ratio = stage_ratio(gain * drive / saturation, sharpness, share)
        return 20.0 * np.log10(lowest / ratio) - measured

    # Several starts, a plain limiter among them, because the linear share
    # and the saturation trade against each other over a short window.
    scale = math.log(gain_ss * drive[-1])
    if form is None:
        lower = [scale - 8.0, SHARPNESS_BOUNDS[0], LINEAR_SHARE_BOUNDS[0]]
        upper = [scale + 8.0, SHARPNESS_BOUNDS[1], LINEAR_SHARE_BOUNDS[1]]
        starts = [[scale, sharpness, share] for sharpness in (0.7, 1.0, 2.0, 4.0, 8.0)
                  for share in (0.0, 0.4, 0.8)]
    else:
        lower, upper = [scale - 8.0], [scale + 8.0]
        starts = [[scale + shift] for shift in (-1.0, 0.0, 1.0)]
    best = None
    for start in starts:
        result = optimize.least_squares(residual, start, bounds=(lower, upper), max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    saturation, sharpness, share = unpack(best.x)
    gain = true_gain(saturation, sharpness, share)
    lowest_db = -20.0 * math.log10(float(stage_ratio(gain * amplitude[0] / saturation, sharpness, share)))
    if lowest_db > LOWEST_LEVEL_DB:
        raise FitError(
            f"the lowest level is already {lowest_db:.2f} dB compressed on the fitted curve")

    phase = _wrap_degrees(np.degrees(np.angle(output[window])) - phase_ss)
    am_pm = float(np.sum(measured * phase) / np.sum(measured ** 2))
    return Limiter(
        small_signal_gain=float(gain),
        small_signal_phase=phase_ss,
        saturation=float(saturation),
        sharpness=float(sharpness),
        am_pm=am_pm,
        residual_db=float(np.sqrt(np.mean(best.fun ** 2))),
        levels_used=int(window.sum()),
        linear_share=float(share),
    )


# chirp_stage limits the saturation law's detune smoothly to this size (its detune_limit)
DETUNE_LIMIT = 0.4


def law_detune(frequency, reference_frequency):
    """The saturation law's detune: ln(f / reference), limited smoothly as chirp_stage does."""
    return DETUNE_LIMIT * np.tanh(np.log(np.asarray(frequency, dtype=float) / reference_frequency)
                                  / DETUNE_LIMIT)


def saturation_law(frequencies, saturations, reference_frequency, reference_saturation):
    """Exponent k and curvature c of
    saturation = reference_saturation * exp(k x + c x^2), x the detune of f from the
    reference frequency (law_detune).

    k and c are fitted by least squares to saturations fitted at other
    frequencies, at least two of them apart, so that a law through the
    reference passes both band edges even where the saturation rises or falls
    to both sides of it (a single power law, c = 0, cannot). Returns k, c and
    the rms misfit of the law in dB, zero where two frequencies are given.
    """
    frequencies = _vector(frequencies, "frequencies")
    saturations = _vector(saturations, "saturations")
    if len(frequencies) != len(saturations):
        raise FitError("frequencies and saturations differ in length")
    if np.any(frequencies <= 0) or np.any(saturations <= 0):
        raise FitError("frequencies and saturations must be positive")
    if not (reference_frequency > 0 and reference_saturation > 0):
        raise FitError("the reference frequency and saturation must be positive")
    offsets = law_detune(frequencies, reference_frequency)
    distinct = np.unique(np.round(offsets[np.abs(offsets) >= 1e-9], 12))
    if len(distinct) < 2:
        raise FitError("the saturation's law needs saturations fitted at two frequencies "
                       "away from the reference")
    ratio = np.log(saturations / reference_saturation)
    basis = np.column_stack([offsets, offsets ** 2])
    (exponent, curvature), *_ = np.linalg.lstsq(basis, ratio, rcond=None)
    misfit_db = 20.0 / math.log(10.0) * (ratio - basis @ np.array([exponent, curvature]))
    return float(exponent), float(curvature), float(np.sqrt(np.mean(misfit_db ** 2)))


def saturation_at(saturation, frequency, reference_frequency, exponent=0.0, curvature=0.0):
    """The saturation moved from the reference frequency to another by the law of saturation_law."""
    offset = float(law_detune(frequency, reference_frequency))
    return saturation * math.exp(exponent * offset + curvature * offset ** 2)


def chain_output(input_amplitude, stages):
    amplitude = np.asarray(input_amplitude, dtype=float)
    for stage in stages:
        amplitude = limited(stage.small_signal_gain * amplitude, stage.saturation, stage.sharpness,
                            stage.linear_share)
    return amplitude


def chain_op1db(input_amplitudes, stages, points=4001):
    """Input and output amplitude where a cascade of fitted stages is 1 dB compressed.

    Every stage maps an input amplitude to an output amplitude by its gain
    and limiter. The search runs over the span of input_amplitudes.
    """
    amplitude = _vector(input_amplitudes, "input amplitudes")
    if len(amplitude) < 2 or np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise FitError("input amplitudes must be positive and rising")
    if not stages:
        raise FitError("the chain has no stage")
    gain = math.prod(stage.small_signal_gain for stage in stages)

    def loss_db(value):
        return 20.0 * np.log10(gain * value / chain_output(value, stages)) - 1.0

    grid = np.geomspace(amplitude[0], amplitude[-1], points)
    loss = loss_db(grid)
    if loss[0] >= 0:
        raise FitError("the chain is already 1 dB compressed at the lowest input")
    crossed = np.nonzero(loss >= 0)[0]
    if len(crossed) == 0:
        raise FitError(
            f"the chain gain never falls 1 dB up to an input of {amplitude[-1]:.4g}")
    upper = crossed[0]
    point = optimize.brentq(lambda value: float(loss_db(value)), grid[upper - 1], grid[upper],
                            xtol=1e-15, rtol=1e-12)
    return CompressionPoint(input_amplitude=float(point),
                            output_amplitude=float(chain_output(point, stages)))


def range_parameters(range_name, band, fitted, frequency, load_share=1.0, exponent=0.0, curvature=0.0):
    """Model parameters of one range from its band-pass and limiter fits.

    fitted is the limiter fit at the drive frequency, its input amplitude
    taken across the input resistance. The model's gain is referred to the
    resonator peak, so the band-pass response at that frequency is divided
    out. load_share is the share of the open-circuit output that the fitted
    run saw across its load (1 for an open-circuit output), and exponent and
    curvature those of the saturation's law in frequency (saturation_law).
    """
    if range_name not in ("long", "short"):
        raise FitError(f"unknown range {range_name!r}")
    if not 0 < load_share <= 1:
        raise FitError(f"load share {load_share} must lie in (0, 1]")
    response = float(normalised_band_pass(frequency, band.center_frequency, band.quality_factor))
    return {
        f"{range_name}_center_frequency": band.center_frequency,
        f"{range_name}_quality_factor": band.quality_factor,
        f"{range_name}_gain": fitted.small_signal_gain / (response * load_share),
        f"{range_name}_saturation": fitted.saturation / load_share,
        f"{range_name}_sharpness": fitted.sharpness,
        f"{range_name}_am_pm": fitted.am_pm,
        f"{range_name}_linear_share": fitted.linear_share,
        f"{range_name}_saturation_exponent": exponent,
        f"{range_name}_saturation_curvature": curvature,
    }


def model_card(name, parameters):
    """A .model card of chirp_stage holding the given parameters."""
    if not name or any(character.isspace() for character in name):
        raise FitError(f"model name {name!r} is not one word")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise FitError(f"chirp_stage has no parameter {', '.join(unknown)}")
    lines = [f".model {name} chirp_stage"]
    for key in PARAMETERS:
        if key not in parameters:
            continue
        value = float(parameters[key])
        if not math.isfinite(value):
            raise FitError(f"{key} is not finite")
        lines.append(f"+ {key}={value:.10g}")
    return "\n".join(lines) + "\n"
