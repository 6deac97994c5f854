import importlib.util
import math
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


def test_staircase_holds_each_level_in_turn():
    points, stop = agreement.staircase([0.1, 0.3], 12e-9)
    assert stop == "3.6e-08"
    pairs = [float(value) for value in points.replace("+", " ").split()]
    times, values = pairs[0::2], pairs[1::2]
    assert times == pytest.approx([0, 12e-9, 12.1e-9, 24e-9, 24.1e-9, 36e-9])
    assert values == pytest.approx([0, 0, 0.1, 0.1, 0.3, 0.3])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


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
