"""Startup bench: time from the supply ramp to a settled ring."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from fdsm import waves

FINAL_US = 20
TOLERANCE = 0.01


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

    # Rail overshoot and recovery
    final_rail = np.mean(rail[time > end - FINAL_US * 1e-6])
    peak = float(np.max(rail))
    away = np.nonzero(np.abs(rail / final_rail - 1) > TOLERANCE)[0]
    recovered = time[away[-1] + 1] if len(away) else 0.0
    print(f"rail_final_v = {final_rail:.4f}")
    print(f"rail_overshoot_mv = {1000 * max(0.0, peak - final_rail):.2f}")
    print(f"rail_settle_us = {recovered * 1e6:.2f}")
    print(f"settle_us = {settle * 1e6:.2f}")


if __name__ == "__main__":
    main()
