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
CHAIN_HOLD = 15e-9

# Block runs. The output block's levels moved at most 0.002 dB over the last 5 ns
# of a 12 ns hold at the four corners, and the driver block's 0.004 dB, so the
# output block holds each level only as long as the settling check (GAP + WINDOW)
# needs and the driver block, whose first level takes the step from the
# small-signal level, a little longer.
OUTPUT_HOLD = 7e-9
DRIVER_HOLD = 9e-9
WINDOW = 1e-9
GAP = 5e-9
SETTLED_DB = 0.02

# Every run starts from its operating point, so it needs no idle hold. The
# small-signal level heats nothing and is held only as long as its settling
# check (GAP + WINDOW) needs.
SMALL_HOLD = 7e-9
MINIMUM_HOLD = 6e-9

# model runs, which settle within a few periods
MODEL_HOLD = 1e-9
MODEL_MINIMUM_HOLD = 0.8e-9
MODEL_WINDOW = 0.2e-9
MODEL_GAP = 0.5e-9
MODEL_OFFSETS_DB = np.arange(-4.0, 4.01, 0.5)

# Output block: differential drive current (A) of the driver's stand-in, a
# small level and then fourteen steps of 0.53 dB. On the second-cut core the
# stage compressed by 0.2 to 1.5 dB from 1.5 mA or less up to 3.1 mA, but the
# third cut's output stage at fast_cold stays under 0.15 dB up to 2.3 mA and
# passes 1.5 dB near 3.2 mA, where seven steps left only two levels in the
# fit window. That window follows the drive current more closely than the
# stage's AC gain, so the levels are not scaled by the AC run.
OUTPUT_LEVELS = [0.1e-3] + list(np.geomspace(1.5e-3, 3.5e-3, 15))

# Driver block: available power around the chain's 1 dB point as the output
# fit and the driver's AC gain place it. The driver's own 0.2 dB point lies
# between 1.9 dB below that point (fast_cold) and 0.8 dB above it (slow_hot),
# because the output stage loads it harder as it compresses, and its 1.5 dB
# point between 2.2 dB (fast_cold) and more than 4 dB above it (slow_hot,
# slow_cold). The third cut's driver compresses 0.5 dB at the chain's 1 dB
# point at fast_cold, so the ladder starts 3 dB below it.
DRIVER_OFFSETS_DB = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0]

# At 60 GHz the level 2 dB under the chain's 1 dB point compressed the driver
# 0.15 dB at most at the four corners, under the fit window, so there the ladder
# starts at it. It steps down to the level under it only where its lowest level
# already lies in the window.
DRIVER_FIRST_OFFSET_DB = -2.0

# Driver block at a band edge: the chain's 1 dB point can lie far under the
# driver's own window there (at 64 GHz at slow_hot the driver compressed at
# most 0.16 dB at 4 dB over it), so the ladder also spans the window that the
# driver's 60 GHz fit, moved to the edge, predicts, 1 dB either side, in
# steps of at most EDGE_STEP_DB.
EDGE_STEP_DB = 1.5
EDGE_MARGIN_DB = 1.0
EDGE_SPAN_DB = 16.0
# levels of the driver block's second run, where its first left the fit window short
EXTENSION_LEVELS = 8

# No driver block run is driven past the datasheet's maximum rated input (the
# saturation bench's level): the product is not rated there, and in the short
# range at 64 GHz at tt the driver block's transient stopped (timestep too
# small) on its step to 2.6 dB above it. Where the driver does not reach its
# fit window by then (at 64 GHz in the short range at tt it compressed at
# most 0.13 dB), its saturation at that band edge is the least one the run
# allows (edge_saturation).
RATED_INPUT_DBM = -10.0

# Transistor chain: the model's 1 dB point and 2 dB either side. The
# crossing then lies near a level, where the interpolation errs least.
CHAIN_OFFSETS_DB = [-2.0, 0.0, 2.0]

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


