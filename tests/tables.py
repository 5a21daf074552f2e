#------------------------------------------------------------------------------
# tables.py  synthetic wrdata tables for the tests
#------------------------------------------------------------------------------

import numpy as np


def write_table(path, scale, columns, digits=9):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    rows = np.column_stack([scale] + [columns[name] for name in columns])
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in rows:
            table.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")
