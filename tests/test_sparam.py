import numpy as np
import pytest
import skrf

from measure import sparam

FREQUENCY = np.linspace(1e9, 200e9, 399)


def network(s11, s21, s12, s22):
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50)


def write(tmp_path, net, name="case"):
    net.write_touchstone(str(tmp_path / name))
    return tmp_path / f"{name}.s2p"


def test_matched_attenuator_has_known_mu(tmp_path):
    # a matched 6 dB pad: S21 = S12 = 0.5, so mu = 1 / 0.25
    path = write(tmp_path, network(0, 0.5, 0.5, 0))
    values = sparam.figures(sparam.load(path))
    assert values["mu_min"] == pytest.approx(4.0, rel=1e-6)
    assert values["s21_60g_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert values["s21_flatness_db"] == pytest.approx(0.0, abs=1e-9)


def test_lossy_pad_mu_known_answer():
    # series 25 ohm, then 100 ohm to ground: ABCD = [[1.25, 25], [0.01, 1]],
    # S11 = 1/13, S22 = -1/13, S21 = S12 = 8/13, and mu works out to 7/3
    values = sparam.figures(network(1 / 13, 8 / 13, 8 / 13, -1 / 13))
    assert values["mu_min"] == pytest.approx(7 / 3, rel=1e-9)
    assert values["s11_band_max_db"] == pytest.approx(20 * np.log10(1 / 13), abs=1e-9)


def test_swapped_ports_read_the_reverse_gain():
    forward = network(0.1, 10.0, 0.01, 0.2)
    reverse = network(0.2, 0.01, 10.0, 0.1)
    assert sparam.figures(forward)["s21_60g_db"] == pytest.approx(20.0, abs=1e-9)
    assert sparam.figures(reverse)["s21_60g_db"] == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("worst_at_start", [True, False])
def test_worst_mu_is_found_at_either_end(worst_at_start):
    ramp = np.linspace(0.0, 1.0, len(FREQUENCY))
    gain = 0.5 + 0.4 * (1 - ramp if worst_at_start else ramp)
    values = sparam.figures(network(0, gain, gain, 0))
    assert values["mu_min"] == pytest.approx(1 / 0.9 ** 2, rel=1e-9)


@pytest.mark.parametrize("worst_at_start", [True, False])
def test_worst_match_and_flatness_in_band(worst_at_start):
    band = (FREQUENCY >= 57e9) & (FREQUENCY <= 64e9)
    s11 = np.full(len(FREQUENCY), 0.05)
    s21 = np.full(len(FREQUENCY), 8.0, dtype=complex)
    edge = np.flatnonzero(band)[0 if worst_at_start else -1]
    s11[edge] = 0.4
    s21[edge] = 4.0
    s11[~band] = 0.9
    values = sparam.figures(network(s11, s21, 0.001, 0.1))
    assert values["s11_band_max_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-9)
    assert values["s21_flatness_db"] == pytest.approx(20 * np.log10(2) / 2, abs=1e-9)


def test_truncated_sweep_fails(tmp_path):
    path = write(tmp_path, network(0, 0.5, 0.5, 0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(sparam.SparamError, match="truncated"):
        sparam.load(path)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, network(0, 0.5, 0.5, 0))
    lines = path.read_text().splitlines()
    lines[-100] = "6.0e10 0.1 0.2 garbled 0.4 0.5 0.6 0.7 0.8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sparam.SparamError):
        sparam.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sparam.SparamError):
        sparam.load(tmp_path / "absent.s2p")


def test_nan_fails():
    with pytest.raises(sparam.SparamError, match="NaN"):
        sparam.check(network(np.nan, 0.5, 0.5, 0))


def test_cli_prints_every_figure(tmp_path, capsys):
    path = write(tmp_path, network(0, 0.5, 0.5, 0))
    assert sparam.main([str(path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["s21_60g_db", "mu_min", "s11_band_max_db", "s21_flatness_db"]


def test_cli_fails_on_truncated_file(tmp_path, capsys):
    path = write(tmp_path, network(0, 0.5, 0.5, 0))
    path.write_text("\n".join(path.read_text().splitlines()[:20]) + "\n")
    assert sparam.main([str(path)]) == 1
    assert capsys.readouterr().out == ""
