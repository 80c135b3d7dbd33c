"""SNDR measurement against records with a known answer."""

import numpy as np
import pytest

from fdsm import record, sndr, synth

AMPLITUDE = 0.16 * 10 ** (-1 / 20)
SAMPLES = 2 ** 18
CYCLES = 67
SEEDS = range(1, 9)


def noisy_record(noise_clk=0.0225, samples=SAMPLES, seed=1):
    return synth.fdsm_bits(synth.sine_ring(samples, noise_clk=noise_clk, cycles=CYCLES, seed=seed))


def band_power(sequence, band_hz=1e3, clock_hz=1e6):
    """Power of a tone-free sequence in the band, from a Hann-windowed periodogram."""
    shape = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(sequence.size) / sequence.size)
    power = np.abs(np.fft.rfft((sequence - sequence.mean()) * shape)) ** 2 * 2 / (np.sum(shape ** 2) * sequence.size)
    return power[1:int(band_hz * sequence.size / clock_hz) + 1].sum()


def test_known_answer_in_1khz():
    expected = synth.expected_sndr_db(AMPLITUDE, 0.0225, 1e3)
    readings = [sndr.sndr_db(noisy_record(seed=seed)) for seed in SEEDS]
    measured = np.array([value for value, _ in readings])
    print(f"measured {measured.mean():.2f} dB (seeds {measured.min():.2f} to {measured.max():.2f}), "
          f"expected {expected:.2f} dB")
    # The mean of eight seeds scatters by about 0.2 dB
    assert abs(measured.mean() - expected) < 0.5
    assert np.all(np.abs(measured - expected) < 1.5)
    for _, tone_hz in readings:
        assert abs(tone_hz - CYCLES * 1e6 / SAMPLES) < 0.01


def test_second_harmonic_sets_the_answer():
    # A record whose second harmonic at -50 dBc dominates its noise must read 50 dB, not the noise's 76 dB
    n = np.arange(SAMPLES)
    harmonic = AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * np.pi * 2 * CYCLES * n / SAMPLES + 0.3)
    for seed in (1, 2):
        ring = synth.sine_ring(SAMPLES, noise_clk=1e-4, cycles=CYCLES, seed=seed) + harmonic
        measured, _ = sndr.sndr_db(synth.fdsm_bits(ring))
        print(f"seed {seed}: measured {measured:.2f} dB with the harmonic at -50 dBc")
        assert abs(measured - 50.0) < 0.5


def test_third_harmonic_counts_as_well():
    n = np.arange(SAMPLES)
    harmonic = AMPLITUDE * 10 ** (-44 / 20) * np.sin(2 * np.pi * 3 * CYCLES * n / SAMPLES)
    ring = synth.sine_ring(SAMPLES, noise_clk=1e-4, cycles=CYCLES) + harmonic
    measured, _ = sndr.sndr_db(synth.fdsm_bits(ring))
    assert abs(measured - 44.0) < 0.5


def test_shaped_noise_against_its_own_sequence():
    # With 1e-4 clk of white noise the first-order shaped error holds over 85% of the band's noise. Its
    # level depends on the record, so the answer is the band power of the record's own error sequence.
    measured, expected = [], []
    for seed in SEEDS:
        ring = synth.sine_ring(SAMPLES, noise_clk=1e-4, cycles=CYCLES, seed=seed)
        bits = synth.fdsm_bits(ring)
        white = ring - synth.sine_ring(SAMPLES, noise_clk=0.0, cycles=CYCLES)
        error = bits.bits - (2 - (ring - white))
        assert band_power(white) < 0.15 * band_power(error)
        expected.append(10 * np.log10(AMPLITUDE ** 2 / 2 / band_power(error)))
        measured.append(sndr.sndr_db(bits)[0])
    measured, expected = np.array(measured), np.array(expected)
    print(f"measured {measured.mean():.2f} dB, from the error sequences {expected.mean():.2f} dB")
    assert abs(np.mean(measured - expected)) < 0.3
    assert np.all(np.abs(measured - expected) < 1.0)


def test_band_of_twice_the_width_is_caught():
    right, _ = sndr.sndr_db(noisy_record())
    wide, _ = sndr.sndr_db(noisy_record(), band_hz=2e3)
    expected = synth.expected_sndr_db(AMPLITUDE, 0.0225, 1e3)
    assert right - wide > 2.0
    assert abs(wide - expected) > 2.0


def test_larger_tone_is_the_signal_in_either_order():
    n = np.arange(SAMPLES)
    low = np.sin(2 * np.pi * CYCLES * n / SAMPLES)
    high = np.sin(2 * np.pi * 3 * CYCLES * n / SAMPLES + 0.7)
    for big, small, tone in ((low, high, CYCLES), (high, low, 3 * CYCLES)):
        ring = 1.5 + AMPLITUDE * big + 0.1 * AMPLITUDE * small
        ring += np.random.default_rng(3).normal(0.0, 1e-4, SAMPLES)
        measured, tone_hz = sndr.sndr_db(synth.fdsm_bits(ring))
        assert abs(tone_hz - tone * 1e6 / SAMPLES) < 0.01
        assert abs(measured - 20.0) < 0.5


def test_record_below_the_minimum_fails():
    least = sndr.minimum_samples()
    assert least == 256000
    with pytest.raises(ValueError, match="too few for a 1000 Hz band"):
        sndr.sndr_db(record.Record(1e6, noisy_record(samples=2 ** 17).bits))
    sndr.sndr_db(record.Record(1e6, noisy_record(samples=2 ** 18).bits[:least]))


def test_tone_at_the_band_edge_fails():
    ring = synth.sine_ring(SAMPLES, noise_clk=1e-4, cycles=261)
    with pytest.raises(ValueError, match="edge of the band"):
        sndr.sndr_db(synth.fdsm_bits(ring))


def test_density_falls_as_the_ring_speeds_up():
    slow = synth.fdsm_bits(np.full(4096, 1.3)).bits.mean()
    fast = synth.fdsm_bits(np.full(4096, 1.7)).bits.mean()
    assert slow == pytest.approx(0.7, abs=1e-3)
    assert fast == pytest.approx(0.3, abs=1e-3)


def test_ring_outside_the_fold_is_refused():
    with pytest.raises(ValueError, match="fold"):
        synth.fdsm_bits(np.full(100, 2.2))


def test_empty_record_fails():
    with pytest.raises(record.RecordError, match="no samples"):
        sndr.sndr_db(record.Record(1e6, np.array([], dtype=np.int8)))


def test_non_binary_record_fails():
    bits = noisy_record().bits.astype(float)
    bits[100] = 0.5
    with pytest.raises(record.RecordError, match="other than 0 and 1"):
        sndr.sndr_db(record.Record(1e6, bits))


def test_wrong_rate_fails():
    with pytest.raises(record.RecordError, match="not at 1e\\+06 Hz"):
        sndr.sndr_db(record.Record(2e6, noisy_record().bits))


def test_file_round_trip(tmp_path):
    path = tmp_path / "bits.txt"
    original = noisy_record(samples=4096)
    record.write(path, original)
    again = record.read(path)
    assert again.clock_hz == 1e6
    assert np.array_equal(again.bits, original.bits)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    record.write(path, noisy_record(samples=4096))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(record.RecordError, match="promises 4096 samples"):
        record.read(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("clock_hz = 1000000\nsamples = 8\n0101x010\n")
    with pytest.raises(record.RecordError, match="other than 0 and 1"):
        record.read(path)


def test_file_without_rate_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("samples = 8\n01010101\n")
    with pytest.raises(record.RecordError, match="no clock_hz"):
        record.read(path)
