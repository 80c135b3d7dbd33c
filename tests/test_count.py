"""Exact counting of bits against ring edges."""

import numpy as np
import pytest

from fdsm import count


def ideal_counter(ring_clk, clocks=80, clock_s=1e-6, phase=0.37):
    """Clock edges, ring edges and the bits that a correct T/R1/R2/XOR chain gives."""
    clock_edges = np.arange(clocks) * clock_s
    ring_edges = (np.arange(int(clocks * 2.2)) + phase) * clock_s / ring_clk
    # BS after edge n flags an odd number of ring edges in (t[n-1], t[n]]
    parity = np.array([np.count_nonzero(ring_edges <= t) % 2 for t in clock_edges])
    bits_after = np.zeros(clocks, dtype=int)
    bits_after[1:] = parity[1:] ^ parity[:-1]
    samples = np.zeros(clocks, dtype=int)
    samples[1:] = bits_after[:-1]
    return clock_edges, ring_edges, samples


def test_correct_counter_has_no_error():
    clocks, ring, bits = ideal_counter(1.37)
    result = count.window(clocks, ring, bits, 4, 64)
    print(f"ones {result.ones}, edges {result.edges}")
    assert result.error == 0
    assert result.density == pytest.approx(2 - 1.37, abs=1.5 / 64)


def test_dropped_edge_is_caught():
    clocks, ring, bits = ideal_counter(1.62)
    missing = np.delete(ring, 40)
    assert count.window(clocks, missing, bits, 4, 64).error >= 1 / 64


def test_inverted_bitstream_is_caught():
    clocks, ring, bits = ideal_counter(1.62)
    assert count.window(clocks, ring, 1 - bits, 4, 64).error > 0.1


def test_bits_one_clock_late_are_caught():
    clocks, ring, bits = ideal_counter(1.37, clocks=100)
    late = np.roll(bits, 1)
    right = [count.window(clocks, ring, bits, first, 64).error for first in range(4, 30)]
    wrong = [count.window(clocks, ring, late, first, 64).error for first in range(4, 30)]
    assert max(right) == 0
    assert max(wrong) >= 1 / 64


def test_worst_picks_the_largest_error_in_either_order():
    small, large = count.Window(64, 32, 96), count.Window(64, 30, 96)
    assert count.worst([small, large]) is large
    assert count.worst([large, small]) is large


def test_window_outside_the_record_fails():
    clocks, ring, bits = ideal_counter(1.5)
    with pytest.raises(ValueError, match="outside"):
        count.window(clocks, ring, bits, 40, 64)


def test_non_binary_samples_fail():
    clocks, ring, bits = ideal_counter(1.5)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        count.window(clocks, ring, bits * 2, 4, 64)


def test_one_edge_per_cycle():
    cycles = np.arange(50) * 0.7
    assert count.edges_per_cycle(cycles + 0.01, cycles, 1.0, 30.0) == 1.0
    assert count.edges_per_cycle(cycles + 0.69, cycles, 1.0, 30.0) == 1.0
    assert count.edges_per_cycle(np.sort(np.concatenate([cycles + 0.1, cycles + 0.4])), cycles, 1.0, 30.0) == 2.0


def test_missing_edge_in_one_cycle_shows():
    cycles = np.arange(50) * 0.7
    assert count.edges_per_cycle(np.delete(cycles + 0.2, 20), cycles, 1.0, 30.0) < 1.0


def test_window_without_cycles_fails():
    with pytest.raises(ValueError, match="no whole ring cycle"):
        count.edges_per_cycle([1.0], [0.5], 1.0, 2.0)
