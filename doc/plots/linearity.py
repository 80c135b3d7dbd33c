# Linearity plot
# Data: signoff sim signoff/fdsm.toml linearity at tt, ss_cold and ff_hot in the run of .ci/run on a fresh clone of
# commit ac0465b (extracted gm, soft rail and ring)

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from fdsm import fit  # noqa: E402

DATA = HERE / "linearity.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1e88e5", "ss_cold": "#43a047", "ff_hot": "#e53935"}
INL_LIMIT_PCT = 0.25


def read_run(path):
    """Trim code and (input, frequency) pairs from a run folder's linearity.txt."""
    code, rows = None, []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[:2] == ["#", "trim_code"] and len(fields) == 3:
            code = int(fields[2])
        elif not line.startswith("#"):
            if len(fields) != 2:
                raise ValueError(f"{path}: unparsed line {line!r}")
            rows.append((float(fields[0]), float(fields[1])))
    if code is None or len(rows) < 3:
        raise ValueError(f"{path}: no trim code or fewer than three levels")
    return code, rows


def reduce(runs, source):
    """Gather the corners' run tables into the committed data file."""
    table = {}
    for item in runs:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            raise ValueError(f"expected CORNER=FILE with a corner of {', '.join(CORNERS)}, not {item!r}")
        table[corner] = read_run(path)
        print(f"linearity: read {corner} from {path}")
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise ValueError(f"no run for {', '.join(missing)}")

    lines = ["# Ring frequency against input at the trimmed code (clocks of 1 MHz); written by linearity.py reduce",
             f"# Source: {source}",
             "# corner trim_code input_v clk"]
    for corner in CORNERS:
        code, rows = table[corner]
        lines += [f"{corner} {code} {level:.2f} {value:.6f}" for level, value in rows]
    DATA.write_text("\n".join(lines) + "\n")
    print(f"linearity: wrote {DATA}")


def read_data():
    """Corner to (trim code, inputs, frequencies) from the committed data file."""
    table = {}
    for line in DATA.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] not in CORNERS:
            raise ValueError(f"{DATA}: unparsed line {line!r}")
        code, inputs, values = table.setdefault(fields[0], (int(fields[1]), [], []))
        inputs.append(float(fields[2]))
        values.append(float(fields[3]))
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise ValueError(f"{DATA}: no data for {', '.join(missing)}")
    return {corner: (code, np.array(inputs), np.array(values)) for corner, (code, inputs, values) in table.items()}


def plot(png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_data()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.4))

    # Draw frequency and deviation per corner
    for corner in CORNERS:
        code, inputs, values = table[corner]
        slope, offset = np.polyfit(inputs, values, 1)
        span = abs(slope * (inputs.max() - inputs.min()))
        deviation = 100 * (values - (slope * inputs + offset)) / span
        inl = fit.inl_pct(inputs, values)
        label = f"{corner}, code {code}"
        left.plot(inputs, values, "o-", color=COLOURS[corner], markersize=3, label=label)
        right.plot(inputs, deviation, "o-", color=COLOURS[corner], markersize=3,
                   label=f"{corner}, INL {inl:.3f}%")
        print(f"linearity: {corner} code {code}, swing {values[-1] - values[0]:+.4f} clk, INL {inl:.4f}% of span")

    # Mark the fold and the limit
    left.axhline(1.5, color="0.6", linewidth=0.8, linestyle=":")
    for limit in (-INL_LIMIT_PCT, INL_LIMIT_PCT):
        right.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")

    left.set_xlabel("VIN (V)")
    left.set_ylabel("ring frequency (clocks)")
    left.set_title("Frequency at the trimmed code", fontsize=10)
    left.legend(fontsize=8)
    right.set_xlabel("VIN (V)")
    right.set_ylabel("deviation from best-fit line (% of span)")
    right.set_title("Linearity (limit dashed)", fontsize=10)
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"linearity: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="Ring frequency and INL over the corners")
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("reduce", help="gather run tables into linearity.txt")
    gather.add_argument("--source", required=True, help="the runs that made the tables, for the header")
    gather.add_argument("runs", nargs="+", help="CORNER=FILE for tt, ss_cold and ff_hot")
    draw = commands.add_parser("plot", help="draw the PNG from linearity.txt")
    draw.add_argument("png")
    arguments = parser.parse_args()

    if arguments.command == "reduce":
        reduce(arguments.runs, arguments.source)
    else:
        plot(arguments.png)


if __name__ == "__main__":
    main()
