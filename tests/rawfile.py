# ---------------------------------------------------------------------------
# rawfile.py    writes small ngspice binary raw files for tests
# ---------------------------------------------------------------------------
import numpy as np


def write(path, scale_name, vectors, plotname="Transient Analysis"):
    """vectors: dict of name to array, the scale first; complex arrays make a
    complex plot as ngspice writes it."""
    names = list(vectors)
    if names[0] != scale_name:
        raise ValueError("the scale must come first")
    columns = [np.asarray(vectors[name]) for name in names]
    complex_data = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    header = [
        "Title: test", "Date: none", f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    if complex_data:
        table = np.empty((points, 2 * len(names)))
        for index, column in enumerate(columns):
            table[:, 2 * index] = np.real(column)
            table[:, 2 * index + 1] = np.imag(column)
    else:
        table = np.column_stack(columns).astype(float)
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(table.astype("<f8").tobytes())
