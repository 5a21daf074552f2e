#------------------------------------------------------------------------------
# test_fold.py  chopper noise folding against hand results
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pomrix import fold

CLOCK = 8000.0
BASEBAND = np.linspace(0.5, 7, 14)


def bandpass(frequency, centre, quality=3.5, peak=138.0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * centre
    return peak * (s * w0 / quality) / (s ** 2 + s * w0 / quality + w0 ** 2)


def white_input_noise(centre, density=1e-15):
    """Input noise of a white input source through the chopped bandpass, fundamental only."""
    response = bandpass(np.array([CLOCK]), centre)
    gain = fold.demodulated_gain((1,), response)
    lower = density * np.abs(bandpass(CLOCK - BASEBAND, centre)) ** 2
    upper = density * np.abs(bandpass(CLOCK + BASEBAND, centre)) ** 2
    chopped = fold.chopped_density((1,), [lower], [upper])
    return fold.input_noise(BASEBAND, chopped, 0 * BASEBAND, gain, 1.0)


def test_in_tune_white_noise_rises_by_pi_squared_over_eight():
    density = 1e-15
    expected = math.sqrt(math.pi ** 2 / 8 * density * (BASEBAND[-1] - BASEBAND[0]))
    assert white_input_noise(CLOCK, density) == pytest.approx(expected, rel=1e-4)


def test_detuned_by_45_degrees_gives_root_two():
    # H leads by 45 degrees at the clock when Q (fclk/f0 - f0/fclk) = -1
    quality = 3.5
    ratio = (-1 + math.sqrt(1 + 4 * quality ** 2)) / (2 * quality)
    centre = CLOCK / ratio
    assert math.degrees(np.angle(bandpass(np.array([CLOCK]), centre)[0])) == pytest.approx(45, abs=1e-6)
    assert white_input_noise(centre) / white_input_noise(CLOCK) == pytest.approx(math.sqrt(2), rel=1e-3)


def test_demodulated_gain_sums_harmonics():
    assert fold.demodulated_gain((1, 3), [100 + 0j, 9 + 0j]) == pytest.approx(8 / math.pi ** 2 * (100 + 1))
    assert fold.demodulated_gain((1,), [-100 + 0j]) < 0


def test_lowpass_noise_divided_by_gain():
    lowpass = np.full_like(BASEBAND, 4e-12)
    found = fold.input_noise(BASEBAND, 0 * BASEBAND, lowpass, 100.0, 1.0)
    assert found == pytest.approx(math.sqrt(4e-12 * 6.5) / 100, rel=1e-6)


def test_negative_gain_refused():
    with pytest.raises(ValueError):
        fold.input_noise(BASEBAND, BASEBAND, BASEBAND, -100.0, 1.0)


# ------------------------------------------------------------------------------
# Device shares
# ------------------------------------------------------------------------------

def noise_columns(first=3e-9, second=4e-9, total=None):
    frequency = np.array([7993.0, 8000.0, 8007.0])
    ones = np.ones_like(frequency)
    return {
        "inoise_spectrum": 9e-9 * ones,
        "onoise.m.xdut.xres.x1.mnfet": first * ones,
        "onoise.m.xdut.xres.x1.mnfet.id": first * ones,
        "onoise.m.xdut.xres.x1.mnfet.1overf": 0 * ones,
        "onoise.m.xdut.xgm1.x2.mpfet": second * ones,
        "onoise.m.xdut.xgm1.x2.mpfet.id": second * ones,
        "onoise_spectrum": (math.hypot(first, second) if total is None else total) * ones,
    }


def test_device_shares_add_in_power():
    devices = fold.device_densities(noise_columns())
    assert sorted(devices) == ["m.xdut.xgm1.x2.mpfet", "m.xdut.xres.x1.mnfet"]
    assert fold.share(devices, ".xres.")[0] == pytest.approx(9e-18)
    assert fold.share(devices, ".xgm1.")[0] == pytest.approx(16e-18)


def test_device_shares_follow_their_devices():
    devices = fold.device_densities(noise_columns(first=4e-9, second=3e-9))
    assert fold.share(devices, ".xres.")[0] == pytest.approx(16e-18)
    assert fold.share(devices, ".xgm1.")[0] == pytest.approx(9e-18)


def test_device_shares_that_miss_the_total_are_refused():
    with pytest.raises(ValueError):
        fold.device_densities(noise_columns(total=10e-9))


def test_device_shares_need_the_total_and_the_block():
    columns = noise_columns()
    del columns["onoise_spectrum"]
    with pytest.raises(ValueError):
        fold.device_densities(columns)
    with pytest.raises(ValueError):
        fold.share(fold.device_densities(noise_columns()), ".xlpf.")
