#------------------------------------------------------------------------------
# test_kick.py  return of the kicked gates and common modes
#------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pomrix import bench
from tables import printed_figures as figures, write_table

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 1.5, 158)
OPERATING = {"g2p": 1.0636, "g2n": 1.0636, "g4p": 1.0636, "g4n": 1.0636, "g3p": 1.0607, "g3n": 1.0607,
             "bpp": 1.0638, "bpn": 1.0638, "itp": 1.0609, "itn": 1.0609}


def operating_table(path, rows=1):
    with open(path, "w") as table:
        table.write(" ".join(["point", *OPERATING]) + "\n")
        for _ in range(rows):
            table.write(" ".join(f"{value:.10e}" for value in [1.0, *OPERATING.values()]) + "\n")


def kicked_table(path, sign, taus=None, residue=None, kick=0.020, time=TIME):
    """Each node starts kick away from its operating point and decays with its own tau (0.25 s unless
    given), towards residue (V) where given."""
    taus = taus or {}
    residue = residue or {}
    columns = {}
    for node, level in OPERATING.items():
        final = residue.get(node, 0.0)
        columns[node] = level + final + (sign * kick - final) * np.exp(-time / taus.get(node, 0.25))
    write_table(path, time, columns)


def kick_tables(folder, up=None, down=None):
    operating_table(folder / "kick_op.dat")
    kicked_table(folder / "kick_up.dat", 1, **(up or {}))
    kicked_table(folder / "kick_down.dat", -1, **(down or {}))


def test_kick_known_answer(tmp_path, capsys):
    kick_tables(tmp_path)
    assert bench.main(["bench", "kick", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["kick_mv"] == pytest.approx(20 * math.exp(-4), rel=2e-3)
    assert found["kick_end_mv"] == pytest.approx(20 * math.exp(-6), rel=2e-3)


@pytest.mark.parametrize("run", ["up", "down"])
def test_kick_takes_the_slowest_node_of_either_run(tmp_path, capsys, run):
    slow = {"taus": {"g3n": 0.3}}
    kick_tables(tmp_path, **{run: slow})
    assert bench.main(["bench", "kick", str(tmp_path)]) == 0
    assert figures(capsys)["kick_mv"] == pytest.approx(20 * math.exp(-1 / 0.3), rel=2e-3)


@pytest.mark.parametrize("run", ["up", "down"])
def test_kick_counts_an_overshoot_by_its_size(tmp_path, capsys, run):
    sign = 1 if run == "up" else -1
    kick_tables(tmp_path, **{run: {"residue": {"itp": -sign * 0.8e-3}}})
    assert bench.main(["bench", "kick", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["kick_mv"] == pytest.approx(0.8 - 20.8 * math.exp(-4), rel=2e-3)
    assert found["kick_end_mv"] == pytest.approx(0.8 - 20.8 * math.exp(-6), rel=2e-3)


def test_kick_of_the_wrong_sign_fails(tmp_path, capsys):
    kick_tables(tmp_path)
    kicked_table(tmp_path / "kick_down.dat", 1)
    assert bench.main(["bench", "kick", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_node_left_unkicked_fails(tmp_path, capsys):
    kick_tables(tmp_path, up={"kick": 0.0})
    assert bench.main(["bench", "kick", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_short_run_fails(tmp_path, capsys):
    kick_tables(tmp_path, down={"time": np.linspace(0, 1.2, 120)})
    assert bench.main(["bench", "kick", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_two_operating_points_fail(tmp_path, capsys):
    kick_tables(tmp_path)
    operating_table(tmp_path / "kick_op.dat", rows=2)
    assert bench.main(["bench", "kick", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["kick_op.dat", "kick_up.dat", "kick_down.dat"])
def test_missing_table_fails(tmp_path, capsys, name):
    kick_tables(tmp_path)
    (tmp_path / name).unlink()
    assert bench.main(["bench", "kick", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["garbled_kick.dat", "header_only.dat"])
def test_garbled_table_fails(tmp_path, capsys, case):
    kick_tables(tmp_path)
    shutil.copy(CASES / case, tmp_path / "kick_down.dat")
    assert bench.main(["bench", "kick", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
