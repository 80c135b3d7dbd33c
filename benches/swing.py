"""Swing bench: full-scale frequency swing at the trimmed code."""

import sys

from front import frequencies, trim_code


def main():
    code = trim_code()
    low, high = frequencies(code, [0.3, 0.9], "swing")
    print(f"swing: code {code}, f {low:.4f} clk at 0.3 V and {high:.4f} clk at 0.9 V")
    print(f"trim_code = {code}")
    print(f"swing_clk = {high - low:.5f}")


if __name__ == "__main__":
    sys.exit(main())
