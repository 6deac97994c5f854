"""Ring frequency and Q of the inner loops, fitted to the kick benches' ring-downs."""

import argparse
import math
import os
import sys

# The fit matrices are small, and OpenBLAS threads only contend with the
# simulators on a shared machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.interpolate import CubicSpline

from measure import rawfile


class RingError(ValueError):
    pass


# kick schedule, the same as in benches/kick_high.sp and kick_low.sp
FIRST_KICK = 1.5e-9
KICK_SPACING = 1.25e-9
PULSE_LENGTH = 3e-12

# each kick with the kicked signal first
KICKS = [
    ("drv_cb", "driver CB strip, common mode", ("drv_cb_sum", "drv_c_diff")),
    ("out_cb", "output CB strip, common mode", ("out_cb_sum", "out_c_diff")),
    ("drv_ct", "input balun secondary tap", ("drv_ct_tap", "drv_c_diff")),
    ("int_pct", "interstage primary tap", ("int_pct_tap", "drv_c_diff")),
    ("out_ct", "interstage secondary tap", ("out_ct_tap", "out_c_diff")),
    ("bout_pct", "output balun primary tap", ("bout_pct_tap", "out_c_diff")),
    ("vcc", "supply, chip side", ("vcc_chip", "drv_c_diff", "out_c_diff")),
    ("drv_b", "driver input, differential", ("drv_b_diff", "drv_c_diff")),
    ("out_b", "output-stage input, differential", ("out_b_diff", "out_c_diff")),
]

# windows
STEP = 1e-12
LEAD = 100e-12
SETTLE = 2e-12
WINDOW = 500e-12
MAX_SPACING = 1e-12

# The bias recovery is taken out by a first-order high-pass at 5 GHz before
# the fit. Its single real pole cannot ring in the fitted band.
HIGHPASS = 5e9

# fitted band and pencil
LOWEST = 10e9
HIGHEST = 250e9
MAX_ORDER = 40
FIT_RESIDUAL = 0.1

# The simulator's noise sits near 1e-6 of the largest singular value. A
# tighter cut than 1e-5 fits noise, and a looser one merges the close poles of
# the tuned chain into one of higher Q.
TOLERANCE = 1e-5

# A ring counts when its RMS over the window is 5% of the signal's.
SHARE = 0.05

# In the symmetric schematic a common-mode kick leaves the differential
# collector voltage at a few 1e-4 of the kicked node, where only numerical
# noise is left to fit, so a signal under 1e-3 of the kicked node is skipped.
KICKED_FLOOR = 1e-6
OBSERVED_FLOOR = 1e-3
EARLIER_RATIO = 10

# roots of the pencil beyond any settled response
LARGEST_ROOT = 1.1

# A pole that grows is an oscillation and has no finite Q, so it is reported
# as this Q to fail any limit.
GROWING_Q = 1e6
# With no ring at all the response is at best critically damped.
NO_RING_Q = 0.5


def kick_time(index):
    return FIRST_KICK + index * KICK_SPACING


def signal(data, name):
    """A vector by name; ngspice writes a copied node voltage as v(name)."""
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise RingError(f"raw file has no vector {name}; it has {sorted(data)}")


def resample(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise RingError(
            f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the data "
            f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop)) + 3, len(time))
    span_time = time[first:last]
    span_values = values[first:last]
    keep = np.concatenate([[True], np.diff(span_time) > 0])
    span_time = span_time[keep]
    span_values = span_values[keep]
    if len(span_time) < 4:
        raise RingError("too few samples in a kick window")
    widest = float(np.max(np.diff(span_time)))
    if widest > MAX_SPACING * (1 + 1e-6):
        raise RingError(
            f"samples up to {widest * 1e12:.3g} ps apart near {start * 1e9:.4g} ns; "
            f"the fit needs {MAX_SPACING * 1e12:g} ps or less")
    count = int(round((stop - start) / STEP)) + 1
    grid = start + np.arange(count) * STEP
    return grid, CubicSpline(span_time, span_values)(grid)


def highpass(values):
    """First-order high-pass, at rest on the first sample.

    One real pole cannot ring, so the filter adds nothing in the fitted band.
    """
    warp = math.tan(math.pi * HIGHPASS * STEP)
    feedback = (1 - warp) / (1 + warp)
    gain = 1 / (1 + warp)
    output = np.zeros_like(values)
    for index in range(1, len(values)):
        output[index] = feedback * output[index - 1] + gain * (values[index] - values[index - 1])
    return output


