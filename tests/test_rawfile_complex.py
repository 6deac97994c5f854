import numpy as np
import pytest

from measure import rawfile
from test_rawfile import simulate as simulate_deck

DECK = """rc low-pass
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
{mode}
ac dec 10 1e6 1e12
write rc.raw v(out) i(v1)
.endc
.end
"""


def simulate(tmp_path, mode):
    return simulate_deck(tmp_path, mode, DECK)


@pytest.mark.parametrize("mode", ["", "set filetype=ascii"])
def test_rc_low_pass_matches_closed_form(tmp_path, mode):
    data = rawfile.read(simulate(tmp_path, mode))
    frequency = rawfile.vector(data, "frequency")
    assert np.all(frequency.imag == 0)
    assert frequency.real[0] == pytest.approx(1e6) and frequency.real[-1] == pytest.approx(1e12)
    omega = 2j * np.pi * frequency.real
    expected = 1 / (1 + omega * 1e-9)
    assert np.allclose(rawfile.vector(data, "v(out)"), expected, rtol=1e-6, atol=1e-12)
    # the source current flows into its + node, so it is minus the RC current
    current = -(1 - expected) / 1e3
    assert np.allclose(rawfile.vector(data, "i(v1)"), current, rtol=1e-6, atol=1e-15)


def test_truncated_complex_binary_fails(tmp_path):
    path = simulate(tmp_path, "")
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 8])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_truncated_complex_ascii_fails(tmp_path):
    path = simulate(tmp_path, "set filetype=ascii")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_real_value_in_complex_ascii_fails(tmp_path):
    path = simulate(tmp_path, "set filetype=ascii")
    text = path.read_text()
    values = text.index("Values:")
    comma = text.index(",", values)
    path.write_text(text[:comma] + " " + text[comma + 1:])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