def staircase(amplitudes, hold, first_hold=None):
    """PWL points of each amplitude held in turn from the operating point, and the stop time.

    The first amplitude, the small-signal level, is held for first_hold if given.
    """
    points = ["0 0"]
    start = 0.0
    for index, amplitude in enumerate(amplitudes):
        length = first_hold if index == 0 and first_hold is not None else hold
        points.append(f"{start + RAMP:.6g} {amplitude:.9g} {start + length:.6g} {amplitude:.9g}")
        start += length
    return "\n+ ".join(points), f"{start:.6g}"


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


def held(time, drive, signals, expected, frequency=FREQUENCY):
    """Each driven level's amplitude, the complex fundamentals of the signals at the
    end of its hold, and how far (dB) the first signal moved over the last GAP."""
    segments = [segment for segment in compression.hold_segments(time, drive, MINIMUM_HOLD)
                if segment[2] > 0]
    if len(segments) != expected:
        raise AgreementError(f"{len(segments)} levels were held, the run drives {expected}")
    levels = []
    for _, end, amplitude in segments:
        first, drift = compression.settled_fundamental(time, signals[0], frequency, end, WINDOW, GAP)
        values = [first] + [compression.fundamental(time, signal, frequency, end, WINDOW)
                            for signal in signals[1:]]
        levels.append((amplitude, values, drift))
    return levels


def fit_levels(levels, inputs, outputs, form=None):
    """The limiter fit of a block run, once every level that it can use has settled.

    Levels compressed more than the fit window's top feed no parameter, so
    they may still drift, as deep levels do at fast_cold. Given form, only
    the saturation is fitted (fit.limiter).
    """
    for (amplitude, _, drift), loss in zip(levels, fit.compression_db(inputs, outputs)):
        if loss <= fit.WINDOW_DB[1] and abs(drift) > SETTLED_DB:
            raise AgreementError(
                f"the level of amplitude {amplitude:.4g} did not settle "
                f"({drift:+.3f} dB in {GAP * 1e9:g} ns)")
    return fit.limiter(inputs, outputs, form)


def linear(shape):
    """A stage with the small-signal gain of a band-pass fit at the drive frequency and no limit."""
    gain = shape.peak_gain * float(fit.normalised_band_pass(FREQUENCY, shape.center_frequency,
                                                            shape.quality_factor))
    return fit.Limiter(small_signal_gain=gain, small_signal_phase=0.0, saturation=1e12,
                       sharpness=1.0, am_pm=0.0, residual_db=0.0, levels_used=0)


AC_SWEEP = "ac lin 41 40g 80g"


def output_ac(corner):
    """The output block's AC run: frequency, and the base and feed voltages for 1 mA of drive."""
    folder = corner.simulate("output_block.sp", "output_ac", drive="0 0", frequency=f"{FREQUENCY:.6g}",
                             analysis=f"{AC_SWEEP}\nwrite {corner.folder}/output_ac.raw")
    frequency, bp, bn, out = read(folder / "output_ac.raw", "frequency", "v(out_bp)", "v(out_bn)", "v(rfout)")
    return frequency.real, bp - bn, out


def output_band(corner):
    """Band-pass fit of the output stage's small-signal gain, base voltage to the 50 ohm feed."""
    frequency, base, out = output_ac(corner)
    return fit.band_pass(frequency, out / base, *BAND)


def output_levels(corner, currents, frequency=FREQUENCY):
    """The output block's held levels at one drive frequency: base amplitudes and feed phasors."""
    name = "output_tran" if frequency == FREQUENCY else f"output_tran_{frequency / 1e9:g}ghz"
    drive, stop = staircase(currents, OUTPUT_HOLD, SMALL_HOLD)
    folder = corner.simulate("output_block.sp", name.replace("tran", "block"), drive=drive,
                             frequency=f"{frequency:.6g}",
                             analysis=f"tran 0.5p {stop} 0 0.5p\nwrite {corner.folder}/{name}.raw")
    time, amplitude, bp, bn, out = read(
        folder / f"{name}.raw", "time", "v(drive_amplitude)", "v(out_bp)", "v(out_bn)", "v(rfout)")
    levels = held(time, amplitude, [out, bp - bn], len(currents), frequency)
    # the stage's input is its own base voltage, and the output phase is taken against it
    inputs = np.array([abs(values[1]) for _, values, _ in levels])
    outputs = np.array([values[0] * abs(values[1]) / values[1] for _, values, _ in levels])
    return levels, inputs, outputs


