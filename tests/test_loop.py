#------------------------------------------------------------------------------
# test_loop.py  common-mode loop margins with a slow right-half-plane pole
#------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pomrix import bench
from pomrix.measure import common_mode_margin, phase_margin
from pomrix.wave import WaveError
from tables import printed_figures as figures

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(-3, 8, 441)


def opened(frequency, low, pole, zero, dominant=40.0, second=30e3, unstable=True):
    """Return ratio with a slow pole-zero pair below a two-pole loop.

    low is T at DC. The slow pole lies in the right half plane when unstable.
    """
    s = 1j * np.asarray(frequency, dtype=float)
    slow = (1 + s / zero) / ((1 - s / pole) if unstable else (1 + s / pole))
    return low * slow / ((1 + s / dominant) * (1 + s / second))


def expected(low, pole, zero, unstable=True):
    """Crossover, margin and Re T = 0 point of opened(), solved directly."""
    def ratio(f):
        return complex(opened(np.array([f]), low, pole, zero, unstable=unstable)[0])

    crossover = brentq(lambda f: abs(ratio(f)) - 1, 100.0, 1e6, xtol=1e-9)
    turns = [math.atan(crossover / corner) for corner in (zero, pole, 40.0, 30e3)]
    if low < 0:
        margin = math.degrees(turns[0] + turns[1] - turns[2] - turns[3])
    else:
        margin = 180 + math.degrees(turns[0] - turns[1] - turns[2] - turns[3])
    slow = brentq(lambda f: ratio(f).real, pole / 10, zero * 10, xtol=1e-12) if low < 0 else None
    return crossover, margin, slow


# ------------------------------------------------------------------------------
# Margin and slow pole
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, pole, zero", [(-1000.0, 0.3, 1.2), (-600.0, 1.0, 2.5)])
def test_slow_pole_and_margin_known_answer(low, pole, zero):
    crossover, margin, slow = common_mode_margin(FREQUENCY, opened(FREQUENCY, low, pole, zero))
    want_crossover, want_margin, want_slow = expected(low, pole, zero)
    assert crossover == pytest.approx(want_crossover, rel=5e-3)
    assert margin == pytest.approx(want_margin, abs=0.3)
    assert slow == pytest.approx(want_slow, rel=1e-2)
    assert pole < slow < zero


def test_margin_is_the_same_whichever_way_the_low_end_leans():
    ratio = opened(FREQUENCY, -1000.0, 0.3, 1.2)
    below, above = ratio.copy(), ratio.copy()
    below[0] = complex(ratio[0].real, -1e-6)
    above[0] = complex(ratio[0].real, +1e-6)
    assert common_mode_margin(FREQUENCY, below)[1] == pytest.approx(common_mode_margin(FREQUENCY, above)[1], abs=1e-6)


def test_positive_low_end_gives_the_plain_margin():
    ratio = opened(FREQUENCY, 1400.0, 0.3, 2.6, unstable=False)
    crossover, margin, slow = common_mode_margin(FREQUENCY, ratio)
    assert slow is None
    assert (crossover, margin) == pytest.approx(phase_margin(FREQUENCY, ratio))
    want_crossover, want_margin, _ = expected(1400.0, 0.3, 2.6, unstable=False)
    assert margin == pytest.approx(want_margin, abs=0.3)


def test_slow_pole_is_the_highest_rise_into_the_right_half_plane():
    ratio = opened(FREQUENCY, -1000.0, 0.3, 1.2)
    dip = (FREQUENCY > 5e-3) & (FREQUENCY < 2e-2)
    early = ratio.copy()
    early[dip] = -early[dip].real + 1j * early[dip].imag
    assert common_mode_margin(FREQUENCY, early)[2] == pytest.approx(common_mode_margin(FREQUENCY, ratio)[2])


def test_loop_without_a_slow_pole_or_crossover_fails():
    with pytest.raises(WaveError, match="left half plane"):
        common_mode_margin(FREQUENCY, -1000.0 / (1 + 1j * FREQUENCY / 40.0))
    with pytest.raises(WaveError, match="below one"):
        common_mode_margin(FREQUENCY, opened(FREQUENCY, -0.5, 0.3, 1.2))
    with pytest.raises(WaveError, match="stays above one"):
        common_mode_margin(FREQUENCY, opened(FREQUENCY, -1e12, 0.3, 1.2))


