"""Swing bench: full-scale frequency swing at the trimmed code."""

import sys

from front import frequencies, trim_code
from linearity import LEVELS


def main():
    code = trim_code()

    # Take the ends of the linearity bench's sweep, which the store then shares with that bench
    clk = frequencies(code, LEVELS, "levels")
    low, high = clk[0], clk[-1]
    print(f"swing: code {code}, f {low:.4f} clk at {LEVELS[0]:.1f} V and {high:.4f} clk at {LEVELS[-1]:.1f} V")
    print(f"trim_code = {code}")
    print(f"swing_clk = {high - low:.5f}")


if __name__ == "__main__":
    sys.exit(main())
