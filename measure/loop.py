"""Phase and gain margin of the bias mirror loop from the loop_gain bench."""

import argparse
import math
import sys

import numpy as np

from measure import rawfile

RANGES = ("long", "short")


class LoopError(ValueError):
    pass


def tian(forward_voltage, return_voltage, forward_current, return_current):
    """Tian's loop gain, by Middlebrook's combination of the two return ratios.

    The voltages are those on the loop input and output sides of the probe
    in the voltage run, the currents those leaving the joint into the loop
    input and arriving from the loop output in the current run. T comes out
    positive at DC for negative feedback, so the phase margin is 180 degrees
    plus its phase at unity.
    """
    voltage_ratio = -np.asarray(return_voltage) / np.asarray(forward_voltage)
    current_ratio = -np.asarray(return_current) / np.asarray(forward_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def bench_loop_gain(ibias, cascode, probe, injected=1.0):
    """T from the bench's vectors.

    ibias and cascode come from the voltage run, probe is i(vprobe) of the
    current run. The 0 V source has its + side on ibias, the loop input, and
    ngspice counts its current from ibias through the source to the cascode,
    so the current arriving from the loop output is minus probe.
    """
    ibias, cascode, probe = (np.asarray(vector) for vector in (ibias, cascode, probe))
    step = ibias - cascode
    if np.max(np.abs(step - 1.0)) > 1e-6:
        raise LoopError("the voltage run does not step 1 V across the probe")
    return tian(ibias, cascode, injected - probe, -probe)


def _crossings(x, y, level):
    """Sample index and fraction of the step where y passes level."""
    above = y - level
    points = []
    for index in range(len(x) - 1):
        first, second = above[index], above[index + 1]
        if first == 0:
            points.append((index, 0.0))
        elif first * second < 0:
            points.append((index, first / (first - second)))
    return points


def _at(values, index, share):
    return values[index] + share * (values[index + 1] - values[index])


def margins(frequency, gain, stop=None, per_decade=10):
    """Unity crossings, phase margin, gain margin and DC gain of T(f).

    The phase margin is the least over every unity crossing and the gain
    margin the least over every crossing of -180 degrees (modulo 360), so a
    conditionally stable loop shows a negative gain margin.
    """
    frequency = np.asarray(frequency)
    gain = np.asarray(gain, dtype=complex)
    if np.iscomplexobj(frequency):
        if np.any(np.abs(frequency.imag) > 0):
            raise LoopError("the frequency scale is not real")
        frequency = frequency.real
    if len(frequency) != len(gain) or len(frequency) < 3:
        raise LoopError(f"{len(frequency)} frequencies for {len(gain)} loop gain values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and rising")
    if stop is not None and frequency[-1] < stop * (1 - 1e-6):
        raise LoopError(
            f"sweep ends at {frequency[-1]:.4g} Hz, short of {stop:.4g} Hz; truncated run")
    decades = math.log10(frequency[-1] / frequency[0])
    if decades <= 0 or (len(frequency) - 1) / decades < per_decade:
        raise LoopError(f"{len(frequency)} points over {decades:.1f} decades is too coarse")

    magnitude = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopError(
            f"loop gain has phase {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz, "
            "so the loop is not negative feedback there")
    if magnitude[0] <= 0:
        raise LoopError(
            f"loop gain is {magnitude[0]:.2f} dB at {frequency[0]:.3g} Hz and never crosses unity")

    logf = np.log10(frequency)
    unity = _crossings(logf, magnitude, 0.0)
    if not unity or magnitude[-1] >= 0:
        raise LoopError(
            f"loop gain stays above unity up to {frequency[-1]:.4g} Hz "
            f"({magnitude[-1]:.2f} dB there)")
    crossings = [(10 ** _at(logf, index, share), 180 + _at(phase, index, share))
                 for index, share in unity]
    worst_unity = min(crossings, key=lambda crossing: crossing[1])

    phase_crossings = []
    lowest = math.floor((phase.min() + 180) / 360)
    highest = math.ceil((phase.max() + 180) / 360)
    for turn in range(lowest, highest + 1):
        for index, share in _crossings(logf, phase, -180 + 360 * turn):
            phase_crossings.append((10 ** _at(logf, index, share), -_at(magnitude, index, share)))
    figures = {
        "unity_hz": worst_unity[0],
        "unity_count": len(crossings),
        "phase_margin_deg": worst_unity[1],
        "dc_loop_gain_db": float(magnitude[0]),
    }
    if phase_crossings:
        worst_phase = min(phase_crossings, key=lambda crossing: crossing[1])
        figures["phase_crossover_hz"] = worst_phase[0]
        figures["gain_margin_db"] = worst_phase[1]
    else:
        figures["phase_crossover_hz"] = None
        figures["gain_margin_db"] = float(-magnitude[-1])
    figures["top_hz"] = float(frequency[-1])
    figures["top_phase_deg"] = float(phase[-1])
    return figures


def report(name, figures):
    comment = f"# {name} range: unity gain at {figures['unity_hz'] / 1e6:.4g} MHz"
    if figures["unity_count"] > 1:
        comment += f" (least margin of {figures['unity_count']} crossings)"
    if figures["phase_crossover_hz"] is None:
        comment += (f", phase never reaches -180 degrees up to {figures['top_hz'] / 1e9:.4g} GHz "
                    f"({figures['top_phase_deg']:.1f} there), so the gain margin is read there")
    else:
        comment += f", phase crossover at {figures['phase_crossover_hz'] / 1e6:.4g} MHz"
    return [comment,
            f"phase_margin_deg = {figures['phase_margin_deg']:.3f}",
            f"gain_margin_db = {figures['gain_margin_db']:.3f}",
            f"dc_loop_gain_db = {figures['dc_loop_gain_db']:.3f}"]


def analyse(data, stop=None):
    frequency = rawfile.vector(data, "frequency")
    lines = []
    for name in RANGES:
        gain = bench_loop_gain(
            rawfile.vector(data, f"v({name}_ibias)"),
            rawfile.vector(data, f"v({name}_cascode)"),
            rawfile.vector(data, f"i({name}_probe)"))
        try:
            figures = margins(frequency, gain, stop=stop)
        except LoopError as error:
            raise LoopError(f"{name} range: {error}") from None
        lines += report(name, figures)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--stop", type=float, default=100e9, help="last frequency the bench sweeps")
    arguments = parser.parse_args(argv)
    try:
        lines = analyse(rawfile.read(arguments.raw), stop=arguments.stop)
    except (LoopError, rawfile.RawFileError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
