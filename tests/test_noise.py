"""Device shares and spectra of a .noise run."""

import math

import numpy as np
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


NETLIST = """* two blocks
.subckt fdsm_gm VIN IX VGN VBP VDD VSS
XS IX VGN VSS shunt
XR1 VIN IX VSS rppd w=0.5u l=1740u b=0
.ends
.subckt shunt IX VGN VSS
XM2A IX VGN m1 VSS sg13_lv_nmos w=12u l=10u ng=1
XM2B m1 VGN VSS VSS sg13_lv_nmos w=12u l=10u ng=1
.ends
.subckt fdsm_softrail VRAIL VGN VBP VDD VSS
X4 xctl_f xctl_vbn VSS VSS sg13_lv_nmos ad=0.38p w=2u l=4u pre_layout=0
X58 VSS xctl_vbn xctl_f VSS sg13_lv_nmos ad=0.68p w=2u l=4u pre_layout=0
X19 xctl_f xctl_vd VRAIL VRAIL sg13_lv_pmos w=8.5u l=4u pre_layout=0
.ends
"""


def test_labels_follow_nesting_and_join_a_stack():
    names = noise.labels(NETLIST, {"xgm": "fdsm_gm", "xrail": "fdsm_softrail"})
    assert names["xgm.xs.xm2a"] == names["xgm.xs.xm2b"] == "fdsm_gm nmos 12u/10u, gate VGN"
    assert names["xrail.x4"] == names["xrail.x58"] == "fdsm_softrail nmos 2u/4u, gate xctl_vbn"
    assert names["xrail.x19"] == "fdsm_softrail pmos 8.5u/4u, gate xctl_vd"
    assert "xgm.xr1" not in names


def test_labels_of_a_missing_block_fail():
    with pytest.raises(spiceout.SpiceError, match="no subcircuit fdsm_dac"):
        noise.labels(NETLIST, {"xdac": "fdsm_dac"})


def test_labelled_devices_are_summed_in_power(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("onoise_total_n.xrail.x4.nsg13_lv_nmos = 3.0e-06\n"
                    "onoise_total_n.xrail.x58.nsg13_lv_nmos = 4.0e-06\n"
                    "onoise_total_n.xrail.x19.nsg13_lv_pmos = 1.0e-06\n"
                    "onoise_total_n.xrail.x1.nsg13_lv_nmos = 2.0e-06\n"
                    "onoise_total_n.xrail.x2.nsg13_lv_nmos = 2.0e-06\n")
    names = {"xrail.x4": "sink", "xrail.x58": "sink", "xrail.x19": "follower"}
    shares = noise.contributions(path, names)
    assert shares["sink"] == pytest.approx(5.0e-06)
    assert shares["follower"] == pytest.approx(1.0e-06)
    assert shares["xrail.x"] == pytest.approx(2.0e-06 * math.sqrt(2))


def write_raw(path, names, columns, flags="real", points=None, trim=0):
    """A binary raw file laid out as ngspice's write leaves it."""
    points = len(columns[0]) if points is None else points
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'frequency grid=3' if k == 0 else 'voltage-density'}" for k, name in enumerate(names)]
    body = np.array(columns, dtype="<f8").T.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - trim])


def flicker_plot(path, scale, white, body=False):
    """A plot whose one device has 1/f noise of scale/sqrt(f) and a white floor, 20 points a decade.

    With body, a resistor adds a tenth of both under names that do not tell them apart.
    """
    frequency = np.array([10 ** (k / 20) for k in range(81)])
    flicker = scale / np.sqrt(frequency)
    thermal = np.full_like(frequency, white)
    total = np.sqrt(flicker ** 2 + thermal ** 2)
    names = ["frequency", "inoise_spectrum", "onoise_n.xdp.nsg13_lv_pmos", "onoise_n.xdp.nsg13_lv_pmos_flicker",
             "onoise_n.xdp.nsg13_lv_pmos_flicker", "onoise_n.xdp.nsg13_lv_pmos_idid", "onoise_spectrum"]
    columns = [frequency, total, total, flicker, 0 * flicker, thermal, total]
    if body:
        # A resistor whose 1/f and thermal terms share one name, as in the kit's resistor model
        resistor_flicker, resistor_white = 0.1 * scale / np.sqrt(frequency), 0.1 * thermal
        resistor = np.sqrt(resistor_flicker ** 2 + resistor_white ** 2)
        total = np.sqrt(total ** 2 + resistor ** 2)
        names += ["onoise_n.xr.nr1", "onoise_n.xr.nr1_body", "onoise_n.xr.nr1_body"]
        columns = columns[:-1] + [total, resistor, resistor_flicker, resistor_white]
    write_raw(path, names, columns)
    return frequency, total


