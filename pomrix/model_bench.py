#------------------------------------------------------------------------------
# model_bench.py  system model against the transistors at one corner
#------------------------------------------------------------------------------
"""Usage: python3 -m pomrix.model_bench [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .bench import final_at, step_finals
from .measure import bandpass_figures, period_means, rising_edges
from .wave import WaveError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

NOMINAL_CLOCK_HZ = 8000.0
CLOCK_STEPS_HZ = (7840.0, 8000.0, 8160.0)
NOISE_SPAN_HZ = 7.0
INJECTION_PERIODS = 10
INJECTION_SKIP = 2             # periods left out while the gm1 inputs settle


class BenchError(Exception):
    """A simulation that failed, or a block result that cannot be used."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def resolve_includes(text):
    """The template with each relative .include made absolute from benches/."""
    def absolute(found):
        path = Path(found[2])
        return f"{found[1]}{path if path.is_absolute() else (BENCHES / path).resolve()}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, text)


def deck(title, header, netlist, template, clock_hz, tokens=None):
    """A runnable deck: title, the run's models and cells, the template, the clock."""
    body = resolve_includes(template)
    for token, value in (tokens or {}).items():
        if token not in body:
            raise BenchError(f"token {token} is missing from the {title} template")
        body = body.replace(token, value)
    body = body.rstrip()
    if body.endswith(".end"):
        body = body[:-len(".end")].rstrip()
    return (f"* {title}\n.include {header}\n.include {netlist}\n{body}\n"
            f"\n* the run's clock, after every other definition\n.param fclk = {clock_hz:.10g}\n.end\n")


def run(folder, name, text):
    """Write and simulate one deck in its own folder; the folder on success."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError(f"ngspice failed on {name}; see {place / (name + '.log')}")
    return place


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def read_operating_point(path):
    table = read_table(path, ["bpcm", "vbp", "vdm", "vout"])
    if len(table["bpcm"]) != 1:
        raise WaveError(f"{path}: {len(table['bpcm'])} operating points, not one")
    return {name: float(table[name][0]) for name in ("bpcm", "vbp", "vdm", "vout")}


def read_harmonics(path, name, clock_hz):
    """The complex response at the odd harmonics, checked against the clock."""
    table = read_table(path, [name])
    expected = [k * clock_hz for k in model.HARMONICS]
    if len(table["scale"]) != len(expected) or np.max(np.abs(table["scale"] - expected)) > 1e-6 * clock_hz:
        raise WaveError(f"{path}: frequencies {list(table['scale'])} are not the harmonics {expected}")
    return [complex(value) for value in table[name]]


def read_ac(folder, clock_hz):
    """f0, Q, A0, G1, the low-pass gain and both operating points."""
    sweep = read_table(folder / "model_h.dat", ["h"])
    f0, q, peak_db = bandpass_figures(sweep["scale"], sweep["h"])
    response = read_harmonics(folder / "model_h_harmonics.dat", "h", clock_hz)
    transimpedance = read_harmonics(folder / "model_z_harmonics.dat", "z", clock_hz)

    # H/Z is G1, nearly real at the clock; a large angle means a wrong probe.
    g1 = response[0] / transimpedance[0]
    if g1.real <= 0 or abs(math.degrees(math.atan2(g1.imag, g1.real))) > 10:
        raise WaveError(f"H/Z at the clock is {g1:.4g} S, not a positive transconductance")

    lowpass = read_table(folder / "model_lowpass_gain.dat", ["glpf"])["glpf"]
    if len(lowpass) != 1 or not 0.5 < abs(lowpass[0]) < 1.1:
        raise WaveError(f"the followers' DC gain {list(np.abs(lowpass))} is not near one")
    return {"f0": f0, "q": q, "a0": 10 ** (peak_db / 20), "g1": g1.real,
            "response": response, "transimpedance": transimpedance, "lowpass_gain": float(abs(lowpass[0])),
            "straight": read_operating_point(folder / "model_op_straight.dat"),
            "crossed": read_operating_point(folder / "model_op_crossed.dat")}


def sideband_density(path, harmonic_hz, baseband):
    """Input-referred density (V^2/Hz) at each baseband offset, both sidebands averaged."""
    table = read_table(path, ["inoise_spectrum", "onoise_spectrum"])
    frequency, density = table["scale"], table["inoise_spectrum"] ** 2
    if frequency[0] > harmonic_hz - baseband[-1] or frequency[-1] < harmonic_hz + baseband[-1]:
        raise WaveError(f"{path}: the sweep does not cover {harmonic_hz:g} Hz +/- {baseband[-1]:g} Hz")
    lower = np.interp(harmonic_hz - baseband, frequency, density)
    upper = np.interp(harmonic_hz + baseband, frequency, density)
    return 0.5 * (lower + upper)


def read_noise(folder, clock_hz, lowpass_gain):
    """Baseband points, S_1 near each harmonic and the followers' input density."""
    own = read_table(folder / "model_noise_lpf.dat", ["onoise_spectrum"])
    baseband = own["scale"]
    if baseband[0] < 0.1 or baseband[-1] < NOISE_SPAN_HZ * 0.99:
        raise WaveError("model_noise_lpf.dat does not span the baseband")
    densities = [sideband_density(folder / f"model_noise_k{k}.dat", k * clock_hz, baseband)
                 for k in model.HARMONICS]
    return baseband, densities, own["onoise_spectrum"] ** 2 / lowpass_gain ** 2


