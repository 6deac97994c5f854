"""Figures of the aubade-chirp driver under one saturating drive level, held after an idle span:
output power, DC power and PAE, junction peaks, CB base sag and settling, spurs."""

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import windows

from measure import chain, compression, rawfile

REFERENCE = 50.0

# constants that the bench writes as full-length vectors
FREQUENCY = "drive_frequency"
PROBE = "out_cb_probe_a"

# A failed operating point can come back from ngspice without an error, so the
# one with the probes off must land where the transient idles.
OP_AGREEMENT = 2e-3


class SaturationError(ValueError):
    pass


def constant(data, name):
    values = rawfile.vector(data, name)
    if np.ptp(values) > 1e-9 * abs(values[0]):
        raise SaturationError(f"vector {name} should hold one value, it runs from {values.min():.6g} to {values.max():.6g}")
    return float(values[0])


def drive_frequency(data):
    frequency = constant(data, FREQUENCY)
    if frequency <= 0:
        raise SaturationError(f"drive frequency {frequency:.6g} Hz is not positive")
    return frequency


def base_network(data, side):
    """DC model of one output CB base network at idle, from the bench's three operating points.

    The network is taken as a source that follows vcc behind a resistance,
    so its base sits at V0 + pull * (vcc - vcc0) - resistance * (I - I0) when
    it delivers I. The points are the idle one, one with the probe current
    drawn from the base, and one with the supply raised. Returns the
    resistance, the pull and the idle base voltage.
    """
    probe = constant(data, PROBE)
    if probe <= 0:
        raise SaturationError(f"probe current {probe:.6g} A is not positive")
    points = {point: [constant(data, f"out_cb{side}_{point}_op_v"), constant(data, f"out_cb{side}_{point}_op_a"),
                      constant(data, f"vcc_{point}_op_v")] for point in ("idle", "drawn", "raised")}
    points["drawn"][1] += probe
    base, device, supply = points["idle"]
    rows = [[points[point][1] - device, supply - points[point][2]] for point in ("drawn", "raised")]
    drops = [base - points[point][0] for point in ("drawn", "raised")]
    try:
        resistance, pull = np.linalg.solve(rows, drops)
    except np.linalg.LinAlgError:
        raise SaturationError(f"the operating points of out_cb{side} do not fix its network") from None
    if not resistance > 0:
        raise SaturationError(f"out_cb{side} did not fall when {probe * 1e6:.4g} uA was drawn from it "
                              f"({base:.6f} V to {points['drawn'][0]:.6f} V)")
    return float(resistance), float(pull), base


def delivered_current(idle_current, fall, supply_shift, resistance, pull):
    """DC current a base network delivers once its base has fallen by fall and vcc has moved by supply_shift (V)."""
    return idle_current + (fall + pull * supply_shift) / resistance


def larger_fall(shifts):
    """The larger fall of several bases from their shifts (any unit); a rise counts as no fall."""
    return max(0.0, -min(shifts))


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


def analyse(data, window=1e-9, gap=5e-9, span=4e-9, harmonics=5, band=3e9):
    time = rawfile.vector(data, "time")
    frequency = drive_frequency(data)
    idle, hold = spans(time, rawfile.vector(data, "v(drive_amplitude)"), window)
    if hold[1] - hold[0] < max(gap + window, span):
        raise SaturationError(f"the drive hold of {(hold[1] - hold[0]) * 1e9:.2f} ns is too short")
    end = hold[1]
    figures = {"drive_dbm": compression.dbm(hold[2] / 2.0, REFERENCE), "drive_ghz": frequency / 1e9}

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

    # DC power from the supply source (the bias reference current included,
    # as in the compression benches) over whole periods at idle and at the end
    # of the hold, and the power-added efficiency with the available drive as
    # its input, as the compression benches count it at OP1dB
    source = rawfile.vector(data, "v(vdd_pkg)") * -rawfile.vector(data, "i(vsupply)")
    figures["dc_power_idle_mw"] = 1e3 * period_mean(time, source, frequency, idle[1], window)
    figures["dc_power_mw"] = 1e3 * period_mean(time, source, frequency, end, window)
    if not figures["dc_power_mw"] > 0:
        raise SaturationError(f"the supply delivers {figures['dc_power_mw']:.4g} mW in the hold")
    added = compression.milliwatts(figures["pout_dbm"]) - compression.milliwatts(figures["drive_dbm"])
    figures["pae_percent"] = 100.0 * added / figures["dc_power_mw"]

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
    figures["out_cb_sag_mv"] = larger_fall([figures["out_cbp_shift_mv"], figures["out_cbn_shift_mv"]])

    # The kit's [ib] is the device's own base current. A saturated CB device
    # also feeds its substrate pnp, so the current its base network delivers
    # is read from the base's fall instead, less the part that follows vcc,
    # over the network's resistance.
    for name, signal in currents.items():
        figures[name] = period_mean(time, signal, frequency, end, window)
    inner, _, instance = chain.STAGES["out"]
    supply = rawfile.vector(data, "v(vcc)")
    supply_shift = (period_mean(time, supply, frequency, end, window)
                    - period_mean(time, supply, frequency, idle[1], window))
    total = 0.0
    for side in ("p", "n"):
        resistance, pull, operating_point = base_network(data, side)
        base = rawfile.vector(data, f"v({inner}.out_cb{side})")
        idle_base = period_mean(time, base, frequency, idle[1], window)
        if abs(idle_base - operating_point) > OP_AGREEMENT:
            raise SaturationError(f"out_cb{side} idles at {idle_base:.6f} V in the transient but at "
                                  f"{operating_point:.6f} V in the operating point")
        device = rawfile.vector(data, f"i(@q.{inner}.{instance}.xcb_{side}.qnpn13g2[ib])")
        idle_current = period_mean(time, device, frequency, idle[1], window)
        fall = idle_base - period_mean(time, base, frequency, end, window)
        figures[f"out_cb{side}_network_ohm"] = resistance
        figures[f"out_cb{side}_delivered_ua"] = 1e6 * delivered_current(idle_current, fall, supply_shift, resistance, pull)
        total += figures[f"out_cb{side}_delivered_ua"]
    figures["out_cb_delivered_ua"] = total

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
