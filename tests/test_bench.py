#------------------------------------------------------------------------------
# test_bench.py  bench figures from synthetic tables
#------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pomrix import bench
from tables import printed_figures as figures, write_table

CASES = Path(__file__).parent / "cases"
PERIOD = 125e-6
STEP = 6e-3


def steps_table(path, gains, levels, offset=0.0, tau=3.2e-3, slew=None):
    """First-order response of a chopped amplifier to input plateaus, slew-limited if asked."""
    time = np.arange(0, STEP * len(levels), 2e-6)
    stimulus = np.zeros_like(time)
    output = np.zeros_like(time)
    state = 0.0
    for index, level in enumerate(levels):
        inside = (time >= index * STEP) & (time < (index + 1) * STEP)
        stimulus[inside] = level
        target = offset + gains.get(abs(level), 0) * level
        elapsed = time[inside] - index * STEP
        if slew is None:
            output[inside] = target + (state - target) * np.exp(-elapsed / tau)
            state = target + (state - target) * math.exp(-STEP / tau)
            continue
        decay = math.exp(-2e-6 / tau)
        for position in np.nonzero(inside)[0]:
            move = (target + (state - target) * decay) - state
            state += max(-slew * 2e-6, min(slew * 2e-6, move))
            output[position] = state
    ripple = 0.002 * np.sin(4 * math.pi * time / PERIOD)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    write_table(path, time, {"vin": stimulus, "vout": output + ripple, "clk": clock,
                               "idd": np.full_like(time, -0.8e-6), "vdm": output})


