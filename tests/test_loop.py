import math
import subprocess

import numpy as np
import pytest
from scipy import optimize

from measure import loop, rawfile

FREQUENCY = np.logspace(3, 11, 401)


def poles_gain(frequency, dc_gain, poles):
    gain = np.full(len(frequency), dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * frequency / pole
    return gain


def dc_gain_for_margin(poles, margin):
    """DC gain that puts the unity crossing where the phase is margin - 180 degrees."""
    def phase(frequency):
        return -sum(math.degrees(math.atan(frequency / pole)) for pole in poles)
    crossing = optimize.brentq(lambda f: phase(f) + 180 - margin, poles[0], 1e3 * poles[-1])
    return math.prod(abs(1 + 1j * crossing / pole) for pole in poles), crossing


def bench_vectors(gain_of_loop, input_admittance=None, output_admittance=None):
    """Probe vectors of the bench for a unilateral loop of known T.

    The loop output is a current source -A v(ibias) into the cascode node,
    which has the output admittance; the ibias node has the input admittance,
    so T = A / (input + output).
    """
    omega = 2j * math.pi * FREQUENCY
    if input_admittance is None:
        input_admittance = 1 / 20e3 + omega * 2e-12
    if output_admittance is None:
        output_admittance = 1 / 300e3 + omega * 0.2e-12
    transconductance = gain_of_loop * (input_admittance + output_admittance)
    total = input_admittance + output_admittance + transconductance
    ibias = output_admittance / total
    cascode = -(transconductance + input_admittance) / total
    probe = (transconductance + output_admittance) / total
    return ibias, cascode, probe


def write_raw(path, frequency, vectors):
    names = ["frequency"] + list(vectors)
    header = ["Title: synthetic loop", "Date: none", "Plotname: AC Analysis",
              "Flags: complex", f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}",
              "Variables:"]
    for index, name in enumerate(names):
        kind = "frequency" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    columns = [np.asarray(frequency, dtype=complex)] + [np.asarray(v, dtype=complex) for v in vectors.values()]
    body = np.stack(columns, axis=1).astype("<c16").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)
    return path


def bench_raw(path, gains):
    vectors = {}
    for name, gain in gains.items():
        ibias, cascode, probe = bench_vectors(gain)
        vectors[f"v({name}_ibias)"] = ibias
        vectors[f"v({name}_cascode)"] = cascode
        vectors[f"i({name}_probe)"] = probe
    return write_raw(path, FREQUENCY, vectors)


def printed(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]


@pytest.mark.parametrize("margin", [60.0, 45.0])
def test_three_pole_phase_margin(margin):
    poles = [10e3, 200e6, 1e9]
    dc_gain, crossing = dc_gain_for_margin(poles, margin)
    gain = poles_gain(FREQUENCY, dc_gain, poles)
    figures = loop.margins(FREQUENCY, gain)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_hz"] == pytest.approx(crossing, rel=0.01)
    # read at the lowest frequency swept, a tenth of the first pole here
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-9)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(dc_gain), abs=0.05)


def test_three_equal_poles_gain_margin():
    # the phase reaches -180 degrees at sqrt(3) times the pole, where |1 + j sqrt(3)|^3 = 8
    pole = 10e6
    figures = loop.margins(FREQUENCY, poles_gain(FREQUENCY, 2.0, [pole] * 3))
    assert figures["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 2.0), abs=0.05)
    assert figures["phase_crossover_hz"] == pytest.approx(math.sqrt(3) * pole, rel=0.01)
    crossing = math.sqrt(2 ** (2 / 3) - 1)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=0.5)


def test_gain_margin_without_phase_crossover_is_read_at_the_top():
    gain = poles_gain(FREQUENCY, 1e4, [1e5, 1e9])
    figures = loop.margins(FREQUENCY, gain)
    assert figures["phase_crossover_hz"] is None
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(gain[-1])), abs=1e-6)
    assert math.isfinite(figures["gain_margin_db"]) and figures["gain_margin_db"] > 30
    assert "never reaches -180" in loop.report("long", figures)[0]


