import numpy as np
import pytest

from wavstep import spectrum

N = 2048


def sine(amplitude, bin, noise=0.0, seed=3):
    n = np.arange(N)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * bin * n / N + 0.3) + noise * rng.standard_normal(N)


def test_coherent_bins_are_odd_and_near_the_asked_place():
    assert spectrum.coherent_bin(0.45, N) == 921
    assert spectrum.coherent_bin(0.1, N) == 205
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(0.1, 2000)


def test_tone_frequency_follows_the_conversion_length():
    # P = 16 converts at 20 MHz / 18, so bin 921 of 2048 lies at 499.67 kHz; P = 32 at 20 MHz / 34.
    assert spectrum.tone_frequency(921, N, 16) == pytest.approx(499674.5, rel=1e-6)
    assert spectrum.tone_frequency(205, N, 32) == pytest.approx(58880.97, rel=1e-6)


def test_known_tone_gives_its_amplitude_bin_and_snr():
    # 0.5 V peak in 100 uV rms of white noise: SNR = 10 log(0.125 / 1e-8) = 70.97 dB.
    found = spectrum.analyse(sine(0.5, 205, 1e-4), 205, N)
    assert found.amplitude == pytest.approx(0.5, rel=1e-3)
    assert found.bin == 205
    assert found.sndr_db == pytest.approx(70.97, abs=0.3)
    # Twice the noise costs 6 dB, half the amplitude the same.
    assert spectrum.analyse(sine(0.5, 205, 2e-4), 205, N).sndr_db == pytest.approx(70.97 - 6.02, abs=0.3)
    assert spectrum.analyse(sine(0.25, 205, 1e-4), 205, N).amplitude == pytest.approx(0.25, rel=1e-3)


def test_harmonic_sets_the_sfdr():
    # A third harmonic at -74 dBc, which aliases to bin 615, against a noise floor far below it.
    n = np.arange(N)
    record = sine(0.5, 205, 1e-6) + 0.5 * 10 ** (-74 / 20) * np.sin(2 * np.pi * 615 * n / N)
    found = spectrum.analyse(record, 205, N)
    assert found.sfdr_db == pytest.approx(74.0, abs=0.1)
    assert found.sndr_db == pytest.approx(74.0, abs=0.2)


def test_tone_in_the_wrong_bin_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(0.5, 206, 1e-4), 205, N)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(0.5, 204, 1e-4), 205, N)


def test_truncated_or_garbled_record_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(0.5, 205, 1e-4)[:-1], 205, N)
    garbled = sine(0.5, 205, 1e-4)
    garbled[77] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(garbled, 205, N)
