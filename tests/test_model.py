#------------------------------------------------------------------------------
# test_model.py  system model and its bench against hand results
#------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pomrix import model, model_bench
from pomrix.wave import WaveError
from tables import write_table

CASES = Path(__file__).parent / "cases"
CLOCK = 8000.0
CHOPPER = 8 / math.pi ** 2


# ------------------------------------------------------------------------------
# Gain and phase loss
# ------------------------------------------------------------------------------

def test_gain_in_tune_is_the_chopper_factor_times_a0():
    gain = model.demodulated_gain(CLOCK, CLOCK, 3.5, 138.0, 1.0, 0.0, harmonics=(1,))
    assert gain == pytest.approx(CHOPPER * 138.0, rel=1e-12)


def test_odd_harmonics_add_their_share():
    with_harmonics = model.demodulated_gain(CLOCK, CLOCK, 3.5, 138.0, 1.0, 0.0)
    third = 1 / (1 + (3.5 * (3 - 1 / 3)) ** 2) / 9
    fifth = 1 / (1 + (3.5 * (5 - 1 / 5)) ** 2) / 25
    assert with_harmonics == pytest.approx(CHOPPER * 138.0 * (1 + third + fifth), rel=1e-12)


@pytest.mark.parametrize("q, loss_db", [(5.0, -5.63), (15.0, -19.28)])
def test_phase_loss_at_ten_percent_detuning(q, loss_db):
    f0 = 1.1 * CLOCK
    assert model.phase_loss_db(CLOCK, f0, q) == pytest.approx(loss_db, abs=0.01)
    real = complex(model.bandpass(CLOCK, f0, q, 138.0)).real
    assert model.phase_loss_db(CLOCK, f0, q) == pytest.approx(20 * math.log10(real / 138.0), abs=1e-9)


def test_phase_loss_is_twenty_log_not_ten_log():
    # -10 log10 would give 2.81 dB here
    assert model.phase_loss_db(CLOCK, 1.1 * CLOCK, 5.0) < -5.6


def test_gain_terms_add_up_to_the_gain():
    terms = model.gain_terms(CLOCK, 1.07 * CLOCK, 3.4, 130.0, 0.999, 0.01)
    gain = model.demodulated_gain(CLOCK, 1.07 * CLOCK, 3.4, 130.0, 0.999, 0.01)
    assert sum(terms.values()) == pytest.approx(model.db(gain), abs=1e-9)
    assert terms["edge_db"] == pytest.approx(20 * math.log10(0.99), abs=1e-9)


def test_a_gain_of_half_or_negative_sign_is_caught():
    gain = model.demodulated_gain(CLOCK, CLOCK, 3.5, 138.0, 1.0, 0.0, harmonics=(1,))
    assert model.db(gain) == pytest.approx(20 * math.log10(CHOPPER * 138.0), abs=1e-9)
    assert model.db(gain / 2) - model.db(gain) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(model.ModelError):
        model.db(-gain)
    with pytest.raises(model.ModelError):
        model.demodulated_gain(CLOCK, CLOCK, 3.5, -138.0, 1.0, 0.0)


# ------------------------------------------------------------------------------
# Edge term and compression
# ------------------------------------------------------------------------------

def test_edge_admittance_at_45_degrees():
    admittance = model.edge_admittance(CLOCK, 50e-15, math.radians(45))
    assert admittance.real == pytest.approx(2 * CLOCK * 50e-15, rel=1e-12)
    assert admittance.imag == pytest.approx(2 * CLOCK * 50e-15, rel=1e-12)
    lagging = model.edge_admittance(CLOCK, 50e-15, math.radians(-45))
    assert lagging.real == pytest.approx(admittance.real) and lagging.imag == pytest.approx(-admittance.imag)


def test_edge_admittance_vanishes_in_tune():
    assert abs(model.edge_admittance(CLOCK, 50e-15, 0.0)) == 0


def test_edge_loss_of_a_real_conductance():
    # in tune Z = 1/G4, so an extra conductance of G4/100 loses 1/101
    g4 = 21.5e-9
    loss = model.edge_loss(138.0, 1 / g4, g4 / 100)
    assert loss == pytest.approx(1 / 101, rel=1e-9)
    assert model.edge_loss(138.0, 1 / g4, -g4 / 100) < 0


