import importlib.util
import math
import string
from pathlib import Path

import numpy as np
import pytest

from measure import fit

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_agreement", ROOT / "benches" / "model_agreement.py")
agreement = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(agreement)


# drive levels

def test_emf_of_a_known_power():
    # 0 dBm available from 50 ohm is 0.2236 V peak across a match, twice that open
    assert agreement.emf(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3), rel=1e-9)
    assert agreement.emf(-20.0) == pytest.approx(agreement.emf(0.0) / 10, rel=1e-9)


@pytest.mark.parametrize("power", [-50.0, -26.1, 3.0])
def test_available_power_inverts_the_emf(power):
    assert agreement.available_dbm(agreement.emf(power)) == pytest.approx(power, abs=1e-9)


def staircase_points(points):
    pairs = [float(value) for value in points.replace("+", " ").split()]
    return pairs[0::2], pairs[1::2]


def test_staircase_holds_each_level_in_turn():
    points, stop = agreement.staircase([0.1, 0.3], 12e-9)
    assert stop == "2.4e-08"
    times, values = staircase_points(points)
    assert times == pytest.approx([0, 0.1e-9, 12e-9, 12.1e-9, 24e-9])
    assert values == pytest.approx([0, 0.1, 0.1, 0.3, 0.3])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_staircase_holds_the_small_signal_level_for_its_own_time():
    points, stop = agreement.staircase([0.001, 0.1, 0.3], 12e-9, 7e-9)
    assert stop == "3.1e-08"
    times, values = staircase_points(points)
    assert times == pytest.approx([0, 0.1e-9, 7e-9, 7.1e-9, 19e-9, 19.1e-9, 31e-9])
    assert values == pytest.approx([0, 0.001, 0.001, 0.1, 0.1, 0.3, 0.3])


def test_block_ladders_rise():
    for ladder in (agreement.OUTPUT_LEVELS, agreement.DRIVER_OFFSETS_DB, agreement.CHAIN_OFFSETS_DB):
        assert all(later > earlier for earlier, later in zip(ladder, ladder[1:]))
    # the small-signal level stays 23 dB under the first compressed one
    assert agreement.OUTPUT_LEVELS[1] / agreement.OUTPUT_LEVELS[0] > 10 ** (23 / 20)
    assert agreement.OUTPUT_LEVELS[1] == pytest.approx(1.5e-3) and agreement.OUTPUT_LEVELS[-1] == pytest.approx(3.5e-3)


def test_every_hold_fits_the_settling_check():
    for hold in (agreement.SMALL_HOLD, agreement.OUTPUT_HOLD, agreement.DRIVER_HOLD, agreement.CHAIN_HOLD):
        assert hold - agreement.RAMP >= agreement.MINIMUM_HOLD >= agreement.GAP + agreement.WINDOW


# held levels

def tone_run(levels, hold=12e-9, drift=None, step=0.5e-12):
    """A stepped 60 GHz tone through a gain of 3, with an optional slow drift after each step."""
    time = np.arange(0.0, (len(levels) + 1) * hold, step)
    drive = np.zeros_like(time)
    gain = np.full_like(time, 3.0)
    for index, level in enumerate(levels, start=1):
        inside = (time >= index * hold + 0.1e-9) & (time < (index + 1) * hold)
        drive[inside] = level
        if drift is not None:
            since = time[inside] - index * hold
            gain[inside] *= 1 + drift * np.exp(-since / 20e-9)
    output = gain * drive * np.sin(2 * math.pi * 60e9 * time)
    return time, drive, output


def test_held_reads_the_amplitude_of_each_level():
    levels = [0.01, 0.05, 0.2]
    time, drive, output = tone_run(levels)
    held = agreement.held(time, drive, [output], len(levels))
    assert [amplitude for amplitude, _, _ in held] == pytest.approx(levels)
    assert [abs(values[0]) for _, values, _ in held] == pytest.approx([3 * level for level in levels], rel=1e-3)
    assert all(abs(drift) < 0.002 for _, _, drift in held)


