"""Real-number model in Icarus against parameter files with known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fdsm import record

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = 1e6

# A bent curve, so that a level between points tells the segments apart
CURVE = """# test curve
fclk_hz 1e6
code_fit 30
step_hz 8000
seed 7
point 0.3 1.34e6
point 0.6 1.52e6
point 0.9 1.66e6
"""


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    path = tmp_path_factory.mktemp("model") / "fdsm_sine_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), str(ROOT / "model/fdsm_model.sv"),
                    str(ROOT / "model/fdsm_sine_tb.sv")], check=True)
    return path


def run(image, folder, text, code=30, samples=2 ** 14, centre=0.45, check=True):
    params = folder / "params.txt"
    params.write_text(text)
    out = folder / "bits.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+model={params}", f"+code={code}", f"+samples={samples}",
                             f"+centre={centre}", f"+out={out}"], capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    if not check:
        return result
    assert result.returncode == 0
    return record.read(out)


def decade_power(bits, low_hz):
    """Power of the bitstream from low_hz to ten times that, Hann window, straight line removed."""
    n = np.arange(bits.size)
    values = bits - np.polyval(np.polyfit(n, bits, 1), n)
    shape = 0.5 - 0.5 * np.cos(2 * np.pi * n / bits.size)
    power = np.abs(np.fft.rfft(values * shape)) ** 2 * 2 / (np.sum(shape ** 2) * bits.size)
    frequency = np.arange(power.size) * CLOCK_HZ / bits.size
    return power[(frequency >= low_hz) & (frequency < 10 * low_hz)].sum()


def test_level_between_points(image, tmp_path):
    # 0.45 V lies halfway along the lower segment, so the ring runs at 1.43 clocks and the density is 0.57
    bits = run(image, tmp_path, CURVE, centre=0.45)
    print(f"density {bits.bits.mean():.5f}")
    assert bits.bits.mean() == pytest.approx(0.57, abs=2 / bits.bits.size)


def test_upper_segment(image, tmp_path):
    bits = run(image, tmp_path, CURVE, centre=0.75)
    assert bits.bits.mean() == pytest.approx(2 - 1.59, abs=2 / bits.bits.size)


def test_code_above_the_fit_speeds_the_ring(image, tmp_path):
    bits = run(image, tmp_path, CURVE, code=32, centre=0.6)
    assert bits.bits.mean() == pytest.approx(2 - 1.536, abs=2 / bits.bits.size)
    bits = run(image, tmp_path, CURVE, code=27, centre=0.6)
    assert bits.bits.mean() == pytest.approx(2 - 1.496, abs=2 / bits.bits.size)


def test_flicker_holds_equal_power_per_decade(image, tmp_path):
    # K = 1e4 Hz^2 gives K ln 10 of frequency variance in every decade, far above the shaped error
    bits = run(image, tmp_path, CURVE + "flicker_hz2 1e4\n", centre=0.6, samples=2 ** 18).bits.astype(float)
    expected = 1e4 * np.log(10) / CLOCK_HZ ** 2
    low, high = decade_power(bits, 10.0), decade_power(bits, 100.0)
    print(f"decades 10 Hz and 100 Hz: {10 * np.log10(low / expected):+.2f} and {10 * np.log10(high / expected):+.2f} dB")
    assert abs(10 * np.log10(high / expected)) < 1.0
    assert abs(10 * np.log10(low / expected)) < 2.5


def test_white_noise_level(image, tmp_path):
    bits = run(image, tmp_path, CURVE + "white_hz2 1e4\n", centre=0.6, samples=2 ** 18).bits.astype(float)
    expected = 1e4 * 900 / CLOCK_HZ ** 2
    measured = decade_power(bits, 100.0)
    print(f"white noise from 100 Hz to 1 kHz: {10 * np.log10(measured / expected):+.2f} dB")
    assert abs(10 * np.log10(measured / expected)) < 1.0
    # White noise puts a tenth of that decade's power into the decade below
    assert decade_power(bits, 10.0) < 0.3 * measured


@pytest.mark.parametrize("change, message", [
    (("point 0.9 1.66e6\n", ""), "fewer than two curve points"),
    (("point 0.6 1.52e6\n", "point 0.2 1.52e6\n"), "points out of order"),
    (("step_hz 8000\n", "step_hz\n"), "no value for step_hz"),
    (("seed 7\n", "seed 7\nslope_hz 3\n"), "unknown key slope_hz"),
    (("fclk_hz 1e6\n", ""), "no fclk_hz"),
    (("seed 7\n", "seed 7\nwhite_hz2 -1\n"), "negative noise"),
])
def test_bad_parameter_file_fails(image, tmp_path, change, message):
    text = CURVE.replace(*change)
    if message == "fewer than two curve points":
        text = text.replace("point 0.6 1.52e6\n", "")
    result = run(image, tmp_path, text, check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_fails(image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(image), f"+model={tmp_path / 'none.txt'}", "+code=30", "+samples=64",
                             "+centre=0.6", f"+out={tmp_path / 'bits.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
