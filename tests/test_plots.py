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
