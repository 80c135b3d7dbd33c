"""Model parameters from block results, against known answers."""

import math

import numpy as np
import pytest

from fdsm import modelfit


def test_noise_fit_recovers_both_parts():
    frequency = np.logspace(0, 3, 61)
    white, flicker, misfit = modelfit.fit_noise(frequency, 40.0 + 9000.0 / frequency)
    print(f"white {white:.3f}, flicker {flicker:.2f}, misfit {misfit:.4f} dB")
    assert white == pytest.approx(40.0, rel=1e-3)
    assert flicker == pytest.approx(9000.0, rel=1e-3)
    assert misfit < 0.01


def test_noise_fit_of_pure_flicker_has_no_white_part():
    frequency = np.logspace(0, 3, 61)
    white, flicker, _ = modelfit.fit_noise(frequency, 500.0 / frequency)
    assert white == pytest.approx(0.0, abs=1e-6)
    assert flicker == pytest.approx(500.0, rel=1e-3)


def test_flicker_density_holds_its_power():
    frequency, density = modelfit.flicker_density(70e-6)
    total = math.sqrt(modelfit.band_power(frequency, density ** 2))
    assert total == pytest.approx(70e-6, rel=1e-3)
    assert density[0] / density[-1] == pytest.approx(math.sqrt(1000), rel=1e-6)


def test_dac_step_from_the_search():
    seen = {32: 1.40, 48: 1.60, 40: 1.52, 36: 1.48, 38: 1.50, 37: 1.49}
    assert modelfit.dac_step(seen, 37) == pytest.approx(0.01, rel=1e-6)


def test_dac_step_needs_two_codes_and_a_rising_ring():
    with pytest.raises(modelfit.FitError, match="too few"):
        modelfit.dac_step({32: 1.4, 48: 1.6}, 40)
    with pytest.raises(modelfit.FitError, match="does not speed up"):
        modelfit.dac_step({36: 1.50, 38: 1.48}, 37)


@pytest.mark.parametrize("model, ring, worst", [
    ([1.30, 1.50, 1.70], [1.301, 1.496, 1.702], 1),
    ([1.30, 1.50, 1.70], [1.296, 1.501, 1.702], 0),
])
def test_agreement_takes_the_worst_level_in_either_order(model, ring, worst):
    value, index = modelfit.agreement_pct(model, ring, 0.32)
    assert index == worst
    assert value == pytest.approx(100 * 0.004 / 0.32, rel=1e-6)


def test_agreement_is_a_share_of_the_swing():
    value, _ = modelfit.agreement_pct([1.5064], [1.5], 0.32)
    assert value == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.agreement_pct([1.5], [1.5, 1.6], 0.32)
    with pytest.raises(modelfit.FitError):
        modelfit.agreement_pct([1.5], [1.5], -0.32)


def test_coherent_cycles_share_no_factor_with_the_record():
    cycles = modelfit.coherent_cycles(2 ** 20, 250.0, 1e6)
    assert math.gcd(cycles, 2 ** 20) == 1
    assert abs(cycles - 262) <= 1


def test_printed_figure_is_read_once():
    text = "noise: something = else\nvin_noise_uvrms = 71.5\nsum_gain = 1.0\n"
    assert modelfit.printed_figure(text, "vin_noise_uvrms") == 71.5
    with pytest.raises(modelfit.FitError, match="found 0"):
        modelfit.printed_figure(text, "rail_path_uvrms")
    with pytest.raises(modelfit.FitError, match="found 2"):
        modelfit.printed_figure(text + "vin_noise_uvrms = 80\n", "vin_noise_uvrms")
    with pytest.raises(modelfit.FitError, match="unparsed"):
        modelfit.printed_figure("vin_noise_uvrms = lots\n", "vin_noise_uvrms")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text("# frequency total flicker white\n1 1e-6 1e-6 1e-8\n10 3e-7 3e-7 1e-8\nten 1e-7 1e-7 1e-8\n"
                    "1000 3e-8 3e-8 1e-8\n")
    with pytest.raises(modelfit.FitError, match="unparsed"):
        modelfit.read_spectrum(path)
    path.write_text("1 1e-6 1e-6 1e-8\n10 3e-7 3e-7 1e-8\n100 1e-7 1e-7 1e-8\n500 3e-8 3e-8 1e-8\n")
    with pytest.raises(modelfit.FitError, match="not 1 to 1000 Hz"):
        modelfit.read_spectrum(path)
    path.write_text("1 1e-6\n10 3e-7\n100 1e-7\n1000 3e-8\n")
    with pytest.raises(modelfit.FitError, match="expected four columns"):
        modelfit.read_spectrum(path)
    path.write_text("1 1e-6 1e-6 1e-8\n10 3e-7 3e-7 1e-8\n100 1e-7 1e-7 1e-8\n500 3e-8 3e-8 1e-8\n")
    with pytest.raises(modelfit.FitError, match="not 1 to 1000 Hz"):
        modelfit.read_spectrum(path)
    with pytest.raises(modelfit.FitError, match="no noise spectrum"):
        modelfit.read_spectrum(tmp_path / "none.txt")


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    modelfit.write_params(path, "test", 1e6, 37, 8000.0, [0.3, 0.6, 0.9], [1.34e6, 1.5e6, 1.66e6], 2.0, 30.0, 1)
    lines = path.read_text().splitlines()
    assert lines[0] == "# test"
    assert "code_fit 37" in lines
    assert "point 0.600000 1500000" in lines