def output_block(corner):
    """Fits of the output stage, from the interstage secondary to the 50 ohm feed."""
    shape = output_band(corner)
    return shape, fit_levels(*output_levels(corner, OUTPUT_LEVELS))


def driver_band(corner):
    """Band-pass fit of the driver's small-signal gain, source to the output stage's bases."""
    folder = corner.simulate("driver_block.sp", "driver_ac", drive="0 0", frequency=f"{FREQUENCY:.6g}",
                             analysis=f"{AC_SWEEP}\nwrite {corner.folder}/driver_ac.raw")
    frequency, bp, bn = read(folder / "driver_ac.raw", "frequency", "v(xdut.xopen.out_bp)", "v(xdut.xopen.out_bn)")
    # referred to the voltage across a matched input, half the EMF of 1 V
    return fit.band_pass(frequency.real, (bp - bn) / 0.5, *BAND)


def compression_input_dbm(stage, loss_db):
    """Available power (dBm) at which a fitted stage alone is compressed loss_db, or None
    where its gain never falls that far (its linear share holds it up)."""
    floor_db = -20.0 * math.log10(stage.linear_share) if stage.linear_share > 0 else math.inf
    if loss_db >= floor_db:
        return None
    grid = np.geomspace(1e-4, 1e3, 7001) * stage.saturation / stage.small_signal_gain
    loss = -20.0 * np.log10(fit.stage_ratio(stage.small_signal_gain * grid / stage.saturation,
                                            stage.sharpness, stage.linear_share))
    above = np.nonzero(loss >= loss_db)[0]
    if len(above) == 0:
        return None
    return available_dbm(2.0 * float(grid[above[0]]))


def driver_ladder(centre, own=None):
    """Available powers (dBm) of the driver block's compressed levels.

    centre is the chain's 1 dB point. Given own, the driver's fit moved to
    another frequency, the ladder also spans the window in which that fit
    compresses, so a driver that hardly compresses at the chain's 1 dB point
    still puts levels into the fit window, up to the rated input.
    """
    span = DRIVER_OFFSETS_DB[-1] - DRIVER_OFFSETS_DB[0]
    if own is None:
        if centre + DRIVER_OFFSETS_DB[-1] <= RATED_INPUT_DBM:
            return [centre + offset for offset in DRIVER_OFFSETS_DB if offset >= DRIVER_FIRST_OFFSET_DB]
        return list(np.linspace(RATED_INPUT_DBM - span, RATED_INPUT_DBM, len(DRIVER_OFFSETS_DB)))
    low = compression_input_dbm(own, fit.WINDOW_DB[0])
    high = compression_input_dbm(own, fit.WINDOW_DB[1])
    start = centre + DRIVER_OFFSETS_DB[0]
    stop = centre + DRIVER_OFFSETS_DB[-1]
    if low is not None and low - EDGE_MARGIN_DB < RATED_INPUT_DBM:
        window = (low - EDGE_MARGIN_DB,
                  min((high if high is not None else low + EDGE_SPAN_DB) + EDGE_MARGIN_DB,
                      low - EDGE_MARGIN_DB + EDGE_SPAN_DB))
        # both spans where they fit together, else the window alone, which is
        # all that a fit of the saturation needs
        if max(stop, window[1]) - min(start, window[0]) <= EDGE_SPAN_DB:
            start, stop = min(start, window[0]), max(stop, window[1])
        else:
            start, stop = window
    if stop > RATED_INPUT_DBM:
        # capped at the rated input, the ladder keeps at least its span about the 1 dB point
        stop = RATED_INPUT_DBM
        start = min(start, stop - span)
    count = max(len(DRIVER_OFFSETS_DB), int(math.ceil((stop - start) / EDGE_STEP_DB)) + 1)
    return list(np.linspace(start, stop, count))


