"""S-parameter figures of the driver from an ngspice touchstone file."""

import argparse
import sys

import numpy as np
import skrf

BAND_GHZ = (57.0, 64.0)
SWEEP_GHZ = (1.0, 200.0)
CENTER_GHZ = 60.0


class SparamError(ValueError):
    pass


def load(path):
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise SparamError(f"cannot read touchstone {path}: {error}") from error
    check(network)
    return network


def check(network):
    if network.nports != 2:
        raise SparamError(f"expected a two-port, got {network.nports} ports")
    frequency = network.f
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise SparamError("frequency grid is too short or not increasing")
    if frequency[0] > SWEEP_GHZ[0] * 1e9 * 1.001 or frequency[-1] < SWEEP_GHZ[1] * 1e9 * 0.999:
        raise SparamError(
            f"sweep covers {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
            f"not {SWEEP_GHZ[0]:g} to {SWEEP_GHZ[1]:g} GHz (truncated data?)")
    if not np.all(np.isfinite(network.s)):
        raise SparamError("S-parameters hold NaN or infinity")


def _band(network, low_ghz, high_ghz):
    mask = (network.f >= low_ghz * 1e9 - 1.0) & (network.f <= high_ghz * 1e9 + 1.0)
    if mask.sum() < 2:
        raise SparamError(f"fewer than two points from {low_ghz} to {high_ghz} GHz")
    return mask


def _at(network, row, column, frequency_ghz):
    frequency = network.f
    trace = network.s[:, row, column]
    if not frequency[0] <= frequency_ghz * 1e9 <= frequency[-1]:
        raise SparamError(f"{frequency_ghz} GHz is outside the sweep")
    real = np.interp(frequency_ghz * 1e9, frequency, trace.real)
    imaginary = np.interp(frequency_ghz * 1e9, frequency, trace.imag)
    return complex(real, imaginary)


def db(value):
    return 20.0 * np.log10(np.abs(value))


def mu(network):
    """Edwards-Sinsky stability factor, seen from the load side, at every point."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(network):
    band = _band(network, *BAND_GHZ)
    sweep = _band(network, *SWEEP_GHZ)
    s21_band = db(network.s[band, 1, 0])
    return {
        "s21_60g_db": float(db(_at(network, 1, 0, CENTER_GHZ))),
        "mu_min": float(np.min(mu(network)[sweep])),
        "s11_band_max_db": float(np.max(db(network.s[band, 0, 0]))),
        "s21_flatness_db": float((np.max(s21_band) - np.min(s21_band)) / 2.0),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("touchstone")
    arguments = parser.parse_args(argv)
    try:
        values = figures(load(arguments.touchstone))
    except SparamError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
