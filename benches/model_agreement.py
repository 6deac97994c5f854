"""The behavioural model of aubade-chirp, fitted and held against its transistors at one corner."""

import argparse
import math
import os
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import compression, fit, rawfile  # noqa: E402

FREQUENCY = 60e9
BAND = (50e9, 72e9)
SOURCE = 50.0
RAMP = 0.1e-9
SMALL_SIGNAL_DBM = -50.0

# Transistor runs. The chain holds its levels as long as the compression
# benches, because at fast_cold a level near the 1 dB point still moved
# 0.023 dB between 7 and 12 ns.
HOLD = 12e-9
CHAIN_HOLD = 15e-9
MINIMUM_HOLD = 10e-9
WINDOW = 1e-9
GAP = 5e-9
SETTLED_DB = 0.02

# model runs, which settle within a few periods
MODEL_HOLD = 1e-9
MODEL_MINIMUM_HOLD = 0.8e-9
MODEL_WINDOW = 0.2e-9
MODEL_GAP = 0.5e-9
MODEL_OFFSETS_DB = np.arange(-4.0, 4.01, 0.5)

# Output block: differential drive current (A) of the driver's stand-in. The
# output stage compresses 0.2 to 1.5 dB between 1.2 and 3.5 mA at the corners.
OUTPUT_LEVELS = [0.1e-3] + [step * 0.25e-3 for step in range(6, 15)]

# Driver block: available power around the chain's 1 dB point as the output
# fit and the driver's AC gain place it. The driver's output compresses 0.2
# to 1.5 dB between 1.5 dB below that point (fast_cold) and 6 dB above it
# (slow_hot), because the output stage loads it harder as it compresses.
DRIVER_OFFSETS_DB = [-2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.5]

# transistor chain: two levels either side of the model's 1 dB point
CHAIN_OFFSETS_DB = [-3.0, -1.0, 1.0, 3.0]

# Model ports: a matched 50 ohm input, a stiff driver output into the output
# stage's high input resistance, and a 50 ohm output into the 50 ohm feed.
DRIVER_PORTS = {"input_resistance": 50.0, "output_resistance": 1.0}
OUTPUT_PORTS = {"input_resistance": 1e6, "output_resistance": 50.0}
LOAD = 50.0


class AgreementError(RuntimeError):
    pass


def emf(dbm):
    """Open-circuit peak amplitude behind the source for an available power."""
    return math.sqrt(8.0 * SOURCE * 1e-3 * 10.0 ** (dbm / 10.0))


def available_dbm(amplitude):
    """Available power behind the source for an open-circuit peak amplitude."""
    return compression.dbm(amplitude / 2.0, SOURCE)


def staircase(amplitudes, hold):
    """PWL points of an idle hold and then each amplitude held in turn, and the stop time."""
    points = ["0 0", f"{hold:.6g} 0"]
    for index, amplitude in enumerate(amplitudes, start=1):
        start = index * hold
        points.append(f"{start + RAMP:.6g} {amplitude:.9g} {start + hold:.6g} {amplitude:.9g}")
    return "\n+ ".join(points), f"{(len(amplitudes) + 1) * hold:.6g}"


def read(path, *names):
    data = rawfile.read(path)
    return [rawfile.vector(data, name) for name in names]


class Corner:
    """Where and how one corner's decks run."""

    def __init__(self, folder, range_name):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise AgreementError(f"{name} is not set; the bench runs through signoff")
        self.folder = Path(folder)
        self.values = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": os.environ["SIGNOFF_VDD"],
            "root": ROOT,
            "dir": self.folder,
        }
        if range_name == "long":
            self.values["range_level"] = "0"
        elif os.environ.get("SIGNOFF_VRANGE"):
            self.values["range_level"] = os.environ["SIGNOFF_VRANGE"]
        else:
            raise AgreementError("SIGNOFF_VRANGE is not set for the short range")

    def simulate(self, template, name, **values):
        text = string.Template((ROOT / "benches" / "model" / template).read_text())
        deck = self.folder / f"{name}.sp"
        deck.write_text(text.substitute(self.values, name=name, **values))
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise AgreementError(f"ngspice failed on {deck.name} (see {name}.log)")
        return self.folder


