#------------------------------------------------------------------------------
# test_plots.py  inputs of the datasheet figures
#------------------------------------------------------------------------------

import numpy as np
import pytest

from pomrix import plots
from pomrix.wave import WaveError


def test_offset_values_in_order(tmp_path):
    logs = []
    for index, value in enumerate((12.5, -40.25)):
        log = tmp_path / f"run{index}.log"
        log.write_text(f"gain_db = 40.1\nvos_uv = {value}\nvos_front_uv = 0.01\n")
        logs.append(log)
    assert np.allclose(plots.offset_values(logs), [12.5, -40.25])
    assert np.allclose(plots.offset_values(logs[::-1]), [-40.25, 12.5])


def test_offset_values_missing_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 40.1\n")
    with pytest.raises(WaveError):
        plots.offset_values([log])


def test_offset_values_missing_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.offset_values([tmp_path / "absent.log"])


def test_log_figures_known_and_missing(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("f0_hz = 7655.9\nq = 3.2668\nnote: not a figure\n")
    assert plots.log_figures(log, ["q", "f0_hz"]) == {"q": 3.2668, "f0_hz": 7655.9}
    with pytest.raises(WaveError):
        plots.log_figures(log, ["a0_db"])
    log.write_text("q = 3.2\nq = 3.3\n")
    with pytest.raises(WaveError):
        plots.log_figures(log, ["q"])


def test_sweep_points_sorted_by_clock(tmp_path):
    for clock, gain in ((8160.0, 41.2), (7840.0, 39.9)):
        run = tmp_path / f"fast_fclk_{clock}"
        run.mkdir()
        (run / "post.log").write_text(f"gain_db = {gain}\nidd_ua = 1.5\n")
    points = plots.sweep_points(tmp_path, "fast")
    assert np.allclose(points, [[7840.0, 39.9], [8160.0, 41.2]])
    with pytest.raises(WaveError):
        plots.sweep_points(tmp_path, "slow")
