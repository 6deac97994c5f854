"""Reader for ngspice raw files (real or complex data, binary or ASCII), built on spicelib."""

import numpy as np
from spicelib import RawRead


class RawFileError(ValueError):
    pass


def _check_layout(blob, points, count, complex_data):
    # RawRead returns no plot at all for a file cut inside its header, and it
    # takes a short last ASCII value, extra points or a low point count without
    # complaint. So the first plot must end exactly where its header says,
    # either at the end of the file or at the next plot's title.
    found = sorted((blob.find(marker), marker) for marker in (b"\nBinary:\n", b"\nValues:\n"))
    found = [(position, marker) for position, marker in found if position >= 0]
    if not found:
        raise RawFileError("raw file ends inside its header")
    position, marker = found[0]
    start = position + len(marker)

    if marker == b"\nBinary:\n":
        end = start + points * count * (16 if complex_data else 8)
        if end > len(blob):
            raise RawFileError(f"raw file truncated: {len(blob) - start} of {end - start} data bytes")
        if end < len(blob) and not blob.startswith(b"Title:", end):
            raise RawFileError("raw data runs past the point count of its header")
        return

    end = blob.find(b"\nTitle:", start)
    section = blob[start:] if end < 0 else blob[start:end + 1]
    if not section.endswith(b"\n"):
        raise RawFileError("raw file truncated inside its last value")
    lines = sum(1 for line in section.split(b"\n") if line.strip())
    if lines != points * count:
        raise RawFileError(f"raw file holds {lines} values where its header gives {points * count}")


def read(path):
    """Return a dict of name -> numpy array for the first plot of a raw file.

    Complex data (AC analyses) comes back as complex arrays, the frequency
    scale included.
    """
    with open(path, "rb") as handle:
        blob = handle.read()

    # RawRead raises KeyError, ValueError and its own exception on a garbled
    # header, so every failure inside it is reported as a raw file error.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if raw.get_nr_plots() == 0:
            raise RawFileError("raw file has no complete plot")
        points = raw.nPoints
        count = raw.nVariables
        data = {name.lower(): np.array(raw.get_wave(name)) for name in raw.get_trace_names()}
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"raw file truncated or garbled: {type(error).__name__}: {error}") from error

    if len(data) != count or points <= 0:
        raise RawFileError("raw header counts do not match its variables")
    if any(len(values) != points for values in data.values()):
        raise RawFileError("raw file truncated")
    _check_layout(blob, points, count, any(np.iscomplexobj(values) for values in data.values()))
    if not all(np.all(np.isfinite(values)) for values in data.values()):
        raise RawFileError("raw data holds NaN or infinity")
    return data


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise RawFileError(f"raw file has no vector {name}; it has {sorted(data)}") from None
