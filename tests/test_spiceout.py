"""Reading figures from ngspice's output."""

import pytest

from fdsm import spiceout

GOOD = """Circuit: front
f_clk 0.3 1.3412
f_clk 0.6 1.5003
f_clk 0.9 1.6620
"""


def test_values_in_order():
    assert spiceout.tagged(GOOD, "f_clk", ["0.3", "0.6", "0.9"]) == [1.3412, 1.5003, 1.662]


def test_missing_level_fails():
    with pytest.raises(spiceout.SpiceError, match="no f_clk for 0.9"):
        spiceout.tagged(GOOD.replace("f_clk 0.9 1.6620", ""), "f_clk", ["0.3", "0.6", "0.9"])


def test_unparsed_value_fails():
    with pytest.raises(spiceout.SpiceError, match="unparsed"):
        spiceout.tagged(GOOD.replace("1.5003", "nan?"), "f_clk", ["0.3", "0.6", "0.9"])


def test_repeated_level_fails():
    with pytest.raises(spiceout.SpiceError, match="twice"):
        spiceout.tagged(GOOD + "f_clk 0.6 1.5\n", "f_clk", ["0.3", "0.6", "0.9"])


def test_error_in_log_fails():
    with pytest.raises(spiceout.SpiceError, match="timestep too small"):
        spiceout.check_log("doing tran\nError: timestep too small at 1e-6\n")
    spiceout.check_log(GOOD)
