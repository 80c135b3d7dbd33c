"""Device shares of a .noise run."""

import math

import pytest

from fdsm import noise, spiceout

SUMMARY = """onoise_total = 4.0e-04
onoise_total_n.xgm.xs.xm2a.nsg13_lv_nmos = 3.0e-06
onoise_total_n.xgm.xs.xm2b.nsg13_lv_nmos = 4.0e-06
onoise_total_n.xgm.xs.xm2a.nsg13_lv_nmos_flicker = 2.9e-06
onoise_total_n.xdp.nsg13_lv_pmos = 2.0e-04
onoise_total_n.xsn.nsg13_lv_nmos = 1.0e-05
"""


def test_stack_is_summed_in_power(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(SUMMARY)
    shares = noise.contributions(path)
    assert shares["xgm.xs.xm2"] == pytest.approx(5.0e-06)
    assert shares["xdp"] == pytest.approx(2.0e-04)
    assert shares["xsn"] == pytest.approx(1.0e-05)
    assert set(shares) == {"xgm.xs.xm2", "xdp", "xsn"}


def test_largest_device_wins_in_either_order(tmp_path):
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    lines = SUMMARY.strip().splitlines()
    first.write_text("\n".join(lines))
    second.write_text("\n".join(reversed(lines)))
    for path in (first, second):
        shares = noise.contributions(path)
        assert max(shares, key=shares.get) == "xdp"
    assert math.isclose(sum(v ** 2 for v in noise.contributions(first).values()),
                        sum(v ** 2 for v in noise.contributions(second).values()))


def test_summary_without_devices_fails(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("onoise_total = 4.0e-04\n")
    with pytest.raises(spiceout.SpiceError, match="no device noise"):
        noise.contributions(path)