def held(time, drive, signals, expected):
    """Each driven level's amplitude, the complex fundamentals of the signals at the
    end of its hold, and how far (dB) the first signal moved over the last GAP."""
    segments = [segment for segment in compression.hold_segments(time, drive, MINIMUM_HOLD)
                if segment[2] > 0]
    if len(segments) != expected:
        raise AgreementError(f"{len(segments)} levels were held, the run drives {expected}")
    levels = []
    for _, end, amplitude in segments:
        first, drift = compression.settled_fundamental(time, signals[0], FREQUENCY, end, WINDOW, GAP)
        values = [first] + [compression.fundamental(time, signal, FREQUENCY, end, WINDOW)
                            for signal in signals[1:]]
        levels.append((amplitude, values, drift))
    return levels


def fit_levels(levels, inputs, outputs):
    """The limiter fit of a block run, once every level that it can use has settled.

    Levels compressed more than the fit window's top feed no parameter, so
    they may still drift, as deep levels do at fast_cold.
    """
    for (amplitude, _, drift), loss in zip(levels, fit.compression_db(inputs, outputs)):
        if loss <= fit.WINDOW_DB[1] and abs(drift) > SETTLED_DB:
            raise AgreementError(
                f"the level of amplitude {amplitude:.4g} did not settle "
                f"({drift:+.3f} dB in {GAP * 1e9:g} ns)")
    return fit.limiter(inputs, outputs)


def linear(shape):
    """A stage with the small-signal gain of a band-pass fit at the drive frequency and no limit."""
    gain = shape.peak_gain * float(fit.normalised_band_pass(FREQUENCY, shape.center_frequency,
                                                            shape.quality_factor))
    return fit.Limiter(small_signal_gain=gain, small_signal_phase=0.0, saturation=1e12,
                       sharpness=1.0, am_pm=0.0, residual_db=0.0, levels_used=0)


AC_SWEEP = "ac lin 41 40g 80g"


def output_band(corner):
    """Band-pass fit of the output stage's small-signal gain, base voltage to the 50 ohm feed."""
    folder = corner.simulate("output_block.sp", "output_ac", drive="0 0",
                             analysis=f"{AC_SWEEP}\nwrite {corner.folder}/output_ac.raw")
    frequency, bp, bn, out = read(folder / "output_ac.raw", "frequency", "v(out_bp)", "v(out_bn)", "v(rfout)")
    return fit.band_pass(frequency.real, out / (bp - bn), *BAND)


def output_block(corner):
    """Fits of the output stage, from the interstage secondary to the 50 ohm feed."""
    shape = output_band(corner)
    drive, stop = staircase(OUTPUT_LEVELS, HOLD)
    folder = corner.simulate("output_block.sp", "output_block", drive=drive,
                             analysis=f"tran 0.5p {stop} 0 0.5p\nwrite {corner.folder}/output_tran.raw")
    time, amplitude, bp, bn, out = read(
        folder / "output_tran.raw", "time", "v(drive_amplitude)", "v(out_bp)", "v(out_bn)", "v(rfout)")
    levels = held(time, amplitude, [out, bp - bn], len(OUTPUT_LEVELS))
    # the stage's input is its own base voltage, and the output phase is taken against it
    inputs = np.array([abs(values[1]) for _, values, _ in levels])
    outputs = np.array([values[0] * abs(values[1]) / values[1] for _, values, _ in levels])
    return shape, fit_levels(levels, inputs, outputs)


