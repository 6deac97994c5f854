import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import compression, fit, rawfile

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# every stage here sits between a 50 ohm source and a 50 ohm load
STAGE = {
    "long_center_frequency": 60e9, "long_quality_factor": 2.0, "long_gain": 4.0,
    "long_saturation": 0.5, "long_sharpness": 2.0, "long_am_pm": 6.0,
    "short_center_frequency": 62e9, "short_quality_factor": 3.0, "short_gain": 9.0,
    "short_saturation": 0.8, "short_sharpness": 1.0, "short_am_pm": -3.0, "short_linear_share": 0.4,
    "input_resistance": 50.0, "output_resistance": 50.0,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chirp_stage")
    target = folder / "chirp_stage.osdi"
    subprocess.run(["openvaf", str(MODEL / "chirp_stage.va"), "-o", str(target)],
                   check=True, capture_output=True)
    assert target.is_file()
    return target


def simulate(folder, osdi, name, body, step, stop, saved):
    """Run a deck of chirp_stage instances and return its raw data."""
    deck = f"""{name}
{body}
.control
set num_threads=1
pre_osdi {osdi}
option method=trap
tran {step} {stop} 0 {step}
write {name}.raw {' '.join(saved)}
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    data = rawfile.read(folder / f"{name}.raw")
    time = rawfile.vector(data, "time")
    assert time[-1] >= stop * (1 - 1e-9), f"the transient stopped at {time[-1]:.4g} s"
    return data


def phasor(data, node, frequency, stop, length):
    time = rawfile.vector(data, "time")
    return compression.fundamental(time, rawfile.vector(data, f"v({node})"), frequency, stop, length)


def closed_form_ratio(x, sharpness):
    return math.tanh(x ** sharpness) ** (1 / sharpness) / x


# single stages, all in one deck

CASES = {
    # name: (frequency, EMF peak, range pin)
    "centre": (60e9, 0.002, 0.0),
    "upper": (60e9 * 1.25, 0.002, 0.0),
    "lower": (60e9 * 0.75, 0.002, 0.0),
    "driven": (60e9, 0.25, 0.0),
    "short": (62e9, 0.002, 1.2),
    "short_driven": (62e9, 0.2, 1.2),
}
STOP = 1.5e-9
WINDOW = 0.5e-9


@pytest.fixture(scope="module")
def stages(osdi, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stages")
    lines = [fit.model_card("stage", STAGE)]
    saved = []
    for name, (frequency, emf, pin) in CASES.items():
        lines += [
            f"V{name} emf_{name} 0 sin(0 {emf} {frequency})",
            f"Rsource_{name} emf_{name} in_{name} 50",
            f"Vrange_{name} range_{name} 0 {pin}",
            f"N{name} in_{name} 0 out_{name} 0 range_{name} 0 stage",
            f"Rload_{name} out_{name} 0 50",
        ]
        saved += [f"v(in_{name})", f"v(out_{name})"]
    data = simulate(folder, osdi, "stages", "\n".join(lines), "0.1p", STOP, saved)
    results = {}
    for name, (frequency, emf, pin) in CASES.items():
        across = phasor(data, f"in_{name}", frequency, STOP, WINDOW)
        output = phasor(data, f"out_{name}", frequency, STOP, WINDOW)
        # the 50 ohm load takes half of the open-circuit output
        results[name] = {"input": across, "emf": emf, "gain": 2 * output / across}
    return results


def db(value):
    return 20 * math.log10(abs(value))


def test_input_resistance_halves_the_source(stages):
    for result in stages.values():
        assert abs(result["input"]) == pytest.approx(result["emf"] / 2, rel=0.002)


def test_small_signal_gain_at_the_centre(stages):
    assert db(stages["centre"]["gain"]) == pytest.approx(db(STAGE["long_gain"]), abs=0.1)


@pytest.mark.parametrize("case, detune", [("upper", 1.25), ("lower", 0.75)])
def test_band_edges_fall_about_3db(stages, case, detune):
    # at f0 (1 +- 1/(2Q)) with Q = 2 the exact loss is 2.58 dB above and 3.73 dB below
    quality = STAGE["long_quality_factor"]
    expected = -10 * math.log10(1 + (quality * (detune - 1 / detune)) ** 2)
    loss = db(stages[case]["gain"]) - db(stages["centre"]["gain"])
    assert loss == pytest.approx(expected, abs=0.1)
    assert -4.5 < loss < -2


def test_compression_at_a_known_drive(stages):
    # the resonator passes the drive whole at f0, so x = gain * (EMF / 2) / saturation
    x = STAGE["long_gain"] * stages["driven"]["emf"] / 2 / STAGE["long_saturation"]
    expected = -db(closed_form_ratio(x, STAGE["long_sharpness"]))
    measured = db(stages["centre"]["gain"]) - db(stages["driven"]["gain"])
    assert expected > 1.0
    assert measured == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("small, large, prefix", [("centre", "driven", "long"),
                                                  ("short", "short_driven", "short")])
def test_am_pm_has_its_sign_and_size(stages, small, large, prefix):
    compression_db = db(stages[small]["gain"]) - db(stages[large]["gain"])
    shift = math.degrees(np.angle(stages[large]["gain"] / stages[small]["gain"]))
    expected = STAGE[f"{prefix}_am_pm"] * compression_db
    assert abs(expected) > 2.0
    assert shift == pytest.approx(expected, rel=0.1)


def test_short_range_gives_the_short_gain_and_limiter(stages):
    assert db(stages["short"]["gain"]) == pytest.approx(db(STAGE["short_gain"]), abs=0.1)
    x = STAGE["short_gain"] * stages["short_driven"]["emf"] / 2 / STAGE["short_saturation"]
    share = STAGE["short_linear_share"]
    expected = -db(share + (1 - share) * closed_form_ratio(x, STAGE["short_sharpness"]))
    measured = db(stages["short"]["gain"]) - db(stages["short_driven"]["gain"])
    assert measured == pytest.approx(expected, abs=0.1)


# saturation over frequency

EXPONENT_STAGE = dict(STAGE, long_saturation_exponent=-2.0, long_saturation_curvature=0.0,
                      saturation_frequency=60e9)
# the same with a curvature: the saturation rises to both sides of 60 GHz
CURVED_STAGE = dict(EXPONENT_STAGE, long_saturation_curvature=60.0)
# the short range's law, read with the range pin high
SHORT_CURVED_STAGE = dict(STAGE, short_saturation_exponent=-2.0, short_saturation_curvature=60.0,
                          saturation_frequency=60e9)
LAWS = {"power": EXPONENT_STAGE, "curved": CURVED_STAGE, "short_curved": SHORT_CURVED_STAGE}
LAW_RANGE = {"power": "long", "curved": "long", "short_curved": "short"}
PIN = {"long": 0.0, "short": 1.2}
EXPONENT_CASES = {
    # name: (frequency, EMF peak)
    "low_small": (54e9, 0.002),
    "low_driven": (54e9, 0.3),
    "high_small": (66e9, 0.002),
    "high_driven": (66e9, 0.3),
}


@pytest.fixture(scope="module")
def exponent_stages(osdi, tmp_path_factory):
    folder = tmp_path_factory.mktemp("exponent")
    lines = [fit.model_card(law, card) for law, card in LAWS.items()]
    saved = []
    for law in LAWS:
        for case, (frequency, emf) in EXPONENT_CASES.items():
            name = f"{law}_{case}"
            lines += [
                f"V{name} emf_{name} 0 sin(0 {emf} {frequency})",
                f"Rsource_{name} emf_{name} in_{name} 50",
                f"N{name} in_{name} 0 out_{name} 0 range_{LAW_RANGE[law]} 0 {law}",
                f"Rload_{name} out_{name} 0 50",
            ]
            saved += [f"v(in_{name})", f"v(out_{name})"]
    lines += [f"Vrange_{side} range_{side} 0 {pin}" for side, pin in PIN.items()]
    data = simulate(folder, osdi, "exponent", "\n".join(lines), "0.1p", STOP, saved)
    return {f"{law}_{case}": 2 * phasor(data, f"out_{law}_{case}", frequency, STOP, WINDOW)
            / phasor(data, f"in_{law}_{case}", frequency, STOP, WINDOW)
            for law in LAWS for case, (frequency, _) in EXPONENT_CASES.items()}


@pytest.mark.parametrize("law", LAWS)
@pytest.mark.parametrize("side", ["low", "high"])
def test_saturation_follows_its_law_of_frequency(exponent_stages, law, side):
    card, prefix = LAWS[law], LAW_RANGE[law]
    frequency, emf = EXPONENT_CASES[f"{side}_driven"]
    response = float(fit.normalised_band_pass(frequency, card[f"{prefix}_center_frequency"],
                                              card[f"{prefix}_quality_factor"]))
    detune = fit.law_detune(frequency, 60e9)
    saturation = card[f"{prefix}_saturation"] * np.exp(card[f"{prefix}_saturation_exponent"] * detune
                                                       + card[f"{prefix}_saturation_curvature"] * detune ** 2)
    x = card[f"{prefix}_gain"] * response * emf / 2 / saturation
    share = card.get(f"{prefix}_linear_share", 0.0)
    expected = -db(share + (1 - share) * closed_form_ratio(x, card[f"{prefix}_sharpness"]))
    measured = db(exponent_stages[f"{law}_{side}_small"]) - db(exponent_stages[f"{law}_{side}_driven"])
    assert measured == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("side", ["low", "high"])
def test_each_law_moves_the_compression(exponent_stages, side):
    """The two laws' losses differ, and the power law's from a saturation held at 60 GHz."""
    losses = {law: db(exponent_stages[f"{law}_{side}_small"]) - db(exponent_stages[f"{law}_{side}_driven"])
              for law in LAWS}
    frequency, emf = EXPONENT_CASES[f"{side}_driven"]
    response = float(fit.normalised_band_pass(frequency, 60e9, STAGE["long_quality_factor"]))
    held = -db(closed_form_ratio(STAGE["long_gain"] * response * emf / 2 / STAGE["long_saturation"],
                                 STAGE["long_sharpness"]))
    assert abs(losses["power"] - held) > 0.4
    assert abs(losses["curved"] - losses["power"]) > 0.2


# range pin step

@pytest.mark.parametrize("rising", [True, False])
def test_range_step_settles_with_its_time_constant(osdi, tmp_path, rising):
    time_constant = 0.5e-9
    step_at = 0.3e-9
    card = dict(STAGE, short_center_frequency=60e9, short_quality_factor=2.0,
                bias_time_constant=time_constant)
    start, end = (0.0, 1.2) if rising else (1.2, 0.0)
    body = "\n".join([
        fit.model_card("stage", card),
        "Vdrive emf 0 sin(0 0.002 60e9)",
        "Rsource emf in 50",
        f"Vrange range 0 pwl(0 {start} {step_at} {start} {step_at + 10e-12} {end})",
        "Nstage in 0 out 0 range 0 stage",
        "Rload out 0 50",
    ])
    stop = 3.5e-9
    data = simulate(tmp_path, osdi, "range_step", body, "0.5p", stop, ["v(in)", "v(out)"])

    period = 1 / 60e9
    ends = np.arange(step_at + 5 * period, stop, period)
    gain = 2 * np.array([abs(phasor(data, "out", 60e9, end, period) / phasor(data, "in", 60e9, end, period))
                         for end in ends])
    first, last = card["long_gain"], card["short_gain"]
    if not rising:
        first, last = last, first
    assert gain[-1] == pytest.approx(last, rel=0.01)
    remaining = (gain - last) / (first - last)
    used = (remaining > 0.05) & (remaining < 0.9)
    assert used.sum() > 50
    slope, _ = np.polyfit(ends[used] - period / 2, np.log(remaining[used]), 1)
    assert -1 / slope == pytest.approx(time_constant, rel=0.1)


# the chain subcircuit

DRIVER = dict(STAGE, long_gain=3.0, long_saturation=0.6, long_sharpness=1.0, long_am_pm=0.0)
OUTPUT = dict(STAGE, long_gain=5.0, long_saturation=1.4, long_sharpness=2.5, long_am_pm=0.0)


def chain_body(drive):
    return "\n".join([
        fit.model_card("chirp_driver", DRIVER),
        fit.model_card("chirp_output", OUTPUT),
        f".include {MODEL / 'aubade_chirp_model.spice'}",
        "Vsupply vcc 0 2.5",
        "Vrange range 0 0",
        drive,
        "Rsource emf rfin 50",
        "Rload rfout 0 50",
        "Xdut rfin rfout vcc 0 range ibias aubade_chirp_model",
    ])


def test_chain_small_signal_gain(osdi, tmp_path):
    body = chain_body("Vdrive emf 0 sin(0 0.001 60e9)")
    data = simulate(tmp_path, osdi, "chain", body, "0.1p", STOP, ["v(rfout)"])
    output = phasor(data, "rfout", 60e9, STOP, WINDOW)
    # halved at the input, between the stages and at the load
    assert abs(output) == pytest.approx(3.0 * 5.0 * 0.001 / 8, rel=0.01)


def test_chain_op1db_matches_the_envelope_prediction(osdi, tmp_path):
    # ten levels of 1 ns, 1 dB apart around the predicted 1 dB point
    stages = [fit.Limiter(DRIVER["long_gain"] / 2, 0, DRIVER["long_saturation"] / 2,
                          DRIVER["long_sharpness"], 0, 0, 0),
              fit.Limiter(OUTPUT["long_gain"] / 2, 0, OUTPUT["long_saturation"] / 2,
                          OUTPUT["long_sharpness"], 0, 0, 0)]
    point = fit.chain_op1db(np.array([1e-4, 1.0]), stages)
    predicted_dbm = compression.dbm(point.output_amplitude, 50.0)
    emf_1db = 2 * point.input_amplitude
    levels = emf_1db * 10 ** (np.array([-30, -6, -4, -3, -2, -1, 0, 1, 2, 4]) / 20)
    hold, ramp = 1e-9, 20e-12
    corners = ["0 0", f"{hold} 0"]
    for index, level in enumerate(levels, start=1):
        corners += [f"{index * hold + ramp:.6g} {level:.6g}", f"{(index + 1) * hold:.6g} {level:.6g}"]
    drive = "\n".join([
        f"Vamplitude amplitude 0 pwl({' '.join(corners)})",
        "Bdrive emf 0 v=v(amplitude)*sin(2*3.141592653589793*60e9*time)",
    ])
    stop = (len(levels) + 1) * hold
    data = simulate(tmp_path, osdi, "chain_steps", chain_body(drive), "0.1p", stop,
                    ["v(rfout)", "v(amplitude)"])
    figures = compression.analyse(rawfile.vector(data, "time"), rawfile.vector(data, "v(rfout)"),
                                  rawfile.vector(data, "v(amplitude)"), hold=0.9e-9,
                                  window=0.3e-9, gap=0.3e-9, expected_levels=len(levels))
    assert figures["gain_ss_db"] == pytest.approx(20 * math.log10(3.0 * 5.0 / 4), abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(predicted_dbm, abs=0.1)