def test_raw_plot_splits_into_flicker_and_white(tmp_path):
    path = tmp_path / "spectrum.raw"
    flicker_plot(path, 2e-6, 3e-8)
    frequency, total, flicker, white = noise.split(noise.read_raw(path))
    assert len(frequency) == 81
    assert frequency[0] == pytest.approx(1) and frequency[60] == pytest.approx(1000)
    assert flicker[0] == pytest.approx(2e-6) and flicker[60] == pytest.approx(2e-6 / math.sqrt(1000))
    assert white == pytest.approx([3e-8] * 81, rel=1e-6)
    band = 2e-6 ** 2 * math.log(1000) + 3e-8 ** 2 * 999
    assert noise.integrated(frequency[:61], total[:61]) == pytest.approx(math.sqrt(band), rel=2e-3)


def test_resistor_body_noise_splits_by_its_shape(tmp_path):
    path = tmp_path / "spectrum.raw"
    flicker_plot(path, 2e-6, 3e-8, body=True)
    frequency, total, flicker, white = noise.split(noise.read_raw(path))
    assert flicker == pytest.approx([2e-6 * math.sqrt(1.01 / f) for f in frequency], rel=1e-6)
    assert white == pytest.approx([3e-8 * math.sqrt(1.01)] * 81, rel=1e-4)


def test_white_spectrum_integrates_exactly():
    assert noise.integrated([1, 10, 1000], [3e-8] * 3) == pytest.approx(3e-8 * math.sqrt(999))


def test_written_spectrum_reads_back(tmp_path):
    source, target = tmp_path / "spectrum.raw", tmp_path / "noise_spectrum.txt"
    flicker_plot(source, 5e-6, 1e-8)
    columns = noise.split(noise.read_raw(source))
    noise.write_spectrum(target, *columns, "input-referred noise")
    lines = target.read_text().splitlines()
    assert lines[0] == "# input-referred noise" and sum(line.startswith("#") for line in lines) == 2
    frequency, total, flicker, white = noise.read_spectrum(target)
    assert len(frequency) == 81
    assert (frequency[0], flicker[0], white[0]) == pytest.approx((1.0, 5e-6, 1e-8), rel=1e-6)
    assert total[-1] == pytest.approx(math.sqrt(25e-12 / 1e4 + 1e-16), rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (dict(flags="complex"), "expected real"),
    (dict(points=40), "bytes of data"),
    (dict(trim=8), "bytes of data"),
])
def test_garbled_raw_fails(tmp_path, change, message):
    path = tmp_path / "spectrum.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1.0, 10.0], [1e-6, 3e-7]], **change)
    with pytest.raises(spiceout.SpiceError, match=message):
        noise.read_raw(path)


def test_raw_without_binary_section_fails(tmp_path):
    path = tmp_path / "spectrum.raw"
    path.write_text("Title: test\nFlags: real\nValues:\n 0 1\n")
    with pytest.raises(spiceout.SpiceError, match="no binary section"):
        noise.read_raw(path)


@pytest.mark.parametrize("vectors, message", [
    ([], "does not start with its frequency"),
    ([("frequency", np.array([1.0, 10.0]))], "no onoise_spectrum"),
    ([("frequency", np.array([1.0, 10.0])), ("onoise_spectrum", np.array([1e-6, 3e-7]))], "no flicker source"),
    ([("frequency", np.array([1.0, 10.0])), ("onoise_spectrum", np.array([1e-6, np.nan])),
      ("onoise_n.x.n", np.array([1e-7, 1e-7])), ("onoise_n.x.n_flicker", np.array([1e-7, 1e-7]))],
     "not a positive number"),
    ([("frequency", np.array([10.0, 1.0])), ("onoise_spectrum", np.array([1e-6, 3e-7])),
      ("onoise_n.x.n", np.array([1e-7, 1e-7])), ("onoise_n.x.n_flicker", np.array([1e-7, 1e-7]))], "does not rise"),
    ([("frequency", np.array([1.0, 10.0])), ("onoise_spectrum", np.array([1e-6, 3e-7])),
      ("onoise_n.x.n", np.array([1e-7, 4e-7])), ("onoise_n.x.n_flicker", np.array([1e-7, 4e-7]))], "exceed the total"),
])
def test_unusable_plot_fails(vectors, message):
    with pytest.raises(spiceout.SpiceError, match=message):
        noise.split(vectors)


@pytest.mark.parametrize("text, message", [
    ("# title\n", "fewer than two"),
    ("1 2e-6 2e-6 0\n", "fewer than two"),
    ("1 2e-6 2e-6 0\n10 1e-6 1e-6\n", "3 columns"),
    ("1 2e-6 2e-6 0\n10 x 1e-6 0\n", "unparsed line"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises(spiceout.SpiceError, match=message):
        noise.read_spectrum(path)
