#------------------------------------------------------------------------------
# model.py  system model of the chopped resonant amplifier
#------------------------------------------------------------------------------
"""Frequencies are in Hz, voltages in V, and a gain is a plain ratio unless
its name ends in _db.

Usage: python3 -m pomrix.model sweep NAME=F0_RATIO,Q[,G2,G3,G4] ...
prints the gain change against G2 and G3 compression at each detuning.
"""

import math
import sys

import numpy as np

HARMONICS = (1, 3, 5)
CLOCK_HZ = 8000.0

BRIDGE_OHM = 3.5e3              # four arms seen from the excitation
BRIDGE_EXCITATION_V = 5.0
SENSITIVITY_V_PER_G = 14e-3     # at 5 V excitation, scales with it
ACCELERATIONS_G = (0.007, 0.01, 0.02, 0.04, 0.1)


class ModelError(Exception):
    """A parameter outside the range in which the model means anything."""


def _positive(**values):
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"{name} = {value!r} is not a positive number")


def db(ratio):
    if not ratio > 0:
        raise ModelError(f"gain ratio {ratio!r} has no level in dB")
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Bandpass and demodulated gain
# ------------------------------------------------------------------------------

def bandpass(frequency, f0, q, a0):
    """H(j 2 pi f) of the resonator, A0 at f0."""
    _positive(f0=f0, q=q, a0=a0)
    frequency = np.asarray(frequency, dtype=float)
    return a0 / (1 + 1j * q * (frequency / f0 - f0 / frequency))


def detuning(fclk, f0, q):
    """x = Q (fclk/f0 - f0/fclk), so that Re H = A0 / (1 + x^2) at the clock."""
    _positive(fclk=fclk, f0=f0, q=q)
    return q * (fclk / f0 - f0 / fclk)


def phase_loss_db(fclk, f0, q):
    """Off-resonance loss 20 log10(cos^2 phi) = -20 log10(1 + x^2)."""
    return -20 * math.log10(1 + detuning(fclk, f0, q) ** 2)


def demodulated_response(harmonic_responses, harmonics=HARMONICS):
    """(8/pi^2) sum over odd k of Re H(j k w_clk) / k^2, the gain ahead of the low-pass."""
    if len(harmonic_responses) != len(harmonics):
        raise ModelError(f"{len(harmonic_responses)} responses for harmonics {harmonics}")
    return 8 / math.pi ** 2 * sum(complex(h).real / k ** 2 for k, h in zip(harmonics, harmonic_responses))


def demodulated_gain(fclk, f0, q, a0, lowpass_gain, edge_loss, harmonics=HARMONICS):
    """A = (8/pi^2) sum Re H(j k w_clk)/k^2 * A_lpf * (1 - eps_edge)."""
    _positive(lowpass_gain=lowpass_gain)
    if not -1 < edge_loss < 1:
        raise ModelError(f"edge loss {edge_loss!r} lies outside -1 to 1")
    responses = [complex(bandpass(k * fclk, f0, q, a0)) for k in harmonics]
    return demodulated_response(responses, harmonics) * lowpass_gain * (1 - edge_loss)


# ------------------------------------------------------------------------------
# Charge sharing at the output chopper's edges
# ------------------------------------------------------------------------------

def edge_admittance(fclk, capacitance, phase):
    """Differential admittance at bp of the node capacitance that the chopper swaps.

    capacitance is the follower input and chopper capacitance of one bp node
    to ground, phase the phase of H at the clock in radians. Each edge moves
    C times the differential voltage at that instant from one node to the
    other, which at the fundamental is a conductance 4 fclk C sin^2(phase)
    and a susceptance 2 fclk C sin(2 phase).
    """
    _positive(fclk=fclk, capacitance=capacitance)
    return 4 * fclk * capacitance * math.sin(phase) ** 2 + 2j * fclk * capacitance * math.sin(2 * phase)


