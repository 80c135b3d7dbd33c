"""Convert bench's counting on ideal waveforms."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def edge_wave(times, rises, width, stop, step=2e-9):
    """Sampled 0/VDD wave with rising edges at rises, each high for width."""
    level = np.zeros_like(times)
    for start in rises:
        level[(times >= start) & (times < start + width)] = VDD
    return level


def ideal_run(folder, ring_clk=(1.5, 1.35, 1.65), drop_edge=False):
    stop = 427e-6
    times = np.arange(0, stop, 2e-9)
    clock_edges = 0.5e-6 + np.arange(427) * 1e-6
    # Ring frequency by input level: mid-scale until 344 us, 0.3 V until 385 us, 0.9 V after
    rate = np.where(times < 344e-6, ring_clk[0], np.where(times < 385e-6, ring_clk[1], ring_clk[2])) * 1e6
    phase = np.cumsum(rate) * 2e-9 + 0.123
    rck_index = np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1
    rck_edges = times[rck_index]
    # A toggle that misses one RCK edge in the mid-scale window
    counted = np.delete(rck_edges, 480) if drop_edge else rck_edges
    # Registers: R1 takes the toggle's parity at each clock edge, BS = R1 xor R2
    parity = np.array([np.count_nonzero(counted <= t) % 2 for t in clock_edges])
    bits = np.zeros(len(clock_edges), dtype=int)
    bits[1:] = parity[1:] ^ parity[:-1]
    bs = np.zeros_like(times)
    for index, edge in enumerate(clock_edges):
        bs[(times >= edge + 0.2e-9) & (times < edge + 1e-6)] = VDD * bits[index]
    columns = {
        "time": times,
        "v(vdd)": np.full_like(times, VDD),
        "v(clk)": edge_wave(times, clock_edges, 0.5e-6, stop),
        "v(rst_n)": np.where(times > 64.2e-6, VDD, 0.0),
        "v(bs)": bs,
        "v(done)": np.where(times > 303.6e-6, VDD, 0.0),
        "v(xcore.rck)": edge_wave(times, rck_edges, 0.2e-6, stop),
        "v(xcore.xfront.p)": 0.8 * edge_wave(times, times[rck_index] - 50e-9, 0.2e-6, stop) / VDD,
        "v(xcore.xfront.vrail)": np.full_like(times, 0.8),
    }
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(folder / "convert.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_correct_counter(tmp_path):
    run = ideal_run(tmp_path)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    found = figures(run.stdout)
    assert found["cal_clocks"] == 240
    assert found["density_error"] <= 1 / 64
    assert abs(found["mid_density"] - 0.5) <= 1.5 / 128
    assert abs(found["f_0p3_clk"] - 1.35) < 2 / 64 and abs(found["f_0p9_clk"] - 1.65) < 2 / 64
    assert found["rck_per_cycle_0p6"] == 1.0


def test_missed_ring_edge_is_caught(tmp_path):
    run = ideal_run(tmp_path, drop_edge=True)
    assert run.returncode == 0
    assert figures(run.stdout)["density_error"] > 0.99 / 32


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py")], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
