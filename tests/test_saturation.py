import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import chain, saturation
from test_chain import write_raw

FREQUENCY = 60e9
VSWR_DECK = Path(__file__).resolve().parents[1] / "benches" / "saturation_vswr.sp"


def jittered_time(total, step=0.5e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.2 * rng.uniform(-1, 1, int(total / step * 1.2)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < total]
    return np.append(time, total)


def tone(time, frequency, amplitude, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


def harmonic_output(time):
    rfout = 0.02 + tone(time, FREQUENCY, 1.4)
    for order, (amplitude, degrees) in enumerate([(0.006, 40), (0.07, -75), (0.004, 10), (0.005, 130)], start=2):
        rfout = rfout + tone(time, order * FREQUENCY, amplitude, degrees)
    return rfout


# one held level: idle, a short ramp, then the hold to the end
IDLE, RAMP, HOLD = 2e-9, 0.2e-9, 12e-9
ON = IDLE + RAMP
END = ON + HOLD
EMF = math.sqrt(0.4 * 10 ** (-10 / 10))


def held_run(idle=IDLE, emf=EMF, load_impedance=50.0):
    time = jittered_time(idle + RAMP + HOLD)
    drive = emf * np.clip((time - idle) / RAMP, 0.0, 1.0)
    on = time >= idle
    carrier = tone(time, FREQUENCY, 1.4) * on
    vectors = {"time": time, "v(drive_amplitude)": drive}
    vectors["v(rfout)"] = harmonic_output(time) * on
    vectors["v(load)"] = carrier
    vectors["i(vload)"] = carrier / 50.0
    # the feed current follows the load's complex impedance at the drive
    current = 1.4 / abs(load_impedance)
    vectors["i(vfeed)"] = tone(time, FREQUENCY, current, -math.degrees(np.angle(load_impedance))) * on

    for stage, (inner, bases, instance) in chain.STAGES.items():
        for side, sign in (("p", 1), ("n", -1)):
            vectors[f"v({bases}.{stage}_b{side})"] = 0.85 + 0.01 * sign * carrier
            vectors[f"v({inner}.{stage}_e{side})"] = np.zeros_like(time)
            vectors[f"v({inner}.{instance}.c{side})"] = 0.9 + 0.05 * sign * carrier
            vectors[f"v(xdut.xopen.{stage}_o{side})"] = 2.5 + 0.6 * sign * carrier
            vectors[f"v({inner}.{stage}_cb{side})"] = np.full_like(time, 1.8)
            vectors[f"i(@q.{inner}.{instance}.xcb_{side}.qnpn13g2[ib])"] = np.full_like(time, 5e-6)
    vectors["v(ibias)"] = np.full_like(time, 1.1)
    vectors["v(xdut.xopen.bias2)"] = np.full_like(time, 0.9)
    vectors["v(xdut.xopen.xbias.helper_c)"] = np.full_like(time, 2.2)
    vectors["v(xdut.xopen.xbias.cascode_b)"] = np.full_like(time, 1.7)
    vectors["v(xdut.xopen.xbias.ref_c)"] = np.full_like(time, 0.8)
    return vectors


def run(tmp_path, vectors, capsys):
    write_raw(tmp_path / "run.raw", vectors)
    status = saturation.main([str(tmp_path / "run.raw")])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def spur_of(time, signal, **options):
    frequencies, lines = saturation.spectrum(time, signal, FREQUENCY, time[-1], 4e-9)
    return saturation.largest_spur(frequencies, lines, FREQUENCY, options.get("harmonics", 5),
                                   options.get("band", 3e9))


# spectrum check
def test_harmonics_alone_give_no_spur():
    time = jittered_time(6e-9)
    dbc, _ = spur_of(time, harmonic_output(time))
    assert dbc < -60


def test_half_frequency_line_reads_its_level():
    time = jittered_time(6e-9)
    dbc, where = spur_of(time, harmonic_output(time) + tone(time, FREQUENCY / 2, 0.14, 33))
    assert dbc == pytest.approx(-20.0, abs=0.5)
    assert where == pytest.approx(30e9, abs=0.3e9)


@pytest.mark.parametrize("frequency", [47.37e9, 131.1e9, 211.6e9])
def test_line_between_bins_reads_its_level(frequency):
    time = jittered_time(6e-9)
    dbc, where = spur_of(time, harmonic_output(time) + tone(time, frequency, 1.4 * 10 ** (-26 / 20), -20))
    assert dbc == pytest.approx(-26.0, abs=0.5)
    assert where == pytest.approx(frequency, abs=0.3e9)


def test_the_stronger_of_two_lines_is_reported_in_either_order():
    time = jittered_time(6e-9)
    for strong, weak in ((37e9, 95e9), (95e9, 37e9)):
        signal = harmonic_output(time) + tone(time, strong, 0.14) + tone(time, weak, 0.03)
        dbc, where = spur_of(time, signal)
        assert dbc == pytest.approx(-20.0, abs=0.5)
        assert where == pytest.approx(strong, abs=0.3e9)


def test_sideband_inside_the_harmonic_band_is_left_out():
    time = jittered_time(6e-9)
    dbc, _ = spur_of(time, harmonic_output(time) + tone(time, 181.5e9, 0.14))
    assert dbc < -60
    dbc, where = spur_of(time, harmonic_output(time) + tone(time, 181.5e9, 0.14), band=1e9)
    assert dbc == pytest.approx(-20.0, abs=0.5)
    assert where == pytest.approx(181.5e9, abs=0.3e9)


def test_spectrum_window_must_fit_the_data():
    time = jittered_time(3e-9)
    with pytest.raises(saturation.SaturationError):
        saturation.spectrum(time, harmonic_output(time), FREQUENCY, time[-1], 4e-9)


# the whole run
def test_held_run_reads_every_figure(tmp_path, capsys):
    status, figures, error = run(tmp_path, held_run(), capsys)
    assert status == 0, error
    assert figures["drive_dbm"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(1.4 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["pout_settle_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["load_gamma"] == pytest.approx(0.0, abs=0.01)
    assert "load_gamma_deg" not in figures
    assert figures["out_cb_vcb_peak_v"] == pytest.approx(2.5 + 0.6 * 1.4 - 1.8, abs=0.01)
    assert figures["out_cb_vce_peak_v"] == pytest.approx(1.6 + 0.55 * 1.4, abs=0.01)
    assert figures["mirror_helper_vce_peak_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["out_cb_base_ua"] == pytest.approx(10.0, abs=0.01)
    assert figures["spur_dbc"] < -60


def test_delivered_power_counts_only_the_real_part(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    vectors["i(vload)"] = tone(time, FREQUENCY, 1.4 / 50, -60) * (time >= IDLE)
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(1.4 ** 2 / 100 / 1e-3 / 2), abs=0.01)


@pytest.mark.parametrize("angle", [0, 90, 180, 270])
def test_reflection_at_rfout(tmp_path, capsys, angle):
    reflection = 0.5 * np.exp(1j * math.radians(angle))
    status, figures, error = run(tmp_path, held_run(load_impedance=50 * (1 + reflection) / (1 - reflection)), capsys)
    assert status == 0, error
    assert figures["load_gamma"] == pytest.approx(0.5, abs=0.005)
    assert math.remainder(figures["load_gamma_deg"] - angle, 360) == pytest.approx(0.0, abs=0.5)


def test_drive_level_reads_the_held_amplitude(tmp_path, capsys):
    status, figures, error = run(tmp_path, held_run(emf=EMF * 10 ** (3 / 20)), capsys)
    assert status == 0, error
    assert figures["drive_dbm"] == pytest.approx(-7.0, abs=1e-6)


# CB bases and their settling
def test_drifting_base_reads_its_drift_and_sign(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    driven = np.clip(time - ON, 0.0, None)
    # p base falls 60 mV at the turn-on and then keeps falling 2 mV/ns; n base steps up 30 mV and creeps up 0.5 mV/ns
    vectors["v(xdut.xopen.xout.out_cbp)"] = 1.8 - (0.06 + 2e6 * driven) * (time >= ON)
    vectors["v(xdut.xopen.xout.out_cbn)"] = 1.8 + (0.03 + 0.5e6 * driven) * (time >= ON)
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    # the last nanosecond is centred 0.5 ns before the end
    assert figures["out_cbp_shift_mv"] == pytest.approx(-(60 + 2 * (HOLD * 1e9 - 0.5)), abs=0.05)
    assert figures["out_cbp_settle_mv"] == pytest.approx(-10.0, abs=0.05)
    assert figures["out_cbn_shift_mv"] == pytest.approx(30 + 0.5 * (HOLD * 1e9 - 0.5), abs=0.05)
    assert figures["out_cbn_settle_mv"] == pytest.approx(2.5, abs=0.05)
    assert figures["drv_cbp_shift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drv_cbp_settle_mv"] == pytest.approx(0.0, abs=1e-6)


def test_reversed_base_current_under_a_large_ripple(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    on = time >= ON
    for side in ("p", "n"):
        # 20 mA of drive current on a mean of -15 uA a device
        vectors[f"i(@q.xdut.xopen.xout.xoutput.xcb_{side}.qnpn13g2[ib])"] = (
            np.where(on, -15e-6, 5e-6) + 0.02 * tone(time, FREQUENCY, 1.0, 17) * on)
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    assert figures["out_cb_base_ua"] == pytest.approx(-30.0, abs=0.1)


# peaks over the whole hold
@pytest.mark.parametrize("early, late, early_rise, late_rise", [
    ("p", "n", 0.9, 0.4), ("n", "p", 0.9, 0.4), ("p", "n", 0.4, 0.9), ("n", "p", 0.4, 0.9)])
def test_peaks_cover_the_whole_hold(tmp_path, capsys, early, late, early_rise, late_rise):
    vectors = held_run()
    time = vectors["time"]
    # one half peaks just after the turn-on, the other 3 ns before the end
    bump = {early: (time > ON + 0.3e-9) & (time < ON + 0.5e-9),
            late: (time > END - 3e-9) & (time < END - 2.8e-9)}
    rise = {early: early_rise, late: late_rise}
    for side in ("p", "n"):
        name = f"v(xdut.xopen.out_o{side})"
        vectors[name] = vectors[name] + rise[side] * bump[side]
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    assert figures["out_cb_vcb_peak_v"] == pytest.approx(2.5 + 0.6 * 1.4 + 0.9 - 1.8, abs=0.02)
    assert figures["out_cb_vce_peak_v"] == pytest.approx(1.6 + 0.55 * 1.4 + 0.9, abs=0.02)


def test_peaks_leave_out_the_idle_span(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    vectors["v(xdut.xopen.xbias.helper_c)"] = 2.2 + 0.5 * ((time > 0.5e-9) & (time < 0.7e-9))
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    assert figures["mirror_helper_vce_peak_v"] == pytest.approx(1.3, abs=1e-6)


# garbled input
def test_missing_vector_fails(tmp_path, capsys):
    vectors = held_run()
    del vectors["v(xdut.xopen.xout.out_cbn)"]
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "xdut.xopen.xout.out_cbn" in error
    assert not figures


def test_missing_load_current_fails(tmp_path, capsys):
    vectors = held_run()
    del vectors["i(vload)"]
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "vload" in error


def test_truncated_file_fails(tmp_path, capsys):
    path = tmp_path / "run.raw"
    write_raw(path, held_run())
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) * 2 // 3])
    assert saturation.main([str(path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert saturation.main([str(tmp_path / "none.raw")]) == 1


def test_run_without_idle_span_fails(tmp_path, capsys):
    status, figures, error = run(tmp_path, held_run(idle=0.0), capsys)
    assert status == 1
    assert "idle" in error
    assert not figures


def test_run_with_two_levels_fails(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    vectors["v(drive_amplitude)"] = vectors["v(drive_amplitude)"] * np.where(time > ON + 6e-9, 2.0, 1.0)
    status, _, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "one drive level" in error


def test_hold_that_ends_early_fails(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    vectors["v(drive_amplitude)"] = np.where(time > END - 2e-9, 0.0, vectors["v(drive_amplitude)"])
    status, _, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "end of the run" in error


def test_run_without_output_fails(tmp_path, capsys):
    vectors = held_run()
    vectors["v(load)"] = np.zeros_like(vectors["time"])
    status, _, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "load" in error


# the 3:1 load network of the VSWR deck, in an AC run of its own lines
def load_network(deck):
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".param angle"))
    last = next(index for index, line in enumerate(lines) if line.startswith("Vload"))
    return "\n".join(lines[first:last + 1])


@pytest.mark.parametrize("angle", [0, 90, 180, 270])
def test_vswr_deck_sets_the_reflection_phase(tmp_path, angle):
    deck = f"""3:1 load network
.param phase={angle}
{load_network(VSWR_DECK.read_text())}
Vsource source 0 dc 0 ac 1
Rsource source rfout 50
.control
set num_threads=1
ac lin 1 60e9 60e9
let impedance = v(rfout) / i(vfeed)
let reflection = (impedance - 50) / (impedance + 50)
print real(reflection) imag(reflection)
.endc
.end
"""
    (tmp_path / "load.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "load.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    parts = {name: float(value) for name, value in
             re.findall(r"^(real|imag)\(reflection\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    assert set(parts) == {"real", "imag"}, result.stdout
    reflection = complex(parts["real"], parts["imag"])
    assert abs(reflection) == pytest.approx(0.5, abs=1e-3)
    assert math.remainder(math.degrees(np.angle(reflection)) - angle, 360) == pytest.approx(0.0, abs=0.5)
