"""Linearity bench: frequency against input at the trimmed code."""

import os
import sys
from pathlib import Path

import numpy as np

from front import frequencies, trim_code
from fdsm import fit

LEVELS = np.linspace(0.3, 0.9, 11)


def main():
    code = trim_code()
    clk = frequencies(code, LEVELS, "levels")
    for level, value in zip(LEVELS, clk):
        print(f"linearity: {level:.2f} V gives {value:.5f} clk")
    print(f"trim_code = {code}")
    print(f"inl_pct = {fit.inl_pct(LEVELS, clk):.4f}")

    # Keep the levels for the datasheet's plot
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with open(folder / "linearity.txt", "w") as table:
        table.write(f"# trim_code {code}\n# input_v clk\n")
        for level, value in zip(LEVELS, clk):
            table.write(f"{level:.2f} {value:.6f}\n")


if __name__ == "__main__":
    sys.exit(main())
