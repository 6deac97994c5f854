import math

import numpy as np
import pytest
from scipy import integrate, optimize

from measure import compression

FREQUENCY = 60e9
LOAD = 50.0
SOURCE = 50.0


def tanh_1db_input():
    """Normalised drive x at which a tanh limiter's fundamental gain is down 1 dB."""
    def gain(x):
        value, _ = integrate.quad(lambda theta: math.tanh(x * math.sin(theta)) * math.sin(theta),
                                  0.0, math.pi)
        return 2.0 * value / (math.pi * x)
    return optimize.brentq(lambda x: gain(x) - 10 ** (-1 / 20), 0.1, 5.0)


def stepped_run(levels_dbm, hold, small_gain, saturation, tau=None, droop=0.0,
                idle=5e-9, ramp=100e-12, step=0.5e-12, seed=1):
    """A synthetic bench run: tanh limiter, optional gain drift after every step."""
    rng = np.random.default_rng(seed)
    amplitudes = [0.0] + [2 * math.sqrt(2 * SOURCE * 1e-3 * 10 ** (p / 10)) for p in levels_dbm]
    edges = [0.0]
    for index in range(len(amplitudes)):
        edges.append(edges[-1] + (idle if index == 0 else hold))
    total = edges[-1]
    jitter = step * (1 + 0.2 * rng.uniform(-1, 1, int(total / step * 1.2)))
    time = np.concatenate([[0.0], np.cumsum(jitter)])
    time = time[time <= total]
    drive = np.zeros_like(time)
    gain = np.full_like(time, small_gain)
    for index, amplitude in enumerate(amplitudes):
        start, stop = edges[index], edges[index + 1]
        previous = amplitudes[index - 1] if index else 0.0
        inside = (time >= start) & (time < stop)
        rising = np.clip((time[inside] - start) / ramp, 0, 1)
        drive[inside] = previous + (amplitude - previous) * rising
        if tau and index:
            gain[inside] = small_gain * (1 - droop * np.exp(-(time[inside] - start) / tau))
    drive[time >= total] = amplitudes[-1]
    tone = np.sin(2 * math.pi * FREQUENCY * time)
    across_input = drive / 2 * tone
    output = saturation * np.tanh(gain * across_input / saturation)
    return time, output, drive


def expected_op1db(small_gain, saturation):
    x = tanh_1db_input()
    output_peak = saturation * x * 10 ** (-1 / 20)
    return 10 * math.log10(output_peak ** 2 / (2 * LOAD) / 1e-3)


LEVELS = [-50, -30, -27, -25, -24, -23, -22, -21, -20, -19, -17]


def test_tanh_limiter_known_1db_point():
    small_gain, saturation = 20.0, 0.7
    time, output, drive = stepped_run(LEVELS, 4e-9, small_gain, saturation)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9)
    assert figures["gain_ss_db"] == pytest.approx(20 * math.log10(small_gain), abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(expected_op1db(small_gain, saturation), abs=0.1)


def test_small_signal_gain_is_transducer_gain():
    # with a 50 ohm source into a 50 ohm input, the voltage across the input is half the EMF
    time, output, drive = stepped_run(LEVELS, 4e-9, 10.0, 0.5)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9)
    # Pout/Pav = (10 * E/2)^2 / (2 R) / (E^2 / (8 R)) = 100
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=0.02)


def test_settling_limiter_returns_settled_op1db():
    small_gain, saturation = 20.0, 0.7
    levels = [-50, -26, -24, -23, -22, -21, -19]
    time, output, drive = stepped_run(levels, 100e-9, small_gain, saturation,
                                      tau=20e-9, droop=0.109)
    figures = compression.analyse(time, output, drive, hold=20e-9)
    assert figures["op1db_dbm"] == pytest.approx(expected_op1db(small_gain, saturation), abs=0.1)


def test_settling_limiter_with_short_hold_fails():
    levels = [-50, -26, -24, -23, -22, -21, -19]
    time, output, drive = stepped_run(levels, 25e-9, 20.0, 0.7, tau=20e-9, droop=0.109)
    with pytest.raises(compression.CompressionError, match="did not settle"):
        compression.analyse(time, output, drive, hold=20e-9)


def drifting_levels(drifting_from):
    """Tanh run whose output still drifts during every level from drifting_from on."""
    levels = [-50, -30, -27, -25, -24, -23, -22, -21, -20, -19, -17, -15, -13]
    hold = 25e-9
    time, output, drive = stepped_run(levels, hold, 20.0, 0.7)
    for index in range(drifting_from, len(levels)):
        start = 5e-9 + index * hold
        inside = (time >= start) & (time < start + hold)
        output[inside] *= 1 - 0.05 * np.exp(-(time[inside] - start) / 20e-9)
    return time, output, drive


def test_drift_past_the_1db_point_is_only_flagged(capsys):
    # the 1 dB point of this run lies between -23 and -22 dBm in (levels 5 and 6)
    time, output, drive = drifting_levels(7)
    figures = compression.analyse(time, output, drive, hold=20e-9)
    assert figures["op1db_dbm"] == pytest.approx(expected_op1db(20.0, 0.7), abs=0.1)
    compression.print_figures(figures)
    assert capsys.readouterr().out.count("not settled") == 6