def test_compression_moves_f0_and_q_as_the_root_of_g2_g3():
    f0, q, a0 = model.compressed(8000.0, 3.5, 138.0, g2=0.99, g3=1.0, g4=1.0)
    assert f0 == pytest.approx(8000.0 * math.sqrt(0.99))
    assert q == pytest.approx(3.5 * math.sqrt(0.99))
    assert a0 == 138.0
    assert model.compressed(8000.0, 3.5, 138.0, g4=0.5)[2] == pytest.approx(276.0)


def test_compression_sensitivity_at_the_detuned_corners():
    # 2.2% per 1% at x = 0.34 and 2.9% at x = 0.62, of opposite sign
    above = model.sensitivity(CLOCK, 1.05 * CLOCK, 3.5, 0)
    below = model.sensitivity(CLOCK, 0.915 * CLOCK, 3.5, 0)
    assert above == pytest.approx(-2.24, abs=0.02)
    assert below == pytest.approx(2.87, abs=0.02)
    assert model.sensitivity(CLOCK, CLOCK, 3.5, 2) == pytest.approx(-1.0, abs=0.01)


def test_sweep_reads_its_detunings():
    found = model.parse_detunings(["slow=0.955,3.45,-0.51,-0.42,0.2", "fast=1.073,3.5"])
    assert found["slow"] == (0.955, 3.45, (-0.51, -0.42, 0.2))
    assert found["fast"] == (1.073, 3.5, None)
    for words in (["slow=0.955"], ["slow"], ["slow=a,b"], ["slow=-1,3"], []):
        with pytest.raises(model.ModelError):
            model.parse_detunings(words)


def test_sweep_command(capsys):
    assert model.main(["model", "sweep", "slow=0.955,3.45"]) == 0
    assert "slow_g2_sensitivity" in capsys.readouterr().out
    assert model.main(["model", "sweep", "slow=x"]) == 1
    assert model.main(["model"]) == 2


# ------------------------------------------------------------------------------
# Offset, noise and bridge current
# ------------------------------------------------------------------------------

def test_residual_offset_terms():
    # 2 mV of low-pass offset over a gain of 100, 1 fC at 8 kHz into 3.5 kOhm
    offset = model.residual_offset(2e-3, 100.0, CLOCK, 1e-15, residue=1e-6)
    assert offset == pytest.approx(20e-6 + 56e-9 + 1e-6, rel=1e-9)
    assert model.residual_offset(0.0, 100.0, CLOCK, -1e-15) == pytest.approx(-56e-9, rel=1e-9)


def test_white_noise_in_tune():
    # fundamental only: v_n^2 = S df (pi^2/8), since |H| = Re H in tune
    baseband = np.linspace(0.5, 7, 14)
    response = [complex(model.bandpass(CLOCK, CLOCK, 3.5, 138.0))]
    folded = model.folded_density(response, [np.full(14, 1e-14)], harmonics=(1,))
    noise = model.input_noise(baseband, folded, 0 * baseband, CHOPPER * 138.0)
    assert noise == pytest.approx(math.sqrt(1e-14 * 6.5 * math.pi ** 2 / 8), rel=1e-9)


def test_detuned_noise_rises_by_root_two_at_45_degrees():
    baseband = np.linspace(0.5, 7, 14)
    detuned = CLOCK * (math.sqrt(1 + 4 * 3.5 ** 2) - 1) / (2 * 3.5)
    assert model.detuning(CLOCK, detuned, 3.5) == pytest.approx(1.0)
    results = []
    for f0 in (CLOCK, detuned):
        response = [complex(model.bandpass(CLOCK, f0, 3.5, 138.0))]
        folded = model.folded_density(response, [np.full(14, 1e-14)], harmonics=(1,))
        results.append(model.input_noise(baseband, folded, 0 * baseband, CHOPPER * response[0].real))
    assert results[1] / results[0] == pytest.approx(math.sqrt(2), rel=1e-9)