def edge_loss(response, transimpedance, admittance):
    """eps_edge = 1 - Re H' / Re H, with H' = H / (1 + Y_edge Z) at the clock.

    response is H at the clock, transimpedance Z = V_bp / I_bp at the clock
    for a differential current into bp.
    """
    response, transimpedance = complex(response), complex(transimpedance)
    if response.real <= 0:
        raise ModelError(f"Re H = {response.real:g} at the clock is not positive")
    loaded = response / (1 + admittance * transimpedance)
    return 1 - loaded.real / response.real


# ------------------------------------------------------------------------------
# Gain error terms
# ------------------------------------------------------------------------------

def compressed(f0, q, a0, g2=1.0, g3=1.0, g4=1.0):
    """(f0, Q, A0) with G2, G3 and G4 scaled by the given ratios.

    f0 goes as sqrt(G2 G3), Q as sqrt(G2 G3)/G4 and A0 as 1/G4.
    """
    _positive(g2=g2, g3=g3, g4=g4)
    root = math.sqrt(g2 * g3)
    return f0 * root, q * root / g4, a0 / g4


def compression_error_pct(fclk, f0, q, compression_pct):
    """Gain change in % for the G2, G3 and G4 compression (in %, negative lowers G)."""
    g2, g3, g4 = (1 + value / 100 for value in compression_pct)
    before = demodulated_gain(fclk, f0, q, 1.0, 1.0, 0.0)
    after = demodulated_gain(fclk, *compressed(f0, q, 1.0, g2, g3, g4), 1.0, 0.0)
    return 100 * (after / before - 1)


def gain_terms(fclk, f0, q, a0, lowpass_gain, edge_loss_value, harmonics=HARMONICS):
    """The demodulated gain split into its terms, each in dB, adding up to the whole."""
    fundamental = 8 / math.pi ** 2 * complex(bandpass(fclk, f0, q, a0)).real
    whole = demodulated_gain(fclk, f0, q, a0, lowpass_gain, edge_loss_value, harmonics)
    no_harmonics = fundamental * lowpass_gain * (1 - edge_loss_value)
    return {"chopper_db": db(8 / math.pi ** 2),
            "a0_db": db(a0),
            "phase_loss_db": phase_loss_db(fclk, f0, q),
            "harmonics_db": db(whole / no_harmonics),
            "lpf_db": db(lowpass_gain),
            "edge_db": db(1 - edge_loss_value)}


# ------------------------------------------------------------------------------
# Residual offset
# ------------------------------------------------------------------------------

def residual_offset(lowpass_offset, gain, fclk, injected_charge, source_resistance=BRIDGE_OHM, residue=0.0):
    """V_os = V_os,lpf / A + 2 fclk dQ_inj R_s + the demodulated residue."""
    _positive(gain=gain, fclk=fclk, source_resistance=source_resistance)
    return lowpass_offset / gain + 2 * fclk * injected_charge * source_resistance + residue


# ------------------------------------------------------------------------------
# Noise folding
# ------------------------------------------------------------------------------

def folded_density(harmonic_responses, input_densities, harmonics=HARMONICS):
    """Demodulated density sum over odd k of 8/(pi^2 k^2) |H(j k w_clk)|^2 S_1(k w_clk).

    input_densities[k] holds S_1 near the k-th harmonic (V^2/Hz referred to
    the input, one value a baseband point), as the average of both sidebands.
    """
    if not len(harmonic_responses) == len(input_densities) == len(harmonics):
        raise ModelError("one response and one density are needed for each harmonic")
    total = 0
    for k, response, density in zip(harmonics, harmonic_responses, input_densities):
        density = np.asarray(density, dtype=float)
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise ModelError(f"the density near harmonic {k} is not a finite positive number")
        total = total + 8 / (math.pi * k) ** 2 * abs(complex(response)) ** 2 * density
    return total


def input_noise(baseband, folded, lowpass_density, front_gain):
    """v_n = sqrt(integral of [folded + S_lpf] / A_f^2) over the baseband points.

    lowpass_density is the followers' own density referred to their inputs,
    front_gain A_f = (8/pi^2) Re H at the clock, the gain ahead of the low-pass.
    """
    _positive(front_gain=front_gain)
    baseband = np.asarray(baseband, dtype=float)
    if len(baseband) < 2 or np.any(np.diff(baseband) <= 0):
        raise ModelError("the baseband points must rise")
    density = (np.asarray(folded) + np.asarray(lowpass_density)) / front_gain ** 2
    return math.sqrt(float(np.trapezoid(density, baseband)))


