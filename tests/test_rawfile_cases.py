import functools
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile

DECK = Path(__file__).resolve().parent / "cases" / "rawfile_deck.sp"
TRANSIENT = ["rawfile_tran.raw", "rawfile_tran_ascii.raw"]
SMALL_SIGNAL = ["rawfile_ac.raw", "rawfile_ac_ascii.raw"]
ASCII = ["rawfile_tran_ascii.raw", "rawfile_ac_ascii.raw"]
EVERY = TRANSIENT + SMALL_SIGNAL


@functools.cache
def written():
    """The raw files of the case deck, written by ngspice once a session."""
    folder = Path(tempfile.mkdtemp(prefix="rawfile_cases_"))
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {DECK.name}: {result.stdout}{result.stderr}")
    return folder


def changed(tmp_path, name, change):
    path = tmp_path / name
    path.write_bytes(change((written() / name).read_bytes()))
    return path


def data_start(blob):
    for marker in (b"\nBinary:\n", b"\nValues:\n"):
        if marker in blob:
            return blob.index(marker) + len(marker)
    raise AssertionError("case file has no data section")


# known answers

@pytest.mark.parametrize("name", TRANSIENT)
def test_step_response_through_subcircuit(name):
    data = rawfile.read(written() / name)
    assert list(data) == ["time", "v(out)", "v(x1.n)", "i(v1)", "i(@rload[i])"]
    time = rawfile.vector(data, "time")
    assert time.dtype == np.float64 and len(time) > 100
    assert all(len(values) == len(time) for values in data.values())

    # x1.n sees 5/6 V behind 1k || 5k
    inner = 5 / 6 * (1 - np.exp(-time / (1e3 * 5e3 / 6e3 * 1e-12)))
    late = time > 50e-12
    assert np.max(np.abs(rawfile.vector(data, "v(x1.n)")[late] - inner[late])) < 2e-3
    assert np.max(np.abs(rawfile.vector(data, "v(out)")[late] - 0.6 * inner[late])) < 2e-3
    assert np.max(np.abs(rawfile.vector(data, "i(v1)")[late] + (1 - inner[late]) / 1e3)) < 2e-6
    assert np.max(np.abs(rawfile.vector(data, "i(@rload[i])")[late] - 0.6 * inner[late] / 3e3)) < 1e-6
    assert rawfile.vector(data, "V(OUT)")[-1] == pytest.approx(0.5 * (1 - np.exp(-6)), abs=1e-3)


@pytest.mark.parametrize("name", SMALL_SIGNAL)
def test_small_signal_through_subcircuit(name):
    data = rawfile.read(written() / name)
    assert list(data) == ["frequency", "v(out)", "v(x1.n)", "i(v1)", "i(lfeed)", "gain"]
    frequency = rawfile.vector(data, "frequency")
    assert frequency.dtype == np.complex128 and len(frequency) == 31
    assert np.all(frequency.imag == 0)
    assert frequency.real[0] == pytest.approx(1e6) and frequency.real[-1] == pytest.approx(1e12)

    omega = 2j * np.pi * frequency.real
    branch = 5e3 + omega * 1e-9
    inner = 1 / (1 + 1e3 * (omega * 1e-12 + 1 / branch))
    expected = {
        "v(x1.n)": inner,
        "v(out)": inner * 3e3 / branch,
        "i(lfeed)": inner / branch,
        "i(v1)": -(1 - inner) / 1e3,
        "gain": inner * 3e3 / branch,
    }
    for vector, values in expected.items():
        assert np.allclose(rawfile.vector(data, vector), values, rtol=1e-9, atol=0), vector


@pytest.mark.parametrize("binary, ascii", [TRANSIENT, SMALL_SIGNAL])
def test_binary_and_ascii_agree(binary, ascii):
    exact = rawfile.read(written() / binary)
    printed = rawfile.read(written() / ascii)
    assert list(exact) == list(printed)
    for name in exact:
        assert exact[name].dtype == printed[name].dtype
        assert np.allclose(exact[name], printed[name], rtol=1e-14, atol=0), name


