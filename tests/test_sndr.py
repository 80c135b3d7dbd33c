"""SNDR measurement against records with a known answer."""

import numpy as np
import pytest

from fdsm import record, sndr, synth

AMPLITUDE = 0.16 * 10 ** (-1 / 20)


def noisy_record(noise_clk=0.0225, samples=2 ** 16, seed=1):
    return synth.fdsm_bits(synth.sine_ring(samples, noise_clk=noise_clk, seed=seed))


def test_known_answer_in_1khz():
    expected = synth.expected_sndr_db(AMPLITUDE, 0.0225, 1e3)
    measured, tone_hz = sndr.sndr_db(noisy_record())
    print(f"measured {measured:.2f} dB, expected {expected:.2f} dB, tone at {tone_hz:.0f} Hz")
    assert abs(measured - expected) < 1.0
    assert abs(tone_hz - 17 * 1e6 / 2 ** 16) < 1


def test_band_of_twice_the_width_is_caught():
    right, _ = sndr.sndr_db(noisy_record())
    wide, _ = sndr.sndr_db(noisy_record(), band_hz=2e3)
    expected = synth.expected_sndr_db(AMPLITUDE, 0.0225, 1e3)
    assert right - wide > 2.0
    assert abs(wide - expected) > 2.0


def test_shaped_quantization_alone():
    expected = synth.expected_sndr_db(AMPLITUDE, 0.004, 1e3)
    measured, _ = sndr.sndr_db(noisy_record(noise_clk=0.004))
    assert abs(measured - expected) < 1.5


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


def test_short_record_fails():
    with pytest.raises(ValueError, match="too few"):
        sndr.sndr_db(record.Record(1e6, noisy_record().bits[:512]))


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
