#------------------------------------------------------------------------------
# test_gate_op.py  attenuated gates at the operating point
#------------------------------------------------------------------------------

from pathlib import Path

import pytest

from pomrix import bench
from pomrix.wave import WaveError
from tables import printed_figures as figures

CASES = Path(__file__).parent / "cases"
NODES = {"bpp": 1.0637781, "bpn": 1.0637779, "itp": 1.0608573, "itn": 1.0608571}
SOLVED_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 1
"""


def op_run(folder, errors, rows=1, log=SOLVED_LOG, pon=0.0):
    """An op table as wrdata writes it (first vector as the scale), and its log."""
    columns = {"supply": 1.8, "pon": pon, **NODES}
    for gate, node in bench.GATE_NODES.items():
        columns[gate] = NODES[node] + errors.get(gate, 0.0)
    row = " ".join(f"{value:.10e}" for value in columns.values())
    (folder / "gate_op.dat").write_text(" ".join(columns) + "\n" + (row + "\n") * rows)
    if log is not None:
        (folder / "run.log").write_text(log)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_gate_op_known_answer(tmp_path, capsys):
    op_run(tmp_path, {"g3p": -4.88e-3, "g3n": -4.88e-3, "g2p": -4.49e-3, "g4n": -4.49e-3})
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gate_op_mv"] == pytest.approx(4.88, abs=1e-3)
    assert found["gate_op_signed_mv"] == pytest.approx(-4.88, abs=1e-3)


def test_gate_op_reads_each_gate_against_its_own_node(tmp_path, capsys):
    op_run(tmp_path, {gate: 0.0 for gate in bench.GATE_NODES})
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 0
    assert figures(capsys)["gate_op_mv"] < 1e-6


# The worst gate is placed first and last in the table, with either sign.
@pytest.mark.parametrize("errors, signed", [
    ({"g2p": 1.7e-3, "g4p": -0.9e-3, "g3n": -0.2e-3}, 1.7),
    ({"g2p": 0.2e-3, "g4p": -0.9e-3, "g3n": -1.7e-3}, -1.7),
    ({"g2p": -1.7e-3, "g4p": 0.9e-3, "g3n": 0.2e-3}, -1.7),
    ({"g2p": -0.2e-3, "g4p": 0.9e-3, "g3n": 1.7e-3}, 1.7),
])
def test_gate_op_picks_the_largest_in_either_order(tmp_path, capsys, errors, signed):
    op_run(tmp_path, errors)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gate_op_mv"] == pytest.approx(abs(signed), abs=1e-3)
    assert found["gate_op_signed_mv"] == pytest.approx(signed, abs=1e-3)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------

def test_gate_op_missing_table_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    with pytest.raises(WaveError):
        bench.gate_op(tmp_path)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 1
    assert "gate_op_mv" not in capsys.readouterr().out


def test_gate_op_garbled_table_fails(tmp_path, capsys):
    (tmp_path / "gate_op.dat").write_text((CASES / "garbled_gate_op.dat").read_text())
    (tmp_path / "run.log").write_text(SOLVED_LOG)
    with pytest.raises(WaveError):
        bench.gate_op(tmp_path)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 1
    assert "gate_op_mv" not in capsys.readouterr().out


def test_gate_op_two_operating_points_fail(tmp_path):
    op_run(tmp_path, {"g2p": -1e-3}, rows=2)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 1


def test_gate_op_transient_fallback_fails(tmp_path, capsys):
    op_run(tmp_path, {"g2p": -1e-3}, log=(CASES / "transient_op.log").read_text())
    with pytest.raises(WaveError):
        bench.gate_op(tmp_path)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 1
    assert "gate_op_mv" not in capsys.readouterr().out


def test_gate_op_without_a_log_fails(tmp_path):
    op_run(tmp_path, {"g2p": -1e-3}, log=None)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Power-on switches
# ------------------------------------------------------------------------------

def test_gate_op_with_pon_high_fails(tmp_path, capsys):
    op_run(tmp_path, {"g2p": -0.1e-3}, pon=1.8)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 1
    assert "gate_op_mv" not in capsys.readouterr().out


def test_gate_op_with_pon_low_reads(tmp_path, capsys):
    op_run(tmp_path, {"g2p": -0.1e-3}, pon=2e-9)
    assert bench.main(["bench", "gate_op", str(tmp_path)]) == 0
    assert figures(capsys)["gate_op_mv"] == pytest.approx(0.1, abs=1e-4)