def test_drift_at_the_level_past_the_1db_point_fails():
    time, output, drive = drifting_levels(6)
    with pytest.raises(compression.CompressionError, match="did not settle"):
        compression.analyse(time, output, drive, hold=20e-9)


def test_levels_exactly_2db_apart_are_accepted():
    # the spacing is read back from simulated amplitudes, so 2 dB steps come out
    # a few parts in 1e9 over 2.0 and must still pass
    levels = [-50] + [-30 + 2.00000001 * step for step in range(7)]
    time, output, drive = stepped_run(levels, 4e-9, 20.0, 0.7)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9)
    assert figures["op1db_dbm"] == pytest.approx(expected_op1db(20.0, 0.7), abs=0.15)


def test_sparse_levels_near_compression_fail():
    time, output, drive = stepped_run([-50, -30, -14, -12], 4e-9, 20.0, 0.7)
    with pytest.raises(compression.CompressionError, match="apart"):
        compression.analyse(time, output, drive, hold=3e-9, gap=2e-9)


def test_no_compression_fails():
    time, output, drive = stepped_run([-40, -38, -36, -34], 4e-9, 10.0, 100.0)
    with pytest.raises(compression.CompressionError, match="never fell"):
        compression.analyse(time, output, drive, hold=3e-9, gap=2e-9)


def test_truncated_run_fails():
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7)
    keep = time < 30e-9
    with pytest.raises(compression.CompressionError, match="driven levels"):
        compression.analyse(time[keep], output[keep], drive[keep], hold=3e-9, gap=2e-9,
                            expected_levels=len(LEVELS))


@pytest.mark.parametrize("rising", [True, False])
def test_supply_power_takes_the_largest_up_to_op1db(rising):
    # class AB draws more with drive, class A can draw less: either way the figure
    # is the largest from no drive up to the 1 dB point, and nothing beyond it
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7)
    slope = 0.01 if rising else -0.01
    supply = 0.05 + slope * drive / drive.max()
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9, supply_power=supply)
    compressed = [level["pin"] for level in figures["levels"]
                  if level["gain"] <= figures["gain_ss_db"] - 1]
    if rising:
        at_1db = 0.05 + 0.01 * 2 * math.sqrt(2 * SOURCE * 1e-3 * 10 ** (figures["ip1db_dbm"] / 10)) / drive.max()
        first_compressed = 0.05 + 0.01 * 2 * math.sqrt(2 * SOURCE * 1e-3 * 10 ** (compressed[0] / 10)) / drive.max()
        assert figures["supply_mw"] == pytest.approx(at_1db * 1e3, abs=0.02)
        assert figures["supply_mw"] < first_compressed * 1e3
    else:
        assert figures["supply_mw"] == pytest.approx(50.0, abs=1e-6)


def test_supply_power_of_wrong_sign_fails():
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7)
    with pytest.raises(compression.CompressionError, match="not positive"):
        compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                            supply_power=np.full_like(time, -0.05))


def expected_pae(small_gain, saturation, supply_mw):
    output = 10 ** (expected_op1db(small_gain, saturation) / 10)
    available = output / (small_gain ** 2 * 10 ** (-1 / 10))
    return 100 * (output - available) / supply_mw


# At a gain of 2 the input takes almost a third of the output power, so
# leaving it out, or adding it, also misses by far more than the bound.
@pytest.mark.parametrize("small_gain, saturation", [(20.0, 0.7), (2.0, 0.07)])
def test_pae_of_a_tanh_limiter_at_known_supply(small_gain, saturation):
    time, output, drive = stepped_run(LEVELS, 4e-9, small_gain, saturation)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                                  supply_power=np.full_like(time, 0.05))
    assert figures["pae_percent"] == pytest.approx(expected_pae(small_gain, saturation, 50.0), rel=0.005)


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_pae_takes_the_supply_power_at_op1db(slope):
    # The supply follows the drive amplitude, so neither the largest mean nor
    # a neighbouring level's may stand in for it. This limiter puts the 1 dB
    # point halfway between the -23 and -22 dBm levels.
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.665)
    supply = 0.05 + slope * drive / drive.max()
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9, supply_power=supply)
    assert -22.7 < figures["ip1db_dbm"] < -22.3
    amplitude = 2 * math.sqrt(2 * SOURCE * 1e-3 * 10 ** (figures["ip1db_dbm"] / 10))
    at_1db = 1e3 * (0.05 + slope * amplitude / drive.max())
    assert figures["pae_percent"] == pytest.approx(expected_pae(20.0, 0.665, at_1db), rel=0.005)


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_each_level_has_its_supply_and_pae(slope):
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.665)
    supply = 0.05 + slope * drive / drive.max()
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9, supply_power=supply)
    for level in figures["levels"]:
        expected_supply = 1e3 * (0.05 + slope * level["amplitude"] / drive.max())
        assert level["supply_mw"] == pytest.approx(expected_supply, rel=1e-6)
        added = 10 ** (level["pout"] / 10) - 10 ** (level["pin"] / 10)
        assert level["pae"] == pytest.approx(100 * added / expected_supply, rel=1e-6)