def read_load(folder, clock_hz):
    """Capacitance of one bp node that the output chopper swaps at each edge."""
    table = read_table(folder / "model_load.dat", ["iload"])
    if len(table["iload"]) != 1 or abs(table["scale"][0] - clock_hz) > 1e-6 * clock_hz:
        raise WaveError("model_load.dat does not hold one point at the clock")
    capacitance = complex(table["iload"][0]).imag / (2 * math.pi * clock_hz)
    if not 1e-15 < capacitance < 1e-12:
        raise WaveError(f"the low-pass input load of {capacitance:g} F is not plausible")
    return capacitance


def read_injection(folder, clock_hz):
    """Charge dQ_inj per edge that the input chopper puts into the bridge, differential."""
    table = read_table(folder / "model_injection.dat", ["clk", "iinp", "iinn"])
    time = table["scale"]
    level = 0.5 * (np.max(table["clk"]) + np.min(table["clk"]))
    edges = rising_edges(time, table["clk"], level)
    edges = edges[INJECTION_SKIP:]
    if len(edges) < 4:
        raise WaveError(f"{len(edges)} clock edges after settling; is the clock running?")
    period = float(np.mean(np.diff(edges)))
    if abs(period * clock_hz - 1) > 1e-3:
        raise WaveError(f"the clock runs at {1 / period:.6g} Hz, not {clock_hz:g} Hz")
    _, means = period_means(time, 0.5 * (table["iinp"] - table["iinn"]), edges)
    return float(np.mean(means)) / (2 * clock_hz)


def read_transistor(folder):
    """Gain, 1 mV linearity and clock frequency of the transistor dcgain run."""
    finals, table, edges = step_finals(folder, "dcgain.dat")
    gains = {volts: (final_at(finals, volts) - final_at(finals, -volts)) / (2 * volts) for volts in (1e-4, 1e-3)}
    if gains[1e-4] <= 0:
        raise WaveError(f"transistor gain at 0.1 mV is {gains[1e-4]:g}, not positive")
    return {"gain_db": 20 * math.log10(gains[1e-4]),
            "gain_1mv_error_pct": 100 * (gains[1e-3] / gains[1e-4] - 1),
            "clock_hz": 1 / float(np.mean(np.diff(edges)))}


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def model_gain(blocks, clock_hz, load):
    """(gain, edge loss, front gain) of the model at one clock frequency."""
    f0, q, a0, g1 = blocks["f0"], blocks["q"], blocks["a0"], blocks["g1"]
    response = complex(model.bandpass(clock_hz, f0, q, a0))
    phase = math.atan2(response.imag, response.real)
    loss = model.edge_loss(response, response / g1, model.edge_admittance(clock_hz, load, phase))
    gain = model.demodulated_gain(clock_hz, f0, q, a0, blocks["lowpass_gain"], loss)
    front = 8 / math.pi ** 2 * response.real
    return gain, loss, front