def test_low_pass_noise_is_divided_by_the_front_gain():
    baseband = np.linspace(0.5, 7, 14)
    noise = model.input_noise(baseband, 0 * baseband, np.full(14, 1e-10), 100.0)
    assert noise == pytest.approx(math.sqrt(1e-10 * 6.5) / 100, rel=1e-9)


def test_noise_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.folded_density([1.0], [np.full(3, -1e-15)], harmonics=(1,))
    with pytest.raises(model.ModelError):
        model.folded_density([1.0, 1.0], [np.ones(3)], harmonics=(1,))
    with pytest.raises(model.ModelError):
        model.input_noise(np.array([7.0, 0.5]), np.ones(2), np.ones(2), 1.0)


def test_bridge_current_at_unit_snr():
    assert 1e6 * model.bridge_current(0.35e-6, 0.04) == pytest.approx(0.893, abs=0.001)
    assert model.bridge_current(0.35e-6, 0.02) == pytest.approx(2 * model.bridge_current(0.35e-6, 0.04))
    assert [model.bridge_name(a) for a in model.ACCELERATIONS_G] == [
        "bridge_ua_7mg", "bridge_ua_10mg", "bridge_ua_20mg", "bridge_ua_40mg", "bridge_ua_100mg"]
    with pytest.raises(model.ModelError):
        model.bridge_current(-0.35e-6, 0.04)


# ------------------------------------------------------------------------------
# Bench tables
# ------------------------------------------------------------------------------

F0, Q, A0, G1 = 8100.0, 3.3, 128.0, 3.0e-6


def ac_tables(folder, clock=CLOCK, g1=G1):
    sweep = np.geomspace(2e3, 32e3, 1601)
    write_table(folder / "model_h.dat", sweep, {"h": model.bandpass(sweep, F0, Q, A0)})
    harmonics = np.array([clock, 3 * clock, 5 * clock])
    response = model.bandpass(harmonics, F0, Q, A0)
    write_table(folder / "model_h_harmonics.dat", harmonics, {"h": response})
    write_table(folder / "model_z_harmonics.dat", harmonics, {"z": response / g1})
    write_table(folder / "model_lowpass_gain.dat", np.array([0.1]), {"glpf": np.array([0.9999 - 2e-3j])})
    for state, vdm in (("straight", -3e-8), ("crossed", 1e-9)):
        write_table(folder / f"model_op_{state}.dat", np.array([0.035]),
                    {"bpcm": np.array([1.067]), "vbp": np.array([vdm]), "vdm": np.array([vdm]),
                     "vout": np.array([0.9999 * vdm + 2e-3])})


def test_ac_tables_give_the_bandpass_back(tmp_path):
    ac_tables(tmp_path)
    blocks = model_bench.read_ac(tmp_path, CLOCK)
    assert blocks["f0"] == pytest.approx(F0, rel=1e-4)
    assert blocks["q"] == pytest.approx(Q, rel=1e-3)
    assert blocks["a0"] == pytest.approx(A0, rel=1e-5)
    assert blocks["g1"] == pytest.approx(G1, rel=1e-6)
    assert blocks["lowpass_gain"] == pytest.approx(abs(0.9999 - 2e-3j))
    assert blocks["straight"]["vout"] == pytest.approx(0.9999 * -3e-8 + 2e-3)


def test_ac_tables_refuse_a_negative_transconductance(tmp_path):
    ac_tables(tmp_path, g1=-G1)
    with pytest.raises(WaveError):
        model_bench.read_ac(tmp_path, CLOCK)


def test_ac_tables_refuse_another_clock(tmp_path):
    ac_tables(tmp_path, clock=7840.0)
    with pytest.raises(WaveError):
        model_bench.read_ac(tmp_path, CLOCK)


@pytest.mark.parametrize("name", ["model_h.dat", "model_z_harmonics.dat", "model_lowpass_gain.dat",
                                  "model_op_crossed.dat"])
