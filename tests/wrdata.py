"""Data files as ngspice writes them"""

import numpy as np


def write_wrdata(path, scale, columns):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale; complex columns take two."""
    names, data = [scale[0]], [scale[1]]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        for row in zip(*data):
            handle.write(" " + "".join(f"{value: .12e}  " for value in row)[:-1] + "\n")