def test_zero_below_the_slow_pole_fails():
    with pytest.raises(WaveError, match="zero"):
        common_mode_margin(FREQUENCY, opened(FREQUENCY, -100.0, 1.2, 0.3))


def test_second_crossover_fails():
    ratio = opened(FREQUENCY, -1000.0, 0.3, 1.2)
    ratio[FREQUENCY > 1e7] *= 1e6
    with pytest.raises(WaveError, match="more than once"):
        common_mode_margin(FREQUENCY, ratio)


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

def loop_table(path, ratio):
    """A loop table whose current ratio is so large that T equals the voltage ratio."""
    with open(path, "w") as table:
        table.write("frequency tv tv ti ti\n")
        for f, value in zip(FREQUENCY, ratio):
            table.write(f"{f:.9e} {value.real:.9e} {value.imag:.9e} 1e15 0\n")


def loop_tables(folder, cm1, cm2):
    loop_table(folder / "loop_cm1.dat", cm1)
    loop_table(folder / "loop_cm2.dat", cm2)
    loop_table(folder / "loop_lpf.dat", 1e3 / (1 + 1j * FREQUENCY / 10.0) / (1 + 1j * FREQUENCY / 1e5))


@pytest.mark.parametrize("unstable", ["cm1", "cm2"])
def test_loop_bounds_the_slow_pole_at_the_sweep_start_where_the_low_end_is_positive(tmp_path, capsys, unstable):
    negative = opened(FREQUENCY, -1000.0, 0.3, 1.2)
    positive = opened(FREQUENCY, 110.0, 2.6, 2.0, unstable=False)
    loop_tables(tmp_path, *((negative, positive) if unstable == "cm1" else (positive, negative)))
    assert bench.main(["bench", "loop", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    found = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    stable = "cm2" if unstable == "cm1" else "cm1"
    assert f"{stable} loop gain starts positive" in captured.err and unstable + " loop" not in captured.err

    crossover, margin, slow = expected(-1000.0, 0.3, 1.2)
    assert found[f"{unstable}_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert found[f"{unstable}_slow_pole_hz"] == pytest.approx(slow, rel=1e-2)
    assert found[f"{unstable}_slow_pole_decades"] == pytest.approx(math.log10(crossover / slow), abs=0.01)
    assert found[f"{stable}_slow_pole_hz"] == pytest.approx(FREQUENCY[0], rel=1e-6)
    stable_crossover = expected(110.0, 2.6, 2.0, unstable=False)[0]
    assert found[f"{stable}_slow_pole_decades"] == pytest.approx(math.log10(stable_crossover / FREQUENCY[0]), abs=0.01)
    assert found[f"{stable}_pm_deg"] == pytest.approx(expected(110.0, 2.6, 2.0, unstable=False)[1], abs=0.3)
    assert "lpf_pm_deg" in found and "lpf_slow_pole_hz" not in found


def test_loop_with_positive_feedback_at_the_lpf_fails(tmp_path, capsys):
    loop_tables(tmp_path, opened(FREQUENCY, -1000.0, 0.3, 1.2), opened(FREQUENCY, -1000.0, 0.3, 1.2))
    loop_table(tmp_path / "loop_lpf.dat", -1e3 / (1 + 1j * FREQUENCY / 10.0) / (1 + 1j * FREQUENCY / 1e5))
    assert bench.main(["bench", "loop", str(tmp_path)]) == 1


def test_loop_with_a_missing_table_fails(tmp_path, capsys):
    loop_tables(tmp_path, opened(FREQUENCY, -1000.0, 0.3, 1.2), opened(FREQUENCY, -1000.0, 0.3, 1.2))
    (tmp_path / "loop_cm2.dat").unlink()
    assert bench.main(["bench", "loop", str(tmp_path)]) == 1


def test_loop_with_a_garbled_table_fails(tmp_path, capsys):
    loop_tables(tmp_path, opened(FREQUENCY, -1000.0, 0.3, 1.2), opened(FREQUENCY, -1000.0, 0.3, 1.2))
    shutil.copy(CASES / "garbled_loop.dat", tmp_path / "loop_cm1.dat")
    assert bench.main(["bench", "loop", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
