"""Writes small ngspice raw files for the measurement tests."""

import numpy as np


def write(path, vectors, plotname="Transient Analysis", binary=True, truncate=0):
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name]) for name in names])
    complex_data = np.iscomplexobj(data)
    lines = [
        "Title: colpim measurement test",
        "Date: fixed",
        "Plotname: %s" % plotname,
        "Flags: %s" % ("complex" if complex_data else "real"),
        "No. Variables: %d" % len(names),
        "No. Points: %d" % len(data),
        "Variables:",
    ]
    for index, name in enumerate(names):
        unit = "time" if name == "time" else ("frequency" if name == "frequency" else "voltage")
        lines.append("\t%d\t%s\t%s" % (index, name, unit))
    if binary:
        lines.append("Binary:")
        body = data.astype(np.complex128 if complex_data else np.float64).tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point, row in enumerate(data):
            cells = []
            for value in row:
                cells.append("%r,%r" % (float(value.real), float(value.imag)) if complex_data else "%r" % float(np.real(value)))
            rows.append("%d\t%s" % (point, "\n\t".join(cells)))
        body = ("\n".join(rows) + "\n").encode()
    blob = ("\n".join(lines) + "\n").encode() + body
    if truncate:
        blob = blob[:-truncate]
    with open(path, "wb") as stream:
        stream.write(blob)