def test_tian_combination_recovers_known_loop():
    dc_gain, _ = dc_gain_for_margin([10e3, 200e6, 1e9], 50.0)
    known = poles_gain(FREQUENCY, dc_gain, [10e3, 200e6, 1e9])
    ibias, cascode, probe = bench_vectors(known)
    gain = loop.bench_loop_gain(ibias, cascode, probe)
    assert np.allclose(gain, known, rtol=1e-9, atol=0)
    # neither injection alone gives T here, so the combination is what is tested
    voltage_ratio = -cascode / ibias
    current_ratio = -probe / (1 - probe)
    assert not np.allclose(voltage_ratio, known, rtol=0.1)
    assert not np.allclose(-current_ratio, known, rtol=0.1)
    assert not np.allclose(loop.bench_loop_gain(ibias, cascode, -probe), known, rtol=0.1)


def test_voltage_run_without_a_unit_step_fails():
    ibias, cascode, probe = bench_vectors(poles_gain(FREQUENCY, 100.0, [1e5, 1e9]))
    with pytest.raises(loop.LoopError, match="1 V"):
        loop.bench_loop_gain(ibias * 2, cascode * 2, probe)


def test_loop_below_unity_fails():
    with pytest.raises(loop.LoopError, match="never crosses unity"):
        loop.margins(FREQUENCY, poles_gain(FREQUENCY, 0.5, [1e6, 1e8, 1e9]))


def test_loop_above_unity_at_the_top_fails():
    with pytest.raises(loop.LoopError, match="stays above unity"):
        loop.margins(FREQUENCY, poles_gain(FREQUENCY, 1e9, [1e4]))


def test_positive_feedback_fails():
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.margins(FREQUENCY, -poles_gain(FREQUENCY, 100.0, [1e5, 1e9]))


def test_truncated_sweep_fails():
    short = FREQUENCY[FREQUENCY <= 1e10]
    with pytest.raises(loop.LoopError, match="truncated"):
        loop.margins(short, poles_gain(short, 100.0, [1e5, 1e9]), stop=100e9)


def test_coarse_sweep_fails():
    coarse = np.logspace(3, 11, 17)
    with pytest.raises(loop.LoopError, match="coarse"):
        loop.margins(coarse, poles_gain(coarse, 100.0, [1e5, 1e9]))


def test_nan_fails():
    gain = poles_gain(FREQUENCY, 100.0, [1e5, 1e9])
    gain[200] = np.nan
    with pytest.raises(loop.LoopError, match="NaN"):
        loop.margins(FREQUENCY, gain)


@pytest.mark.parametrize("long_margin, short_margin", [(60.0, 35.0), (35.0, 60.0)])
def test_both_ranges_printed_in_order(tmp_path, capsys, long_margin, short_margin):
    poles = [10e3, 200e6, 1e9]
    gains = {name: poles_gain(FREQUENCY, dc_gain_for_margin(poles, margin)[0], poles)
             for name, margin in (("long", long_margin), ("short", short_margin))}
    path = bench_raw(tmp_path / "loop.raw", gains)
    assert loop.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert printed(output, "phase_margin_deg") == pytest.approx([long_margin, short_margin], abs=0.5)
    assert len(printed(output, "gain_margin_db")) == 2
    assert len(printed(output, "dc_loop_gain_db")) == 2
    comments = [line for line in output.splitlines() if line.startswith("#")]
    assert comments[0].startswith("# long range") and comments[1].startswith("# short range")


def test_missing_range_fails(tmp_path, capsys):
    path = bench_raw(tmp_path / "loop.raw", {"long": poles_gain(FREQUENCY, 100.0, [1e5, 1e9])})
    assert loop.main([str(path)]) == 1
    assert "short_ibias" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path, capsys):
    gain = poles_gain(FREQUENCY, 100.0, [1e5, 1e9])
    path = bench_raw(tmp_path / "loop.raw", {"long": gain, "short": gain})
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 1000])
    assert loop.main([str(path)]) == 1
    assert "truncated" in capsys.readouterr().err
    assert loop.main([str(tmp_path / "absent.raw")]) == 1