def driver_block(corner, output_limiter):
    """Fits of the driver, from the 50 ohm source to the output stage's bases."""
    folder = corner.simulate("driver_block.sp", "driver_ac", drive="0 0",
                             analysis=f"{AC_SWEEP}\nwrite {corner.folder}/driver_ac.raw")
    frequency, bp, bn = read(folder / "driver_ac.raw", "frequency", "v(xdut.xopen.out_bp)", "v(xdut.xopen.out_bn)")
    # referred to the voltage across a matched input, half the EMF of 1 V
    shape = fit.band_pass(frequency.real, (bp - bn) / 0.5, *BAND)

    point = fit.chain_op1db([1e-6, 10.0], [linear(shape), output_limiter])
    centre = available_dbm(2.0 * point.input_amplitude)
    powers = [SMALL_SIGNAL_DBM] + [centre + offset for offset in DRIVER_OFFSETS_DB]
    drive, stop = staircase([emf(power) for power in powers], HOLD)
    corner.simulate("driver_block.sp", "driver_block", drive=drive,
                    analysis=f"tran 0.5p {stop} 0 0.5p\nwrite {corner.folder}/driver_tran.raw")
    time, amplitude, bp, bn = read(folder / "driver_tran.raw", "time", "v(drive_amplitude)",
                                   "v(xdut.xopen.out_bp)", "v(xdut.xopen.out_bn)")
    levels = held(time, amplitude, [bp - bn], len(powers))
    inputs = np.array([level / 2.0 for level, _, _ in levels])
    outputs = np.array([values[0] for _, values, _ in levels])
    return shape, fit_levels(levels, inputs, outputs)


def at_frequency(shape, limiter, frequency):
    """A fitted stage with its small-signal gain moved to another drive frequency."""
    def response(value):
        return float(fit.normalised_band_pass(value, shape.center_frequency, shape.quality_factor))
    return limiter._replace(small_signal_gain=limiter.small_signal_gain * response(frequency) / response(FREQUENCY))


def write_cards(corner, range_name, driver, output):
    """The fitted .model cards of both stages, and the parameters in them."""
    driver_parameters = fit.range_parameters(
        range_name, *driver, FREQUENCY,
        load_share=OUTPUT_PORTS["input_resistance"]
        / (OUTPUT_PORTS["input_resistance"] + DRIVER_PORTS["output_resistance"]))
    output_parameters = fit.range_parameters(
        range_name, *output, FREQUENCY,
        load_share=LOAD / (LOAD + OUTPUT_PORTS["output_resistance"]))
    cards = corner.folder / "model_cards.spice"
    cards.write_text(
        f"* chirp_stage cards fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
        f"{range_name} range, written by benches/model_agreement.py\n"
        + fit.model_card("chirp_driver", {**driver_parameters, **DRIVER_PORTS})
        + fit.model_card("chirp_output", {**output_parameters, **OUTPUT_PORTS}))
    return cards, driver_parameters, output_parameters


def model_chain(corner, cards, driver, output, frequency=FREQUENCY):
    """Compression figures of the model chain at one drive frequency."""
    stages = [at_frequency(*driver, frequency), at_frequency(*output, frequency)]
    point = fit.chain_op1db([1e-6, 10.0], stages)
    centre = available_dbm(2.0 * point.input_amplitude)
    powers = [centre - 30.0] + [centre + offset for offset in MODEL_OFFSETS_DB]
    drive, stop = staircase([emf(power) for power in powers], MODEL_HOLD)
    name = f"model_chain_{frequency / 1e9:g}ghz"
    folder = corner.simulate("model_chain.sp", name, drive=drive, stop=stop, cards=cards,
                             frequency=f"{frequency:.6g}")
    time, out, amplitude = read(folder / f"{name}.raw", "time", "v(rfout)", "v(drive_amplitude)")
    return compression.analyse(time, out, amplitude, frequency=frequency, hold=MODEL_MINIMUM_HOLD,
                               window=MODEL_WINDOW, gap=MODEL_GAP, expected_levels=len(powers))


