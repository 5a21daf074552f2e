#------------------------------------------------------------------------------
# test_lowpass.py  offset split and low-pass follower figures
#------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pomrix import bench
from tables import printed_figures as figures, write_table

CASES = Path(__file__).parent / "cases"
PERIOD = 125e-6
SAMPLE = 2.5e-6
STEP = 3.25e-3
SHORT = 2.25e-3


# ------------------------------------------------------------------------------
# Offset split
# ------------------------------------------------------------------------------

def clock_wave(time):
    per_period = round(PERIOD / SAMPLE)
    return np.where(np.arange(len(time)) % per_period < per_period // 2, 1.8, 0.0)


def offset_table(folder, gain, front, lowpass, tau=3.2e-3, with_demodulated=True):
    """Zero input, 0.1 mV and 1 mV, then the negative levels in a second run.

    The demodulated signal carries the front part of the offset.
    """
    time = SAMPLE * np.arange(round((2 * STEP + SHORT) / SAMPLE))
    level = np.select([time < STEP, time < 2 * STEP], [0.0, 1e-4], 1e-3)
    demodulated = front + gain * level + 0.05 * np.sin(2 * math.pi * time / PERIOD)
    target = front + lowpass + gain * level
    output = np.where(time < STEP, target, target + (front + lowpass - target) * np.exp(-(time - STEP) / tau))
    columns = {"vin": level, "vout": output + 0.002 * np.sin(4 * math.pi * time / PERIOD),
               "clk": clock_wave(time), "idd": np.full_like(time, -0.8e-6)}
    if with_demodulated:
        columns["vdm"] = demodulated
    write_table(folder / "offset.dat", time, columns)

    time = SAMPLE * np.arange(round((0.1e-3 + 2 * SHORT) / SAMPLE))
    level = np.select([time < 0.1e-3, time < 0.1e-3 + SHORT], [0.0, -1e-4], -1e-3)
    demodulated = front + gain * level + 0.05 * np.sin(2 * math.pi * time / PERIOD)
    write_table(folder / "offset_minus.dat", time, {"vin": level, "clk": clock_wave(time), "vdm": demodulated})


@pytest.mark.parametrize("front, lowpass", [(1.1e-3, -3.3e-3), (-3.3e-3, 1.1e-3)])
def test_offset_split_known_answer(tmp_path, capsys, front, lowpass):
    offset_table(tmp_path, 110.0, front, lowpass)
    assert bench.main(["bench", "offset", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vos_front_uv"] == pytest.approx(1e6 * front / 110.0, abs=0.05)
    assert found["vos_lowpass_uv"] == pytest.approx(1e6 * lowpass / 110.0, abs=0.05)
    assert found["vos_uv"] == pytest.approx(1e6 * (front + lowpass) / 110.0, abs=0.05)


def test_offset_without_demodulated_signal_fails(tmp_path, capsys):
    offset_table(tmp_path, 110.0, 1e-3, 1e-3, with_demodulated=False)
    assert bench.main(["bench", "offset", str(tmp_path)]) == 1
    assert "vos_front_uv" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Follower offset
# ------------------------------------------------------------------------------

def test_follower_offset_known_answer(tmp_path, capsys):
    write_table(tmp_path / "follower_offset.dat", np.array([1.8]), {"vosp": np.array([1.5e-3]),
                                                                     "vosn": np.array([-0.5e-3])})
    assert bench.main(["bench", "follower_offset", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vos_p_mv"] == pytest.approx(1.5)
    assert found["vos_n_mv"] == pytest.approx(-0.5)
    assert found["vos_diff_mv"] == pytest.approx(2.0)


def test_follower_offset_sign_follows_the_positive_side(tmp_path, capsys):
    write_table(tmp_path / "follower_offset.dat", np.array([1.8]), {"vosp": np.array([-0.5e-3]),
                                                                     "vosn": np.array([1.5e-3])})
    assert bench.main(["bench", "follower_offset", str(tmp_path)]) == 0
    assert figures(capsys)["vos_diff_mv"] == pytest.approx(-2.0)


@pytest.mark.parametrize("case", ["header_only.dat", "garbled_dcgain.dat"])
def test_follower_offset_garbled_fails(tmp_path, capsys, case):
    (tmp_path / "follower_offset.dat").write_text((CASES / case).read_text())
    assert bench.main(["bench", "follower_offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_follower_offset_two_points_fail(tmp_path, capsys):
    write_table(tmp_path / "follower_offset.dat", np.array([1.8, 1.8]), {"vosp": np.array([1e-3, 2e-3]),
                                                                          "vosn": np.array([0.0, 0.0])})
    assert bench.main(["bench", "follower_offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_follower_offset_missing_table_fails(tmp_path):
    assert bench.main(["bench", "follower_offset", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Follower linearity
# ------------------------------------------------------------------------------

def linearity_table(path, errors, small=6.1e-3, zero=0.2e-3, tau=3.2e-3, drop=None):
    """First-order settling of each case to its DC output, with chopper ripple."""
    time = np.arange(0, 12e-3, 2e-6)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    finals = {"zero": zero}
    for sign, error in zip(("plus", "minus"), errors):
        finals[f"small_{sign}"] = zero + small
        finals[f"large_{sign}"] = zero + 10 * small * (1 + error / 100)
    columns = {"clk": clock}
    for name, final in finals.items():
        start = zero - 0.4 * (final - zero)
        settle = final + (start - final) * np.exp(-time / tau)
        columns[name] = settle + 0.1 * (final - zero + 1e-3) * np.sin(4 * math.pi * time / PERIOD)
    if drop:
        del columns[drop]
    write_table(path, time, columns)


@pytest.mark.parametrize("errors, worst", [((0.3, -0.4), -0.4), ((-0.4, 0.3), -0.4),
                                           ((0.4, -0.3), 0.4), ((-0.3, 0.4), 0.4)])
def test_follower_linearity_known_answer(tmp_path, capsys, errors, worst):
    linearity_table(tmp_path / "follower_linearity.dat", errors)
    assert bench.main(["bench", "follower_linearity", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["error_plus_pct"] == pytest.approx(errors[0], abs=0.005)
    assert found["error_minus_pct"] == pytest.approx(errors[1], abs=0.005)
    assert found["error_pct"] == pytest.approx(worst, abs=0.005)


def test_follower_linearity_inverted_output_fails(tmp_path, capsys):
    linearity_table(tmp_path / "follower_linearity.dat", (0.1, 0.1), small=-6.1e-3)
    assert bench.main(["bench", "follower_linearity", str(tmp_path)]) == 1
    assert "error_pct" not in capsys.readouterr().out


def test_follower_linearity_missing_case_fails(tmp_path, capsys):
    linearity_table(tmp_path / "follower_linearity.dat", (0.1, 0.1), drop="large_minus")
    assert bench.main(["bench", "follower_linearity", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_follower_linearity_garbled_fails(tmp_path, capsys):
    (tmp_path / "follower_linearity.dat").write_text((CASES / "garbled_dcgain.dat").read_text())
    assert bench.main(["bench", "follower_linearity", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