def test_held_measures_a_slow_drift():
    # a 4% gain error decaying over 20 ns falls from 2.8% to 2.2% in the last 5 ns of a hold
    time, drive, output = tone_run([0.01, 0.05], drift=0.04)
    held = agreement.held(time, drive, [output], 2)
    expected = 20 * math.log10((1 + 0.04 * math.exp(-11.9 / 20)) / (1 + 0.04 * math.exp(-6.9 / 20)))
    assert [drift for _, _, drift in held] == pytest.approx([expected, expected], abs=0.003)


def test_held_reads_a_short_small_signal_level():
    # the staircase as a block run drives it: 7 ns of small signal, then 12 ns levels
    levels = [0.001, 0.05, 0.2]
    points, stop = agreement.staircase(levels, 12e-9, agreement.SMALL_HOLD)
    times, values = staircase_points(points)
    time = np.arange(0.0, float(stop), 0.5e-12)
    drive = np.interp(time, times, values)
    output = 3.0 * drive * np.sin(2 * math.pi * 60e9 * time)
    held = agreement.held(time, drive, [output], len(levels))
    assert [amplitude for amplitude, _, _ in held] == pytest.approx(levels)
    assert [abs(values[0]) for _, values, _ in held] == pytest.approx([3 * level for level in levels], rel=1e-3)


def test_held_fails_on_a_missing_level():
    time, drive, output = tone_run([0.01, 0.05])
    with pytest.raises(agreement.AgreementError, match="2 levels were held, the run drives 3"):
        agreement.held(time, drive, [output], 3)


def limiter_levels(drifts):
    """Held levels of a tanh stage from small signal to 4 dB of compression, with given drifts."""
    inputs = 0.1 / 7.0 * 10 ** (np.arange(-30.0, 9.0, 1.5) / 20)
    outputs = fit.limited(7.0 * inputs, 0.1, 1.5).astype(complex)
    levels = [(2 * value, [output], drift) for value, output, drift in zip(inputs, outputs, drifts)]
    return levels, inputs, outputs


