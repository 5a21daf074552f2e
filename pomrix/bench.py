#------------------------------------------------------------------------------
# bench.py  figures of the ngspice benches, run after each deck
#------------------------------------------------------------------------------
"""Reads the tables a bench deck wrote and prints its figures as name = value.

Usage: python3 -m pomrix.bench BENCH [FOLDER]
FOLDER defaults to $SIGNOFF_DIR, else the current folder. A figure that
cannot be measured is not printed, and the command exits with status 1. The
offset bench's gain figures are the exception: a front level that has not
settled leaves out only the figures built on it, with the reason on stderr,
so that its row reads not measured while the offset and supply still stand.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fold
from .measure import (bandpass_figures, fundamental, gain_error_pct, integral, middlebrook, period_means,
                      common_mode_margin, phase_margin, plateaus, rising_edges, settled_value, settling_time)
from .wave import WaveError, read_columns, read_table

CLOCK_HZ = 8000.0
# The followers slew for about 2 ms after the 200 mV step into the -1 mV
# plateau, and a one-exponential fit from 1.5 ms read the 1 mV gain 0.7% high.
SETTLE_SKIP_S = 3e-3
SETTLE_PERIODS_S = 1.5e-3     # shortest stretch fitted after the skip
STEP_RESOLUTION_V = 1e-7      # input plateaus are multiples of 0.1 mV
FRONT_SKIP_S = 1e-3
FRONT_PERIODS = 8
FRONT_DRIFT = 2e-3            # largest change between the halves of a level
# The offset bench's steps are small and never slew. From 1.25 ms on, a fit
# over 2 ms reads its output levels within 17 uV of a fit from 3 ms.
OFFSET_SKIP_S = 1.25e-3


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


# ------------------------------------------------------------------------------
# Demodulated steps (dcgain, offset)
# ------------------------------------------------------------------------------

def step_finals(folder, table_name, skip=SETTLE_SKIP_S):
    """Settled differential output for each input plateau, and the run's tables."""
    table = read_table(folder / table_name, ["vin", "vout", "clk", "idd"])
    time = table["scale"]
    stimulus = np.round(table["vin"] / STEP_RESOLUTION_V) * STEP_RESOLUTION_V
    level = 0.5 * (np.max(table["clk"]) + np.min(table["clk"]))
    edges = rising_edges(time, table["clk"], level)
    if len(edges) < 10:
        raise WaveError(f"{len(edges)} clock edges found; is the clock running?")

    finals = {}
    for start, stop, value in plateaus(time, stimulus, shortest=skip + SETTLE_PERIODS_S):
        inside = edges[(edges >= start + skip) & (edges <= stop)]
        middles, means = period_means(time, table["vout"], inside)
        final, tau, rms = settled_value(middles, means)
        finals[round(value / STEP_RESOLUTION_V)] = (final, tau, rms, middles, inside)
    return finals, table, edges


def plateau_at(finals, volts):
    """(final, tau, rms, middles, edges) of the plateau at volts."""
    key = round(volts / STEP_RESOLUTION_V)
    if key not in finals:
        raise WaveError(f"no input plateau at {volts * 1e3:g} mV")
    return finals[key]


def final_at(finals, volts):
    return plateau_at(finals, volts)[0]


def dcgain(folder):
    finals, table, _ = step_finals(folder, "dcgain.dat")
    gains = {}
    for volts in (1e-4, 1e-3):
        gains[volts] = (final_at(finals, volts) - final_at(finals, -volts)) / (2 * volts)
    if gains[1e-4] <= 0:
        raise WaveError(f"gain at 0.1 mV is {gains[1e-4]:g}, not positive")

    report("gain_db", 20 * math.log10(gains[1e-4]))
    report("gain_1mv_error_pct", 100 * (gains[1e-3] / gains[1e-4] - 1))

    _, tau, _, _, edges = plateau_at(finals, 1e-4)
    _, supply = period_means(table["scale"], -table["idd"], edges)
    report("idd_ua", 1e6 * float(np.mean(supply)))
    report("lpf_tau_ms", 1e3 * tau, 3)


