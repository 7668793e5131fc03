from typing import NamedTuple

import numpy as np


class SpectrumError(ValueError):
    """A record that cannot give a spectrum: cut off, garbled or without its tone."""


class Tone(NamedTuple):
    """What a coherent record gives."""

    amplitude: float   # of the tone, in the record's unit
    bin: int           # FFT bin with the most power, DC left out
    sndr_db: float
    sfdr_db: float     # against the largest other bin, harmonic or not


def coherent_bin(fraction, conversions):
    """The odd bin nearest fraction of the output rate, so the tone visits every code phase once."""
    if conversions < 16 or conversions & (conversions - 1):
        raise SpectrumError(f"a coherent record needs a power of two of at least 16 conversions, not {conversions}")
    target = fraction * conversions
    low = int(np.floor(target))
    candidates = [k for k in (low - 1, low, low + 1, low + 2) if k % 2 == 1 and 0 < k < conversions // 2]
    return min(candidates, key=lambda k: abs(k - target))


def tone_frequency(bin, conversions, cycles, clock=20e6):
    """Frequency of bin in a record of back-to-back conversions of P + 2 clock cycles each."""
    return bin * clock / ((cycles + 2) * conversions)


def analyse(record, bin, conversions):
    """Tone amplitude, SNDR and SFDR of a coherent record, without a window.

    The record must hold exactly conversions finite values, and its largest bin must be the tone's.
    """
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or len(values) != conversions:
        raise SpectrumError(f"the record holds {values.size} values where {conversions} were converted")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not a finite number")
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    # Bins 1 .. N/2 - 1 stand for two sides of the spectrum, the Nyquist bin for one.
    power[-1] /= 2
    power[0] = 0.0
    peak = int(np.argmax(power))
    if peak != bin:
        raise SpectrumError(f"the largest bin is {peak}, not the tone's bin {bin}")
    signal = power[bin]
    rest = np.delete(power[1:], bin - 1)
    if not np.any(rest > 0):
        raise SpectrumError("the record has no noise or distortion to measure against")
    amplitude = 2 * np.sqrt(signal) / len(values)
    return Tone(float(amplitude), peak, float(10 * np.log10(signal / np.sum(rest))), float(10 * np.log10(signal / np.max(rest))))