def test_first_of_two_plots():
    data = rawfile.read(written() / "rawfile_two_plots.raw")
    assert list(data) == ["time", "v(out)"]
    transient = rawfile.read(written() / "rawfile_tran.raw")
    assert np.array_equal(data["time"], transient["time"])
    assert np.array_equal(data["v(out)"], transient["v(out)"])


def test_returned_vectors_are_writable():
    data = rawfile.read(written() / "rawfile_tran.raw")
    data["v(out)"][0] = 1.0
    assert data["v(out)"][0] == 1.0


# truncated files

@pytest.mark.parametrize("name", EVERY)
def test_cut_inside_data_fails(tmp_path, name):
    path = changed(tmp_path, name, lambda blob: blob[:len(blob) * 2 // 3])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("name", EVERY)
def test_cut_inside_header_fails(tmp_path, name):
    path = changed(tmp_path, name, lambda blob: blob[:blob.index(b"Variables:")])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("name", ASCII)
def test_cut_inside_last_value_fails(tmp_path, name):
    # Dropping the exponent leaves a number that still parses.
    def cut(blob):
        shorter = blob.rstrip(b"\n")[:-4]
        assert shorter[-1:].isdigit()
        return shorter

    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(changed(tmp_path, name, cut))


def test_cut_inside_first_of_two_plots_fails(tmp_path):
    blob = (written() / "rawfile_two_plots.raw").read_bytes()
    second = blob.index(b"Title:", data_start(blob))
    path = tmp_path / "two.raw"
    path.write_bytes(blob[:second - 40] + blob[second:])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


# garbled files

@pytest.mark.parametrize("name", EVERY)
@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pts:"),
    (b"No. Variables:", b"No. Vars:"),
    (b"Variables:\n", b"Variable:\n"),
    (b"Plotname:", b"Plotnme:"),
])
def test_garbled_header_fails(tmp_path, name, old, new):
    path = changed(tmp_path, name, lambda blob: blob.replace(old, new, 1))
    assert path.read_bytes() != (written() / name).read_bytes()
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("name", EVERY)
def test_garbled_data_marker_fails(tmp_path, name):
    def garble(blob):
        return blob.replace(b"\nBinary:\n", b"\nBinery:\n", 1).replace(b"\nValues:\n", b"\nValves:\n", 1)

    path = changed(tmp_path, name, garble)
    assert path.read_bytes() != (written() / name).read_bytes()
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("name", EVERY)
def test_dropped_variable_line_fails(tmp_path, name):
    def drop(blob):
        start = blob.index(b"\t2\t")
        return blob[:start] + blob[blob.index(b"\n", start) + 1:]

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(changed(tmp_path, name, drop))


@pytest.mark.parametrize("name", EVERY)
def test_low_point_count_fails(tmp_path, name):
    def halve(blob):
        line = blob[blob.index(b"No. Points:"):blob.index(b"\n", blob.index(b"No. Points:"))]
        points = int(line.split(b":")[1])
        return blob.replace(line, b"No. Points: %d" % (points // 2), 1)

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(changed(tmp_path, name, halve))


@pytest.mark.parametrize("name", EVERY)
def test_trailing_text_fails(tmp_path, name):
    path = changed(tmp_path, name, lambda blob: blob + b"garbage\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("name", EVERY)
def test_not_a_number_fails(tmp_path, name):
    def poison(blob):
        start = data_start(blob)
        if name in ASCII:
            line = blob.index(b"\n", start) + 1
            value = b"\tnan,0.0" if name in SMALL_SIGNAL else b"\tnan"
            return blob[:line] + value + blob[blob.index(b"\n", line):]
        width = 16 if name in SMALL_SIGNAL else 8
        return blob[:start + width] + np.array([np.nan]).tobytes() + blob[start + width + 8:]

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(changed(tmp_path, name, poison))


@pytest.mark.parametrize("name", ASCII)
def test_point_out_of_sequence_fails(tmp_path, name):
    path = changed(tmp_path, name, lambda blob: blob.replace(b"\n 1\t", b"\n 2\t", 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "absent.raw")