def driver_run(corner, powers, frequency, name):
    """One driver block run over the given available powers: levels, input and output amplitudes."""
    drive, stop = staircase([emf(power) for power in powers], DRIVER_HOLD, SMALL_HOLD)
    folder = corner.simulate("driver_block.sp", name.replace("tran", "block"), drive=drive,
                             frequency=f"{frequency:.6g}",
                             analysis=f"tran 0.5p {stop} 0 0.5p\nwrite {corner.folder}/{name}.raw")
    time, amplitude, bp, bn = read(folder / f"{name}.raw", "time", "v(drive_amplitude)",
                                   "v(xdut.xopen.out_bp)", "v(xdut.xopen.out_bn)")
    levels = held(time, amplitude, [bp - bn], len(powers), frequency)
    inputs = np.array([level / 2.0 for level, _, _ in levels])
    outputs = np.array([values[0] for _, values, _ in levels])
    return levels, inputs, outputs


def in_window(inputs, outputs):
    """How many levels of a block run land in the fit window."""
    return int(np.sum(fit.in_window(fit.compression_db(inputs, outputs))))


def driver_levels(corner, driver_stage, output_limiter, frequency=FREQUENCY, own=None):
    """The driver block's held levels around the chain's 1 dB point at one drive frequency.

    driver_stage, a stage with no limit, gives the driver's small-signal gain there,
    and with output_limiter, the output stage's fit, it places that point. Given
    own, the ladder also spans the window of that fit (driver_ladder). Where
    fewer than three levels land in the fit window, a second run steps on
    from the top level (the short range's driver at slow_cold compressed only
    0.21 dB at 4 dB over the chain's 1 dB point), and the two runs' levels are
    taken together against the first run's small-signal level. Where the lowest
    level already lies in the window, a run of the levels that the full ladder
    (DRIVER_OFFSETS_DB) holds under it is taken in the same way.
    """
    point = fit.chain_op1db([1e-6, 10.0], [driver_stage, output_limiter])
    centre = available_dbm(2.0 * point.input_amplitude)
    powers = [SMALL_SIGNAL_DBM] + driver_ladder(centre, own)
    name = "driver_tran" if frequency == FREQUENCY else f"driver_tran_{frequency / 1e9:g}ghz"
    levels, inputs, outputs = driver_run(corner, powers, frequency, name)
    below = [SMALL_SIGNAL_DBM] + [centre + offset for offset in DRIVER_OFFSETS_DB
                                  if centre + offset < powers[1] - 1e-9]
    if len(below) > 1 and fit.compression_db(inputs, outputs)[1] >= fit.WINDOW_DB[0]:
        lower, lower_inputs, lower_outputs = driver_run(corner, below, frequency, f"{name}_below")
        levels = levels[:1] + lower[1:] + levels[1:]
        inputs = np.concatenate([inputs[:1], lower_inputs[1:], inputs[1:]])
        outputs = np.concatenate([outputs[:1], lower_outputs[1:], outputs[1:]])
    more = [powers[-1] + EDGE_STEP_DB * (step + 1) for step in range(EXTENSION_LEVELS)]
    more = [SMALL_SIGNAL_DBM] + [power for power in more if power <= RATED_INPUT_DBM + 1e-9]
    if in_window(inputs, outputs) >= 3 or len(more) == 1:
        return levels, inputs, outputs
    extra, extra_inputs, extra_outputs = driver_run(corner, more, frequency, f"{name}_more")
    return (levels + extra[1:], np.concatenate([inputs, extra_inputs[1:]]),
            np.concatenate([outputs, extra_outputs[1:]]))


def driver_block(corner, output_limiter):
    """Fits of the driver, from the 50 ohm source to the output stage's bases."""
    shape = driver_band(corner)
    return shape, fit_levels(*driver_levels(corner, linear(shape), output_limiter))


def at_frequency(shape, limiter, frequency, law=(0.0, 0.0)):
    """A fitted stage moved to another drive frequency: its small-signal gain by the
    band-pass, its saturation by the law of the given exponent and curvature
    (fit.saturation_law)."""
    def response(value):
        return float(fit.normalised_band_pass(value, shape.center_frequency, shape.quality_factor))
    return limiter._replace(
        small_signal_gain=limiter.small_signal_gain * response(frequency) / response(FREQUENCY),
        saturation=fit.saturation_at(limiter.saturation, frequency, FREQUENCY, *law))