def transistor_chain(corner, input_1db):
    """OP1dB of the transistor chain, stepped around the model's 1 dB point."""
    powers = [SMALL_SIGNAL_DBM] + [input_1db + offset for offset in CHAIN_OFFSETS_DB]
    drive, stop = staircase([emf(power) for power in powers], CHAIN_HOLD)
    folder = corner.simulate("chain.sp", "chain", drive=drive, stop=stop)
    time, out, amplitude = read(folder / "chain.raw", "time", "v(rfout)", "v(drive_amplitude)")
    return compression.analyse(time, out, amplitude, hold=MINIMUM_HOLD, gap=GAP,
                               expected_levels=len(powers))


def stage_figures(prefix, shape, limiter, parameters, range_name):
    return {
        f"{prefix}_model_center_ghz": shape.center_frequency / 1e9,
        f"{prefix}_model_quality_factor": shape.quality_factor,
        f"{prefix}_model_band_residual_db": shape.residual_db,
        f"{prefix}_model_gain_db": 20.0 * math.log10(limiter.small_signal_gain),
        f"{prefix}_model_saturation_v": parameters[f"{range_name}_saturation"],
        f"{prefix}_model_sharpness": limiter.sharpness,
        f"{prefix}_model_linear_share": limiter.linear_share,
        f"{prefix}_model_am_pm_deg_per_db": limiter.am_pm,
        f"{prefix}_model_compression_residual_db": limiter.residual_db,
        f"{prefix}_model_levels_fitted": limiter.levels_used,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=("long", "short"), default="long")
    parser.add_argument("--output-band", action="store_true",
                        help="only the output stage's small-signal block run and its band-pass fit")
    parser.add_argument("--band-sweep", type=float, nargs="+", metavar="GHZ",
                        help="sweep the model's OP1dB over these frequencies instead of the transistor run")
    arguments = parser.parse_args(argv)
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise AgreementError("SIGNOFF_DIR is not set; the bench runs through signoff")
        corner = Corner(os.environ["SIGNOFF_DIR"], arguments.range)
        if arguments.output_band:
            shape = output_band(corner)
            print_figures({
                "output_model_center_ghz": shape.center_frequency / 1e9,
                "output_model_quality_factor": shape.quality_factor,
                "output_model_peak_gain_db": 20.0 * math.log10(shape.peak_gain),
                "output_model_band_residual_db": shape.residual_db,
            })
            return 0

        output = output_block(corner)
        driver = driver_block(corner, output[1])
        cards, driver_parameters, output_parameters = write_cards(corner, arguments.range, driver, output)
        model = model_chain(corner, cards, driver, output)
        figures = {
            "model_gain_ss_db": model["gain_ss_db"],
            "model_op1db_dbm": model["op1db_dbm"],
            "model_ip1db_dbm": model["ip1db_dbm"],
        }
        figures.update(stage_figures("driver", *driver, driver_parameters, arguments.range))
        figures.update(stage_figures("output", *output, output_parameters, arguments.range))

        if arguments.band_sweep:
            rows = ["range,corner,frequency_ghz,op1db_dbm"]
            for ghz in arguments.band_sweep:
                point = model_chain(corner, cards, driver, output, ghz * 1e9)
                figures[f"model_op1db_{ghz:g}ghz_dbm"] = point["op1db_dbm"]
                rows.append(f"{arguments.range},{os.environ.get('SIGNOFF_CORNER', '')},{ghz:g},"
                            f"{point['op1db_dbm']:.4f}")
            figures["model_op1db_band_min_dbm"] = min(
                figures[f"model_op1db_{ghz:g}ghz_dbm"] for ghz in arguments.band_sweep)
            (corner.folder / "band_sweep.csv").write_text("\n".join(rows) + "\n")
        else:
            chain = transistor_chain(corner, model["ip1db_dbm"])
            figures["transistor_gain_ss_db"] = chain["gain_ss_db"]
            figures["transistor_op1db_dbm"] = chain["op1db_dbm"]
            figures["op1db_error_db"] = abs(model["op1db_dbm"] - chain["op1db_dbm"])
    except (AgreementError, compression.CompressionError, fit.FitError, rawfile.RawFileError,
            OSError, ValueError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