def test_fit_levels_accepts_a_drift_past_the_window():
    _, inputs, outputs = limiter_levels(np.zeros(26))
    loss = 20 * np.log10(7.0 * inputs / np.abs(outputs))
    drifts = np.where(loss > fit.WINDOW_DB[1], 0.05, 0.0)
    assert drifts.any()
    levels, inputs, outputs = limiter_levels(drifts)
    fitted = agreement.fit_levels(levels, inputs, outputs)
    assert fitted.saturation == pytest.approx(0.1, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_levels_fails_on_a_drift_inside_the_window(sign):
    _, inputs, outputs = limiter_levels(np.zeros(26))
    loss = 20 * np.log10(7.0 * inputs / np.abs(outputs))
    drifts = np.where((loss > 0.5) & (loss < 1.0), sign * 0.03, 0.0)
    assert drifts.any()
    levels, inputs, outputs = limiter_levels(drifts)
    with pytest.raises(agreement.AgreementError, match="did not settle"):
        agreement.fit_levels(levels, inputs, outputs)


# stages across the band

def test_at_frequency_scales_the_gain_by_the_resonator():
    shape = fit.BandPass(center_frequency=62e9, quality_factor=4.0, peak_gain=10.0, residual_db=0.0)
    stage = fit.Limiter(small_signal_gain=8.0, small_signal_phase=0.0, saturation=1.0, sharpness=1.5,
                        am_pm=0.0, residual_db=0.0, levels_used=5)
    at_peak = agreement.at_frequency(shape, stage, 62e9)
    expected = 8.0 / float(fit.normalised_band_pass(60e9, 62e9, 4.0))
    assert at_peak.small_signal_gain == pytest.approx(expected, rel=1e-12)
    assert agreement.at_frequency(shape, stage, 60e9).small_signal_gain == pytest.approx(8.0, rel=1e-12)
    low, high = (agreement.at_frequency(shape, stage, value).small_signal_gain for value in (57e9, 64e9))
    assert low < 8.0 < at_peak.small_signal_gain and high < at_peak.small_signal_gain
    assert at_peak.saturation == stage.saturation and at_peak.sharpness == stage.sharpness


# band edges

def power_law_stage(saturation, sharpness, share, exponent, gain, curvature=0.0):
    """Levels of a limiter whose saturation scales as exp(k x + c x^2), x the law's
    detune from 60 GHz (fit.law_detune)."""
    def levels(amplitudes, frequency):
        inputs = np.asarray(amplitudes, dtype=float)
        detune = fit.law_detune(frequency, 60e9)
        limit = saturation * np.exp(exponent * detune + curvature * detune ** 2)
        outputs = fit.limited(gain * inputs, limit, sharpness, share).astype(complex)
        return [(value, [output], 0.0) for value, output in zip(inputs, outputs)], inputs, outputs
    return levels


@pytest.mark.parametrize("driver_law", [(1.0, 0.0), (8.2, 38.0)])
def test_learn_saturation_recovers_each_stage_law(monkeypatch, driver_law):
    # (8.2, 38): a driver whose saturation falls below 60 GHz and rises above
    # it, near the law fitted to the driver at slow_hot
    driver_levels = power_law_stage(0.1, 3.7, 0.7, *driver_law[:1], 7.0, curvature=driver_law[1])
    output_levels = power_law_stage(1.2, 1.5, 0.0, -2.0, 8.7)
    ladder = 0.1 / 7.0 * 10 ** (np.arange(-30.0, 12.0, 1.0) / 20)
    base = 1.2 / 8.7 * 10 ** (np.arange(-30.0, 6.0, 0.75) / 20)
    frequency = np.linspace(40e9, 80e9, 41)
    monkeypatch.setattr(agreement, "output_ac", lambda corner: (frequency, None, 400.0e-3 + 0j * frequency))
    monkeypatch.setattr(agreement, "output_levels",
                        lambda corner, currents, value: output_levels(base, value))
    monkeypatch.setattr(agreement, "driver_levels",
                        lambda corner, stage, limiter, value, own=None: driver_levels(ladder, value))
    shape = fit.BandPass(center_frequency=60e9, quality_factor=4.0, peak_gain=8.0, residual_db=0.0)
    driver = (shape, fit.limiter(*driver_levels(ladder, 60e9)[1:]))
    output = (shape, fit.limiter(*output_levels(base, 60e9)[1:]))
    learned = agreement.learn_saturation(None, driver, output, [57e9, 60e9, 64e9])
    assert learned["driver"][0] == pytest.approx(driver_law[0], abs=0.1)
    assert learned["driver"][1] == pytest.approx(driver_law[1], abs=2.0)
    assert learned["output"][0] == pytest.approx(-2.0, abs=0.05)
    assert learned["output"][1] == pytest.approx(0.0, abs=2.0)
    # two edges: the law passes both, and each stage's fitted saturations are handed back
    assert learned["output"][2] < 0.02
    assert sorted(learned["driver"][3]) == [57e9, 64e9]
    assert learned["driver"][4] == [] and learned["output"][4] == []
    figures = agreement.law_figures(learned)
    assert figures["driver_model_saturation_curvature"] == learned["driver"][1]
    assert figures["output_model_saturation_64ghz_v"] == learned["output"][3][64e9]


def test_edge_ladder_reaches_the_window_of_a_nearly_linear_driver():
    # a driver that compresses only 0.16 dB at 4 dB over the chain's 1 dB point,
    # as at 64 GHz at slow_hot: the ladder must put three levels into its window
    own = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=0.1, sharpness=3.7,
                      am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.69)
    low = agreement.compression_input_dbm(own, 0.2)
    high = agreement.compression_input_dbm(own, 1.5)
    centre = low - 12.0
    powers = agreement.driver_ladder(centre, own)
    assert powers[0] == pytest.approx(low - 1.0) and powers[-1] == pytest.approx(high + 1.0)
    inside = [power for power in powers if low <= power <= high]
    assert len(inside) >= 3
    assert all(0 < later - earlier <= agreement.EDGE_STEP_DB + 1e-9 for earlier, later in zip(powers, powers[1:]))


def test_edge_ladder_keeps_the_chain_ladder_where_the_window_lies_inside_it():
    own = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=0.1, sharpness=3.7,
                      am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.69)
    centre = agreement.compression_input_dbm(own, 0.5)
    powers = agreement.driver_ladder(centre, own)
    assert powers[0] == pytest.approx(min(centre - 3.0, agreement.compression_input_dbm(own, 0.2) - 1.0))
    assert agreement.driver_ladder(centre) == [centre + offset for offset in agreement.DRIVER_OFFSETS_DB
                                               if offset >= agreement.DRIVER_FIRST_OFFSET_DB]
    # at 60 GHz too the ladder ends at the rated input
    high = agreement.driver_ladder(agreement.RATED_INPUT_DBM)
    assert high[-1] == pytest.approx(agreement.RATED_INPUT_DBM) and len(high) == len(agreement.DRIVER_OFFSETS_DB)