def edge_saturation(levels, inputs, outputs, form):
    """The driver's saturation at a band edge, and whether it is a bound.

    Where at least three levels land in the fit window, the saturation is fitted
    with the form of the 60 GHz fit held (fit_levels). Where the driver does not
    reach its window by the rated input, it is the least saturation that the run
    allows: the one at which the held form, at the run's small-signal gain,
    compresses at the top level by what the run measured there, or by the
    window's floor (0.2 dB) where it measured less. The model's driver then
    compresses at least as much as the transistors at that edge.
    """
    if in_window(inputs, outputs) >= 3:
        return fit_levels(levels, inputs, outputs, form=form).saturation, False
    amplitude, _, drift = levels[-1]
    if abs(drift) > SETTLED_DB:
        raise AgreementError(f"the level of amplitude {amplitude:.4g} did not settle "
                             f"({drift:+.3f} dB in {GAP * 1e9:g} ns)")
    loss_db = max(float(fit.compression_db(inputs, outputs)[-1]), fit.WINDOW_DB[0])
    floor_db = -20.0 * math.log10(form.linear_share) if form.linear_share > 0 else math.inf
    if loss_db >= floor_db:
        raise AgreementError(f"the driver's form cannot compress {loss_db:.2f} dB "
                             f"(its linear share holds it within {floor_db:.2f} dB)")
    drive = np.geomspace(1e-4, 1e3, 7001)
    loss = -20.0 * np.log10(fit.stage_ratio(drive, form.sharpness, form.linear_share))
    point = float(np.interp(loss_db, loss, drive))
    gain = abs(outputs[0]) / inputs[0]
    return gain * inputs[-1] / point, True


def learn_saturation(corner, driver, output, frequencies):
    """The saturation's law of both stages in frequency, from block runs at other drive
    frequencies: for each stage its exponent, curvature and misfit (dB), its
    saturation at each of those frequencies, and the frequencies at which that
    saturation is a bound (edge_saturation).

    Each stage keeps the sharpness and linear share of its fit at FREQUENCY and is
    refitted for its saturation alone. The output block's drive is scaled by its AC
    transimpedance, so that its levels give the same output amplitudes as at FREQUENCY.
    """
    frequency, _, feed = output_ac(corner)

    def transimpedance(value):
        return abs(np.interp(value, frequency, feed.real) + 1j * np.interp(value, frequency, feed.imag))

    edges = [value for value in frequencies if value != FREQUENCY]
    saturations = {"driver": [], "output": []}
    bounded = {"driver": [], "output": []}
    for value in edges:
        scale = transimpedance(FREQUENCY) / transimpedance(value)
        currents = [OUTPUT_LEVELS[0]] + [current * scale for current in OUTPUT_LEVELS[1:]]
        output_edge = fit_levels(*output_levels(corner, currents, value), form=output[1])
        driver_stage = at_frequency(driver[0], linear(driver[0]), value)
        own = at_frequency(driver[0], driver[1], value)
        driver_edge, bound = edge_saturation(*driver_levels(corner, driver_stage, output_edge, value, own),
                                             driver[1])
        saturations["output"].append(output_edge.saturation)
        saturations["driver"].append(driver_edge)
        if bound:
            bounded["driver"].append(value)
    return {name: (*fit.saturation_law(edges, saturations[name], FREQUENCY, stage[1].saturation),
                   dict(zip(edges, saturations[name])), bounded[name])
            for name, stage in (("driver", driver), ("output", output))}


