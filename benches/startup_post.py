"""Startup bench: time from the supply ramp to a settled ring."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fdsm import waves

FINAL_US = 20
TOLERANCE = 0.01
SMOOTH_US = 1.0


def main():
    data = waves.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt")
    time, rail = data["time"], data["v(xfront.vrail)"]
    vdd = float(np.max(data["v(vdd)"]))
    edges = waves.rising(time, data["v(rck)"], vdd / 2)
    if len(edges) < 40:
        sys.exit(f"startup: only {len(edges)} RCK edges, so the ring did not start")
    period_time, frequency = edges[1:], 1 / np.diff(edges)

    # Take the final frequency over the last stretch
    end = time[-1]
    final = np.mean(frequency[period_time > end - FINAL_US * 1e-6])
    outside = np.nonzero(np.abs(frequency / final - 1) > TOLERANCE)[0]
    settle = period_time[outside[-1] + 1] if len(outside) else period_time[0]
    if settle > end - FINAL_US * 1e-6:
        sys.exit("startup: the ring was still moving in the final stretch")
    print(f"startup: final ring {final / 1e6:.4f} MHz, within 1% from {settle * 1e6:.2f} us")

    # Average the rail over each microsecond, because the ring's edges ripple it by more than 1%
    grid = np.arange(0.0, end, SMOOTH_US * 1e-6)
    samples = np.interp(np.linspace(0.0, end, int(end / 1e-9)), time, rail)
    per_window = len(samples) // len(grid)
    smooth = samples[:per_window * len(grid)].reshape(len(grid), per_window).mean(axis=1)
    window_end = grid + SMOOTH_US * 1e-6

    # Rail overshoot and recovery
    final_rail = np.mean(smooth[window_end > end - FINAL_US * 1e-6])
    peak = float(np.max(smooth))
    away = np.nonzero(np.abs(smooth / final_rail - 1) > TOLERANCE)[0]
    recovered = window_end[away[-1] + 1] if len(away) and away[-1] + 1 < len(grid) else window_end[0]
    print(f"rail_final_v = {final_rail:.4f}")
    print(f"rail_overshoot_mv = {1000 * max(0.0, peak - final_rail):.2f}")
    print(f"rail_settle_us = {recovered * 1e6:.2f}")
    print(f"settle_us = {settle * 1e6:.2f}")


if __name__ == "__main__":
    main()