def pencil(samples):
    """Poles (1/s) and complex amplitudes of a sum of damped exponentials."""
    count = len(samples)
    length = count // 3
    if count < 12:
        raise RingError("a fit window needs at least 12 samples")
    hankel = sliding_window_view(samples, length + 1)
    try:
        _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    except np.linalg.LinAlgError as error:
        raise RingError(f"the pencil fit did not run: {error}") from error
    if not np.all(np.isfinite(singular)) or singular[0] <= 0:
        raise RingError("the pencil fit did not run on an empty or garbled window")
    order = min(int(np.sum(singular > TOLERANCE * singular[0])), MAX_ORDER)
    basis = right[:order].conj().T
    try:
        roots = np.linalg.eigvals(np.linalg.lstsq(basis[:-1], basis[1:], rcond=None)[0])
    except np.linalg.LinAlgError as error:
        raise RingError(f"the pencil fit did not run: {error}") from error
    roots = roots[np.isfinite(roots) & (np.abs(roots) > 1e-12)
                  & (np.abs(roots) < LARGEST_ROOT)]
    poles = np.log(roots.astype(complex)) / STEP

    # amplitudes by least squares over the window
    times = np.arange(count) * STEP
    modes = np.exp(np.outer(times, poles))
    try:
        amplitudes = np.linalg.lstsq(modes, samples.astype(complex), rcond=None)[0]
    except np.linalg.LinAlgError as error:
        raise RingError(f"the pencil fit did not run: {error}") from error
    fitted = (modes @ amplitudes).real
    residual = math.sqrt(float(np.mean((samples - fitted) ** 2)))
    if not math.isfinite(residual):
        raise RingError("the pencil fit did not run: its residual is not finite")
    return poles, amplitudes, modes, residual


def quality(pole):
    if pole.real >= 0:
        return GROWING_Q
    return abs(pole) / (-2.0 * pole.real)


def rings(samples):
    """Rings of one window as (GHz, Q, share of the window's RMS), least damped first."""
    poles, amplitudes, modes, residual = pencil(samples)
    scale = math.sqrt(float(np.mean(samples ** 2)))
    if residual > FIT_RESIDUAL * scale:
        raise RingError(
            f"the pencil fit leaves {residual / scale:.0%} of the window unexplained")
    found = []
    for index, pole in enumerate(poles):
        frequency = pole.imag / (2 * math.pi)
        if not LOWEST <= frequency <= HIGHEST:
            continue
        # the pair's real waveform is twice the real part of one member
        component = 2.0 * (modes[:, index] * amplitudes[index]).real
        share = math.sqrt(float(np.mean(component ** 2))) / scale
        if share >= SHARE:
            found.append((frequency / 1e9, quality(pole), share))
    return sorted(found, key=lambda ring: -ring[1])


def analyse(data, kicks=KICKS):
    """Least-damped ring of every kick and what each observed signal showed."""
    time = rawfile.vector(data, "time")
    if np.iscomplexobj(time):
        raise RingError("the raw file holds complex data, not a transient")
    results = []
    for index, (name, about, names) in enumerate(kicks):
        start = kick_time(index)
        fit_start = start + PULSE_LENGTH + SETTLE
        worst = None
        observed = []
        kicked_peak = None
        for position, vector in enumerate(names):
            grid, values = resample(time, signal(data, vector), start - LEAD,
                                    fit_start + WINDOW)
            filtered = highpass(values - values[0])
            window = filtered[grid >= fit_start - STEP / 2]
            peak = float(np.max(np.abs(window)))
            before = filtered[(grid >= start - LEAD / 2) & (grid < start)]
            earlier = float(np.max(np.abs(before))) if len(before) else 0.0
            if position == 0:
                kicked_peak = peak
                if peak < KICKED_FLOOR:
                    raise RingError(
                        f"kick {name} moved {vector} by only {peak:.3g} V; "
                        "the kick did not reach its net")
            elif peak < OBSERVED_FLOOR * kicked_peak:
                observed.append((vector, "did not respond", ""))
                continue

            # A ring left from the kick before is still fitted, because its poles are
            # the circuit's own, but it is flagged since this kick may not have set it off.
            carried = " (rang before the kick)" if peak < EARLIER_RATIO * earlier else ""
            found = rings(window)
            if not found:
                observed.append((vector, "no ring", carried))
                continue
            frequency, q, _ = found[0]
            observed.append((vector, describe(frequency, q), carried))
            if worst is None or q > worst[1]:
                worst = (frequency, q, vector)
        results.append({"kick": name, "about": about, "ring": worst, "observed": observed})
    return results


def summary(results):
    rung = [result for result in results if result["ring"] is not None]
    if not rung:
        return NO_RING_Q, 0.0
    worst = max(rung, key=lambda result: result["ring"][1])
    return worst["ring"][1], worst["ring"][0]


def describe(frequency, q):
    growing = " and growing" if q >= GROWING_Q else ""
    return f"{frequency:.1f} GHz, Q {q:.2f}{growing}"


def print_results(results):
    """One comment line a kick, worst signal first, then the figures."""
    for result in results:
        line = f"# {result['kick']} ({result['about']}):"
        others = []
        for vector, seen, carried in result["observed"]:
            if result["ring"] is not None and vector == result["ring"][2]:
                line += f" {seen} on {vector}{carried}"
            else:
                others.append(f"{vector} {seen}{carried}")
        if result["ring"] is None:
            line += f" no ring between {LOWEST / 1e9:g} and {HIGHEST / 1e9:g} GHz"
        if others:
            line += f" ({', '.join(others)})"
        print(line)
    q, frequency = summary(results)
    print(f"ring_q = {q:.4g}")
    print(f"ring_ghz = {frequency:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring frequency and Q of the kick benches")
    parser.add_argument("raw", help="kick.raw from kick_high or kick_low")
    arguments = parser.parse_args(argv)
    try:
        data = rawfile.read(arguments.raw)
        results = analyse(data)
    except (OSError, rawfile.RawFileError, RingError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    print_results(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