def front_levels(table, edges):
    """Mean demodulated signal ahead of the low-pass on each input level, and
    the reason for each level that has not settled.

    The first FRONT_SKIP_S of each level is dropped, because besides the
    resonator's 0.14 ms there is a slower tail that still leaves 0.03% at 1 ms.
    """
    time = table["scale"]
    stimulus = np.round(table["vin"] / STEP_RESOLUTION_V) * STEP_RESOLUTION_V
    levels, unsettled = {}, {}
    for start, stop, value in plateaus(time, stimulus, shortest=FRONT_SKIP_S):
        inside = edges[(edges >= start + FRONT_SKIP_S) & (edges <= stop)]
        if len(inside) < FRONT_PERIODS + 1:
            continue
        _, means = period_means(time, table["vdm"], inside)
        half = len(means) // 2
        early, late = float(np.mean(means[:half])), float(np.mean(means[half:]))
        key = round(value / STEP_RESOLUTION_V)
        if value != 0 and abs(late - early) > FRONT_DRIFT * abs(late):
            unsettled[key] = (f"the demodulated signal at {value * 1e3:g} mV still moves by "
                              f"{100 * (late / early - 1):.3g}% across its level")
            continue
        levels[key] = float(np.mean(means))
    return levels, unsettled


def level_at(levels, volts):
    key = round(volts / STEP_RESOLUTION_V)
    if key not in levels:
        raise WaveError(f"no level at {volts * 1e3:g} mV ahead of the low-pass")
    return levels[key]


def clock_edges(table):
    level = 0.5 * (np.max(table["clk"]) + np.min(table["clk"]))
    edges = rising_edges(table["scale"], table["clk"], level)
    if len(edges) < 10:
        raise WaveError(f"{len(edges)} clock edges found; is the clock running?")
    return edges


def offset(folder):
    finals, table, edges = step_finals(folder, "offset.dat", skip=OFFSET_SKIP_S)
    zero, _, _, _, zero_edges = plateau_at(finals, 0.0)
    _, _, _, _, small_edges = plateau_at(finals, 1e-4)
    output_step = final_at(finals, 1e-4) - zero
    gain = output_step / 1e-4
    if gain <= 0:
        raise WaveError(f"gain at 0.1 mV is {gain:g}, not positive")

    # The demodulated signal ahead of the low-pass is averaged over the same
    # settled periods and referred through the output's gain, so the two
    # parts add up to vos_uv exactly.
    table.update(read_table(folder / "offset.dat", ["vdm"]))
    _, means = period_means(table["scale"], table["vdm"], zero_edges)
    front = float(np.mean(means)) / gain
    total = zero / gain
    report("vos_uv", 1e6 * total)
    report("vos_front_uv", 1e6 * front)
    report("vos_lowpass_uv", 1e6 * (total - front))

    # supply on the settled 0.1 mV level, as dcgain takes it
    _, supply = period_means(table["scale"], -table["idd"], small_edges)
    report("idd_ua", 1e6 * float(np.mean(supply)))

    # Gain from the levels ahead of the low-pass, carried to the output by
    # the followers' DC gain that the 0.1 mV step gives in this run. The
    # negative levels come from a second run.
    minus = read_table(folder / "offset_minus.dat", ["vin", "clk", "vdm"])
    levels, unsettled = front_levels(table, edges)
    negative, unsettled_negative = front_levels(minus, clock_edges(minus))
    if any(key >= 0 for key in [*negative, *unsettled_negative]):
        raise WaveError("offset_minus.dat holds a level that is not negative")
    levels.update(negative)
    unsettled.update(unsettled_negative)

    # The offset and the supply stand on the output levels alone, so a front
    # level that has not settled leaves out only the gain figures built on it.
    # Their rows then read not measured for this run.
    fronts = {}
    for volts in (1e-4, 1e-3):
        keys = [round(sign * volts / STEP_RESOLUTION_V) for sign in (1, -1)]
        reasons = [unsettled[key] for key in keys if key in unsettled]
        if reasons:
            not_measured("gain_db" if volts == 1e-4 else "gain_1mv_error_pct", reasons[0])
            continue
        fronts[volts] = (level_at(levels, volts) - level_at(levels, -volts)) / (2 * volts)
    if 1e-4 not in fronts:
        if 1e-3 in fronts:
            not_measured("gain_1mv_error_pct", "the gain at 0.1 mV it is taken against was not measured")
        report("output_gain_db", 20 * math.log10(gain))
        return
    if fronts[1e-4] <= 0:
        raise WaveError(f"gain at 0.1 mV ahead of the low-pass is {fronts[1e-4]:g}, not positive")
    lowpass = output_step / (level_at(levels, 1e-4) - float(np.mean(means)))
    report("gain_db", 20 * math.log10(fronts[1e-4] * lowpass))
    report("front_gain_db", 20 * math.log10(fronts[1e-4]))
    report("lowpass_gain", lowpass)
    if 1e-3 in fronts:
        report("gain_1mv_error_pct", 100 * (fronts[1e-3] / fronts[1e-4] - 1))
    report("output_gain_db", 20 * math.log10(gain))


