import subprocess

import numpy as np
import pytest

from measure import rawfile

DECK = """rc step
V1 in 0 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
{mode}
tran 10p 5n
write rc.raw v(out) v(in)
.endc
.end
"""


def simulate(tmp_path, mode, deck=DECK):
    (tmp_path / "rc.sp").write_text(deck.format(mode=mode))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rc.raw"


@pytest.mark.parametrize("mode", ["", "set filetype=ascii"])
def test_rc_step_matches_closed_form(tmp_path, mode):
    data = rawfile.read(simulate(tmp_path, mode))
    time = rawfile.vector(data, "time")
    output = rawfile.vector(data, "v(out)")
    expected = 1 - np.exp(-time / 1e-9)
    late = time > 50e-12
    assert np.max(np.abs(output[late] - expected[late])) < 5e-3
    assert output[-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)


def test_truncated_binary_fails(tmp_path):
    path = simulate(tmp_path, "")
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_truncated_ascii_fails(tmp_path):
    path = simulate(tmp_path, "set filetype=ascii")
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = simulate(tmp_path, "")
    blob = path.read_bytes().replace(b"No. Points:", b"No. Pts:", 1)
    path.write_bytes(blob)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_vector_fails(tmp_path):
    data = rawfile.read(simulate(tmp_path, ""))
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.vector(data, "v(absent)")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