def test_edge_ladder_stops_at_the_rated_input():
    # a driver whose own window lies above the rated input, as in the short
    # range at 64 GHz at tt: the ladder ends at the rated input and keeps its span
    own = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=3.0, sharpness=3.7,
                      am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.69)
    assert agreement.compression_input_dbm(own, 0.2) > agreement.RATED_INPUT_DBM
    centre = agreement.RATED_INPUT_DBM - 2.0
    powers = agreement.driver_ladder(centre, own)
    assert powers[-1] == pytest.approx(agreement.RATED_INPUT_DBM)
    assert powers[-1] - powers[0] >= agreement.DRIVER_OFFSETS_DB[-1] - agreement.DRIVER_OFFSETS_DB[0] - 1e-9
    assert len(powers) >= len(agreement.DRIVER_OFFSETS_DB)


def limiter_driver_run(stage):
    """A stand-in for driver_run: the driver as a fitted limiter, one call a run."""
    calls = []

    def run(corner, powers, frequency, name):
        calls.append((list(powers), name))
        inputs = np.array([agreement.emf(power) / 2.0 for power in powers])
        outputs = fit.limited(stage.small_signal_gain * inputs, stage.saturation, stage.sharpness,
                              stage.linear_share).astype(complex)
        return [(2 * value, [output], 0.0) for value, output in zip(inputs, outputs)], inputs, outputs
    return run, calls


@pytest.mark.parametrize("offset_db, runs", [(-12.0, ["driver_tran", "driver_tran_more"]),
                                              (-5.0, ["driver_tran"]),
                                              (0.5, ["driver_tran", "driver_tran_below"])])
def test_driver_block_steps_on_where_its_window_is_short(monkeypatch, offset_db, runs):
    stage = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=0.1, sharpness=2.0,
                        am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.5)
    run, calls = limiter_driver_run(stage)
    monkeypatch.setattr(agreement, "driver_run", run)
    low = agreement.compression_input_dbm(stage, 0.2)
    # a chain whose 1 dB point lies offset_db from the driver's own 0.2 dB point
    linear = stage._replace(saturation=1e12)
    centre_amplitude = agreement.emf(low + offset_db) / 2.0
    output = fit.Limiter(small_signal_gain=1.0, small_signal_phase=0.0,
                         saturation=linear.small_signal_gain * centre_amplitude * 1.9, sharpness=2.0, am_pm=0.0,
                         residual_db=0.0, levels_used=5)
    levels, inputs, outputs = agreement.driver_levels(None, linear, output)
    assert [name for _, name in calls] == runs
    assert agreement.in_window(inputs, outputs) >= 3
    assert np.all(np.diff(inputs) > 0)
    assert len(levels) == len(inputs) == len(outputs)
    compressed = fit.compression_db(inputs, outputs)
    if "driver_tran_more" in runs:
        assert calls[1][0][1] == pytest.approx(calls[0][0][-1] + agreement.EDGE_STEP_DB)
    if "driver_tran_below" in runs:
        # the levels under the first run's lowest one, down to the full ladder's foot
        assert calls[1][0][1:] == pytest.approx([calls[0][0][1] + offset - agreement.DRIVER_FIRST_OFFSET_DB
                                                 for offset in agreement.DRIVER_OFFSETS_DB
                                                 if offset < agreement.DRIVER_FIRST_OFFSET_DB])
    else:
        # the first run's lowest level lies under the window
        assert compressed[1] < fit.WINDOW_DB[0]