def write_cards(corner, range_name, driver, output, laws=((0.0, 0.0), (0.0, 0.0)), name="model_cards"):
    """The fitted .model cards of both stages, and the parameters in them.

    laws holds the driver's and the output stage's saturation exponent and curvature.
    """
    driver_parameters = fit.range_parameters(
        range_name, *driver, FREQUENCY,
        load_share=OUTPUT_PORTS["input_resistance"]
        / (OUTPUT_PORTS["input_resistance"] + DRIVER_PORTS["output_resistance"]),
        exponent=laws[0][0], curvature=laws[0][1])
    output_parameters = fit.range_parameters(
        range_name, *output, FREQUENCY,
        load_share=LOAD / (LOAD + OUTPUT_PORTS["output_resistance"]),
        exponent=laws[1][0], curvature=laws[1][1])
    common = {"saturation_frequency": FREQUENCY}
    cards = corner.folder / f"{name}.spice"
    cards.write_text(
        f"* chirp_stage cards fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
        f"{range_name} range, written by benches/model_agreement.py\n"
        + fit.model_card("chirp_driver", {**driver_parameters, **DRIVER_PORTS, **common})
        + fit.model_card("chirp_output", {**output_parameters, **OUTPUT_PORTS, **common}))
    return cards, driver_parameters, output_parameters


def model_chain(corner, cards, driver, output, frequency=FREQUENCY, laws=((0.0, 0.0), (0.0, 0.0)), label=""):
    """Compression figures of the model chain at one drive frequency."""
    stages = [at_frequency(*driver, frequency, laws[0]), at_frequency(*output, frequency, laws[1])]
    point = fit.chain_op1db([1e-6, 10.0], stages)
    centre = available_dbm(2.0 * point.input_amplitude)
    powers = [centre - 30.0] + [centre + offset for offset in MODEL_OFFSETS_DB]
    drive, stop = staircase([emf(power) for power in powers], MODEL_HOLD)
    name = f"model_chain{label}_{frequency / 1e9:g}ghz"
    folder = corner.simulate("model_chain.sp", name, drive=drive, stop=stop, cards=cards,
                             frequency=f"{frequency:.6g}")
    time, out, amplitude = read(folder / f"{name}.raw", "time", "v(rfout)", "v(drive_amplitude)")
    return compression.analyse(time, out, amplitude, frequency=frequency, hold=MODEL_MINIMUM_HOLD,
                               window=MODEL_WINDOW, gap=MODEL_GAP, expected_levels=len(powers))


def transistor_chain(corner, input_1db, frequency=FREQUENCY):
    """Compression figures of the transistor chain, stepped around the model's 1 dB point."""
    powers = [SMALL_SIGNAL_DBM] + [input_1db + offset for offset in CHAIN_OFFSETS_DB]
    drive, stop = staircase([emf(power) for power in powers], CHAIN_HOLD, SMALL_HOLD)
    name = "chain" if frequency == FREQUENCY else f"chain_{frequency / 1e9:g}ghz"
    folder = corner.simulate("chain.sp", name, drive=drive, stop=stop, frequency=f"{frequency:.6g}")
    time, out, amplitude = read(folder / f"{name}.raw", "time", "v(rfout)", "v(drive_amplitude)")
    return compression.analyse(time, out, amplitude, frequency=frequency, hold=MINIMUM_HOLD, gap=GAP,
                               expected_levels=len(powers))


def band_edge_figures(points):
    """Figures of the model against the transistors at each band-edge frequency.

    points holds (frequency in GHz, model OP1dB, transistor OP1dB) rows.
    """
    if not points:
        raise AgreementError("no band-edge frequency was run")
    frequencies = [ghz for ghz, _, _ in points]
    if len(set(frequencies)) != len(frequencies):
        raise AgreementError("a band-edge frequency is given twice")
    figures = {}
    for ghz, model, transistor in points:
        if not (math.isfinite(model) and math.isfinite(transistor)):
            raise AgreementError(f"the OP1dB at {ghz:g} GHz is not finite")
        figures[f"model_op1db_{ghz:g}ghz_dbm"] = model
        figures[f"transistor_op1db_{ghz:g}ghz_dbm"] = transistor
        figures[f"band_edge_error_{ghz:g}ghz_db"] = abs(model - transistor)
    figures["band_edge_error_max_db"] = max(abs(model - transistor) for _, model, transistor in points)
    return figures