def test_level_lines_print_supply_and_pae(capsys):
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.665)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                                  supply_power=np.full_like(time, 0.05))
    compression.print_figures(figures)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("# level")]
    assert len(lines) == len(figures["levels"])
    assert all("supply  50.00 mW, PAE" in line for line in lines)


def test_no_pae_without_supply_power():
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9)
    assert "pae_percent" not in figures and "supply_mw" not in figures
    assert not any("pae" in level for level in figures["levels"])


@pytest.mark.parametrize("order", [1, -1])
def test_peaks_take_the_maximum_either_way(order):
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7)
    first = 2.0 + 0.5 * np.sin(2 * math.pi * FREQUENCY * time)
    second = 2.0 + order * 0.8 * np.sin(2 * math.pi * FREQUENCY * time)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                                  peaks={"first": first, "second": second})
    assert figures["first"] == pytest.approx(2.5, abs=0.01)
    assert figures["second"] == pytest.approx(2.8, abs=0.01)


def test_swing_reads_the_fundamental_at_op1db():
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                                  swings={"echo": output})
    expected_peak = math.sqrt(2 * LOAD * 1e-3 * 10 ** (figures["op1db_dbm"] / 10))
    assert figures["echo"] == pytest.approx(expected_peak, rel=0.02)


def test_stage_compression_of_a_tanh_driver_into_a_hard_clipper():
    # A tanh driver that is 0.5 dB down at the chain's 1 dB point, into a
    # clipper that takes the other 0.5 dB: the driver's own figure must
    # read 0.5 dB, and a linear stage in front must read 0.
    driver_gain, driver_saturation = 6.0, 0.35
    x_half = optimize.brentq(lambda x: 20 * math.log10(tanh_gain(x)) + 0.5, 0.05, 5.0)
    levels = [-50] + [-36 + 0.5 * index for index in range(40)]
    time, _, drive = stepped_run(levels, 4e-9, 1.0, 1.0)
    tone = np.sin(2 * math.pi * FREQUENCY * time)
    across = drive / 2 * tone
    driver = driver_saturation * np.tanh(driver_gain * across / driver_saturation)
    clip_level = driver_saturation * x_half * 10 ** (-0.5 / 20) * clipper_threshold_for(0.5)
    output = 4.0 * np.clip(driver, -clip_level, clip_level)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                                  stages={"driver": driver, "linear": 2 * across})
    assert figures["linear_compression_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["driver_compression_db"] == pytest.approx(0.5, abs=0.1)


def tanh_gain(x):
    value, _ = integrate.quad(lambda theta: math.tanh(x * math.sin(theta)) * math.sin(theta), 0.0, math.pi)
    return 2.0 * value / (math.pi * x)


def clipper_gain(ratio):
    """Fundamental gain of a hard clipper driven to ratio times its threshold."""
    if ratio <= 1:
        return 1.0
    angle = math.asin(1 / ratio)
    return (2 / math.pi) * (angle + math.cos(angle) / ratio)


def clipper_threshold_for(loss_db):
    """Threshold, as a share of the drive peak, at which a hard clipper loses loss_db."""
    ratio = optimize.brentq(lambda r: 20 * math.log10(clipper_gain(r)) + loss_db, 1.0001, 10.0)
    return 1 / ratio


def test_stage_compression_fails_without_stage_output():
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7)
    with pytest.raises(compression.CompressionError, match="no output"):
        compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                            stages={"driver": np.zeros_like(output)})


def test_fundamental_of_known_tone():
    time = np.linspace(0, 2e-9, 20001)
    signal = 0.3 * np.cos(2 * math.pi * FREQUENCY * time + 0.4) + 0.1
    value = compression.fundamental(time, signal, FREQUENCY, 2e-9, 1e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-3)


def test_window_outside_data_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(compression.CompressionError, match="outside"):
        compression.fundamental(time, np.sin(time), FREQUENCY, 2e-9, 1e-9)


def test_one_window_of_idle_serves_as_no_drive():
    # a run that starts from its operating point idles for one window only:
    # its supply power still counts, and shifts are taken against it
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7, idle=1.5e-9)
    supply = 0.08 - 0.01 * drive / drive.max()
    base = 1.8 - 0.004 * (drive > 0)
    figures = compression.analyse(time, output, drive, hold=3e-9, gap=2e-9, supply_power=supply,
                                  shifts={"cb_shift_mv": base * 1e3})
    assert figures["supply_mw"] == pytest.approx(80.0, rel=1e-6)
    assert figures["cb_shift_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["op1db_dbm"] == pytest.approx(expected_op1db(20.0, 0.7), abs=0.1)


def test_idle_shorter_than_a_window_is_no_idle():
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.7, idle=0.5e-9)
    with pytest.raises(compression.CompressionError, match="no drive"):
        compression.analyse(time, output, drive, hold=3e-9, gap=2e-9,
                            shifts={"cb_shift_mv": np.full_like(time, 1800.0)})
