"""Logic bench: the calibration engine around the real-number model."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
CASE_FOLDER = ROOT / "tests/cases/model"
MID_SCALE_V = 0.6
CENTRE_CLK = 1.5

# Distances of the edge rings from 1.5 clocks. An edge ring is just within reach of code 0 or 63, and
# one beyond is far enough out that its last count can never fall within 16 +/- 2.
EDGE_CLK = 0.01
BEYOND_CLK = 0.1

MODEL_KEYS = ("fclk_hz", "code_fit", "step_hz", "white_hz2", "seed")

RESULT = re.compile(r"^result (\S+): code (\d+), (\d+) clocks, density ([\d.]+), out_of_range (\S), "
                    r"(\d+) checks, (\d+) failed$", re.M)


def read_model(path):
    """Return the file's key lines and its curve points, without comments."""
    keys = {}
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "point" and len(fields) == 3:
                points.append((float(fields[1]), float(fields[2])))
            elif fields[0] in MODEL_KEYS and len(fields) == 2:
                keys[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise SystemExit(f"logic: {path}:{number}: cannot read '{line}'")
    for key in ("fclk_hz", "code_fit", "step_hz"):
        if key not in keys:
            raise SystemExit(f"logic: {path} has no {key}")
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise SystemExit(f"logic: {path} needs two or more points in rising order of input")
    return keys, points


def curve_hz(points, level):
    """Interpolate the curve as the model does, extending its end segments."""
    index = 0
    while index < len(points) - 2 and level > points[index + 1][0]:
        index += 1
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    return y0 + (level - x0) / (x1 - x0) * (y1 - y0)


def write_model(path, keys, points, shift_hz):
    lines = [f"{key} {value:.10g}" for key, value in keys.items()]
    lines += [f"point {level:.10g} {hz + shift_hz:.10g}" for level, hz in points]
    path.write_text("\n".join(lines) + "\n")


def cases(corner, keys, points):
    """Yield each case's name, expected end and shift of the whole curve in Hz."""
    fclk = keys["fclk_hz"]
    mid = curve_hz(points, MID_SCALE_V)
    code0 = mid - keys["step_hz"] * keys["code_fit"]
    code63 = mid + keys["step_hz"] * (63 - keys["code_fit"])
    centre = CENTRE_CLK * fclk
    yield f"{corner}", "in", 0.0
    yield f"{corner}_edge_code0", "in", centre + EDGE_CLK * fclk - code0
    yield f"{corner}_edge_code63", "in", centre - EDGE_CLK * fclk - code63
    yield f"{corner}_beyond_code0", "low", centre + BEYOND_CLK * fclk - code0
    yield f"{corner}_beyond_code63", "high", centre - BEYOND_CLK * fclk - code63


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)

    # Build the bench
    image = work / "logic_tb.vvp"
    sources = [ROOT / "rtl/fdsm_cal.sv", ROOT / "model/fdsm_model.sv", ROOT / "benches/logic_tb.sv"]
    print(f"logic: compiling {', '.join(p.name for p in sources)}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(p) for p in sources],
                   check=True)

    # Run every case of every corner
    total_cases = 0
    total_failed = 0
    for corner in CORNERS:
        keys, points = read_model(CASE_FOLDER / f"{corner}.txt")
        for name, expect, shift in cases(corner, keys, points):
            model = work / f"{name}.txt"
            write_model(model, keys, points, shift)
            run = subprocess.run(["vvp", "-n", str(image), f"+model={model}", f"+case={name}",
                                  f"+expect={expect}"], capture_output=True, text=True, timeout=120)
            (work / f"{name}.log").write_text(run.stdout + run.stderr)
            for line in run.stdout.splitlines():
                if line.startswith("FAIL"):
                    print(line)
            found = RESULT.findall(run.stdout)
            if run.returncode != 0 or len(found) != 1 or found[0][0] != name:
                sys.stdout.write(run.stdout + run.stderr)
                raise SystemExit(f"logic: case {name} did not finish (exit {run.returncode})")
            _, code, clocks, density, flag, checks, failed = found[0]
            print(f"case {name}: expect {expect}, shift {shift / keys['fclk_hz']:+.4f} clk, code {code}, "
                  f"{clocks} clocks, density {density}, out_of_range {flag}, {failed} of {checks} "
                  f"checks failed", flush=True)
            total_cases += 1
            total_failed += int(failed)

    print(f"cases = {total_cases}")
    print(f"failures = {total_failed}")


if __name__ == "__main__":
    sys.exit(main())
