"""Trim search with the calibration engine's rule."""

BITS = 6
TARGET_CLK = 1.5


def search(frequency_clk, bits=BITS, target=TARGET_CLK, report=print):
    """Successive approximation, MSB first: keep a bit while the ring stays below the target.

    frequency_clk(code) simulates the ring at a code and returns its frequency in clocks.
    Returns the code and the frequencies met on the way.
    """
    code, seen = 0, {}
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        seen[trial] = frequency_clk(trial)
        keep = seen[trial] < target
        report(f"trim: code {trial:2d} gives {seen[trial]:.4f} clk, bit {bit} {'kept' if keep else 'cleared'}")
        if keep:
            code = trial
    return code, seen
