#------------------------------------------------------------------------------
# fold.py  chopper noise folding
#------------------------------------------------------------------------------
"""Input-referred noise of a chopped bandpass from static (unchopped) runs.

The output chopper multiplies the bandpass node by a square wave whose odd
harmonics k have amplitude 4/(k pi). Noise at k*fclk +/- f lands at f with
weight (2/(k pi))^2 per sideband, while a DC input comes back with the gain
sum_k 8/(k pi)^2 Re H(k fclk).
"""

import math

import numpy as np


def demodulated_gain(harmonics, response):
    """DC gain through the choppers from H at the odd harmonics of the clock."""
    return float(sum(8 / (k * math.pi) ** 2 * h.real for k, h in zip(harmonics, response)))


def chopped_density(harmonics, lower_density, upper_density):
    """Baseband output noise density (V^2/Hz) from bandpass-node densities.

    lower_density[k][i] and upper_density[k][i] are the bandpass-node noise
    densities (V^2/Hz) at k*fclk - f_i and k*fclk + f_i.
    """
    total = 0
    for k, lower, upper in zip(harmonics, lower_density, upper_density):
        total = total + (2 / (k * math.pi)) ** 2 * (np.asarray(lower) + np.asarray(upper))
    return total


def input_noise(baseband, chopped, lowpass, gain, lowpass_gain):
    """Input-referred rms noise over the baseband frequency points.

    chopped is the demodulated bandpass noise (V^2/Hz at the low-pass input),
    lowpass the low-pass output noise of its own (V^2/Hz), gain the
    demodulated bandpass gain and lowpass_gain the low-pass DC gain.
    """
    if gain <= 0:
        raise ValueError(f"demodulated gain {gain:g} is not positive")
    density = (np.asarray(chopped) * lowpass_gain ** 2 + np.asarray(lowpass)) / (gain * lowpass_gain) ** 2
    return math.sqrt(np.trapezoid(density, baseband))


# ngspice names each noise source of a device after the device
DEVICE_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
                "thermal", "shot", "flicker")


def device_densities(columns, total_name="onoise_spectrum"):
    """Output noise density (V/rtHz) of each device from a noise table's columns.

    The device totals must add up, in power, to the table's total within 1%,
    so a source that is not a known part of a device cannot pass unseen.
    """
    if total_name not in columns:
        raise ValueError(f"no {total_name} column in the noise table")
    devices = {}
    for name, values in columns.items():
        if not name.startswith("onoise") or name == total_name:
            continue
        if name.rsplit(".", 1)[-1] in DEVICE_PARTS or name.rsplit("_", 1)[-1] in DEVICE_PARTS:
            continue
        devices[name[len("onoise") + 1:]] = np.asarray(values)
    if not devices:
        raise ValueError("the noise table holds no device contributions")
    summed = sum(density ** 2 for density in devices.values())
    total = np.asarray(columns[total_name]) ** 2
    if np.max(np.abs(summed - total) / total) > 0.01:
        raise ValueError("the device contributions do not add up to the total noise")
    return devices


def share(devices, marker):
    """Summed power density (V^2/Hz) of the devices whose names hold marker."""
    chosen = [density ** 2 for name, density in devices.items() if marker in name]
    if not chosen:
        raise ValueError(f"no noise source under {marker}")
    return sum(chosen)