def test_dcgain_known_answer(tmp_path, capsys):
    steps_table(tmp_path / "dcgain.dat", {1e-4: 100.0, 1e-3: 99.0}, [1e-4, -1e-4, 1e-3, -1e-3], offset=0.003)
    assert bench.main(["bench", "dcgain", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gain_db"] == pytest.approx(40.0, abs=0.002)
    assert found["gain_1mv_error_pct"] == pytest.approx(-1.0, abs=0.02)
    assert found["idd_ua"] == pytest.approx(0.8, rel=1e-4)


def test_dcgain_slewing_step_reads_the_settled_gain(tmp_path, capsys):
    steps_table(tmp_path / "dcgain.dat", {1e-4: 100.0, 1e-3: 99.0}, [1e-4, -1e-4, 1e-3, -1e-3], slew=35.0)
    assert bench.main(["bench", "dcgain", str(tmp_path)]) == 0
    assert figures(capsys)["gain_1mv_error_pct"] == pytest.approx(-1.0, abs=0.02)


def test_dcgain_inverted_output_fails(tmp_path, capsys):
    steps_table(tmp_path / "dcgain.dat", {1e-4: -100.0, 1e-3: -100.0}, [1e-4, -1e-4, 1e-3, -1e-3])
    assert bench.main(["bench", "dcgain", str(tmp_path)]) == 1
    assert "gain_db" not in capsys.readouterr().out


def test_dcgain_missing_plateau_fails(tmp_path):
    steps_table(tmp_path / "dcgain.dat", {1e-4: 100.0}, [1e-4, -1e-4])
    assert bench.main(["bench", "dcgain", str(tmp_path)]) == 1


OFFSET_LEVELS = [(0.0, 3.25e-3), (1e-4, 3.25e-3), (1e-3, 2.25e-3)]
MINUS_LEVELS = [(0.0, 0.1e-3), (-1e-4, 2.25e-3), (-1e-3, 2.25e-3)]


def offset_run(levels, gains, lowpass, front_offset, output_offset, drift, supply):
    """One run of input levels ahead of a first-order low-pass, from the operating point.

    drift adds a slow ramp to the 1 mV levels, as a resonator that has not
    settled would show.
    """
    step = 2.5e-6
    time = step * np.arange(round(sum(length for _, length in levels) / step))
    stimulus = np.zeros_like(time)
    front = np.zeros_like(time)
    start = 0.0
    state = 0.0
    for level, length in levels:
        inside = (time >= start) & (time < start + length)
        elapsed = time[inside] - start
        stimulus[inside] = level
        target = front_offset + gains.get(abs(level), 0) * level
        ramp = drift * elapsed * abs(level) * 1e3 if abs(level) == 1e-3 else 0
        front[inside] = target + (state - target) * np.exp(-elapsed / 0.14e-3) + ramp
        state = front[inside][-1]
        start += length
    output = np.zeros_like(time)
    value = output_offset + lowpass * front[0]
    decay = math.exp(-step / 3.2e-3)
    for index, sample in enumerate(front):
        value = output_offset + lowpass * sample + (value - output_offset - lowpass * sample) * decay
        output[index] = value
    ripple = 0.002 * np.sin(4 * math.pi * time / PERIOD)
    per_period = round(PERIOD / step)
    clock = np.where(np.arange(len(time)) % per_period < per_period // 2, 1.8, 0.0)
    idd = np.where(stimulus == 1e-4, -supply, -2 * supply)
    return {"time": time, "vin": stimulus, "vout": output + ripple, "clk": clock, "idd": idd,
            "vdm": front + 40 * ripple}


def offset_table(folder, gains, lowpass=0.998, front_offset=1e-3, output_offset=4.5e-3, drift=0.0,
                 levels=OFFSET_LEVELS, minus=MINUS_LEVELS, supply=0.8e-6):
    """Both runs of the offset bench: zero and the positive levels, then the negative ones."""
    for name, run, columns in (("offset.dat", levels, ["vin", "vout", "clk", "idd", "vdm"]),
                               ("offset_minus.dat", minus, ["vin", "clk", "vdm"])):
        waves = offset_run(run, gains, lowpass, front_offset, output_offset, drift, supply)
        write_table(folder / name, waves["time"], {column: waves[column] for column in columns})


def test_offset_known_answer(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: 100.0, 1e-3: 99.0})
    assert bench.main(["bench", "offset", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vos_uv"] == pytest.approx(1e6 * (0.998e-3 + 4.5e-3) / 99.8, rel=2e-3)
    assert found["vos_front_uv"] == pytest.approx(1e6 * 1e-3 / 99.8, rel=2e-3)
    assert found["gain_db"] == pytest.approx(20 * math.log10(99.8), abs=0.005)
    assert found["front_gain_db"] == pytest.approx(40.0, abs=0.002)
    assert found["gain_1mv_error_pct"] == pytest.approx(-1.0, abs=0.02)
    assert found["lowpass_gain"] == pytest.approx(0.998, abs=5e-4)
    assert found["idd_ua"] == pytest.approx(0.8, rel=1e-4)


def test_offset_gain_rises_at_one_millivolt(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: 99.0, 1e-3: 100.0})
    assert bench.main(["bench", "offset", str(tmp_path)]) == 0
    assert figures(capsys)["gain_1mv_error_pct"] == pytest.approx(100 * (100 / 99 - 1), abs=0.02)


def test_offset_inverted_front_fails(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: -100.0, 1e-3: -99.0}, lowpass=-0.998)
    assert bench.main(["bench", "offset", str(tmp_path)]) == 1
    assert "gain_db" not in capsys.readouterr().out


def test_offset_low_pass_gain_carries_into_the_gain(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: 100.0, 1e-3: 99.0}, lowpass=0.5)
    assert bench.main(["bench", "offset", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gain_db"] == pytest.approx(20 * math.log10(50.0), abs=0.005)
    assert found["front_gain_db"] == pytest.approx(40.0, abs=0.002)


def test_offset_unsettled_level_leaves_out_its_figure(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: 100.0, 1e-3: 99.0}, drift=0.5)
    assert bench.main(["bench", "offset", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    assert "gain_1mv_error_pct" not in printed.out
    assert "gain_1mv_error_pct not measured" in printed.err
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.out.splitlines()}
    assert found["gain_db"] == pytest.approx(20 * math.log10(99.8), abs=0.005)
    assert found["vos_uv"] == pytest.approx(1e6 * (0.998e-3 + 4.5e-3) / 99.8, rel=2e-3)


@pytest.mark.parametrize("cut", [{"levels": OFFSET_LEVELS[:2]}, {"minus": MINUS_LEVELS[:2]}])
def test_offset_missing_level_fails(tmp_path, cut, capsys):
    offset_table(tmp_path, {1e-4: 100.0, 1e-3: 99.0}, **cut)
    assert bench.main(["bench", "offset", str(tmp_path)]) == 1
    assert "gain_1mv_error_pct" not in capsys.readouterr().out


def test_offset_without_negative_run_fails(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: 100.0, 1e-3: 99.0})
    (tmp_path / "offset_minus.dat").unlink()
    assert bench.main(["bench", "offset", str(tmp_path)]) == 1
    assert "gain_db" not in capsys.readouterr().out


def test_offset_positive_level_in_the_negative_run_fails(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: 100.0, 1e-3: 99.0}, minus=[(0.0, 0.1e-3), (1e-4, 2.25e-3), (-1e-3, 2.25e-3)])
    assert bench.main(["bench", "offset", str(tmp_path)]) == 1
    assert "gain_db" not in capsys.readouterr().out


def test_offset_supply_is_read_on_the_small_level(tmp_path, capsys):
    offset_table(tmp_path, {1e-4: 100.0, 1e-3: 99.0}, supply=1.3e-6)
    assert bench.main(["bench", "offset", str(tmp_path)]) == 0
    assert figures(capsys)["idd_ua"] == pytest.approx(1.3, rel=1e-4)


def test_offset_without_front_column_fails(tmp_path, capsys):
    steps_table(tmp_path / "offset.dat", {1e-4: 110.0}, [0.0, 1e-4], offset=0.0055)
    table = (tmp_path / "offset.dat").read_text().splitlines()
    (tmp_path / "offset.dat").write_text("\n".join(" ".join(row.split()[:-1]) for row in table) + "\n")
    assert bench.main(["bench", "offset", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["garbled_dcgain.dat", "header_only.dat"])
def test_garbled_tables_fail(tmp_path, case, capsys):
    (tmp_path / "dcgain.dat").write_text((CASES / case).read_text())
    assert bench.main(["bench", "dcgain", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_table_fails(tmp_path):
    assert bench.main(["bench", "resonance", str(tmp_path)]) == 1


def test_unknown_bench_is_a_usage_error():
    assert bench.main(["bench", "nokit"]) == 2


def startup_tables(folder, final, steady):
    time = np.arange(0, 6e-3, 1e-6)
    supply = np.clip(time / 100e-6, 0, 1) * 1.8
    settle = final + (0 - final) * np.exp(-(time - 100e-6).clip(0) / 3e-4)
    write_table(folder / "startup_ramp.dat", time, {"supply": supply, "cm1": settle, "cm2": settle * 0.8})
    steady_time = np.arange(0, 2e-3, 1e-6)
    write_table(folder / "startup_steady.dat", steady_time, {"cm1": np.full_like(steady_time, steady),
                                                        "cm2": np.full_like(steady_time, steady * 0.8)})


def test_startup_settles(tmp_path, capsys):
    startup_tables(tmp_path, 0.95, 0.95)
    assert bench.main(["bench", "startup", str(tmp_path)]) == 0
    found = figures(capsys)
    expected = 1e3 * (3e-4 * math.log(0.95 / 0.010) + 1e-5)   # ramp reaches 90% at 90 us
    assert found["cm1_settle_ms"] == pytest.approx(expected, abs=0.01)


def test_startup_in_the_wrong_state_fails(tmp_path, capsys):
    startup_tables(tmp_path, 0.20, 0.95)
    assert bench.main(["bench", "startup", str(tmp_path)]) == 1
    assert "settle" not in capsys.readouterr().out


def test_columns_drop_the_repeated_scale(tmp_path):
    table = tmp_path / "noise_k1.dat"
    table.write_text("frequency frequency onoise_spectrum\n1 1 2e-9\n2 2 3e-9\n")
    scale, columns = bench.read_columns(table)
    assert list(scale) == [1, 2]
    assert list(columns) == ["onoise_spectrum"]


def test_columns_refuse_a_repeated_name_and_a_short_row(tmp_path):
    table = tmp_path / "noise_k1.dat"
    table.write_text("frequency onoise_spectrum onoise_spectrum\n1 2e-9 2e-9\n")
    with pytest.raises(bench.WaveError):
        bench.read_columns(table)
    table.write_text("frequency onoise_spectrum\n1 2e-9\n2\n")
    with pytest.raises(bench.WaveError):
        bench.read_columns(table)
    with pytest.raises(bench.WaveError):
        bench.read_columns(tmp_path / "missing.dat")
