"""SNDR of a bitstream record in a band."""

import numpy as np

from .record import CLOCK_HZ, check

BAND_HZ = 1.0e3

# bins each side of a tone that the Blackman-Harris window spreads it over
SPREAD = 4

# Fewest bins the band may hold. With 65 bins (2^16 clocks in 1 kHz) the estimate scattered by 0.95 dB
# from seed to seed, and a 2^14 record read 4.6 dB high, so records shorter than 2^18 clocks are refused.
MIN_BAND_BINS = 256


def window(length):
    """Four-term Blackman-Harris window (sidelobes below -92 dB)."""
    n = np.arange(length)
    terms = (0.35875, -0.48829, 0.14128, -0.01168)
    return sum(a * np.cos(2 * np.pi * k * n / length) for k, a in enumerate(terms))


def minimum_samples(band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """Shortest record that puts MIN_BAND_BINS bins into the band."""
    return int(np.ceil(MIN_BAND_BINS * clock_hz / band_hz))


def spectrum(record, clock_hz=CLOCK_HZ):
    """One-sided power spectrum of the record, scaled so that a sine of amplitude A sums to A**2/2."""
    bits = check(record, clock_hz).astype(float)
    if bits.size < 1024:
        raise ValueError(f"the record holds {bits.size} samples, too few for any spectrum (at least 1024)")
    shape = window(bits.size)
    power = np.abs(np.fft.rfft((bits - bits.mean()) * shape)) ** 2
    power *= 2 / (np.sum(shape) ** 2)
    power /= np.sum(shape ** 2) * bits.size / np.sum(shape) ** 2
    frequency = np.arange(power.size) * clock_hz / bits.size
    return frequency, power


def sndr_db(record, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """SNDR in dB: the largest tone in the band against everything else in the band, DC excluded.

    Returns the SNDR and the tone's frequency.
    """
    samples = check(record, clock_hz).size
    least = minimum_samples(band_hz, clock_hz)
    if samples < least:
        raise ValueError(f"the record holds {samples} samples, too few for a {band_hz:g} Hz band: the "
                         f"measurement needs {least} ({MIN_BAND_BINS} bins in the band)")
    frequency, power = spectrum(record, clock_hz)
    last = int(np.floor(band_hz / frequency[1]))
    first = SPREAD + 1
    peak = first + int(np.argmax(power[first:last + 1]))
    if peak + SPREAD > last:
        raise ValueError(f"the tone at {frequency[peak]:.1f} Hz lies at the edge of the band, so its "
                         f"window spreads it out of the band")
    tone = slice(max(first, peak - SPREAD), peak + SPREAD + 1)
    signal = power[tone].sum()

    # Fill the tone's bins and the bins near DC with the noise density of their neighbours, because
    # shaped noise rises across the band and scaling the whole band by the share counted reads it high.
    below = power[max(first, tone.start - SPREAD):tone.start]
    above = power[tone.stop:min(last + 1, tone.stop + SPREAD)]
    hidden = np.concatenate((below, above)).mean() * (tone.stop - tone.start)
    hidden += power[first:first + SPREAD].mean() * (first - 1)
    noise = power[first:last + 1].sum() - signal + hidden
    if noise <= 0:
        raise ValueError("the band holds no noise, so the record cannot be a modulator's output")
    return 10 * np.log10(signal / noise), frequency[peak]
