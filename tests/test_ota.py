#------------------------------------------------------------------------------
# test_ota.py  transconductor figures from synthetic sine runs
#------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pomrix import bench
from pomrix.measure import fundamental, gain_error_pct
from pomrix.wave import WaveError

import tables
from tables import printed_figures as figures

CASES = Path(__file__).parent / "cases"
FREQUENCY = 8000.0
OMEGA = 2 * math.pi * FREQUENCY
TIME = np.arange(0, 1e-3 + 1e-9, 0.5e-6)


def write_table(path, columns):
    tables.write_table(path, TIME, columns, digits=12)


def sine(amplitude, phase_deg=0.0):
    return amplitude * np.sin(OMEGA * TIME + math.radians(phase_deg))


def ota_tables(folder, g2=40e-9, g3=150e-9, g4=25e-9, c_bp=1.8e-12, c_it=1.4e-12,
               compression=(-0.005, -0.007, -0.002), lag_deg=(0.3, 0.2)):
    """Runs of an ideal resonator whose G compresses by the given fractions."""
    for swing, scale in (("full", 1.0), ("small", 0.01)):
        squeeze = [1 + c if swing == "full" else 1.0 for c in compression]
        vd = sine(0.176 * scale)
        # it shorted: its short carries gm2, the bp drive sinks gm4 and C_bp
        iit = sine(0.176 * scale * g2 * squeeze[0], -lag_deg[0])
        ibp = -(g4 * squeeze[2] * vd + c_bp * 0.176 * scale * OMEGA * np.cos(OMEGA * TIME))
        write_table(folder / f"ota_bp_{swing}.dat", {"vbd": vd, "vid": 0 * vd, "ibp": ibp, "iit": iit})
        # bp shorted: the bp short takes -G3 vid from bpp
        vi = sine(0.088 * scale)
        ibp = -sine(0.088 * scale * g3 * squeeze[1], -lag_deg[1])
        iit = -c_it * 0.088 * scale * OMEGA * np.cos(OMEGA * TIME)
        write_table(folder / f"ota_it_{swing}.dat", {"vbd": 0 * vi, "vid": vi, "ibp": ibp, "iit": iit})


# ------------------------------------------------------------------------------
# Fundamental
# ------------------------------------------------------------------------------

def test_fundamental_known_phasor():
    value = 0.3 + 0.05 * np.cos(OMEGA * TIME + 0.4) + 0.01 * np.cos(3 * OMEGA * TIME)
    phasor = fundamental(TIME, value, FREQUENCY, 4)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_fundamental_sign_of_sine():
    phasor = fundamental(TIME, np.sin(OMEGA * TIME), FREQUENCY, 4)
    assert np.angle(phasor) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_fundamental_too_short_fails():
    with pytest.raises(WaveError):
        fundamental(TIME[:300], np.sin(OMEGA * TIME[:300]), FREQUENCY, 4)


def test_gain_error_both_orders():
    assert gain_error_pct(0.98, 1.0) == pytest.approx(-2.0, rel=1e-9)
    assert gain_error_pct(1.0, 0.98) == pytest.approx(100 / 0.98 - 100, rel=1e-9)


def test_gain_error_of_zero_fails():
    with pytest.raises(WaveError):
        gain_error_pct(1.0, 0.0)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_ota_known_answer(tmp_path, capsys):
    ota_tables(tmp_path)
    assert bench.main(["bench", "ota", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gm2_error_pct"] == pytest.approx(-0.5, abs=0.01)
    assert found["gm3_error_pct"] == pytest.approx(-0.7, abs=0.01)
    assert found["gm4_error_pct"] == pytest.approx(-0.2, abs=0.01)
    assert found["gm2_ns"] == pytest.approx(40.0, rel=1e-3)
    assert found["gm3_ns"] == pytest.approx(150.0, rel=1e-3)
    assert found["gm4_ns"] == pytest.approx(25.0, rel=1e-3)
    assert found["gm2_phase_deg"] == pytest.approx(-0.3, abs=0.005)
    assert found["gm3_phase_deg"] == pytest.approx(-0.2, abs=0.005)
    assert found["lag_deg"] == pytest.approx(0.5, abs=0.01)
    assert found["c_bp_pf"] == pytest.approx(1.8, rel=1e-3)
    assert found["c_it_pf"] == pytest.approx(1.4, rel=1e-3)


def test_ota_expansion_reads_positive(tmp_path, capsys):
    ota_tables(tmp_path, compression=(0.004, -0.009, 0.003))
    assert bench.main(["bench", "ota", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gm2_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert found["gm3_error_pct"] == pytest.approx(-0.9, abs=0.01)
    assert found["gm4_error_pct"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("swapped", ["g2", "g3", "g4"])
def test_ota_swapped_sign_fails(tmp_path, capsys, swapped):
    values = {"g2": 40e-9, "g3": 150e-9, "g4": 25e-9}
    values[swapped] = -values[swapped]
    ota_tables(tmp_path, **values)
    assert bench.main(["bench", "ota", str(tmp_path)]) == 1
    assert "error_pct" not in capsys.readouterr().out


def test_ota_missing_run_fails(tmp_path, capsys):
    ota_tables(tmp_path)
    (tmp_path / "ota_it_small.dat").unlink()
    assert bench.main(["bench", "ota", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_ota_garbled_run_fails(tmp_path, capsys):
    ota_tables(tmp_path)
    (tmp_path / "ota_bp_full.dat").write_text((CASES / "garbled_ota.dat").read_text())
    assert bench.main(["bench", "ota", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# MIM share
# ------------------------------------------------------------------------------

HEADER = """.include /pdk/continuous/parameters_cap_nom.spice
.include /pdk/rescap/res_typical__cap_typical.spice
.include /pdk/rescap/res_typical__cap_typical__lin.spice
"""


def test_mim_header_sets_only_the_cap_corner():
    high = bench.mim_header(HEADER, "high")
    assert "parameters_cap_high.spice" in high
    assert "res_high__cap_high.spice" in high and "res_high__cap_high__lin.spice" in high
    slow = HEADER.replace("cap_nom", "cap_high").replace("typical__cap_typical", "high__cap_high")
    low = bench.mim_header(slow, "low")
    assert "parameters_cap_low.spice" in low and "res_high__cap_low__lin.spice" in low


def test_mim_header_without_cap_corner_fails():
    with pytest.raises(WaveError):
        bench.mim_header(".include /pdk/models_fet.spice\n", "high")


def test_mim_shares_known_answer():
    # bp all MIM, it a quarter MIM, for a 26% spread of the unit
    spread = 1.26
    runs = [(2e-12 * spread, (1.5e-12 + 0.5e-12 * spread), 0.2e-12 * spread), (2e-12, 2e-12, 0.2e-12)]
    bp, it = bench.mim_shares(runs)
    assert bp == pytest.approx(1.0, rel=1e-9)
    assert it == pytest.approx(math.log((1.5 + 0.5 * spread) / 2) / math.log(spread), rel=1e-9)
    assert 0.2 < it < 0.3


def test_mim_shares_with_corners_swapped_reads_the_same():
    runs = [(2.2e-12, 1.9e-12, 0.22e-12), (1.8e-12, 1.7e-12, 0.18e-12)]
    assert bench.mim_shares(runs) == pytest.approx(bench.mim_shares(runs[::-1]), rel=1e-9)


def test_mim_shares_without_spread_fails():
    with pytest.raises(WaveError):
        bench.mim_shares([(2e-12, 2e-12, 0.2e-12), (2e-12, 2e-12, 0.2e-12)])
