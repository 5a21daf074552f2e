#------------------------------------------------------------------------------
# test_gate_dc.py  gate DC after power-up
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pomrix import bench
from tables import printed_figures as figures, write_table

PERIOD = 125e-6


def gate_table(path, errors, stop=6.3e-3, early=None):
    """Supply ramp, clock, and gates off their nodes by errors (V)."""
    time = np.arange(0, stop, 1e-6)
    supply = np.clip(time / 100e-6, 0, 1) * 1.8
    clock = np.where((time % PERIOD) < PERIOD / 2, supply, 0.0)
    nodes = {"bpp": 1.06, "bpn": 1.07, "itp": 1.05, "itn": 1.04}
    columns = {"supply": supply, "clk": clock}
    columns.update({node: np.full_like(time, level) for node, level in nodes.items()})
    ripple = 0.01 * np.sin(2 * math.pi * time / PERIOD)
    for gate, node in bench.GATE_NODES.items():
        columns[gate] = columns[node] + errors.get(gate, 0.0) + ripple
        if early:
            columns[gate] = columns[gate] + np.where(time < early, 0.02, 0.0)
    write_table(path, time, columns)


@pytest.mark.parametrize("errors, signed", [({"g2p": -0.8e-3, "g3n": 1.5e-3, "g4n": -0.3e-3}, 1.5),
                                            ({"g2p": -1.7e-3, "g3n": 1.5e-3, "g4n": -0.3e-3}, -1.7)])
def test_gate_dc_known_answer(tmp_path, capsys, errors, signed):
    gate_table(tmp_path / "gate_dc.dat", errors)
    assert bench.main(["bench", "gate_dc", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gate_dc_mv"] == pytest.approx(abs(signed), abs=1e-3)
    assert found["gate_dc_signed_mv"] == pytest.approx(signed, abs=1e-3)


def test_gate_dc_window_starts_5_ms_after_the_ramp(tmp_path, capsys):
    gate_table(tmp_path / "gate_dc.dat", {"g4p": 0.4e-3}, early=5.08e-3)
    assert bench.main(["bench", "gate_dc", str(tmp_path)]) == 0
    assert figures(capsys)["gate_dc_mv"] == pytest.approx(0.4, abs=1e-3)


def test_gate_dc_without_a_whole_window_fails(tmp_path, capsys):
    gate_table(tmp_path / "gate_dc.dat", {}, stop=5.9e-3)
    assert bench.main(["bench", "gate_dc", str(tmp_path)]) == 1
    assert "gate_dc_mv" not in capsys.readouterr().out


def test_gate_dc_missing_gate_fails(tmp_path):
    (tmp_path / "gate_dc.dat").write_text("time supply clk bpp bpn itp itn g2p g2n\n0 0 0 1 1 1 1 1 1\n")
    assert bench.main(["bench", "gate_dc", str(tmp_path)]) == 1