def test_ac_tables_missing_or_garbled_fail(tmp_path, name):
    ac_tables(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(WaveError):
        model_bench.read_ac(tmp_path, CLOCK)
    shutil.copy(CASES / "garbled_model.dat", tmp_path / name)
    with pytest.raises(WaveError):
        model_bench.read_ac(tmp_path, CLOCK)


def test_operating_point_must_be_one_row(tmp_path):
    shutil.copy(CASES / "model_op_two_rows.dat", tmp_path / "op.dat")
    with pytest.raises(WaveError):
        model_bench.read_operating_point(tmp_path / "op.dat")


def noise_tables(folder, density=1e-14, lowpass=4e-12):
    for k in model.HARMONICS:
        frequency = np.linspace(k * CLOCK - 7, k * CLOCK + 7, 29)
        inoise = np.sqrt(density * (1 + (frequency - k * CLOCK) / 100))
        write_table(folder / f"model_noise_k{k}.dat", frequency,
                    {"inoise_spectrum": inoise, "onoise_spectrum": 100 * inoise})
    baseband = np.linspace(0.5, 7, 14)
    write_table(folder / "model_noise_lpf.dat", baseband, {"onoise_spectrum": np.full(14, math.sqrt(lowpass))})


def test_noise_tables_average_the_sidebands(tmp_path):
    noise_tables(tmp_path)
    baseband, densities, lowpass = model_bench.read_noise(tmp_path, CLOCK, 0.5)
    assert len(densities) == 3
    assert densities[0] == pytest.approx(np.full(14, 1e-14), rel=1e-9)
    assert lowpass == pytest.approx(np.full(14, 4e-12 / 0.25), rel=1e-9)


def test_noise_tables_refuse_a_sweep_off_the_harmonic(tmp_path):
    noise_tables(tmp_path)
    frequency = np.linspace(CLOCK - 2, CLOCK + 2, 9)
    write_table(tmp_path / "model_noise_k1.dat", frequency,
                {"inoise_spectrum": np.full(9, 1e-7), "onoise_spectrum": np.full(9, 1e-5)})
    with pytest.raises(WaveError):
        model_bench.read_noise(tmp_path, CLOCK, 1.0)


def test_noise_tables_missing_or_garbled_fail(tmp_path):
    noise_tables(tmp_path)
    (tmp_path / "model_noise_k3.dat").unlink()
    with pytest.raises(WaveError):
        model_bench.read_noise(tmp_path, CLOCK, 1.0)
    shutil.copy(CASES / "garbled_model.dat", tmp_path / "model_noise_k3.dat")
    with pytest.raises(WaveError):
        model_bench.read_noise(tmp_path, CLOCK, 1.0)


def test_load_capacitance(tmp_path):
    current = 2j * math.pi * CLOCK * 50e-15 + 4e-11
    write_table(tmp_path / "model_load.dat", np.array([CLOCK]), {"iload": np.array([current])})
    assert model_bench.read_load(tmp_path, CLOCK) == pytest.approx(50e-15, rel=1e-6)
    write_table(tmp_path / "model_load.dat", np.array([CLOCK]), {"iload": np.array([-current])})
    with pytest.raises(WaveError):
        model_bench.read_load(tmp_path, CLOCK)


def injection_table(path, charge_p, charge_n, clock=CLOCK, periods=10):
    """Current pulses of the given charge at every clock edge into each input."""
    time = np.arange(0, periods / clock, 5e-8)
    phase = (time * clock) % 1
    square = np.where(phase < 0.5, 1.8, 0.0)
    near_edge = (np.abs(phase - 0.5) < 1e-3) | (phase < 1e-3) | (phase > 1 - 1e-3)
    pulse = near_edge / (2e-3 / clock)
    write_table(path, time, {"clk": square, "iinp": charge_p * pulse, "iinn": charge_n * pulse})


def test_injected_charge_known_answer(tmp_path):
    injection_table(tmp_path / "model_injection.dat", 3e-15, 1e-15)
    assert model_bench.read_injection(tmp_path, CLOCK) == pytest.approx(1e-15, rel=0.02)
    injection_table(tmp_path / "model_injection.dat", 1e-15, 3e-15)
    assert model_bench.read_injection(tmp_path, CLOCK) == pytest.approx(-1e-15, rel=0.02)


def test_injection_refuses_another_clock(tmp_path):
    injection_table(tmp_path / "model_injection.dat", 3e-15, 1e-15, clock=7840.0)
    with pytest.raises(WaveError):
        model_bench.read_injection(tmp_path, CLOCK)


def transistor_table(path, gain, compression=0.0, clock=CLOCK, step=6e-3):
    levels = [1e-4, -1e-4, 1e-3, -1e-3]
    time = np.arange(0, step * len(levels), 2e-6)
    stimulus = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, level in enumerate(levels):
        inside = (time >= index * step) & (time < (index + 1) * step)
        stimulus[inside] = level
        scale = gain * (1 + compression) if abs(level) > 5e-4 else gain
        output[inside] = scale * level
    clock_wave = np.where(((time * clock) % 1) < 0.5, 1.8, 0.0)
    write_table(path, time, {"vin": stimulus, "vout": output, "clk": clock_wave, "idd": np.full_like(time, -1e-6)})


def test_transistor_gain_and_clock(tmp_path):
    transistor_table(tmp_path / "dcgain.dat", 100.0, compression=-0.01, clock=7840.0)
    found = model_bench.read_transistor(tmp_path)
    assert found["gain_db"] == pytest.approx(40.0, abs=1e-6)
    assert found["gain_1mv_error_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert found["clock_hz"] == pytest.approx(7840.0, rel=1e-4)


def test_transistor_inverted_fails(tmp_path):
    transistor_table(tmp_path / "dcgain.dat", -100.0)
    with pytest.raises(WaveError):
        model_bench.read_transistor(tmp_path)


# ------------------------------------------------------------------------------
# Bench figures and failures
# ------------------------------------------------------------------------------

def synthetic_blocks(tmp_path):
    ac_tables(tmp_path)
    noise_tables(tmp_path)
    blocks = model_bench.read_ac(tmp_path, CLOCK)
    noise = model_bench.read_noise(tmp_path, CLOCK, blocks["lowpass_gain"])
    return blocks, noise


def test_figures_compare_model_and_transistor(tmp_path):
    blocks, noise = synthetic_blocks(tmp_path)
    gain = model_bench.model_gain(blocks, CLOCK, 50e-15)[0]
    transistor = {"gain_db": model.db(gain) - 0.2, "gain_1mv_error_pct": 0.1, "clock_hz": CLOCK}
    found = model_bench.figures(blocks, noise, 50e-15, 0.0, transistor, CLOCK)
    assert found["gain_error_db"] == pytest.approx(0.2, abs=1e-9)
    assert found["gain_db"] == pytest.approx(model.db(gain), abs=1e-12)
    assert found["bridge_ua_40mg"] == pytest.approx(1e6 * model.bridge_current(1e-6 * found["vn_uvrms"], 0.04))
    assert found["vos_lpf_uv"] == pytest.approx(1e6 * 2e-3 / gain, rel=1e-6)
    assert found["gain_8000hz_db"] == pytest.approx(found["gain_db"], abs=1e-12)


def test_bench_without_signoff_is_a_usage_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main(["model_bench"]) == 2


def test_bench_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def failing(*arguments):
        raise model_bench.BenchError("ngspice failed on model_ac")

    monkeypatch.setattr(model_bench, "simulate", failing)
    assert model_bench.main(["model_bench", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model_ac" in captured.err


def test_deck_resolves_includes_and_sets_the_clock_last():
    text = model_bench.deck("title", Path("/h.spice"), Path("/c.spice"),
                            ".include fixture.spice\nac lin 1 CLOCK_HZ CLOCK_HZ\n.end\n", 7840.0,
                            {"CLOCK_HZ": "7840"})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert f".include {model_bench.BENCHES / 'fixture.spice'}" in lines
    assert "ac lin 1 7840 7840" in lines
    assert lines[-2:] == [".param fclk = 7840", ".end"]
    with pytest.raises(model_bench.BenchError):
        model_bench.deck("title", Path("/h"), Path("/c"), "ac\n", 8000.0, {"CLOCK_HZ": "8000"})


def test_failed_simulation_is_reported(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run(tmp_path, "broken", "* broken\nr1 a 0\n.end\n")