def law_figures(learned):
    """Each stage's saturation law in frequency, the saturations it was fitted to, and
    how many of them are bounds."""
    figures = {}
    for stage, (exponent, curvature, _, saturations, bounded) in learned.items():
        figures[f"{stage}_model_saturation_exponent"] = exponent
        figures[f"{stage}_model_saturation_curvature"] = curvature
        figures[f"{stage}_model_edges_bounded"] = len(bounded)
        for frequency, saturation in saturations.items():
            figures[f"{stage}_model_saturation_{frequency / 1e9:g}ghz_v"] = saturation
    return figures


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
    others = parser.add_mutually_exclusive_group()
    others.add_argument("--band-sweep", type=float, nargs="+", metavar="GHZ",
                        help="sweep the model's OP1dB over these frequencies instead of the transistor run")
    others.add_argument("--band-edges", type=float, nargs="+", metavar="GHZ",
                        help="hold the model against a transistor chain at these frequencies "
                             "instead of at 60 GHz")
    arguments = parser.parse_args(argv)
    if arguments.band_edges:
        if len(set(arguments.band_edges)) != len(arguments.band_edges):
            parser.error("a band-edge frequency is given twice")
        if len([ghz for ghz in arguments.band_edges if ghz * 1e9 != FREQUENCY]) < 2:
            parser.error(f"the saturation's law needs two band edges away from {FREQUENCY / 1e9:g} GHz")
        outside = [ghz for ghz in arguments.band_edges if not BAND[0] <= ghz * 1e9 <= BAND[1]]
        if outside:
            parser.error(f"band edges must lie within the band-pass fit, {BAND[0] / 1e9:g} to "
                         f"{BAND[1] / 1e9:g} GHz ({', '.join(f'{ghz:g}' for ghz in outside)} GHz given)")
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
            # the saturation's law in frequency comes from block runs at the band edges
            learned = learn_saturation(corner, driver, output, [57e9, 64e9])
            laws = (learned["driver"][:2], learned["output"][:2])
            band_cards, _, _ = write_cards(corner, arguments.range, driver, output, laws,
                                           name="model_cards_band")
            figures.update(law_figures(learned))
            rows = ["range,corner,frequency_ghz,op1db_dbm"]
            for ghz in arguments.band_sweep:
                point = model_chain(corner, band_cards, driver, output, ghz * 1e9, laws, label="_band")
                figures[f"model_op1db_{ghz:g}ghz_dbm"] = point["op1db_dbm"]
                rows.append(f"{arguments.range},{os.environ.get('SIGNOFF_CORNER', '')},{ghz:g},"
                            f"{point['op1db_dbm']:.4f}")
            figures["model_op1db_band_min_dbm"] = min(
                figures[f"model_op1db_{ghz:g}ghz_dbm"] for ghz in arguments.band_sweep)
            (corner.folder / "band_sweep.csv").write_text("\n".join(rows) + "\n")
        elif arguments.band_edges:
            edges = [ghz * 1e9 for ghz in arguments.band_edges]
            learned = learn_saturation(corner, driver, output, edges)
            laws = (learned["driver"][:2], learned["output"][:2])
            band_cards, _, _ = write_cards(corner, arguments.range, driver, output, laws,
                                           name="model_cards_band")
            figures.update(law_figures(learned))
            for stage in ("driver", "output"):
                figures[f"{stage}_model_saturation_misfit_db"] = learned[stage][2]
            points = []
            for ghz, value in zip(arguments.band_edges, edges):
                constant = model_chain(corner, cards, driver, output, value)
                edge = model_chain(corner, band_cards, driver, output, value, laws, label="_band")
                chain = transistor_chain(corner, edge["ip1db_dbm"], value)
                figures[f"model_gain_ss_{ghz:g}ghz_db"] = edge["gain_ss_db"]
                figures[f"transistor_gain_ss_{ghz:g}ghz_db"] = chain["gain_ss_db"]
                figures[f"model_constant_saturation_op1db_{ghz:g}ghz_dbm"] = constant["op1db_dbm"]
                points.append((ghz, edge["op1db_dbm"], chain["op1db_dbm"]))
            figures.update(band_edge_figures(points))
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
