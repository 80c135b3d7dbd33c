"""SNDR of a bitstream record in a band."""

import numpy as np

from .record import CLOCK_HZ, check

BAND_HZ = 1.0e3

# bins each side of a tone that the Blackman-Harris window spreads it over
SPREAD = 4


def window(length):
    """Four-term Blackman-Harris window (sidelobes below -92 dB)."""
    n = np.arange(length)
    terms = (0.35875, -0.48829, 0.14128, -0.01168)
    return sum(a * np.cos(2 * np.pi * k * n / length) for k, a in enumerate(terms))


def spectrum(record, clock_hz=CLOCK_HZ):
    """One-sided power spectrum of the record, scaled so that a sine of amplitude A sums to A**2/2."""
    bits = check(record, clock_hz).astype(float)
    if bits.size < 1024:
        raise ValueError(f"the record holds {bits.size} samples, too few for a 1 kHz band (at least 1024)")
    shape = window(bits.size)
    power = np.abs(np.fft.rfft((bits - bits.mean()) * shape)) ** 2
    power *= 2 / (np.sum(shape) ** 2)
    power /= np.sum(shape ** 2) * bits.size / np.sum(shape) ** 2
    frequency = np.arange(power.size) * clock_hz / bits.size
    return frequency, power


def sndr_db(record, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """SNDR in dB: the largest tone in the band against everything else in the band, DC excluded."""
    frequency, power = spectrum(record, clock_hz)
    step = frequency[1]
    last = int(np.floor(band_hz / step))
    first = SPREAD + 1
    if last <= first + 2 * SPREAD:
        raise ValueError(f"the record is too short to resolve a {band_hz:g} Hz band")
    peak = first + int(np.argmax(power[first:last + 1]))
    tone = slice(max(first, peak - SPREAD), peak + SPREAD + 1)
    signal = power[tone].sum()
    counted = (last - first + 1) - (tone.stop - tone.start)
    # Scale the noise from the bins counted to the whole band, because DC and the tone hide some of it.
    noise = (power[first:last + 1].sum() - signal) * last / counted
    if noise <= 0:
        raise ValueError("the band holds no noise, so the record cannot be a modulator's output")
    return 10 * np.log10(signal / noise), peak * step
