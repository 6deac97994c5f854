"""Figures of the aubade-chirp driver under one saturating drive level, held after an idle span."""

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import windows

from measure import chain, compression, rawfile

REFERENCE = 50.0


class SaturationError(ValueError):
    pass


def spans(time, drive, window):
    """The idle span and the driven hold after it, each as (start, end, amplitude)."""
    segments = compression.hold_segments(time, drive, window)
    idle = [segment for segment in segments if segment[2] == 0]
    driven = [segment for segment in segments if segment[2] > 0]
    if len(driven) != 1:
        raise SaturationError(f"the bench must hold one drive level, it holds {len(driven)}")
    hold = driven[0]
    idle = [segment for segment in idle if segment[1] <= hold[0]]
    if not idle:
        raise SaturationError("no idle span before the drive")
    if hold[1] < time[-1] - 1e-12:
        raise SaturationError("the drive hold does not last to the end of the run")
    return idle[-1], hold


def _resampled(time, signal, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise SaturationError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop)) + 3, len(time))
    if last - first < 4:
        raise SaturationError(f"too few points between {start:.4g} and {stop:.4g} s")
    return CubicSpline(time[first:last], signal[first:last])


def period_mean(time, signal, frequency, stop, length):
    """Mean over whole drive periods ending at stop.

    A CB base current carries tens of mA at the drive frequency, so a window
    that is not cut on whole periods leaves several uA in its mean.
    """
    periods = int(math.floor(length * frequency + 1e-9))
    if periods < 1:
        raise SaturationError("averaging window shorter than one drive period")
    start = stop - periods / frequency
    return float(_resampled(time, signal, start, stop).integrate(start, stop) / (stop - start))


def peak(time, signal, start, stop):
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise SaturationError(f"no data between {start:.4g} and {stop:.4g} s")
    return float(np.max(signal[mask]))


def spectrum(time, signal, frequency, stop, length):
    """Amplitude spectrum over an even number of drive periods ending at stop.

    Returns the frequencies and the peak amplitude of each line. The flat-top
    window reads a line between two bins within 0.01 dB, and an even count
    of periods puts the half-frequency line on a bin as well.
    """
    periods = 2 * int(math.floor(length * frequency / 2 + 1e-9))
    if periods < 2:
        raise SaturationError("spectrum window shorter than two drive periods")
    start = stop - periods / frequency

    # the simulator's steps are uneven, so the window is resampled first
    samples = periods * 64
    grid = start + np.arange(samples) * (stop - start) / samples
    values = _resampled(time, signal, start, stop)(grid)

    taper = windows.flattop(samples, sym=False)
    lines = np.abs(np.fft.rfft(values * taper)) * 2.0 / taper.sum()
    lines[0] /= 2.0
    return np.fft.rfftfreq(samples, (stop - start) / samples), lines


def largest_spur(frequencies, lines, frequency, harmonics, band):
    """The strongest line outside band of DC and every harmonic up to harmonics.

    Returns (spur over the fundamental in dBc, its frequency).
    """
    fundamental = lines[int(np.argmin(np.abs(frequencies - frequency)))]
    if fundamental <= 0:
        raise SaturationError("no fundamental in the spectrum")
    order = frequencies / frequency
    nearest = np.round(order)
    searched = (order <= harmonics + 0.5) & (np.abs(frequencies - nearest * frequency) > band)
    if not searched.any():
        raise SaturationError("nothing left to search between the harmonics")
    index = int(np.argmax(np.where(searched, lines, -1.0)))
    ratio = max(lines[index] / fundamental, 1e-15)
    return 20.0 * math.log10(ratio), float(frequencies[index])


def analyse(data, frequency=60e9, window=1e-9, gap=5e-9, span=4e-9, harmonics=5, band=3e9):
    time = rawfile.vector(data, "time")
    idle, hold = spans(time, rawfile.vector(data, "v(drive_amplitude)"), window)
    if hold[1] - hold[0] < max(gap + window, span):
        raise SaturationError(f"the drive hold of {(hold[1] - hold[0]) * 1e9:.2f} ns is too short")
    end = hold[1]
    figures = {"drive_dbm": compression.dbm(hold[2] / 2.0, REFERENCE)}

    # output power delivered into the load
    def tone(name, stop=end):
        return compression.fundamental(time, rawfile.vector(data, name), frequency, stop, window)

    def delivered(stop):
        power = 0.5 * (tone("v(load)", stop) * np.conj(tone("i(vload)", stop))).real
        if power <= 0:
            raise SaturationError("no power reaches the load")
        return 10.0 * math.log10(power / 1e-3)

    figures["pout_dbm"] = delivered(end)
    figures["pout_settle_db"] = figures["pout_dbm"] - delivered(end - gap)

    # reflection seen at rfout; a matched load has no angle worth printing
    impedance = tone("v(rfout)") / tone("i(vfeed)")
    reflection = (impedance - REFERENCE) / (impedance + REFERENCE)
    figures["load_gamma"] = abs(reflection)
    if abs(reflection) >= 0.1:
        figures["load_gamma_deg"] = math.degrees(np.angle(reflection))

    # junction peaks from the drive's turn-on to the end
    peaks, bases, currents, _ = chain.probes(data)
    for name, signal in peaks.items():
        figures[name] = peak(time, signal, idle[1], end)

    # CB bases against idle. The settling windows sit one thermal time constant
    # apart, so a base still heating or running away moves several mV there.
    for name, signal in bases.items():
        late = period_mean(time, signal, frequency, end, window)
        stem = name.removesuffix("_shift_mv")
        figures[name] = late - period_mean(time, signal, frequency, idle[1], window)
        figures[f"{stem}_settle_mv"] = late - period_mean(time, signal, frequency, end - gap, window)
    for name, signal in currents.items():
        figures[name] = period_mean(time, signal, frequency, end, window)

    # spectrum of rfout. The flat-top lobe of a line is 1.25 GHz wide each side
    # over 4 ns, and the default 3 GHz band also keeps out the sidebands of a
    # bias that is still settling.
    frequencies, lines = spectrum(time, rawfile.vector(data, "v(rfout)"), frequency, end, span)
    figures["spur_dbc"], spur_frequency = largest_spur(frequencies, lines, frequency, harmonics, band)
    figures["spur_ghz"] = spur_frequency / 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--window", type=float, default=1e-9, help="averaging window at the end of a span (s)")
    parser.add_argument("--gap", type=float, default=5e-9, help="spacing of the two settling windows (s)")
    parser.add_argument("--span", type=float, default=4e-9, help="length of the spectrum window (s)")
    parser.add_argument("--harmonics", type=int, default=5, help="harmonics excluded from the spur search")
    parser.add_argument("--band", type=float, default=3e9, help="excluded band either side of a harmonic (Hz)")
    arguments = parser.parse_args(argv)
    try:
        figures = analyse(rawfile.read(arguments.raw), window=arguments.window, gap=arguments.gap,
                          span=arguments.span, harmonics=arguments.harmonics, band=arguments.band)
    except (compression.CompressionError, rawfile.RawFileError, OSError, ValueError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