def figures(blocks, noise, load, charge, transistor, clock_hz):
    """Every printed figure, in print order."""
    f0, q, a0 = blocks["f0"], blocks["q"], blocks["a0"]
    gain, loss, front = model_gain(blocks, clock_hz, load)
    found = {"gain_db": model.db(gain),
             "transistor_gain_db": transistor["gain_db"],
             "gain_error_db": model.db(gain) - transistor["gain_db"]}
    found.update(model.gain_terms(clock_hz, f0, q, a0, blocks["lowpass_gain"], loss))
    found.update({"f0_hz": f0, "q": q, "g1_us": 1e6 * blocks["g1"], "edge_load_ff": 1e15 * load,
                  "transistor_gain_1mv_error_pct": transistor["gain_1mv_error_pct"],
                  "transistor_clock_hz": transistor["clock_hz"]})
    for step in CLOCK_STEPS_HZ:
        found[f"gain_{step:.0f}hz_db"] = model.db(model_gain(blocks, step, load)[0])

    straight, crossed = blocks["straight"], blocks["crossed"]
    lowpass_offset = straight["vout"] - blocks["lowpass_gain"] * straight["vdm"]
    residue = 0.5 * (straight["vdm"] + crossed["vdm"]) / front
    injection = 2 * clock_hz * charge * model.BRIDGE_OHM
    offset = model.residual_offset(lowpass_offset, gain, clock_hz, charge, residue=residue)
    found.update({"vos_uv": 1e6 * offset, "vos_lpf_uv": 1e6 * lowpass_offset / gain,
                  "vos_injection_uv": 1e6 * injection, "vos_residue_uv": 1e6 * residue,
                  "injected_charge_fc": 1e15 * charge})

    baseband, densities, lowpass_density = noise
    responses = [complex(model.bandpass(k * clock_hz, f0, q, a0)) for k in model.HARMONICS]
    folded = model.folded_density(responses, densities)
    noise_rms = model.input_noise(baseband, folded, lowpass_density, front)
    found["vn_uvrms"] = 1e6 * noise_rms
    found["vn_chopped_uvrms"] = 1e6 * model.input_noise(baseband, folded, 0 * lowpass_density, front)
    found["vn_lpf_uvrms"] = 1e6 * model.input_noise(baseband, 0 * folded, lowpass_density, front)
    for acceleration in model.ACCELERATIONS_G:
        found[model.bridge_name(acceleration)] = 1e6 * model.bridge_current(noise_rms, acceleration)
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def noise_tokens(clock_hz):
    tokens = {}
    for k in model.HARMONICS:
        tokens[f"LOW{k}_HZ"] = f"{k * clock_hz - NOISE_SPAN_HZ:.10g}"
        tokens[f"HIGH{k}_HZ"] = f"{k * clock_hz + NOISE_SPAN_HZ:.10g}"
    return tokens


def simulate(folder, header, netlist, clock_hz):
    clock = {"CLOCK_HZ": f"{clock_hz:.10g}"}

    # static AC and operating points
    text = deck("model_ac  bandpass and transimpedance", header, netlist,
                (BENCHES / "model_ac.spice").read_text(), clock_hz,
                dict(clock, FIFTH_HZ=f"{5 * clock_hz:.10g}"))
    blocks = read_ac(run(folder, "model_ac", text), clock_hz)

    # noise near the harmonics
    text = deck("model_noise  densities near the clock harmonics", header, netlist,
                (BENCHES / "model_noise.spice").read_text(), clock_hz, noise_tokens(clock_hz))
    noise = read_noise(run(folder, "model_noise", text), clock_hz, blocks["lowpass_gain"])

    # low-pass load and input injection
    tokens = dict(clock, BP_CM_V=f"{blocks['straight']['bpcm']:.6g}",
                  PERIODS_S=f"{INJECTION_PERIODS / clock_hz:.10g}")
    text = deck("model_blocks  low-pass load and input injection", header, netlist,
                (BENCHES / "model_blocks.spice").read_text(), clock_hz, tokens)
    place = run(folder, "model_blocks", text)
    load, charge = read_load(place, clock_hz), read_injection(place, clock_hz)

    # transistor dcgain, the steps of the dcgain bench
    text = deck("model_dcgain  transistor dcgain at the same corner", header, netlist,
                (BENCHES / "dcgain.sp").read_text().split("\n", 1)[1], clock_hz)
    transistor = read_transistor(run(folder, "model_dcgain", text))
    return blocks, noise, load, charge, transistor


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        clock_hz = float(os.environ.get("SIGNOFF_FCLK", NOMINAL_CLOCK_HZ))
    except (KeyError, ValueError) as error:
        print(f"pomrix.model_bench: run it as a signoff command bench ({error} not set)", file=sys.stderr)
        return 2
    try:
        found = figures(*simulate(folder, header, netlist, clock_hz), clock_hz)
    except (BenchError, WaveError, model.ModelError, OSError, ValueError) as error:
        print(f"pomrix.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