# ------------------------------------------------------------------------------
# Bridge current
# ------------------------------------------------------------------------------

def bridge_current(noise, acceleration, bridge_ohm=BRIDGE_OHM):
    """I_b = v_n 5 V / (a 14 mV/g R_b), the bridge current at unit SNR."""
    _positive(noise=noise, acceleration=acceleration, bridge_ohm=bridge_ohm)
    return noise * BRIDGE_EXCITATION_V / (acceleration * SENSITIVITY_V_PER_G * bridge_ohm)


def bridge_name(acceleration):
    return f"bridge_ua_{round(acceleration * 1000)}mg"


# ------------------------------------------------------------------------------
# Compression sweep
# ------------------------------------------------------------------------------

SWEEP_PCT = (-1.5, -1.0, -0.5, 0.0, 0.5)
STEP_PCT = 0.1


def sensitivity(fclk, f0, q, index):
    """Gain change in % per 1% change of G2, G3 or G4 (index 0, 1 or 2)."""
    up, down = [0.0] * 3, [0.0] * 3
    up[index], down[index] = STEP_PCT, -STEP_PCT
    return (compression_error_pct(fclk, f0, q, up) - compression_error_pct(fclk, f0, q, down)) / (2 * STEP_PCT)


def sweep(detunings, steps=SWEEP_PCT):
    """Rows of (name, f0/fclk, Q, G2 change, G3 change, gain change), changes in %."""
    rows = []
    for name, (ratio, q, _) in detunings.items():
        for g2 in steps:
            for g3 in steps:
                change = compression_error_pct(CLOCK_HZ, ratio * CLOCK_HZ, q, (g2, g3, 0.0))
                rows.append((name, ratio, q, g2, g3, change))
    return rows


def parse_detunings(words):
    """{name: (f0/fclk, Q, compression or None)} from words NAME=RATIO,Q[,G2,G3,G4].

    The optional G2, G3 and G4 are each transconductor's change at the 1 mV
    swing in %, as the ota bench prints them.
    """
    found = {}
    for word in words:
        try:
            name, values = word.split("=")
            numbers = [float(value) for value in values.split(",")]
        except ValueError:
            raise ModelError(f"cannot read {word!r}; write NAME=F0_RATIO,Q[,G2,G3,G4]") from None
        if len(numbers) not in (2, 5):
            raise ModelError(f"{word!r} gives {len(numbers)} numbers, not 2 or 5")
        _positive(ratio=numbers[0], q=numbers[1])
        found[name] = (numbers[0], numbers[1], tuple(numbers[2:]) or None)
    if not found:
        raise ModelError("no detuning given")
    return found


def main(argv):
    if len(argv) < 3 or argv[1] != "sweep":
        print("usage: python3 -m pomrix.model sweep NAME=F0_RATIO,Q[,G2,G3,G4] ...", file=sys.stderr)
        return 2
    try:
        detunings = parse_detunings(argv[2:])
        rows = sweep(detunings)
        print(f"{'corner':8} {'f0/fclk':>8} {'Q':>6} {'G2 %':>6} {'G3 %':>6} {'gain %':>8}")
        for name, ratio, q, g2, g3, change in rows:
            print(f"{name:8} {ratio:8.4f} {q:6.3f} {g2:+6.2f} {g3:+6.2f} {change:+8.3f}")
        print()
        for name, (ratio, q, compression) in detunings.items():
            f0 = ratio * CLOCK_HZ
            print(f"{name}_x = {detuning(CLOCK_HZ, f0, q):.4g}")
            for index, label in enumerate(("g2", "g3", "g4")):
                print(f"{name}_{label}_sensitivity = {sensitivity(CLOCK_HZ, f0, q, index):.4g}")
            if compression:
                print(f"{name}_compression_error_pct = {compression_error_pct(CLOCK_HZ, f0, q, compression):.4g}")
    except ModelError as error:
        print(f"pomrix.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
