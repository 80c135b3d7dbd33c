# Calibration trace
# Data: signoff sim signoff/fdsm.toml convert --corner tt in the run of .ci/run on a fresh clone of commit ac0465b
# (extracted gm, soft rail and ring)

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from fdsm import waves  # noqa: E402

DATA = HERE / "calibration.txt"
CLOCK_S = 1e-6
WINDOW = 32
BITS = [f"v(d{bit})" for bit in range(6)]
COLUMNS = ["time", "v(vdd)", "v(clk)", "v(rst_n)", "v(bs)", "v(done)"] + BITS
# Counting windows after calibration, as in benches/convert_post.py (clock edge where each window starts)
LEVELS = ((312, "0.6 V"), (353, "0.3 V"), (394, "0.9 V"))


def reduce(wave, source):
    """Sample reset, bitstream, done and code once per clock into the committed data file."""
    print(f"calibration: reading {wave}")
    data = waves.read(wave)
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise ValueError(f"{wave}: no column {', '.join(missing)}")
    time = data["time"]
    vdd = float(np.max(data["v(vdd)"]))
    half = vdd / 2

    # Sample each signal just before its clock edge, where the engine takes it
    edges = waves.rising(time, data["v(clk)"], half)
    release = waves.rising(time, data["v(rst_n)"], half)
    done = waves.rising(time, data["v(done)"], half)
    if len(edges) < 2 or len(release) != 1 or len(done) != 1:
        raise ValueError(f"{wave}: {len(edges)} clock edges, {len(release)} reset releases and "
                         f"{len(done)} done edges, not one release and one done")
    at = edges - 0.05 * CLOCK_S
    level = {name: (waves.sample(time, data[name], at) > half).astype(int) for name in COLUMNS[3:]}
    code = sum(level[name] << bit for bit, name in enumerate(BITS))
    cal_clocks = int(np.count_nonzero((edges > release[0]) & (edges <= done[0])))
    print(f"calibration: {len(edges)} clock edges, done {cal_clocks} clocks after reset release")

    lines = ["# Converter signals sampled 50 ns before each rising clock edge (whole circuit at tt); written by calibration.py reduce",
             f"# Source: {source}",
             f"# reset_release_us {release[0] * 1e6:.4f}",
             f"# done_us {done[0] * 1e6:.4f}",
             f"# cal_clocks {cal_clocks}",
             "# edge time_us rst_n bs done code"]
    for index, edge in enumerate(edges, 1):
        lines.append(f"{index} {edge * 1e6:.4f} {level['v(rst_n)'][index - 1]} {level['v(bs)'][index - 1]} "
                     f"{level['v(done)'][index - 1]} {code[index - 1]}")
    DATA.write_text("\n".join(lines) + "\n")
    print(f"calibration: wrote {DATA}")


def read_data():
    """Header figures and the per-clock columns of the committed data file."""
    header, rows = {}, []
    for line in DATA.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if line.startswith("#"):
            if len(fields) == 3 and fields[1] in ("reset_release_us", "done_us", "cal_clocks"):
                header[fields[1]] = float(fields[2])
            continue
        if len(fields) != 6:
            raise ValueError(f"{DATA}: unparsed line {line!r}")
        rows.append([float(field) for field in fields])
    if len(header) != 3 or not rows:
        raise ValueError(f"{DATA}: header figures or clock rows missing")
    columns = np.array(rows)
    names = ("edge", "time_us", "rst_n", "bs", "done", "code")
    return header, {name: columns[:, column] for column, name in enumerate(names)}


def plot(png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    header, data = read_data()
    release, done = header["reset_release_us"], header["done_us"]
    time, code, bs = data["time_us"], data["code"], data["bs"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8.4, 5.0))

    # Draw the code during the search
    search = (time > release - 20) & (time < done + 40)
    upper.step(time[search], code[search], where="post", color="#1e88e5")
    upper.axvline(release, color="0.5", linestyle=":", linewidth=0.8)
    upper.axvline(done, color="#e53935", linestyle="--", linewidth=0.8)
    final = int(code[data["done"] == 1][0])
    upper.annotate(f"done after {int(header['cal_clocks'])} clocks, code {final}", (done, final),
                   xytext=(-190, -30), textcoords="offset points", fontsize=8,
                   arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    upper.annotate("reset released", (release, 63), xytext=(4, -10), textcoords="offset points", fontsize=8)
    upper.set_ylim(-2, 66)
    upper.set_ylabel("DAC code")
    upper.set_title("SAR search at mid-scale input", fontsize=10)

    # Draw the density over 32-clock windows
    running = np.convolve(bs, np.ones(WINDOW) / WINDOW, mode="valid")
    lower.plot(time[WINDOW - 1:], running, color="#43a047", linewidth=0.9)
    lower.axhline(0.5, color="0.6", linestyle=":", linewidth=0.8)
    lower.axvline(release, color="0.5", linestyle=":", linewidth=0.8)
    lower.axvline(done, color="#e53935", linestyle="--", linewidth=0.8)
    for edge, label in LEVELS:
        if edge <= len(time):
            lower.annotate(f"VIN {label}", (time[edge - 1], 0.95), fontsize=8)
    lower.annotate("mid-scale while busy", (release + 5, 0.95), fontsize=8)
    lower.set_ylim(0, 1.05)
    lower.set_xlabel("time (us)")
    lower.set_ylabel(f"ones density, {WINDOW} clocks")
    lower.set_title("Bitstream density", fontsize=10)

    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
        axes.set_xlim(0, time[-1] + 1)
    upper.set_xlim(release - 20, done + 40)

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"calibration: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="Calibration trace of the whole circuit")
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("reduce", help="sample a convert.txt waveform into calibration.txt")
    gather.add_argument("--source", required=True, help="the run that made the waveform, for the header")
    gather.add_argument("wave")
    draw = commands.add_parser("plot", help="draw the PNG from calibration.txt")
    draw.add_argument("png")
    arguments = parser.parse_args()

    if arguments.command == "reduce":
        reduce(arguments.wave, arguments.source)
    else:
        plot(arguments.png)


if __name__ == "__main__":
    main()
