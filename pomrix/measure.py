#------------------------------------------------------------------------------
# measure.py  figures from simulated waveforms and sweeps
#------------------------------------------------------------------------------
"""Measurements of the Pomrix benches, each from plain arrays."""

import math

import numpy as np
from scipy.optimize import minimize_scalar

from .wave import WaveError


# ------------------------------------------------------------------------------
# Clock periods
# ------------------------------------------------------------------------------

def rising_edges(time, clock, level):
    """Times at which clock rises through level, linearly interpolated."""
    below = clock < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(time, value, start, stop):
    """Integral of the piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(knots, time, value)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(knots)))


def period_means(time, value, edges):
    """Mean of value over each whole period between consecutive edges."""
    middles = 0.5 * (edges[1:] + edges[:-1])
    means = np.array([integral(time, value, a, b) / (b - a) for a, b in zip(edges[:-1], edges[1:])])
    return middles, means


# ------------------------------------------------------------------------------
# Input steps
# ------------------------------------------------------------------------------

def plateaus(time, stimulus, shortest):
    """(start, stop, level) of each stretch where the stimulus holds still."""
    still = np.diff(stimulus) == 0
    found = []
    index = 0
    while index < len(still):
        if not still[index]:
            index += 1
            continue
        first = index
        while index < len(still) and still[index]:
            index += 1
        start, stop = time[first], time[index]
        if stop - start >= shortest:
            found.append((float(start), float(stop), float(stimulus[first])))
    return found


def settled_value(middles, means, tau_range=(1e-4, 0.1)):
    """Final value of a first-order settling, from period means.

    Fits means = final + step * exp(-(t - t0) / tau) by least squares, with tau
    searched within tau_range. Returns (final, tau, rms residual).
    """
    if len(means) < 8:
        raise WaveError(f"{len(means)} clock periods are too few to fit a settling")
    elapsed = middles - middles[0]

    def solve(tau):
        basis = np.column_stack((np.ones_like(elapsed), np.exp(-elapsed / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
        residual = means - basis @ coefficients
        return coefficients, float(np.sqrt(np.mean(residual ** 2)))

    low, high = (math.log(limit) for limit in tau_range)
    grid = np.linspace(low, high, 61)
    errors = [solve(math.exp(point))[1] for point in grid]
    best = int(np.argmin(errors))
    bracket = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    result = minimize_scalar(lambda point: solve(math.exp(point))[1], bounds=bracket, method="bounded",
                             options={"xatol": 1e-7, "maxiter": 200})
    tau = math.exp(result.x)
    (final, _), rms = solve(tau)
    return float(final), tau, rms


# ------------------------------------------------------------------------------
# Frequency responses
# ------------------------------------------------------------------------------

def bandpass_figures(frequency, response):
    """Centre frequency, Q and peak gain of a sampled bandpass response.

    The centre is the peak of |H|, refined by a parabola in log frequency;
    Q is the centre over the -3 dB bandwidth.
    """
    magnitude_db = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(magnitude_db))
    if peak == 0 or peak == len(frequency) - 1:
        raise WaveError("the peak lies at the end of the sweep")

    x = np.log(frequency[peak - 1:peak + 2])
    y = magnitude_db[peak - 1:peak + 2]
    curvature, slope, constant = np.polyfit(x - x[1], y, 2)
    if curvature >= 0:
        raise WaveError("no maximum at the peak")
    offset = -slope / (2 * curvature)
    centre = float(frequency[peak] * math.exp(offset))
    peak_db = float(constant - slope ** 2 / (4 * curvature))

    edge_db = peak_db - 20 * math.log10(math.sqrt(2))
    lower = _crossing(frequency[:peak + 1][::-1], magnitude_db[:peak + 1][::-1], edge_db)
    upper = _crossing(frequency[peak:], magnitude_db[peak:], edge_db)
    return centre, centre / (upper - lower), peak_db


def _crossing(frequency, level, target):
    """First frequency, walking the arrays in order, where level falls through target."""
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise WaveError("the response does not fall 3 dB within the sweep")
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    l0, l1 = level[index - 1], level[index]
    return math.exp(f0 + (target - l0) * (f1 - f0) / (l1 - l0))


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a return ratio T(f).

    T is positive and above one at the low end of the sweep for a negative
    feedback loop; the margin is 180 degrees plus the phase of T at |T| = 1.
    """
    index = _crossover_index(loop_gain)
    if loop_gain[0].real <= 0:
        raise WaveError("the loop gain is not positive at the start of the sweep (positive feedback)")
    return _margin_at(frequency, loop_gain, index, reference=0)


