"""Stepped-drive compression figures from an ngspice transient.

The bench holds each drive level long enough for the bias to settle. We
read the fundamental of each level by a DFT over whole periods in two
windows near the end of the hold, reject the run if a level up to the first
one past the 1 dB point still drifts, and interpolate OP1dB at 1 dB below
the small-signal gain.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline


class CompressionError(ValueError):
    pass


def hold_segments(time, drive, minimum_hold):
    """Spans (start, end, amplitude) over which the drive amplitude stays constant."""
    if len(time) != len(drive) or len(time) < 3:
        raise CompressionError("time and drive vectors do not match")
    scale = max(float(np.max(np.abs(drive))), 1e-12)
    steady = np.abs(np.diff(drive)) <= 1e-6 * scale
    segments = []
    start = None
    for index, flat in enumerate(steady):
        if flat and start is None:
            start = index
        if (not flat or index == len(steady) - 1) and start is not None:
            stop = index + 1 if flat else index
            if time[stop] - time[start] >= minimum_hold:
                segments.append((float(time[start]), float(time[stop]), float(drive[start])))
            start = None
    if not segments:
        raise CompressionError("no drive level is held long enough")
    return segments


def fundamental(time, signal, frequency, stop, length):
    """Complex peak amplitude of the tone over whole periods ending at stop."""
    periods = int(math.floor(length * frequency + 1e-9))
    if periods < 1:
        raise CompressionError("window shorter than one period")
    start = stop - periods / frequency
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise CompressionError(
            f"window {start:.4g} to {stop:.4g} s lies outside the data "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    # a cubic spline keeps the interpolation loss well under 0.01 dB at 30
    # points a period, where straight lines lose about 0.03 dB
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop)) + 3, len(time))
    spline = CubicSpline(time[first:last], signal[first:last])
    samples = periods * 64
    grid = start + (np.arange(samples) + 0.5) * (stop - start) / samples
    values = spline(grid)
    return 2.0 * np.mean(values * np.exp(-2j * math.pi * frequency * grid))


def settled_fundamental(time, signal, frequency, stop, window, gap):
    """The fundamental at stop, and how far (dB) it moved from the window gap earlier."""
    late = fundamental(time, signal, frequency, stop, window)
    early = fundamental(time, signal, frequency, stop - gap, window)
    if abs(late) == 0 or abs(early) == 0:
        raise CompressionError(f"no output at the level held to {stop:.4g} s")
    return late, 20.0 * math.log10(abs(late) / abs(early))


def window_mean(time, signal, stop, length):
    mask = (time >= stop - length) & (time <= stop)
    if mask.sum() < 2:
        raise CompressionError("too few points in an averaging window")
    return float(np.trapezoid(signal[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def dbm(peak_volts, resistance):
    power = peak_volts ** 2 / (2.0 * resistance)
    if power <= 0:
        return -math.inf
    return 10.0 * math.log10(power / 1e-3)


def milliwatts(level_dbm):
    return 10.0 ** (level_dbm / 10.0)


def analyse(time, output, drive, frequency=60e9, load=50.0, source=50.0,
            hold=20e-9, window=1e-9, gap=5e-9, tolerance_db=0.02,
            supply_power=None, swings=None, peaks=None, shifts=None, means=None,
            stages=None, expected_levels=None):
    """Return the figures of a stepped compression run.

    drive is the open-circuit peak amplitude behind the source resistance,
    supply_power the instantaneous DC input power in watts (its largest mean
    up to OP1dB gives supply_mw, its mean at OP1dB the power-added
    efficiency pae_percent; each level gets its own mean as supply_mw and
    its own efficiency as pae), swings a dict of
    name -> differential signal whose fundamental is read at OP1dB, peaks a
    dict of name -> signal whose maximum is read at the first compressed
    level, means a dict of name -> signal averaged at that level, and shifts
    a dict of name -> signal whose mean at that level is compared with its
    value at no drive, and stages a dict of name -> the output of an inner
    stage, whose own compression at OP1dB is reported as NAME_compression_db
    (its gain from the drive at the first level against the gain at OP1dB).
    """
    # A run that starts from its operating point needs only one averaging
    # window of idle before the drive, while a driven level must last the hold.
    segments = hold_segments(time, drive, min(hold, window))
    driven = [segment for segment in segments if segment[2] > 0 and segment[1] - segment[0] >= hold]
    idle = [segment for segment in segments if segment[2] == 0]
    if len(driven) < 3:
        raise CompressionError(f"only {len(driven)} driven levels were held")
    if expected_levels is not None and len(driven) != expected_levels:
        raise CompressionError(
            f"{len(driven)} driven levels were held, the bench drives {expected_levels}")

    levels = []
    for start, end, amplitude in driven:
        late, drift = settled_fundamental(time, output, frequency, end, window, gap)
        late = abs(late)
        available = dbm(amplitude / 2.0, source)
        delivered = dbm(late, load)
        levels.append({"end": end, "pin": available, "pout": delivered,
                       "gain": delivered - available, "amplitude": amplitude,
                       "settled": abs(drift) <= tolerance_db, "drift": drift})
    if any(b["pin"] <= a["pin"] for a, b in zip(levels, levels[1:])):
        raise CompressionError("drive levels must rise")

    gain_small = levels[0]["gain"]
    target = gain_small - 1.0
    crossing = None
    for below, above in zip(levels, levels[1:]):
        if below["gain"] > target >= above["gain"]:
            share = (below["gain"] - target) / (below["gain"] - above["gain"])
            crossing = (below, above, share)
            break
    if crossing is None:
        raise CompressionError(
            f"gain never fell 1 dB below {gain_small:.2f} dB "
            f"(last level {levels[-1]['gain']:.2f} dB at {levels[-1]['pin']:.1f} dBm in)")
    below, above, share = crossing

    # Every level up to the first one past the 1 dB point feeds a figure and
    # must have settled. Deeper levels feed none, so they are only flagged.
    for level in levels[:levels.index(above) + 1]:
        if not level["settled"]:
            raise CompressionError(
                f"level held to {level['end'] * 1e9:.1f} ns did not settle: output moved "
                f"{level['drift']:+.3f} dB in {gap * 1e9:g} ns")
    if above["pin"] - below["pin"] > 2.0 + 1e-6:
        raise CompressionError(
            f"levels around the 1 dB point are {above['pin'] - below['pin']:.1f} dB apart; "
            "the bench must step them 2 dB or closer")
    pin_1db = below["pin"] + share * (above["pin"] - below["pin"])
    figures = {
        "gain_ss_db": gain_small,
        "op1db_dbm": pin_1db + target,
        "ip1db_dbm": pin_1db,
    }

    compressed_end = above["end"]
    if supply_power is not None:
        def mean_at(end):
            return window_mean(time, supply_power, end, window)

        candidates = [mean_at(end) for _, end, _ in idle]
        candidates += [mean_at(level["end"]) for level in levels if level["pin"] <= below["pin"]]
        low, high = mean_at(below["end"]), mean_at(above["end"])
        at_1db = low + share * (high - low)
        candidates.append(at_1db)
        if min(candidates) <= 0:
            raise CompressionError("supply power is not positive")
        figures["supply_mw"] = max(candidates) * 1e3

        # power-added efficiency at OP1dB, and at each level for the curve
        added = milliwatts(figures["op1db_dbm"]) - milliwatts(pin_1db)
        figures["pae_percent"] = 100.0 * added / (at_1db * 1e3)
        for level in levels:
            level["supply_mw"] = mean_at(level["end"]) * 1e3
            level["pae"] = 100.0 * (milliwatts(level["pout"]) - milliwatts(level["pin"])) / level["supply_mw"]
    for name, signal in (swings or {}).items():
        low = abs(fundamental(time, signal, frequency, below["end"], window))
        high = abs(fundamental(time, signal, frequency, above["end"], window))
        figures[name] = low + share * (high - low)
    for name, signal in (stages or {}).items():
        def stage_gain(level):
            return abs(fundamental(time, signal, frequency, level["end"], window)) / level["amplitude"]
        small = stage_gain(levels[0])
        at_1db = stage_gain(below) + share * (stage_gain(above) - stage_gain(below))
        if small <= 0 or at_1db <= 0:
            raise CompressionError(f"stage {name} has no output")
        figures[f"{name}_compression_db"] = 20.0 * math.log10(small / at_1db)
    for name, signal in (peaks or {}).items():
        mask = (time >= compressed_end - window) & (time <= compressed_end)
        figures[name] = float(np.max(signal[mask]))
    for name, signal in (means or {}).items():
        figures[name] = window_mean(time, signal, compressed_end, window)
    for name, signal in (shifts or {}).items():
        if not idle:
            raise CompressionError("a shift needs a level with no drive")
        rest = window_mean(time, signal, idle[0][1], window)
        figures[name] = window_mean(time, signal, compressed_end, window) - rest
    figures["levels"] = levels
    return figures


def print_figures(figures):
    """Print each level as a comment line, then every figure as name = value."""
    for level in figures["levels"]:
        note = "" if level["settled"] else f", past OP1dB and not settled ({level['drift']:+.3f} dB)"
        supply = f", supply {level['supply_mw']:6.2f} mW, PAE {level['pae']:5.2f}%" if "pae" in level else ""
        print(f"# level to {level['end'] * 1e9:7.2f} ns: in {level['pin']:7.2f} dBm, "
              f"out {level['pout']:7.2f} dBm, gain {level['gain']:6.2f} dB{supply}{note}")
    for name, value in figures.items():
        if name != "levels":
            print(f"{name} = {value:.4f}")