def test_driver_block_steps_on_no_further_than_the_rated_input(monkeypatch):
    # a driver that hardly compresses below the rated input: the second run
    # stops there, and the levels left short of the window are handed back
    stage = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=3.0, sharpness=2.0,
                        am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.5)
    run, calls = limiter_driver_run(stage)
    monkeypatch.setattr(agreement, "driver_run", run)
    linear = stage._replace(saturation=1e12)
    centre_amplitude = agreement.emf(agreement.RATED_INPUT_DBM - 8.0) / 2.0
    output = fit.Limiter(small_signal_gain=1.0, small_signal_phase=0.0,
                         saturation=linear.small_signal_gain * centre_amplitude * 1.9, sharpness=2.0, am_pm=0.0,
                         residual_db=0.0, levels_used=5)
    levels, inputs, outputs = agreement.driver_levels(None, linear, output)
    assert agreement.in_window(inputs, outputs) < 3
    assert all(power <= agreement.RATED_INPUT_DBM + 1e-9 for powers, _ in calls for power in powers)


def edge_levels(saturation, top_dbm):
    """Held levels of the driver's form at a band edge, up to top_dbm available."""
    form = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=0.1, sharpness=2.0,
                       am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.5)
    powers = [agreement.SMALL_SIGNAL_DBM] + list(np.arange(top_dbm - 10.5, top_dbm + 0.01, 1.5))
    inputs = np.array([agreement.emf(power) / 2.0 for power in powers])
    outputs = fit.limited(7.0 * inputs, saturation, form.sharpness, form.linear_share).astype(complex)
    return [(2 * value, [output], 0.0) for value, output in zip(inputs, outputs)], inputs, outputs, form


def test_edge_saturation_is_fitted_where_the_window_is_reached():
    levels, inputs, outputs, form = edge_levels(0.1, -24.0)
    assert agreement.in_window(inputs, outputs) >= 3
    saturation, bound = agreement.edge_saturation(levels, inputs, outputs, form)
    assert not bound
    assert saturation == pytest.approx(0.1, rel=0.02)


def test_edge_saturation_short_of_the_window_is_the_least_the_run_allows():
    # at the rated input the driver compresses under 0.2 dB: the saturation is
    # the one at which the form compresses 0.2 dB at the top level, under the true one
    levels, inputs, outputs, form = edge_levels(2.0, agreement.RATED_INPUT_DBM)
    top_loss = fit.compression_db(inputs, outputs)[-1]
    assert top_loss < fit.WINDOW_DB[0]
    saturation, bound = agreement.edge_saturation(levels, inputs, outputs, form)
    assert bound and saturation < 2.0
    model = fit.limited(7.0 * inputs[-1], saturation, form.sharpness, form.linear_share)
    assert 20 * np.log10(7.0 * inputs[-1] / model) == pytest.approx(fit.WINDOW_DB[0], abs=0.01)


def test_edge_saturation_with_two_levels_in_the_window_takes_the_top_level():
    form = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=0.1, sharpness=2.0,
                       am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.5)
    powers = [agreement.SMALL_SIGNAL_DBM] + [agreement.compression_input_dbm(form, loss)
                                             for loss in (0.05, 0.1, 0.4, 0.8)]
    inputs = np.array([agreement.emf(power) / 2.0 for power in powers])
    outputs = fit.limited(7.0 * inputs, 0.1, form.sharpness, form.linear_share).astype(complex)
    levels = [(2 * value, [output], 0.0) for value, output in zip(inputs, outputs)]
    assert agreement.in_window(inputs, outputs) == 2
    saturation, bound = agreement.edge_saturation(levels, inputs, outputs, form)
    assert bound and saturation == pytest.approx(0.1, rel=0.01)


def test_compression_point_of_a_stage_with_a_high_floor_is_none():
    floor = fit.Limiter(small_signal_gain=7.0, small_signal_phase=0.0, saturation=0.1, sharpness=2.0,
                        am_pm=0.0, residual_db=0.0, levels_used=5, linear_share=0.9)
    assert agreement.compression_input_dbm(floor, 0.2) is not None
    assert agreement.compression_input_dbm(floor, 1.5) is None