def common_mode_margin(frequency, loop_gain):
    """Crossover, phase margin and slow right-half-plane pole of a common-mode loop.

    Where T is negative at the low end, the opened circuit holds a slow pole
    in the right half plane, and the Nyquist plot starts on the negative real
    axis beyond -1. The pole turns the phase by 180 degrees towards the
    mid-band, so the slow pole is taken where Re T last turns from negative
    to positive below the crossover, half way in phase. With a zero above the
    pole, as |T| falling from the low end to the mid-band shows, that point
    lies between the two and above the pole. Where T starts positive there is
    no such pole, and the plain margin is returned with the pole as None.

    Returns (crossover, margin, slow pole or None), frequencies in Hz.
    """
    index = _crossover_index(loop_gain)
    if loop_gain[0].real > 0:
        return (*_margin_at(frequency, loop_gain, index, reference=0), None)

    real = loop_gain.real[:index]
    rising = np.nonzero((real[:-1] <= 0) & (real[1:] > 0))[0]
    if len(rising) == 0:
        raise WaveError("the loop gain starts negative and stays in the left half plane up to the crossover")
    last = rising[-1]
    cosine = real[last:last + 2] / np.abs(loop_gain[last:last + 2])
    share = cosine[0] / (cosine[0] - cosine[1])
    x0, x1 = math.log(frequency[last]), math.log(frequency[last + 1])
    slow = math.exp(x0 + share * (x1 - x0))
    if math.exp(np.interp(math.log(slow), [x0, x1], np.log(np.abs(loop_gain[last:last + 2])))) >= abs(loop_gain[0]):
        raise WaveError("the loop gain does not fall across the slow pole, so its zero lies below it")
    return (*_margin_at(frequency, loop_gain, index, reference=last + 1), slow)


def _crossover_index(loop_gain):
    """First point below |T| = 1, after a start above it and with no return."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise WaveError("the loop gain is below one at the start of the sweep")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise WaveError("the loop gain stays above one within the sweep")
    index = below[0]
    if np.any(magnitude[index:] >= 1):
        raise WaveError("the loop gain crosses one more than once")
    return index


def _margin_at(frequency, loop_gain, index, reference):
    """(crossover, margin) at the point where |T| falls through one.

    The unwrapped phase is shifted by whole turns so that it lies within
    +-180 degrees at the reference point, where Re T is positive.
    """
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * round(phase[reference] / 360.0)
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = -y0 / (y1 - y0)
    crossover = math.exp(x0 + share * (x1 - x0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossover, 180.0 + float(phase_at)


def middlebrook(voltage_ratio, current_ratio):
    """Return ratio from Middlebrook's voltage and current injections.

    voltage_ratio is -v(driver side)/v(load side) with a series voltage source
    between them; current_ratio is i(into driver side)/i(into load side) with
    a current injected at the driver side.
    """
    tv, ti = voltage_ratio, current_ratio
    return (tv * ti - 1) / (tv + ti + 2)


# ------------------------------------------------------------------------------
# Settling after power-up
# ------------------------------------------------------------------------------

def settling_time(time, value, start, band, final_from):
    """Time from start until value stays within band of its final mean.

    The final mean is taken from final_from to the end. A waveform still
    outside the band after final_from has not settled.
    """
    if not time[0] <= start < final_from < time[-1]:
        raise WaveError("settling windows lie outside the waveform")
    final = integral(time, value, final_from, time[-1]) / (time[-1] - final_from)
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= final_from:
        raise WaveError("the waveform has not settled before the final window")
    return max(float(time[last + 1]) - start, 0.0), final


# ------------------------------------------------------------------------------
# Sine drive
# ------------------------------------------------------------------------------

def fundamental(time, value, frequency, periods):
    """Complex amplitude of the fundamental over the last whole periods.

    The result A gives value ~ Re(A exp(j 2 pi f t)); the window ends at the
    last sample and spans exactly `periods` periods.
    """
    span = periods / frequency
    stop = float(time[-1])
    start = stop - span
    if periods < 1 or start < time[0]:
        raise WaveError(f"the waveform is shorter than {periods} periods at {frequency:g} Hz")
    samples = 200 * periods
    grid = start + span * (np.arange(samples) + 0.5) / samples
    levels = np.interp(grid, time, value)
    phasor = 2 * np.mean(levels * np.exp(-2j * math.pi * frequency * grid))
    return complex(phasor)


def gain_error_pct(full, small):
    """Change of a transfer's magnitude at full swing against small signal, in %."""
    if abs(small) == 0:
        raise WaveError("the small-signal transfer is zero")
    return 100 * (abs(full) / abs(small) - 1)
