"""Reset bench: unknown or floating engine outputs after reset, in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^result: (\d+) cases, (\d+) samples, (\d+) unknown$", re.M)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_"))
    work.mkdir(parents=True, exist_ok=True)

    # Build and run the test
    image = work / "reset_tb.vvp"
    sources = [ROOT / "rtl/fdsm_cal.sv", ROOT / "rtl/fdsm_cal_cosim.sv", ROOT / "benches/reset_tb.sv"]
    print(f"reset: compiling {', '.join(p.name for p in sources)}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(p) for p in sources],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)

    # Show what was found
    for line in run.stdout.splitlines():
        if line.startswith(("case:", "unknown:")):
            print(line)
    found = RESULT.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1:
        sys.stdout.write(run.stdout + run.stderr)
        raise SystemExit(f"reset: the test did not finish (exit {run.returncode})")
    cases, samples, unknowns = map(int, found[0])
    if cases == 0 or samples == 0:
        raise SystemExit("reset: the test looked at no output")
    print(f"reset: {cases} cases, {samples} samples of every output")
    print(f"cases = {cases}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    sys.exit(main())