def test_at_frequency_moves_the_saturation_by_its_law():
    shape = fit.BandPass(center_frequency=60e9, quality_factor=4.0, peak_gain=10.0, residual_db=0.0)
    stage = fit.Limiter(small_signal_gain=8.0, small_signal_phase=0.0, saturation=1.2, sharpness=1.5,
                        am_pm=0.0, residual_db=0.0, levels_used=5)
    # a power law, read through the law's limited detune (within 0.2 % in the band)
    assert agreement.at_frequency(shape, stage, 64e9, (-2.0, 0.0)).saturation == pytest.approx(
        1.2 * (64 / 60) ** -2, rel=2e-3)
    assert agreement.at_frequency(shape, stage, 57e9, (-2.0, 0.0)).saturation == pytest.approx(
        1.2 * (57 / 60) ** -2, rel=2e-3)
    # with a curvature: the saturation rises to both sides
    curved = [agreement.at_frequency(shape, stage, value, (1.0, 60.0)).saturation for value in (57e9, 64e9)]
    assert min(curved) > 1.2
    assert agreement.at_frequency(shape, stage, 64e9).saturation == 1.2


def test_band_edge_figures_of_known_points():
    figures = agreement.band_edge_figures([(57.0, 7.25, 7.75), (64.0, 6.40, 6.10)])
    assert figures["model_op1db_57ghz_dbm"] == 7.25
    assert figures["transistor_op1db_64ghz_dbm"] == 6.10
    assert figures["band_edge_error_57ghz_db"] == pytest.approx(0.5)
    assert figures["band_edge_error_64ghz_db"] == pytest.approx(0.3)
    assert figures["band_edge_error_max_db"] == pytest.approx(0.5)


@pytest.mark.parametrize("points", [
    [(57.0, 8.0, 8.2), (64.0, 6.0, 7.1)],
    [(57.0, 8.0, 9.1), (64.0, 6.0, 6.2)],
    [(57.0, 9.1, 8.0), (64.0, 6.2, 6.0)],
])
def test_band_edge_error_takes_the_largest_miss_either_way(points):
    assert agreement.band_edge_figures(points)["band_edge_error_max_db"] == pytest.approx(1.1)
    assert agreement.band_edge_figures(points[::-1])["band_edge_error_max_db"] == pytest.approx(1.1)


@pytest.mark.parametrize("points, message", [
    ([], "no band-edge frequency"),
    ([(57.0, 7.0, 7.1), (57.0, 7.0, 7.2)], "given twice"),
    ([(57.0, float("nan"), 7.1)], "not finite"),
    ([(64.0, 7.0, float("-inf"))], "not finite"),
])
def test_band_edge_figures_with_bad_points_fail(points, message):
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.band_edge_figures(points)


def chain_values(**values):
    return dict(header="header.spice", netlist="cells.spice", root="ROOT", dir="DIR", range_level="0",
                drive="0 0", stop="1e-09", **values)


def test_chain_deck_takes_its_drive_frequency_and_name():
    template = string.Template((ROOT / "benches" / "model" / "chain.sp").read_text())
    deck = template.substitute(chain_values(name="chain_64ghz", frequency="6.4e+10"))
    assert "sin(2*3.141592653589793*6.4e+10*time)" in deck
    assert "write DIR/chain_64ghz.raw" in deck
    assert "60e9" not in deck


def test_chain_deck_without_a_frequency_fails():
    template = string.Template((ROOT / "benches" / "model" / "chain.sp").read_text())
    with pytest.raises(KeyError, match="frequency"):
        template.substitute(chain_values(name="chain"))


@pytest.mark.parametrize("arguments", [
    ["--band-edges", "57", "64", "--band-sweep", "57"],
    ["--band-edges", "57", "57"],
    ["--band-edges", "40"],
    ["--band-edges"],
    ["--band-edges", "57"],
    ["--band-edges", "57", "60"],
])
def test_main_refuses_bad_band_edges(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        agreement.main(arguments)
    assert stop.value.code == 2


# environment

def test_corner_without_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VRANGE"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(agreement.AgreementError, match="SIGNOFF_HEADER is not set"):
        agreement.Corner(tmp_path, "long")


def test_short_range_needs_the_range_level(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.delenv("SIGNOFF_VRANGE", raising=False)
    assert agreement.Corner(tmp_path, "long").values["range_level"] == "0"
    with pytest.raises(agreement.AgreementError, match="SIGNOFF_VRANGE"):
        agreement.Corner(tmp_path, "short")
    monkeypatch.setenv("SIGNOFF_VRANGE", "1.2")
    assert agreement.Corner(tmp_path, "short").values["range_level"] == "1.2"


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main(["--range", "long"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
