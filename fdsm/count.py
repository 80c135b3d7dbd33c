"""Exact counting of the converter's bitstream against its ring edges."""

from dataclasses import dataclass

import numpy as np

# register latency between a clock edge and the bit that counts the interval before it
LATENCY = 1


@dataclass
class Window:
    clocks: int
    ones: int
    edges: int

    @property
    def density(self):
        return self.ones / self.clocks

    @property
    def error(self):
        """|ones - (2N - E)| / N, which is 0 for a counter that sees every ring edge once."""
        return abs(self.ones - (2 * self.clocks - self.edges)) / self.clocks


def window(clock_edges, ring_edges, bit_samples, first, clocks):
    """Count over the clock intervals first .. first + clocks - 1.

    clock_edges are the rising clock times, ring_edges the rising RCK times and bit_samples the bitstream
    level sampled just before each clock edge. The bit seen before clock edge n + 1 was registered at edge n
    and flags the ring edges in (t[n-1], t[n]].
    """
    clock_edges = np.asarray(clock_edges)
    bit_samples = np.asarray(bit_samples)
    if first < LATENCY or first + clocks + 1 > len(clock_edges):
        raise ValueError(f"a window of {clocks} clocks from clock {first} lies outside the {len(clock_edges)} clock edges")
    if not np.all((bit_samples == 0) | (bit_samples == 1)):
        raise ValueError("the bit samples hold values other than 0 and 1")
    start, stop = clock_edges[first - LATENCY], clock_edges[first + clocks - LATENCY]
    ring_edges = np.asarray(ring_edges)
    edges = int(np.count_nonzero((ring_edges > start) & (ring_edges <= stop)))
    ones = int(bit_samples[first + 1:first + clocks + 1].sum())
    return Window(clocks, ones, edges)


def worst(windows):
    """The window with the largest error; the first of equals."""
    if not windows:
        raise ValueError("no window to judge")
    return max(windows, key=lambda one: one.error)


def edges_per_cycle(ring_edges, cycle_edges, start, stop):
    """RCK rising edges in each whole ring cycle between start and stop, averaged.

    A cycle runs from one rising edge of the ring tap to the next, so the shifter's delay moves no edge
    across a window boundary, and a correct shifter gives exactly 1.
    """
    ring_edges, cycle_edges = np.asarray(ring_edges), np.asarray(cycle_edges)
    bounds = cycle_edges[(cycle_edges > start) & (cycle_edges <= stop)]
    if len(bounds) < 2:
        raise ValueError("no whole ring cycle in the window")
    counts = np.histogram(ring_edges, bins=bounds)[0]
    return float(counts.mean())
