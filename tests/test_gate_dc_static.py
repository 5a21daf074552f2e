#------------------------------------------------------------------------------
# test_gate_dc_static.py  gate DC after a slow ramp and after a dip
#------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from pomrix import bench
from tables import printed_figures as figures, write_table

CASES = Path(__file__).parent / "cases"


def ramp(time):
    return np.clip(time / 50e-3, 0, 1) * 1.8


def dip(time):
    return np.where((time >= 1e-3) & (time < 2e-3), 1.2, 1.8)


def gate_table(path, supply, errors, stop, early=None):
    """Static clock, nodes at their levels, gates off them by errors (V)."""
    time = np.arange(0, stop, 10e-6)
    nodes = {"bpp": 1.06, "bpn": 1.07, "itp": 1.05, "itn": 1.04}
    columns = {"supply": supply(time), "pon": np.zeros_like(time)}
    columns.update({node: np.full_like(time, level) for node, level in nodes.items()})
    for gate, node in bench.GATE_NODES.items():
        columns[gate] = columns[node] + errors.get(gate, 0.0)
        if early is not None:
            columns[gate] = columns[gate] + np.where(time < early, 0.05, 0.0)
    write_table(path, time, columns)


@pytest.mark.parametrize("errors, signed", [({"g2p": -0.8e-3, "g3n": 1.5e-3, "g4n": -0.3e-3}, 1.5),
                                            ({"g2p": -1.7e-3, "g3n": 1.5e-3, "g4n": -0.3e-3}, -1.7)])
def test_ramp_known_answer(tmp_path, capsys, errors, signed):
    gate_table(tmp_path / "gate_dc_ramp.dat", ramp, errors, 51.2e-3)
    assert bench.main(["bench", "gate_dc_ramp", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gate_dc_ramp_mv"] == pytest.approx(abs(signed), abs=1e-3)
    assert found["gate_dc_ramp_signed_mv"] == pytest.approx(signed, abs=1e-3)


def test_ramp_window_starts_5_ms_after_90_percent(tmp_path, capsys):
    # 90% at 45 ms: a 50 mV error that ends at 49.99 ms is outside the window
    gate_table(tmp_path / "gate_dc_ramp.dat", ramp, {"g4p": 0.4e-3}, 51.2e-3, early=49.99e-3)
    assert bench.main(["bench", "gate_dc_ramp", str(tmp_path)]) == 0
    assert figures(capsys)["gate_dc_ramp_mv"] == pytest.approx(0.4, abs=1e-3)


def test_dip_window_counts_from_the_recovery(tmp_path, capsys):
    # 5 ms after the start would take in the 50 mV error; 5 ms after the
    # recovery at 2 ms does not
    gate_table(tmp_path / "gate_dc_dip.dat", dip, {"g3p": -0.6e-3}, 8.2e-3, early=6.9e-3)
    assert bench.main(["bench", "gate_dc_dip", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gate_dc_dip_mv"] == pytest.approx(0.6, abs=1e-3)
    assert found["gate_dc_dip_signed_mv"] == pytest.approx(-0.6, abs=1e-3)


def test_dip_that_never_dips_fails(tmp_path, capsys):
    gate_table(tmp_path / "gate_dc_dip.dat", lambda time: np.full_like(time, 1.8), {}, 8.2e-3)
    assert bench.main(["bench", "gate_dc_dip", str(tmp_path)]) == 1
    assert "gate_dc_dip_mv" not in capsys.readouterr().out


def test_run_that_ends_before_the_window_fails(tmp_path, capsys):
    gate_table(tmp_path / "gate_dc_dip.dat", dip, {}, 7.5e-3)
    assert bench.main(["bench", "gate_dc_dip", str(tmp_path)]) == 1
    assert "gate_dc_dip_mv" not in capsys.readouterr().out


def test_missing_gate_fails(tmp_path):
    (tmp_path / "gate_dc_ramp.dat").write_text("time supply bpp bpn itp itn g2p g2n\n0 0 1 1 1 1 1 1\n")
    assert bench.main(["bench", "gate_dc_ramp", str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    assert bench.main(["bench", "gate_dc_dip", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    (tmp_path / "gate_dc_dip.dat").write_text((CASES / "garbled_gate_dc_dip.dat").read_text())
    assert bench.main(["bench", "gate_dc_dip", str(tmp_path)]) == 1
