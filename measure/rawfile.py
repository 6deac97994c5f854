"""Reader for ngspice raw files (real or complex data, binary or ASCII)."""

import numpy as np


class RawFileError(ValueError):
    pass


def _parse_header(blob):
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError("raw file ends inside its header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            header["format"] = line[:-1].lower()
            return header, names, position
        if ":" in line and not line.startswith("\t"):
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
            if key.strip().lower() == "variables":
                count = int(header["no. variables"])
                for _ in range(count):
                    end = blob.find(b"\n", position)
                    if end < 0:
                        raise RawFileError("raw file ends inside its variable list")
                    fields = blob[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise RawFileError(f"garbled variable line: {fields}")
                    names.append(fields[1].lower())


def _number(token, complex_data):
    if not complex_data:
        return float(token)
    real, imaginary = token.split(",")
    return complex(float(real), float(imaginary))


def read(path):
    """Return a dict of name -> numpy array for the first plot of a raw file.

    Complex data (AC analyses) comes back as complex arrays, the frequency
    scale included.
    """
    with open(path, "rb") as handle:
        blob = handle.read()
    header, names, position = _parse_header(blob)
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"raw header lacks its counts: {error}") from error
    complex_data = "complex" in header.get("flags", "").lower()
    if len(names) != count or points <= 0:
        raise RawFileError("raw header counts do not match its variables")

    if header["format"] == "binary":
        width = 16 if complex_data else 8
        needed = count * points * width
        body = blob[position:position + needed]
        if len(body) < needed:
            raise RawFileError(
                f"raw file truncated: {len(body)} of {needed} data bytes")
        data = np.frombuffer(body, dtype="<c16" if complex_data else "<f8").reshape(points, count)
    else:
        tokens = blob[position:].decode("latin-1").split()
        values = []
        index = 0
        try:
            for point in range(points):
                if int(tokens[index]) != point:
                    raise RawFileError(f"garbled ASCII raw data at point {point}")
                row = tokens[index + 1:index + 1 + count]
                if len(row) < count:
                    raise RawFileError(f"raw file truncated at point {point}")
                values.append([_number(token, complex_data) for token in row])
                index += 1 + count
        except (IndexError, ValueError) as error:
            raise RawFileError(f"raw file truncated or garbled: {error}") from error
        data = np.array(values)
        if data.shape != (points, count):
            raise RawFileError("raw file truncated")

    if not np.all(np.isfinite(data)):
        raise RawFileError("raw data holds NaN or infinity")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise RawFileError(f"raw file has no vector {name}; it has {sorted(data)}") from None
