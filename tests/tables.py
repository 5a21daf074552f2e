#------------------------------------------------------------------------------
# tables.py  synthetic wrdata tables for the tests
#------------------------------------------------------------------------------

import numpy as np


def write_table(path, scale, columns, digits=9):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames.

    A complex column is written as two columns under one name, real part first.
    """
    names, values = ["time"], [scale]
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    rows = np.column_stack(values)
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in rows:
            table.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")


def printed_figures(capsys):
    """The figures a bench function printed as name = value."""
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found
