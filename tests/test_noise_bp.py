#------------------------------------------------------------------------------
# test_noise_bp.py  noise figure with a baseband injection at bp
#------------------------------------------------------------------------------

import difflib
import math
from pathlib import Path

import numpy as np
import pytest

from pomrix import bench
from tables import printed_figures as figures, write_table

BENCHES = Path(__file__).parent.parent / "benches"
CLOCK = 8000.0
OFFSETS = np.linspace(-7, 7, 29)
BASEBAND = np.linspace(0.5, 7, 14)
GAIN = 120.0                   # bandpass at the clock, real, so 8/pi^2 of it demodulated
RESONATOR = 3e-6               # V/rtHz at bp near each harmonic
INPUT = 2e-6
LOWPASS = 5e-6                 # V/rtHz at the low-pass output


def noise_tables(folder, injected_chopped=0.0, injected_static=2e-3, other_static=1e-6):
    """The tables of noise_bp.sp, every density flat; only the resonator is at every harmonic."""
    for k in (1, 3, 5):
        write_table(folder / f"noise_h{k}.dat", np.array([k * CLOCK]),
                    {"h": np.array([complex(GAIN if k == 1 else 0.0, 0.0)])})
        frequency = k * CLOCK + OFFSETS
        ones = np.ones_like(frequency)
        resonator = RESONATOR * ones
        pair = (INPUT if k == 1 else 0.0) * ones
        injection = (injected_chopped if k == 1 else 0.0) * ones
        write_table(folder / f"noise_k{k}.dat", frequency, {
            "onoise.m.xdut.xres.x1.mnfet": resonator,
            "onoise.m.xdut.xres.x1.mnfet.id": resonator,
            "onoise.m.xdut.xgm1.x2.mpfet": pair,
            "onoise_rinj": injection,
            "onoise_spectrum": np.sqrt(resonator ** 2 + pair ** 2 + injection ** 2)})
    write_table(folder / "noise_glpf.dat", np.array([0.5]), {"h": np.array([1.0 + 0.0j])})
    write_table(folder / "noise_lpf.dat", BASEBAND, {"onoise_spectrum": LOWPASS * np.ones_like(BASEBAND)})
    ones = np.ones_like(BASEBAND)
    write_table(folder / "noise_out.dat", BASEBAND, {
        "onoise.m.xdut.xlpf.x1.mnfet": other_static * ones,
        "onoise_rinj": injected_static * ones,
        "onoise_spectrum": math.hypot(other_static, injected_static) * ones})


def expected_noise(injected_chopped=0.0):
    gain = 8 / math.pi ** 2 * GAIN
    chopped = sum(2 * (2 / (k * math.pi)) ** 2 * RESONATOR ** 2 for k in (1, 3, 5))
    chopped += 2 * (2 / math.pi) ** 2 * (INPUT ** 2 + injected_chopped ** 2)
    return math.sqrt(6.5 * (chopped + LOWPASS ** 2)) / gain


def test_baseband_injection_is_left_out(tmp_path, capsys):
    noise_tables(tmp_path)
    assert bench.main(["bench", "noise_bp", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vn_uvrms"] == pytest.approx(1e6 * expected_noise(), rel=1e-3)
    assert found["vn_change_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["bp_baseband_uvrms"] == pytest.approx(1e6 * 2e-3 * math.sqrt(6.5) / (8 / math.pi ** 2 * GAIN),
                                                       rel=1e-3)


def test_injection_at_the_clock_is_counted(tmp_path, capsys):
    noise_tables(tmp_path, injected_chopped=RESONATOR)
    assert bench.main(["bench", "noise_bp", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vn_uvrms"] == pytest.approx(1e6 * expected_noise(RESONATOR), rel=1e-3)
    change = 100 * (expected_noise(RESONATOR) / expected_noise() - 1)
    assert found["vn_change_pct"] == pytest.approx(change, rel=1e-3)


def test_baseband_reading_follows_the_injection_alone(tmp_path, capsys):
    noise_tables(tmp_path, injected_static=1e-4, other_static=3e-3)
    assert bench.main(["bench", "noise_bp", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["bp_baseband_uvrms"] == pytest.approx(1e6 * 1e-4 * math.sqrt(6.5) / (8 / math.pi ** 2 * GAIN),
                                                       rel=1e-3)


def test_missing_baseband_table_fails(tmp_path, capsys):
    noise_tables(tmp_path)
    (tmp_path / "noise_out.dat").unlink()
    assert bench.main(["bench", "noise_bp", str(tmp_path)]) == 1


def test_table_without_the_injection_fails(tmp_path, capsys):
    noise_tables(tmp_path)
    table = tmp_path / "noise_k1.dat"
    table.write_text(table.read_text().replace("onoise_rinj", "onoise_rother", 1))
    assert bench.main(["bench", "noise_bp", str(tmp_path)]) == 1
    assert "vn_change_pct" not in capsys.readouterr().out


def test_deck_is_the_noise_deck_with_the_injection():
    plain = (BENCHES / "noise.sp").read_text().splitlines()[1:]
    injected = (BENCHES / "noise_bp.sp").read_text().splitlines()[1:]
    added = []
    for kind, first, last, start, stop in difflib.SequenceMatcher(None, plain, injected, autojunk=False).get_opcodes():
        assert kind in ("equal", "insert"), f"noise_bp.sp changes lines {first + 2} to {last + 1} of noise.sp"
        added += injected[start:stop] if kind == "insert" else []
    elements = [line.split()[0] for line in added if line and not line.startswith(("*", "."))]
    assert elements == ["rinj", "cinj1", "ginj1", "grinj", "cinj2", "ginj", "noise", "setplot", "wrdata"]
