#------------------------------------------------------------------------------
# test_gate_dc.py  gate DC after power-up and low-band loop gain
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


# ------------------------------------------------------------------------------
# Low band of the common-mode loops
# ------------------------------------------------------------------------------

FREQUENCY = np.logspace(-3, 8, 441)


def test_low_band_real_part_of_a_single_pole():
    ratio = 1000 / (1 + 1j * FREQUENCY / 10.0)
    expected = 1000 / (1 + (1 / 10.0) ** 2)
    assert bench.low_band_real_min(FREQUENCY, ratio) == pytest.approx(expected, rel=1e-6)


def test_low_band_sees_positive_feedback_in_either_half():
    for dip in (0.01, 0.5):
        ratio = 1000 / (1 + 1j * FREQUENCY / 10.0) - 2000 * np.exp(-np.log(FREQUENCY / dip) ** 2 / 0.1)
        assert bench.low_band_real_min(FREQUENCY, ratio) < -900


def test_low_band_needs_the_whole_band():
    ratio = np.ones_like(FREQUENCY, dtype=complex)
    with pytest.raises(bench.WaveError):
        bench.low_band_real_min(FREQUENCY[FREQUENCY > 0.01], ratio[FREQUENCY > 0.01])
    with pytest.raises(bench.WaveError):
        bench.low_band_real_min(FREQUENCY[FREQUENCY < 0.5], ratio[FREQUENCY < 0.5])


def loop_table(path, ratio):
    """A loop table whose current ratio is so large that T equals the voltage ratio."""
    with open(path, "w") as table:
        table.write("frequency tv tv ti ti\n")
        for f, value in zip(FREQUENCY, ratio):
            table.write(f"{f:.9e} {value.real:.9e} {value.imag:.9e} 1e15 0\n")


def test_loop_reports_the_low_band_of_each_common_mode_loop(tmp_path, capsys):
    loop_table(tmp_path / "loop_cm1.dat", 1e4 / (1 + 1j * FREQUENCY / 0.1) / (1 + 1j * FREQUENCY / 1e5))
    loop_table(tmp_path / "loop_cm2.dat", 2e3 / (1 + 1j * FREQUENCY / 1.0) / (1 + 1j * FREQUENCY / 1e5))
    loop_table(tmp_path / "loop_lpf.dat", 1e3 / (1 + 1j * FREQUENCY / 10.0) / (1 + 1j * FREQUENCY / 1e5))
    assert bench.main(["bench", "loop", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["cm1_lf_re_min"] == pytest.approx(1e4 / (1 + 100), rel=1e-3)
    assert found["cm2_lf_re_min"] == pytest.approx(2e3 / 2, rel=1e-3)
    assert "lpf_lf_re_min" not in found
