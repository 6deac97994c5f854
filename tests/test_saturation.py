import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import chain, rawfile, saturation
from test_chain import write_raw

FREQUENCY = 60e9
BENCHES = Path(__file__).resolve().parents[1] / "benches"
VSWR_DECK = BENCHES / "saturation_vswr.sp"
DECKS = [BENCHES / name for name in ("saturation.sp", "saturation_vswr.sp", "saturation_low.sp")]
NETWORK_CASE = Path(__file__).resolve().parent / "cases" / "cb_base_network.sp"


def jittered_time(total, step=0.5e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.2 * rng.uniform(-1, 1, int(total / step * 1.2)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < total]
    return np.append(time, total)


def tone(time, frequency, amplitude, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


def harmonic_output(time, frequency=FREQUENCY):
    rfout = 0.02 + tone(time, frequency, 1.4)
    for order, (amplitude, degrees) in enumerate([(0.006, 40), (0.07, -75), (0.004, 10), (0.005, 130)], start=2):
        rfout = rfout + tone(time, order * frequency, amplitude, degrees)
    return rfout


# one held level: idle, a short ramp, then the hold to the end
IDLE, RAMP, HOLD = 2e-9, 0.2e-9, 12e-9
ON = IDLE + RAMP
END = ON + HOLD
EMF = math.sqrt(0.4 * 10 ** (-10 / 10))


# output CB base networks of the synthetic runs: idle voltage, resistance and pull towards vcc
NETWORK = {"p": (1.8, 1200.0, 0.8), "n": (1.8, 1500.0, 0.5)}
PROBE = 50e-6
VCC = 2.49
SUPPLY, SUPPLY_IDLE_A, SUPPLY_HELD_A = 2.5, 0.026, 0.031


def network_points(vectors, side, voltage, resistance, pull, device=5e-6):
    """Operating points of a base network: idle, probe drawn (its device draws 0.3 uA less), supply raised."""
    ones = np.ones_like(vectors["time"])
    points = {"idle": (0.0, 0.0, 0.0), "drawn": (PROBE - 0.3e-6, -0.3e-6, -2e-5), "raised": (0.1e-6, 0.1e-6, 0.05)}
    for point, (delivered, change, supply) in points.items():
        vectors[f"out_cb{side}_{point}_op_v"] = (voltage - resistance * delivered + pull * supply) * ones
        vectors[f"out_cb{side}_{point}_op_a"] = (device + change) * ones
        vectors[f"vcc_{point}_op_v"] = (VCC + supply) * ones


def held_run(idle=IDLE, emf=EMF, load_impedance=50.0, frequency=FREQUENCY):
    time = jittered_time(idle + RAMP + HOLD)
    drive = emf * np.clip((time - idle) / RAMP, 0.0, 1.0)
    on = time >= idle
    carrier = tone(time, frequency, 1.4) * on
    vectors = {"time": time, "v(drive_amplitude)": drive}
    vectors["v(rfout)"] = harmonic_output(time, frequency) * on
    vectors["v(load)"] = carrier
    vectors["i(vload)"] = carrier / 50.0
    # the feed current follows the load's complex impedance at the drive
    current = 1.4 / abs(load_impedance)
    vectors["i(vfeed)"] = tone(time, frequency, current, -math.degrees(np.angle(load_impedance))) * on

    # the supply source: 26 mA at idle, 31 mA in the hold
    vectors["v(vdd_pkg)"] = np.full_like(time, SUPPLY)
    vectors["i(vsupply)"] = -np.where(on, SUPPLY_HELD_A, SUPPLY_IDLE_A)

    # the constants that the benches write
    vectors["drive_frequency"] = np.full_like(time, frequency)
    vectors["out_cb_probe_a"] = np.full_like(time, PROBE)
    vectors["v(vcc)"] = np.full_like(time, VCC)
    for side, network in NETWORK.items():
        network_points(vectors, side, *network)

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
    assert figures["out_cb_device_ib_ua"] == pytest.approx(10.0, abs=0.01)
    assert "out_cb_base_ua" not in figures
    assert figures["out_cb_sag_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["out_cbp_network_ohm"] == pytest.approx(1200.0, rel=1e-9)
    assert figures["out_cbn_network_ohm"] == pytest.approx(1500.0, rel=1e-9)
    assert figures["out_cb_delivered_ua"] == pytest.approx(10.0, abs=0.01)
    assert figures["drive_ghz"] == pytest.approx(60.0, abs=1e-9)
    assert figures["spur_dbc"] < -60


def test_dc_power_and_pae_known_answer(tmp_path, capsys):
    status, figures, error = run(tmp_path, held_run(), capsys)
    assert status == 0, error
    assert figures["dc_power_idle_mw"] == pytest.approx(65.0, abs=0.01)
    assert figures["dc_power_mw"] == pytest.approx(77.5, abs=0.01)
    # 19.6 mW out, 0.1 mW available in
    assert figures["pae_percent"] == pytest.approx(100 * (19.6 - 0.1) / 77.5, abs=0.01)


def test_pae_counts_the_power_of_the_load_not_the_drive(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    vectors["i(vload)"] = tone(time, FREQUENCY, 1.4 / 50, -60) * (time >= IDLE)
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    assert figures["pae_percent"] == pytest.approx(100 * (9.8 - 0.1) / 77.5, abs=0.01)


@pytest.mark.parametrize("name", ["v(vdd_pkg)", "i(vsupply)"])
def test_missing_supply_vector_fails(tmp_path, capsys, name):
    vectors = held_run()
    del vectors[name]
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert name in error


def test_supply_that_delivers_nothing_fails(tmp_path, capsys):
    vectors = held_run()
    vectors["i(vsupply)"] = np.zeros_like(vectors["time"])
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "supply delivers" in error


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


# drive frequency from the run
def test_run_at_57_ghz_is_read_at_57_ghz(tmp_path, capsys):
    status, figures, error = run(tmp_path, held_run(frequency=57e9), capsys)
    assert status == 0, error
    assert figures["drive_ghz"] == pytest.approx(57.0, abs=1e-9)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(1.4 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["spur_dbc"] < -60


def test_frequency_comes_from_the_run_not_a_default(tmp_path, capsys):
    vectors = held_run(frequency=57e9)
    vectors["drive_frequency"] = np.full_like(vectors["time"], 60e9)
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    # read at 60 GHz, the 57 GHz harmonics fall outside their bands
    assert figures["spur_dbc"] > -30


def test_missing_frequency_vector_fails(tmp_path, capsys):
    vectors = held_run()
    del vectors["drive_frequency"]
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "drive_frequency" in error
    assert not figures


def test_frequency_vector_that_changes_fails(tmp_path, capsys):
    vectors = held_run()
    vectors["drive_frequency"] = np.where(vectors["time"] > ON, 60e9, 57e9)
    status, _, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "drive_frequency" in error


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
    assert figures["out_cb_device_ib_ua"] == pytest.approx(-30.0, abs=0.1)


@pytest.mark.parametrize("p_fall, n_fall", [(0.09, 0.04), (0.04, 0.09), (0.06, -0.02), (-0.02, 0.06)])
def test_sag_is_the_larger_fall(tmp_path, capsys, p_fall, n_fall):
    vectors = held_run()
    on = vectors["time"] >= ON
    vectors["v(xdut.xopen.xout.out_cbp)"] = 1.8 - p_fall * on
    vectors["v(xdut.xopen.xout.out_cbn)"] = 1.8 - n_fall * on
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    assert figures["out_cb_sag_mv"] == pytest.approx(1e3 * max(p_fall, n_fall), abs=0.01)
    assert figures["out_cbp_shift_mv"] == pytest.approx(-1e3 * p_fall, abs=0.01)
    assert figures["out_cbn_shift_mv"] == pytest.approx(-1e3 * n_fall, abs=0.01)


def test_rising_bases_show_no_sag(tmp_path, capsys):
    vectors = held_run()
    on = vectors["time"] >= ON
    vectors["v(xdut.xopen.xout.out_cbp)"] = 1.8 + 0.03 * on
    vectors["v(xdut.xopen.xout.out_cbn)"] = 1.8 + 0.01 * on
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    assert figures["out_cb_sag_mv"] == 0.0


# current delivered by the output CB base networks
def test_delivered_current_of_a_known_network():
    assert saturation.delivered_current(12e-6, 0.09, 0.0, 1200.0, 0.8) == pytest.approx(87e-6, rel=1e-12)
    assert saturation.delivered_current(12e-6, -0.03, 0.0, 1500.0, 0.5) == pytest.approx(-8e-6, rel=1e-12)
    # a supply that sags 10 mV takes 8 mV of the base's fall with it
    assert saturation.delivered_current(12e-6, 0.09, -0.01, 1200.0, 0.8) == pytest.approx(80.3333e-6, rel=1e-5)


@pytest.mark.parametrize("side", ["p", "n"])
def test_base_network_is_read_from_three_operating_points(side):
    vectors = held_run()
    voltage, resistance, pull = NETWORK[side]
    assert saturation.base_network(vectors, side) == pytest.approx((resistance, pull, voltage), rel=1e-9)


def test_delivered_current_known_answer(tmp_path, capsys):
    vectors = held_run()
    time = vectors["time"]
    on = time >= ON
    # Each base falls under a large ripple at the drive, and vcc sags 10 mV. p
    # idles at 12 uA and falls 90 mV, of which 8 mV follows vcc, so its 1200
    # ohm network delivers 12 + 82 / 1.2 = 80.33 uA. n idles at 20 uA and
    # falls 30 mV, 5 mV with vcc, for 20 + 25 / 1.5 = 36.67 uA. The devices'
    # own base currents in the hold play no part.
    vectors["v(vcc)"] = VCC - 0.01 * on + 0.05 * tone(time, FREQUENCY, 1.0, 70) * on
    for side, idle_current, hold_current, fall in (("p", 12e-6, 30e-6, 0.09), ("n", 20e-6, 25e-6, 0.03)):
        vectors[f"v(xdut.xopen.xout.out_cb{side})"] = 1.8 - fall * on + 0.3 * tone(time, FREQUENCY, 1.0, 40) * on
        vectors[f"i(@q.xdut.xopen.xout.xoutput.xcb_{side}.qnpn13g2[ib])"] = (
            np.where(on, hold_current, idle_current) + 0.02 * tone(time, FREQUENCY, 1.0, 17) * on)
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 0, error
    # a factor of 2, a swapped sign, a lost supply term or swapped networks all miss by several uA
    assert figures["out_cbp_delivered_ua"] == pytest.approx(12 + 82 / 1.2, abs=0.1)
    assert figures["out_cbn_delivered_ua"] == pytest.approx(20 + 25 / 1.5, abs=0.1)
    assert figures["out_cb_delivered_ua"] == pytest.approx(32 + 82 / 1.2 + 25 / 1.5, abs=0.2)
    assert figures["out_cbp_network_ohm"] == pytest.approx(1200.0, rel=1e-6)
    assert figures["out_cb_device_ib_ua"] == pytest.approx(55.0, abs=0.1)
    assert figures["out_cb_sag_mv"] == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("name", ["out_cb_probe_a", "out_cbp_idle_op_v", "out_cbn_drawn_op_v",
                                  "out_cbp_raised_op_a", "vcc_raised_op_v", "v(vcc)"])
def test_missing_network_vector_fails(tmp_path, capsys, name):
    vectors = held_run()
    del vectors[name]
    status, figures, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert name in error
    assert not figures


def test_probe_that_does_not_pull_the_base_down_fails(tmp_path, capsys):
    vectors = held_run()
    vectors["out_cbn_drawn_op_v"] = np.full_like(vectors["time"], 1.8 + PROBE * 1500.0)
    status, _, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "out_cbn did not fall" in error


def test_supply_that_was_not_raised_fails(tmp_path, capsys):
    vectors = held_run()
    vectors["vcc_raised_op_v"] = vectors["vcc_idle_op_v"]
    vectors["out_cbp_raised_op_a"] = vectors["out_cbp_idle_op_a"]
    status, _, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "do not fix its network" in error


def test_operating_point_away_from_the_transient_idle_fails(tmp_path, capsys):
    # an operating point that did not converge to the circuit's own state
    vectors = held_run()
    network_points(vectors, "p", 1.81, 1200.0, 0.8)
    status, _, error = run(tmp_path, vectors, capsys)
    assert status == 1
    assert "out_cbp idles at" in error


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


@pytest.mark.parametrize("frequency", [57e9, 60e9, 64e9])
@pytest.mark.parametrize("angle", [0, 90, 180, 270])
def test_vswr_deck_sets_the_reflection_phase(tmp_path, angle, frequency):
    deck = f"""3:1 load network
.param phase={angle} freq={frequency}
{load_network(VSWR_DECK.read_text())}
Vsource source 0 dc 0 ac 1
Rsource source rfout 50
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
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


# the benches' operating points on networks of known resistance and pull
def operating_point_lines(deck):
    """The lines of a saturation deck that set the drive frequency and probe the CB bases, and its control block."""
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".control"))
    last = next(index for index, line in enumerate(lines) if line.startswith(".endc"))
    kept = [line for line in lines[:first] if line.startswith((".param freq", ".param probe", ".csparam", "Iprobe_"))]
    assert len(kept) == 7, kept
    return kept, lines[first:last + 1]


@pytest.mark.parametrize("override", [None, 57e9])
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_bench_operating_points_read_a_known_network(tmp_path, deck, override):
    setup, control = operating_point_lines(deck.read_text())
    # signoff sets a swept parameter after the deck's own lines
    if override is not None:
        setup.append(f".param freq={override}")
    text = "\n".join([NETWORK_CASE.read_text().rstrip(), *setup, *control, ".end", ""])
    (tmp_path / "case.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    data = rawfile.read(tmp_path / "saturation.raw")

    assert saturation.drive_frequency(data) == (override or 60e9)
    # 1.8k with 7.2k, and 3k with 3k, the stand-in devices' base currents moving with their bases
    for side, resistance, pull in (("p", 1440.0, 0.8), ("n", 1500.0, 0.5)):
        measured, measured_pull, idle = saturation.base_network(data, side)
        assert measured == pytest.approx(resistance, rel=1e-5)
        assert measured_pull == pytest.approx(pull, rel=1e-5)
        # the probes are off and the supply is back in the transient
        assert rawfile.vector(data, f"v(xdut.xopen.xout.out_cb{side})") == pytest.approx(idle, abs=1e-9)
    assert rawfile.vector(data, "v(vcc)") == pytest.approx(saturation.constant(data, "vcc_idle_op_v"), abs=1e-9)
