"""Model bench: the real-number model from this corner's block runs."""

import atexit
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fdsm import fit, modelfit, record, sndr, trim
from fdsm.record import CLOCK_HZ

import front

FIT_LEVELS = np.linspace(0.3, 0.9, 11)
# Halfway between fit points, where the model's interpolation is furthest from them
CHECK_LEVELS = np.array([0.33, 0.63, 0.87])
CENTRE = 0.6
AMPLITUDE = 0.3 * 10 ** (-1 / 20)
TONE_HZ = 250.0
SAMPLES = 2 ** 20
# Each check level's density is counted over this many clocks, so the count resolves 1e-5 clk
DC_SAMPLES = 2 ** 17
SEED = 1
# The levels rise in steps of 0.06 V or less, so each waits 3 us instead of the 8 us that a 0.6 V step
# needs. Each is measured over two periods, in a window that takes rings down to 1.25 clocks, to keep
# the bench short in the fault run. The window check in front.frequencies still compares the two periods
# and refuses a level that has not settled.
STEPS = dict(front.LEVELS, settle_us=3.0, periods=2, period_us=1.2)
SOURCES = [ROOT / "model/fdsm_model.sv", ROOT / "model/fdsm_sine_tb.sv"]


def run(command, folder, name, timeout):
    """Run one tool in the run folder, keep its log and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: {command[0]} exited with {result.returncode}, see {folder / name}.log")
    return result.stdout


def start_noise(folder):
    """Start the noise bench in a folder of its own, beside the level runs.

    Its trim search repeats this bench's decks, so the store hands it the same code without a run.
    """
    own = folder / "noise"
    own.mkdir(exist_ok=True)
    print(f"model: starting the noise bench in {own}", flush=True)
    log = open(own / "bench.log", "w")
    process = subprocess.Popen([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT,
                               env=os.environ | {"SIGNOFF_DIR": str(own)}, stdout=log, stderr=subprocess.STDOUT)

    # End it with this bench if a later step fails
    atexit.register(lambda: process.poll() is None and process.kill())
    return process, log, own


def noise_estimate(started, code):
    """The noise bench's input-referred density (frequency in Hz, V/sqrt(Hz)) at this code.

    Where the bench writes no spectrum, its 1 Hz to 1 kHz figure is spread as a 1/f density of the same power.
    """
    process, log, own = started
    status = process.wait()
    log.close()
    output = (own / "bench.log").read_text()
    if status:
        raise RuntimeError(f"the noise bench returned {status}, see {own / 'bench.log'}")
    if modelfit.printed_figure(output, "trim_code") != code:
        raise RuntimeError(f"the noise bench trimmed to another code than {code}, see {own / 'bench.log'}")

    spectrum = own / "noise_spectrum.txt"
    if spectrum.is_file():
        print("model: noise from the noise bench's input-referred spectrum (.noise estimate)")
        return modelfit.read_spectrum(spectrum)
    total = modelfit.printed_figure(output, "vin_noise_uvrms") * 1e-6
    print(f"model: the noise bench wrote no spectrum, so its figure of {total * 1e6:.1f} uVrms (.noise estimate) "
          f"is taken as pure 1/f noise over 1 Hz to 1 kHz")
    return modelfit.flicker_density(total)


def model_record(folder, image, params, code, name, samples, centre, amplitude=0.0, cycles=0):
    """Run the model on a sine or a level and return its bitstream record."""
    out = folder / f"{name}.txt"
    run(["vvp", "-n", str(image), f"+model={params}", f"+code={code}", f"+samples={samples}",
         f"+centre={centre:.9f}", f"+amplitude={amplitude:.9f}", f"+cycles={cycles}", f"+out={out}"],
        folder, name, timeout=1800)
    return record.read(out)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    for tool in ("iverilog", "vvp", "ngspice"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not installed")

    # Trim, keeping the search's frequencies for the DAC step
    code, seen = trim.search(lambda trial: front.frequencies(trial, [CENTRE], f"trim{trial}", front.TRIM)[0])
    step_clk = modelfit.dac_step(seen, code)
    print(f"model: trimmed code {code}, DAC step {step_clk:.5f} clk from codes "
          f"{sorted(trial for trial in seen if abs(trial - code) <= 4)}")
    noise = start_noise(folder)

    # Take the fit and check levels in one transient
    levels = np.array(sorted(np.concatenate((FIT_LEVELS, CHECK_LEVELS))))
    clk = dict(zip(levels, front.frequencies(code, levels, "levels", STEPS)))
    curve = np.array([clk[level] for level in FIT_LEVELS])
    ring = np.array([clk[level] for level in CHECK_LEVELS])
    swing = curve[-1] - curve[0]
    slope_hz_per_v = fit.slope(FIT_LEVELS, curve) * CLOCK_HZ
    for level, value in zip(FIT_LEVELS, curve):
        print(f"model: fit point {level:.2f} V gives {value:.5f} clk")
    print(f"model: swing {swing:.4f} clk, INL {fit.inl_pct(FIT_LEVELS, curve):.4f} % of span")

    # Build the model's record bench
    image = folder / "fdsm_sine_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(source) for source in SOURCES],
        folder, "iverilog", timeout=300)

    # Compare the curve alone with the ring at the check levels
    curve_params = folder / "model_curve.txt"
    modelfit.write_params(curve_params, f"curve alone, written by the model bench at corner {corner}", CLOCK_HZ,
                          code, step_clk * CLOCK_HZ, FIT_LEVELS, curve * CLOCK_HZ, 0.0, 0.0, SEED)
    model_clk = []
    for level in CHECK_LEVELS:
        bits = model_record(folder, image, curve_params, code, f"level{level:.2f}", DC_SAMPLES, level)
        model_clk.append(2 - bits.bits.mean())
    agree_pct, worst = modelfit.agreement_pct(model_clk, ring, swing)
    for level, model_value, ring_value in zip(CHECK_LEVELS, model_clk, ring):
        print(f"model: {level:.2f} V model {model_value:.5f} clk, ring {ring_value:.5f} clk, "
              f"{100 * (model_value - ring_value) / swing:+.3f} % of swing")
    print(f"model: worst agreement at {CHECK_LEVELS[worst]:.2f} V, {agree_pct:.4f} % of swing (model against "
          f"extracted ring)", flush=True)

    # Run a -1 dBFS sine through the curve alone
    cycles = modelfit.coherent_cycles(SAMPLES, TONE_HZ, CLOCK_HZ)
    print(f"model: {SAMPLES} clocks of a {cycles * CLOCK_HZ / SAMPLES:.2f} Hz sine at -1 dBFS", flush=True)
    bits = model_record(folder, image, curve_params, code, "sine_curve", SAMPLES, CENTRE, AMPLITUDE, cycles)
    quiet_db, _ = sndr.sndr_db(bits)
    print(f"model: SNDR of the curve alone, without noise, {quiet_db:.2f} dB (model)", flush=True)

    # Refer the noise bench's estimate to the ring frequency and fit its parts
    frequency, density = noise_estimate(noise, code)
    psd_hz2 = (density * slope_hz_per_v) ** 2
    white_hz2, flicker_hz2, misfit_db = modelfit.fit_noise(frequency, psd_hz2)
    vin_uvrms = 1e6 * np.sqrt(modelfit.band_power(frequency, density ** 2))
    print(f"model: noise {vin_uvrms:.1f} uVrms at the input from 1 Hz to 1 kHz, "
          f"slope {slope_hz_per_v / 1e3:.2f} kHz/V")
    print(f"model: white {white_hz2:.4g} Hz^2/Hz, flicker {flicker_hz2:.4g} Hz^2/Hz at 1 Hz, "
          f"largest misfit {misfit_db:.2f} dB")

    # Write the corner's parameters and run the sine with noise
    params = folder / "model_params.txt"
    modelfit.write_params(params, f"written by the model bench at corner {corner}", CLOCK_HZ, code,
                          step_clk * CLOCK_HZ, FIT_LEVELS, curve * CLOCK_HZ, white_hz2, flicker_hz2, SEED)
    print(f"model: parameters in {params}")
    bits = model_record(folder, image, params, code, "sine", SAMPLES, CENTRE, AMPLITUDE, cycles)
    sndr_db, tone_hz = sndr.sndr_db(bits)
    print(f"model: tone found at {tone_hz:.2f} Hz")

    print("model: sndr_db and agree_pct come from the real-number model, agree_pct against the extracted "
          "front end, and the model's noise is the noise bench's .noise estimate")
    print(f"trim_code = {code}")
    print(f"swing_clk = {swing:.5f}")
    print(f"noise_fit_db = {misfit_db:.3f}")
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"agree_pct = {agree_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
