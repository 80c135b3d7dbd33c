"""Ideal first-order FDSM bitstreams, for tests and for the model's reference."""

import numpy as np

from .record import CLOCK_HZ, Record


def fdsm_bits(ring_clk, start_phase=0.2113):
    """Bitstream of an ideal undersampled FDSM: each clock's bit is 2 minus the ring edges in it."""
    phase = start_phase + np.cumsum(np.asarray(ring_clk, dtype=float))
    edges = np.diff(np.floor(np.concatenate(([start_phase], phase))))
    if np.any((edges < 1) | (edges > 2)):
        raise ValueError("the ring left the fold between one and two clocks")
    return Record(CLOCK_HZ, (2 - edges).astype(np.int8))


def sine_ring(samples, centre_clk=1.5, swing_clk=0.32, level_dbfs=-1.0, cycles=17, noise_clk=0.0, seed=1):
    """Ring frequency in clocks: a sine of whole cycles plus white frequency noise of noise_clk rms."""
    amplitude = 0.5 * swing_clk * 10 ** (level_dbfs / 20)
    n = np.arange(samples)
    noise = np.random.default_rng(seed).normal(0.0, noise_clk, samples) if noise_clk else 0.0
    return centre_clk + amplitude * np.sin(2 * np.pi * cycles * n / samples) + noise


def expected_sndr_db(amplitude, noise_clk, band_hz, clock_hz=CLOCK_HZ):
    """SNDR of that record: white frequency noise passes unshaped, quantization error is shaped once."""
    white = noise_clk ** 2 * 2 * band_hz / clock_hz
    shaped = (1 / 12) * (np.pi ** 2 / 3) * (2 * band_hz / clock_hz) ** 3
    return 10 * np.log10(amplitude ** 2 / 2 / (white + shaped))