def not_measured(name, reason):
    print(f"pomrix.bench: {name} not measured: {reason}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Low-pass followers alone (follower_offset, follower_linearity)
# ------------------------------------------------------------------------------

FOLLOWER_SETTLE_S = 2e-3       # from the operating point, about 0.6 of the low-pass time constant
AMPLITUDE_RATIO = 10.0         # 65 mV against 6.5 mV per side


def follower_offset(folder):
    table = read_table(folder / "follower_offset.dat", ["vosp", "vosn"])
    if len(table["vosp"]) != 1:
        raise WaveError(f"follower_offset.dat holds {len(table['vosp'])} operating points, not one")
    positive, negative = float(table["vosp"][0]), float(table["vosn"][0])
    report("vos_p_mv", 1e3 * positive)
    report("vos_n_mv", 1e3 * negative)
    report("vos_diff_mv", 1e3 * (positive - negative))


def follower_linearity(folder):
    names = ["clk", "zero", "small_plus", "large_plus", "small_minus", "large_minus"]
    table = read_table(folder / "follower_linearity.dat", names)
    time = table["scale"]
    level = 0.5 * (np.max(table["clk"]) + np.min(table["clk"]))
    edges = rising_edges(time, table["clk"], level)
    edges = edges[edges >= FOLLOWER_SETTLE_S]
    if len(edges) < 10:
        raise WaveError(f"{len(edges)} clock edges after settling; is the clock running?")

    finals = {}
    for name in names[1:]:
        middles, means = period_means(time, table[name], edges)
        finals[name] = settled_value(middles, means)[0]

    errors = {}
    for sign in ("plus", "minus"):
        small = finals[f"small_{sign}"] - finals["zero"]
        large = finals[f"large_{sign}"] - finals["zero"]
        if small <= 0 or large <= 0:
            raise WaveError(f"the {sign} case has a DC output of {small:g} and {large:g} V, not positive")
        errors[sign] = 100 * (large / (AMPLITUDE_RATIO * small) - 1)
        report(f"error_{sign}_pct", errors[sign], 4)
    report("error_pct", worst_magnitude(errors.values()), 4)


def worst_magnitude(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Frequency domain (resonance, loop, noise)
# ------------------------------------------------------------------------------

def resonance(folder):
    table = read_table(folder / "resonance.dat", ["h"])
    centre, quality, peak_db = bandpass_figures(table["scale"], table["h"])
    report("f0_error_pct", 100 * (centre / CLOCK_HZ - 1))
    report("q", quality)
    report("peak_db", peak_db)
    at_clock = np.interp(CLOCK_HZ, table["scale"], np.unwrap(np.angle(table["h"])))
    report("phase_clock_deg", math.degrees(at_clock), 3)


def loop(folder):
    for name in ("cm1", "cm2", "lpf"):
        table = read_table(folder / f"loop_{name}.dat", ["tv", "ti"])
        ratio = middlebrook(table["tv"], table["ti"])
        if name == "lpf":
            crossover, margin = phase_margin(table["scale"], ratio)
            slow = None
        else:
            crossover, margin, slow = common_mode_margin(table["scale"], ratio)
        report(f"{name}_pm_deg", margin, 4)
        report(f"{name}_ugf_hz", crossover, 4)
        if name == "lpf":
            continue
        if slow is None:
            # No rise of Re T into the right half plane above the sweep's
            # start, so any slow pole lies below it: the decades are a bound.
            print(f"pomrix.bench: {name} loop gain starts positive at {table['scale'][0]:.3g} Hz, so the slow "
                  f"pole's decades are a lower bound", file=sys.stderr)
            slow = float(table["scale"][0])
        report(f"{name}_slow_pole_hz", slow, 4)
        report(f"{name}_slow_pole_decades", math.log10(crossover / slow), 4)


NOISE_SHARES = {"resonator": ".xres.", "gm1": ".xgm1."}


def noise_spectra(folder, shares=NOISE_SHARES):
    """Baseband densities of one noise run, as the demodulated output sees them.

    Returns the baseband frequencies, the chopped density of the whole
    bandpass node and of each share (V^2/Hz at the low-pass input), the
    low-pass output density of its own, and the two gains that refer them
    to the input.
    """
    harmonics = (1, 3, 5)
    response = [complex(read_table(folder / f"noise_h{k}.dat", ["h"])["h"][0]) for k in harmonics]
    gain = fold.demodulated_gain(harmonics, response)
    lowpass_gain = abs(complex(read_table(folder / "noise_glpf.dat", ["h"])["h"][0]))

    baseband = None
    lower, upper = [], []
    parts = {name: ([], []) for name in shares}
    for k in harmonics:
        frequency, columns = read_columns(folder / f"noise_k{k}.dat")
        devices = fold.device_densities(columns)
        offsets = frequency - k * CLOCK_HZ
        points = offsets[offsets > 0]
        if baseband is None:
            baseband = points
        elif len(points) != len(baseband) or np.max(np.abs(points - baseband)) > 1e-6:
            raise WaveError(f"noise_k{k}.dat is not on the same offsets as noise_k1.dat")
        densities = {"total": columns["onoise_spectrum"] ** 2}
        densities.update({name: fold.share(devices, marker) for name, marker in shares.items()})
        for name, density in densities.items():
            below = np.interp(k * CLOCK_HZ - baseband, frequency, density)
            above = density[offsets > 0]
            if name == "total":
                lower.append(below)
                upper.append(above)
            else:
                parts[name][0].append(below)
                parts[name][1].append(above)

    own = read_table(folder / "noise_lpf.dat", ["onoise_spectrum"])
    return {
        "baseband": baseband,
        "chopped": fold.chopped_density(harmonics, lower, upper),
        "parts": {name: fold.chopped_density(harmonics, below, above) for name, (below, above) in parts.items()},
        "lowpass": np.interp(baseband, own["scale"], own["onoise_spectrum"] ** 2),
        "gain": gain,
        "lowpass_gain": lowpass_gain,
    }


def noise(folder):
    spectra = noise_spectra(folder)
    baseband, chopped, lowpass = spectra["baseband"], spectra["chopped"], spectra["lowpass"]
    gain, lowpass_gain = spectra["gain"], spectra["lowpass_gain"]
    silent = 0 * lowpass

    report("vn_uvrms", 1e6 * fold.input_noise(baseband, chopped, lowpass, gain, lowpass_gain), 4)
    report("vn_chopped_uvrms", 1e6 * fold.input_noise(baseband, chopped, silent, gain, lowpass_gain), 4)
    report("vn_lowpass_uvrms", 1e6 * fold.input_noise(baseband, 0 * chopped, lowpass, gain, lowpass_gain), 4)
    for name, part in spectra["parts"].items():
        report(f"vn_{name}_uvrms", 1e6 * fold.input_noise(baseband, part, silent, gain, lowpass_gain), 4)


INJECTION = "rinj"


def noise_bp(folder):
    """vn_uvrms with a baseband noise injected at bp, and that noise read at the output."""
    spectra = noise_spectra(folder, dict(NOISE_SHARES, injection=INJECTION))
    baseband, chopped, lowpass = spectra["baseband"], spectra["chopped"], spectra["lowpass"]
    gain, lowpass_gain = spectra["gain"], spectra["lowpass_gain"]
    injected = spectra["parts"]["injection"]

    counted = fold.input_noise(baseband, chopped, lowpass, gain, lowpass_gain)
    without = fold.input_noise(baseband, chopped - injected, lowpass, gain, lowpass_gain)
    report("vn_uvrms", 1e6 * counted, 4)
    report("vn_change_pct", 100 * (counted / without - 1), 3)

    frequency, columns = read_columns(folder / "noise_out.dat")
    density = fold.share(fold.device_densities(columns), INJECTION)
    inside = (frequency >= baseband[0] - 1e-9) & (frequency <= baseband[-1] + 1e-9)
    if np.count_nonzero(inside) < 2 or abs(frequency[inside][-1] - baseband[-1]) > 1e-6:
        raise WaveError("noise_out.dat does not cover the baseband of the noise tables")
    static = math.sqrt(np.trapezoid(density[inside], frequency[inside])) / (gain * lowpass_gain)
    report("bp_baseband_uvrms", 1e6 * static, 4)


# ------------------------------------------------------------------------------
# Resonator transconductors (ota)
# ------------------------------------------------------------------------------

OTA_PERIODS = 4               # last whole periods of each 1 ms run


def ota_transfers(folder, run):
    """Phasors of the drive voltages and short currents of one ota run."""
    table = read_table(folder / f"ota_{run}.dat", ["vbd", "vid", "ibp", "iit"])
    return {name: fundamental(table["scale"], table[name], CLOCK_HZ, OTA_PERIODS)
            for name in ("vbd", "vid", "ibp", "iit")}


def ota(folder):
    """G of gm2, gm3 and gm4 at full swing against 1/100 of it, and phases.

    With bp driven and it shorted, the current in the it short is gm2's
    output and the in-phase part of the current the bp drive sinks is gm4's
    damping. With it driven and bp shorted, the bp short carries gm3's output,
    which is inverting, so the current the short takes from bpp is -G3 vid.
    """
    omega = 2 * math.pi * CLOCK_HZ
    transfers = {}
    for swing in ("full", "small"):
        bp = ota_transfers(folder, f"bp_{swing}")
        it = ota_transfers(folder, f"it_{swing}")
        if abs(bp["vbd"]) == 0 or abs(it["vid"]) == 0:
            raise WaveError(f"no drive in the {swing} runs")
        bp_input = -bp["ibp"] / bp["vbd"]
        transfers[swing] = {"gm2": bp["iit"] / bp["vbd"], "gm3": -it["ibp"] / it["vid"],
                            "gm4": bp_input.real, "c_bp": bp_input.imag / omega,
                            "c_it": (-it["iit"] / it["vid"]).imag / omega}
    small, full = transfers["small"], transfers["full"]
    for name in ("gm2", "gm3", "gm4"):
        if complex(small[name]).real <= 0:
            raise WaveError(f"{name} has the wrong sign ({complex(small[name]).real:g} S)")

    for name in ("gm2", "gm3", "gm4"):
        report(f"{name}_error_pct", gain_error_pct(full[name], small[name]), 4)
        report(f"{name}_ns", 1e9 * abs(small[name]), 4)
    phase2 = math.degrees(np.angle(small["gm2"]))
    phase3 = math.degrees(np.angle(small["gm3"]))
    report("gm2_phase_deg", phase2, 3)
    report("gm3_phase_deg", phase3, 3)
    report("lag_deg", -(phase2 + phase3), 3)
    report("c_bp_pf", 1e12 * small["c_bp"], 4)
    report("c_it_pf", 1e12 * small["c_it"], 4)


MIM_CORNERS = ("high", "low")


def mim_header(header, corner):
    """The run's model header with only the MIM corner set to corner."""
    text, count = re.subn(r"parameters_cap_\w+\.spice", f"parameters_cap_{corner}.spice", header)
    text, rescap = re.subn(r"(res_\w+?)__cap_\w+?(__lin)?\.spice",
                           lambda found: f"{found[1]}__cap_{corner}{found[2] or ''}.spice", text)
    if count != 1 or rescap != 2:
        raise WaveError("the model header does not name one capacitor corner")
    return text.replace("res_typical__cap", "res_high__cap" if corner == "high" else "res_low__cap")


def node_capacitance(folder):
    """C_bp, C_it and one MIM unit, in F, from the tables of one share run."""
    omega = 2 * math.pi * CLOCK_HZ
    bp = read_table(folder / "share_bp.dat", ["vbd", "ibp", "iref"])
    it = read_table(folder / "share_it.dat", ["vid", "iit"])
    c_bp = (-bp["ibp"][0] / bp["vbd"][0]).imag / omega
    c_it = (-it["iit"][0] / it["vid"][0]).imag / omega
    c_ref = -bp["iref"][0].imag / omega
    if min(c_bp, c_it, c_ref) <= 0:
        raise WaveError("a node capacitance is not positive")
    return c_bp, c_it, c_ref


def mim_shares(runs):
    """Share of C_bp and C_it that follows the MIM density, from two corners."""
    (bp_high, it_high, ref_high), (bp_low, it_low, ref_low) = runs
    spread = math.log(ref_high / ref_low)
    if abs(spread) < 1e-3:
        raise WaveError("the MIM corners do not differ")
    return math.log(bp_high / bp_low) / spread, math.log(it_high / it_low) / spread


def share(folder):
    """Command bench: node capacitance at the MIM corners around this run."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    body = Path("benches/share.sp").read_text()
    runs = []
    for corner in MIM_CORNERS:
        run = folder / f"share_{corner}"
        run.mkdir(exist_ok=True)
        title, rest = body.split("\n", 1)
        (run / "share.sp").write_text(f"{title}\n{mim_header(header, corner)}\n.include {netlist}\n{rest}")
        done = subprocess.run(["ngspice", "-b", "share.sp"], cwd=run, capture_output=True, text=True)
        (run / "share.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
            raise WaveError(f"ngspice failed in {run}")
        runs.append(node_capacitance(run))
    bp_share, it_share = mim_shares(runs)
    report("bp_mim_share_pct", 100 * bp_share, 4)
    report("it_mim_share_pct", 100 * it_share, 4)
    report("bp_oxide_share_pct", 100 * (1 - bp_share), 4)
    report("it_oxide_share_pct", 100 * (1 - it_share), 4)


# ------------------------------------------------------------------------------
# Power-up (startup)
# ------------------------------------------------------------------------------

def supply_reached(time, supply):
    """First time the supply reaches 90% of its final value."""
    reached = np.nonzero(supply >= 0.9 * supply[-1])[0]
    if len(reached) == 0:
        raise WaveError("the supply never reaches 90%")
    return float(time[reached[0]])


def startup(folder):
    steady = read_table(folder / "startup_steady.dat", ["cm1", "cm2"])
    ramp = read_table(folder / "startup_ramp.dat", ["supply", "cm1", "cm2"])
    time = ramp["scale"]
    start = supply_reached(time, ramp["supply"])
    final_from = time[-1] - 8 / CLOCK_HZ
    steady_from = steady["scale"][-1] - 8 / CLOCK_HZ

    for name in ("cm1", "cm2"):
        settle, final = settling_time(time, ramp[name], start, 0.010, final_from)
        window = steady["scale"] >= steady_from
        expected = float(np.mean(steady[name][window]))
        if abs(final - expected) > 0.050:
            raise WaveError(f"{name} settles at {final:.3f} V after the ramp but sits at "
                            f"{expected:.3f} V when started from the operating point")
        report(f"{name}_settle_ms", 1e3 * settle, 4)
        report(f"{name}_final_v", final, 4)


# ------------------------------------------------------------------------------
# Attenuated gates after power-up (gate_dc)
# ------------------------------------------------------------------------------

GATE_NODES = {"g2p": "bpp", "g2n": "bpn", "g4p": "bpp", "g4n": "bpn", "g3p": "itp", "g3n": "itn"}
GATE_DC_DELAY_S = 5e-3        # from the supply reaching 90%
GATE_DC_SPAN_S = 1e-3         # at least this much of whole clock periods


def gate_dc(folder):
    table = read_table(folder / "gate_dc.dat", ["supply", "clk", *GATE_NODES, *sorted(set(GATE_NODES.values()))])
    time = table["scale"]
    supply = table["supply"]
    start = supply_reached(time, supply)

    edges = rising_edges(time, table["clk"], 0.5 * supply[-1])
    edges = edges[edges >= start + GATE_DC_DELAY_S]
    periods = int(np.ceil(GATE_DC_SPAN_S * CLOCK_HZ * (1 - 1e-6)))
    if len(edges) < periods + 1:
        raise WaveError(f"{max(len(edges) - 1, 0)} whole clock periods after {GATE_DC_DELAY_S * 1e3:g} ms, "
                        f"{periods} needed")
    first, last = float(edges[0]), float(edges[periods])

    errors = {}
    for gate, node in GATE_NODES.items():
        difference = table[gate] - table[node]
        errors[gate] = integral(time, difference, first, last) / (last - first)
    report_worst_gate("gate_dc", errors)


def supply_recovered(time, supply):
    """Last time the supply rises through 90% of its final value."""
    level = 0.9 * supply[-1]
    below = np.nonzero(supply < level)[0]
    if len(below) == 0:
        raise WaveError("the supply never falls below 90% of its final value")
    if below[-1] == len(supply) - 1:
        raise WaveError("the supply ends below 90% of its final value")
    return float(time[below[-1] + 1])


def gate_dc_static(folder, name):
    """Gates against their nodes over 1 ms from 5 ms after the supply recovers.

    The clock is static in these decks, so the window is a span of time.
    """
    table = read_table(folder / f"{name}.dat", ["supply", *GATE_NODES, *sorted(set(GATE_NODES.values()))])
    time = table["scale"]
    first = supply_recovered(time, table["supply"]) + GATE_DC_DELAY_S
    last = first + GATE_DC_SPAN_S
    if time[-1] < last:
        raise WaveError(f"{name}.dat ends {1e3 * (last - time[-1]):.3g} ms before its window does")

    errors = {}
    for gate, node in GATE_NODES.items():
        difference = table[gate] - table[node]
        errors[gate] = integral(time, difference, first, last) / (last - first)
    report_worst_gate(name, errors)


def gate_dc_ramp(folder):
    gate_dc_static(folder, "gate_dc_ramp")


def gate_dc_dip(folder):
    gate_dc_static(folder, "gate_dc_dip")


def report_worst_gate(name, errors):
    """Print the largest gate error in mV, as a magnitude and with its sign."""
    worst = worst_magnitude(errors.values())
    report(f"{name}_mv", 1e3 * abs(worst), 4)
    report(f"{name}_signed_mv", 1e3 * worst, 4)


# ------------------------------------------------------------------------------
# Attenuated gates at the operating point (gate_op)
# ------------------------------------------------------------------------------

def operating_point_solved(folder):
    """Stop unless the deck's ngspice log shows a DC operating point.

    ngspice falls back to a transient operating point when every stepping
    method fails, and that state is not the circuit's DC solution.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise WaveError(f"{log}: no ngspice log to show how the operating point was found")
    if "transient op" in log.read_text(errors="replace").lower():
        raise WaveError(f"{log}: the operating point fell back to a transient one")


def gate_op(folder):
    operating_point_solved(folder)
    table = read_table(folder / "gate_op.dat", ["pon", *GATE_NODES, *sorted(set(GATE_NODES.values()))])
    if len(table["scale"]) != 1:
        raise WaveError(f"gate_op.dat holds {len(table['scale'])} operating points, not one")
    # The figure belongs to the feeds only while the power-on switches are
    # open. wrdata writes the supply, the deck's first vector, as the scale.
    supply = table["scale"][0]
    if table["pon"][0] > 0.1 * supply:
        raise WaveError(f"PON sits at {table['pon'][0]:.3g} V at the operating point, so the switches "
                        f"hold the gates")
    errors = {gate: float(table[gate][0] - table[node][0]) for gate, node in GATE_NODES.items()}
    report_worst_gate("gate_op", errors)


# ------------------------------------------------------------------------------
# Kicked common modes (kick)
# ------------------------------------------------------------------------------

KICK_NODES = ("g2p", "g2n", "g4p", "g4n", "g3p", "g3n", "bpp", "bpn", "itp", "itn")
KICK_V = 0.020
KICK_START_TOLERANCE_V = 1e-3
KICK_READ_S = 1.0
KICK_END_S = 1.5


def kick(folder):
    point = read_table(folder / "kick_op.dat", KICK_NODES)
    if len(point["g2p"]) != 1:
        raise WaveError(f"kick_op.dat holds {len(point['g2p'])} operating points, not one")

    worst = {KICK_READ_S: 0.0, KICK_END_S: 0.0}
    for run, sign in (("up", 1), ("down", -1)):
        table = read_table(folder / f"kick_{run}.dat", KICK_NODES)
        time = table["scale"]
        if time[0] != 0 or time[-1] < KICK_END_S * (1 - 1e-9):
            raise WaveError(f"kick_{run}.dat runs from {time[0]:g} to {time[-1]:g} s, not 0 to {KICK_END_S:g} s")
        for node in KICK_NODES:
            distance = table[node] - point[node][0]
            if abs(distance[0] - sign * KICK_V) > KICK_START_TOLERANCE_V:
                raise WaveError(f"{node} starts {1e3 * distance[0]:.3g} mV from its operating point in "
                                f"kick_{run}.dat, not {1e3 * sign * KICK_V:+g} mV")
            for moment in worst:
                worst[moment] = max(worst[moment], abs(float(np.interp(moment, time, distance))))

    report("kick_mv", 1e3 * worst[KICK_READ_S], 4)
    report("kick_end_mv", 1e3 * worst[KICK_END_S], 4)


BENCHES = {"dcgain": dcgain, "offset": offset, "follower_offset": follower_offset,
           "follower_linearity": follower_linearity, "resonance": resonance, "loop": loop,
           "noise": noise, "noise_bp": noise_bp, "startup": startup, "ota": ota, "share": share,
           "gate_dc": gate_dc, "gate_dc_ramp": gate_dc_ramp, "gate_dc_dip": gate_dc_dip,
           "gate_op": gate_op, "kick": kick}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m pomrix.bench {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (WaveError, ValueError, KeyError, OSError) as error:
        print(f"pomrix.bench {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