KNOWN_LOOP = """known three-pole loop behind the bench's probe
* ibias -> first -> second -> cascode, inverting overall
Gfirst first 0 ibias 0 {first}
Rfirst first 0 10k
Cfirst first 0 100p
Gsecond 0 second first 0 1m
Rsecond second 0 10k
Csecond second 0 0.1p
Gthird 0 cascode second 0 0.05m
Rcascode cascode 0 100k
Ccascode cascode 0 0.05p
Ribias ibias 0 25k
Cibias ibias 0 0.2p
Vprobe ibias cascode dc 0 ac 1
Iprobe 0 ibias dc 0 ac 0
.control
set num_threads=1
{mode}
ac dec 50 1k 100g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g
alter gfirst gain = {second_first}
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 1k 100g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g
let long_ibias = ac1.v(ibias)
let long_cascode = ac1.v(cascode)
let long_probe = ac2.i(vprobe)
let short_ibias = ac3.v(ibias)
let short_cascode = ac3.v(cascode)
let short_probe = ac4.i(vprobe)
write loop.raw frequency long_ibias long_cascode long_probe short_ibias short_cascode short_probe
.endc
.end
"""


@pytest.mark.parametrize("mode", ["", "set filetype=ascii"])
def test_simulated_loop_sign_and_margin(tmp_path, mode):
    # T = g1 R1 * g2 R2 * g3 (Ribias || Rcascode) over three poles, positive at DC
    deck = KNOWN_LOOP.format(first="1m", second_first="0.5m", mode=mode)
    (tmp_path / "known.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = rawfile.read(tmp_path / "loop.raw")
    frequency = rawfile.vector(data, "frequency").real
    poles = [1 / (2 * math.pi * 10e3 * 100e-12), 1 / (2 * math.pi * 10e3 * 0.1e-12),
             1 / (2 * math.pi * 20e3 * 0.25e-12)]
    for name, first in (("long", 1e-3), ("short", 0.5e-3)):
        known = poles_gain(frequency, first * 10e3 * 1e-3 * 10e3 * 0.05e-3 * 20e3, poles)
        gain = loop.bench_loop_gain(rawfile.vector(data, f"v({name}_ibias)"),
                                    rawfile.vector(data, f"v({name}_cascode)"),
                                    rawfile.vector(data, f"i({name}_probe)"))
        assert np.allclose(gain, known, rtol=1e-4)
    lines = loop.analyse(data, stop=100e9)
    expected = [loop.margins(frequency, poles_gain(frequency, dc, poles))["phase_margin_deg"]
                for dc in (100.0, 50.0)]
    assert printed("\n".join(lines), "phase_margin_deg") == pytest.approx(expected, abs=0.01)
    assert expected[0] < expected[1] - 5


def test_least_margin_of_several_unity_crossings():
    # a broad second path peaking at 5 GHz lifts T above unity again, with another margin there
    poles = [10e3, 200e6, 1e9]
    dc_gain, _ = dc_gain_for_margin(poles, 60.0)

    def gain_at(frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 1j * frequency / 5e9
        return poles_gain(frequency, dc_gain, poles) + 3 * s / (1 + s + s ** 2)

    dense = np.logspace(3, 11, 200001)
    magnitude = np.abs(gain_at(dense))
    phase = np.degrees(np.unwrap(np.angle(gain_at(dense))))
    edges = np.nonzero(np.diff(np.sign(magnitude - 1)))[0]
    assert len(edges) == 3
    expected = []
    for edge in edges:
        crossing = optimize.brentq(lambda f: abs(gain_at(f)[0]) - 1, dense[edge], dense[edge + 1])
        expected.append(180 + np.interp(np.log10(crossing), np.log10(dense), phase))
    figures = loop.margins(FREQUENCY, gain_at(FREQUENCY))
    assert figures["unity_count"] == 3
    assert figures["phase_margin_deg"] == pytest.approx(min(expected), abs=1.0)
    assert min(expected) < max(expected) - 20
