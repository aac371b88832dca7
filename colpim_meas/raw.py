"""ngspice raw files, binary or ascii, real or complex."""

import numpy as np


class RawError(Exception):
    pass


def _header(stream):
    header = {}
    variables = []
    while True:
        line = stream.readline()
        if not line:
            raise RawError("raw file ends inside its header")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = header.get("no. variables")
            if count is None:
                raise RawError("raw file lists variables before their count")
            for _ in range(count):
                entry = stream.readline().decode("latin-1").split()
                if len(entry) < 3:
                    raise RawError("garbled variable line in raw file")
                variables.append(entry[1])
            continue
        if key in ("binary", "values"):
            return header, variables, key
        if key in ("no. variables", "no. points"):
            try:
                header[key] = int(value.strip())
            except ValueError as error:
                raise RawError("garbled count in raw header: %r" % text) from error
        elif key:
            header[key] = value.strip()


def read(path):
    """Return the plots of a raw file, each a dict of name -> numpy array."""
    plots = []
    try:
        stream = open(path, "rb")
    except OSError as error:
        raise RawError("cannot open raw file %s: %s" % (path, error)) from error
    with stream:
        while True:
            position = stream.tell()
            first = stream.readline()
            if not first.strip():
                if not first:
                    break
                continue
            stream.seek(position)
            header, variables, kind = _header(stream)
            if "no. points" not in header or not variables:
                raise RawError("raw header lacks points or variables")
            points = header["no. points"]
            complex_data = "complex" in header.get("flags", "").lower()
            width = len(variables)
            if kind == "binary":
                dtype = np.complex128 if complex_data else np.float64
                size = np.dtype(dtype).itemsize * width * points
                block = stream.read(size)
                if len(block) != size:
                    raise RawError("raw file is truncated: %d of %d bytes" % (len(block), size))
                data = np.frombuffer(block, dtype=dtype).reshape(points, width)
            else:
                data = _ascii_values(stream, points, width, complex_data)
            plot = {name: data[:, index] for index, name in enumerate(variables)}
            plot["_plotname"] = header.get("plotname", "")
            plots.append(plot)
    if not plots:
        raise RawError("raw file %s holds no plot" % path)
    return plots


def _ascii_values(stream, points, width, complex_data):
    dtype = np.complex128 if complex_data else np.float64
    data = np.zeros((points, width), dtype=dtype)
    tokens = []
    for point in range(points):
        while len(tokens) < width + 1:
            line = stream.readline()
            if not line:
                raise RawError("raw file is truncated at point %d of %d" % (point, points))
            tokens.extend(line.decode("latin-1").split())
        if int(tokens[0]) != point:
            raise RawError("garbled point index in ascii raw file")
        values = tokens[1:width + 1]
        del tokens[:width + 1]
        for index, value in enumerate(values):
            try:
                if complex_data:
                    real, imag = value.split(",")
                    data[point, index] = complex(float(real), float(imag))
                else:
                    data[point, index] = float(value)
            except ValueError as error:
                raise RawError("garbled value %r in raw file" % value) from error
    return data


def vector(plot, name):
    """One vector by name, case-insensitive, failing loudly when absent or not finite."""
    wanted = name.lower()
    for key, value in plot.items():
        if key.lower() == wanted:
            values = np.asarray(value)
            if not np.all(np.isfinite(values)):
                raise RawError("vector %s holds non-finite values" % name)
            return values
    raise RawError("vector %s is missing from the raw file" % name)
