"""Convert bench: count the bitstream against the ring edges."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fdsm import count, waves

CLOCK_S = 1e-6
# clock edges fall at (n + 0.5) us; the bench's schedule in clocks
RESET_CLOCKS = 64
CAL_LIMIT = 256
# One miscount in a 32-clock window already exceeds the density error limit
WINDOWS = {"0.6": (312, 32), "0.3": (353, 32), "0.9": (394, 32)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read(folder / "convert.txt")
    time = data["time"]
    vdd = float(np.max(data["v(vdd)"]))
    half = vdd / 2

    clock_edges = waves.rising(time, data["v(clk)"], half)
    ring_edges = waves.rising(time, data["v(xcore.rck)"], half)
    cycle_edges = waves.rising(time, data["v(xcore.xfront.p)"], 0.5 * float(np.median(data["v(xcore.xfront.vrail)"])))
    bit_samples = (waves.sample(time, data["v(bs)"], clock_edges - 0.05 * CLOCK_S) > half).astype(int)
    print(f"convert: {len(clock_edges)} clock edges, {len(ring_edges)} RCK edges, {len(cycle_edges)} ring cycles")

    # Find calibration time
    release = waves.rising(time, data["v(rst_n)"], half)
    done = waves.rising(time, data["v(done)"], half)
    if len(release) != 1 or len(done) != 1:
        sys.exit(f"convert: expected one reset release and one done edge, saw {len(release)} and {len(done)}")
    cal_clocks = int(np.count_nonzero((clock_edges > release[0]) & (clock_edges <= done[0])))
    print(f"cal_clocks = {cal_clocks}")
    if cal_clocks > CAL_LIMIT:
        print("convert: calibration ran past its limit, so the windows hold no calibrated conversion")

    # Count each window exactly
    results = {}
    for level, (first, clocks) in WINDOWS.items():
        result = count.window(clock_edges, ring_edges, bit_samples, first, clocks)
        results[level] = result
        start, stop = clock_edges[first - 1], clock_edges[first + clocks - 1]
        per_cycle = count.edges_per_cycle(ring_edges, cycle_edges, start, stop)
        print(f"convert: VIN {level} V: ones {result.ones} of {clocks}, RCK edges {result.edges}, "
              f"f {result.edges / clocks:.4f} clk, density {result.density:.4f}, error {result.error:.4f}")
        print(f"rck_per_cycle_{level.replace('.', 'p')} = {per_cycle:.4f}")
        print(f"f_{level.replace('.', 'p')}_clk = {result.edges / clocks:.4f}")
        print(f"density_{level.replace('.', 'p')} = {result.density:.4f}")

    print(f"mid_density = {results['0.6'].density:.6f}")
    print(f"density_error = {count.worst(list(results.values())).error:.6f}")


if __name__ == "__main__":
    main()
