# Model spectrum plot
# Data: signoff sim signoff/fdsm.toml model --corner tt in the run of .ci/run on a fresh clone of commit ac0465b,
# the model's sine record with noise
# (real-number model fitted to the extracted gm, soft rail and ring)

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from fdsm import record, sndr  # noqa: E402

DATA = HERE / "spectrum.txt"
BAND_HZ = 1.0e3

# Keep every bin in the band and thin the rest to this many points a decade
POINTS_PER_DECADE = 60


def reduce(path, source):
    """Reduce a bitstream record to its spectrum, full in the band and thinned above it."""
    bits = record.read(path)
    print(f"spectrum: read {bits.bits.size} clocks from {path}")
    sndr_db, tone_hz = sndr.sndr_db(bits)
    frequency, power = sndr.spectrum(bits)
    density = power / frequency[1]

    # Keep the band, then the largest bin of each log-spaced slot above it
    band = (frequency > 0) & (frequency <= BAND_HZ)
    rows = list(zip(frequency[band], density[band]))
    edges = np.logspace(np.log10(BAND_HZ), np.log10(frequency[-1]),
                        int(POINTS_PER_DECADE * np.log10(frequency[-1] / BAND_HZ)) + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        slot = (frequency > low) & (frequency <= high)
        if np.any(slot):
            index = np.flatnonzero(slot)[np.argmax(density[slot])]
            rows.append((frequency[index], density[index]))

    lines = ["# Bitstream power spectral density (1/Hz), mean removed, Blackman-Harris window; written by spectrum.py reduce",
             f"# Source: {source}",
             f"# clocks {bits.bits.size} tone_hz {tone_hz:.3f} sndr_db {sndr_db:.3f}",
             "# frequency_hz density_per_hz"]
    lines += [f"{f:.6e} {d:.6e}" for f, d in rows]
    DATA.write_text("\n".join(lines) + "\n")
    print(f"spectrum: SNDR {sndr_db:.2f} dB at {tone_hz:.1f} Hz, wrote {len(rows)} points to {DATA}")


def read_data():
    """Header figures and the frequency and density columns from the committed data file."""
    header, rows = {}, []
    for line in DATA.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[:2] == ["#", "clocks"]:
            header = dict(zip(fields[1::2], (float(value) for value in fields[2::2])))
        elif not line.startswith("#"):
            if len(fields) != 2:
                raise ValueError(f"{DATA}: unparsed line {line!r}")
            rows.append((float(fields[0]), float(fields[1])))
    if not header or len(rows) < 10:
        raise ValueError(f"{DATA}: no header figures or too few points")
    frequency, density = np.array(rows).T
    return header, frequency, density


def plot(png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    header, frequency, density = read_data()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))

    # Draw the spectrum and mark the band
    axes.loglog(frequency, density, color="#1e88e5", linewidth=0.6)
    axes.axvline(BAND_HZ, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("bitstream PSD (1/Hz)")
    axes.set_title(f"Model at tt, -1 dBFS at {header['tone_hz']:.1f} Hz, {int(header['clocks'])} clocks: "
                   f"SNDR {header['sndr_db']:.1f} dB in 1 kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"spectrum: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="The model's bitstream spectrum")
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("reduce", help="reduce a model record into spectrum.txt")
    gather.add_argument("--source", required=True, help="the run that made the record, for the header")
    gather.add_argument("record", help="the model bench's sine.txt")
    draw = commands.add_parser("plot", help="draw the PNG from spectrum.txt")
    draw.add_argument("png")
    arguments = parser.parse_args()

    if arguments.command == "reduce":
        reduce(arguments.record, arguments.source)
    else:
        plot(arguments.png)


if __name__ == "__main__":
    main()
