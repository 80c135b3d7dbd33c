"""Parameters of the real-number model from block runs."""

import math
from pathlib import Path

import numpy as np

# span that the noise fit must cover
LOW_HZ = 1.0
HIGH_HZ = 1.0e3


class FitError(ValueError):
    """Block results that cannot give the model's parameters."""


def read_spectrum(path):
    """Frequency (Hz) and total input-referred density (V/sqrt(Hz)) from the noise bench's spectrum.

    The file has # comments and four columns: frequency, then total, flicker and white density.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no noise spectrum")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise FitError(f"{path}:{number}: expected four columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: unparsed line {line!r}") from None
        rows.append((values[0], values[1]))
    if len(rows) < 4:
        raise FitError(f"{path}: {len(rows)} points, too few for a fit")
    frequency, density = np.array(rows).T
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise FitError(f"{path}: a value is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies do not rise")
    if np.any(density <= 0):
        raise FitError(f"{path}: a density is zero or negative")
    if frequency[0] > LOW_HZ * 1.001 or frequency[-1] < HIGH_HZ * 0.999:
        raise FitError(f"{path}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    return frequency, density


def band_power(frequency, psd):
    """Integral of a one-sided density over LOW_HZ to HIGH_HZ, trapezoids in log frequency."""
    inside = (frequency >= LOW_HZ * 0.999) & (frequency <= HIGH_HZ * 1.001)
    f, s = frequency[inside], psd[inside]
    return float(np.trapezoid(s * f, np.log(f)))


def fit_noise(frequency, psd):
    """White and flicker parts (W, K) of a density S(f) = W + K/f, in the density's units.

    The shape comes from a least-squares fit of the ratio fit/S at every point, and both parts are then
    scaled together so that the fit holds the density's power over LOW_HZ to HIGH_HZ.
    Returns W, K and the largest deviation of the fit from the density in dB.
    """
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    inside = (frequency >= LOW_HZ * 0.999) & (frequency <= HIGH_HZ * 1.001)
    f, s = frequency[inside], psd[inside]
    if f.size < 4 or np.any(s <= 0):
        raise FitError("the noise fit needs four or more positive points between 1 Hz and 1 kHz")

    # Fit both parts, or the one that fits alone when the pair needs a negative part
    basis = np.column_stack((1 / s, 1 / (f * s)))
    white, flicker = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)[0]
    if white < 0 or flicker < 0:
        candidates = []
        for column in (0, 1):
            value = np.linalg.lstsq(basis[:, [column]], np.ones_like(s), rcond=None)[0][0]
            error = np.sum((basis[:, column] * value - 1) ** 2)
            candidates.append((error, column, max(value, 0.0)))
        _, column, value = min(candidates)
        white, flicker = (value, 0.0) if column == 0 else (0.0, value)

    # Hold the band's power
    fitted = white + flicker / f
    scale = band_power(f, s) / band_power(f, fitted)
    white, flicker = white * scale, flicker * scale
    deviation = float(np.max(np.abs(10 * np.log10((white + flicker / f) / s))))
    return float(white), float(flicker), deviation


def dac_step(seen, code, reach=4):
    """Frequency change per code near code, from the trim search's frequencies {code: value}.

    Takes the least-squares slope over the codes within reach of code, and needs two or more.
    """
    near = sorted(trial for trial in seen if abs(trial - code) <= reach)
    if len(near) < 2:
        raise FitError(f"the trim search met {len(near)} code(s) within {reach} of {code}, too few for a step")
    slope = float(np.polyfit(near, [seen[trial] for trial in near], 1)[0])
    if not slope > 0:
        raise FitError(f"the ring does not speed up with the code near {code} (step {slope:g})")
    return slope


def agreement_pct(model, ring, swing):
    """Largest |model - ring| as a percentage of the swing, and the index where it lies."""
    model, ring = np.asarray(model, dtype=float), np.asarray(ring, dtype=float)
    if model.size == 0 or model.size != ring.size:
        raise FitError(f"agreement needs values in pairs, not {model.size} and {ring.size}")
    if not swing > 0:
        raise FitError(f"the swing must be positive, not {swing:g}")
    error = np.abs(model - ring)
    worst = int(np.argmax(error))
    return float(100 * error[worst] / swing), worst


def write_params(path, origin, fclk_hz, code, step_hz, levels, ring_hz, white_hz2, flicker_hz2, seed):
    """Write the model's parameter file, its first line a comment naming its origin."""
    lines = [f"# {origin}",
             f"fclk_hz {fclk_hz:.9g}",
             f"code_fit {code}",
             f"step_hz {step_hz:.9g}",
             f"white_hz2 {white_hz2:.9g}",
             f"flicker_hz2 {flicker_hz2:.9g}",
             f"seed {seed}"]
    lines += [f"point {level:.6f} {value:.9g}" for level, value in zip(levels, ring_hz)]
    Path(path).write_text("\n".join(lines) + "\n")


def coherent_cycles(samples, tone_hz, clock_hz):
    """Odd whole number of cycles nearest tone_hz that shares no factor with the record's length."""
    cycles = max(1, int(round(tone_hz * samples / clock_hz)))
    for offset in range(samples):
        for trial in (cycles + offset, cycles - offset):
            if trial > 0 and math.gcd(trial, samples) == 1:
                return trial
    raise FitError(f"no coherent tone in a record of {samples} samples")


def printed_figure(text, name):
    """The value printed as 'name = value' in a bench's output; exactly one such line must exist."""
    values = []
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise FitError(f"unparsed figure line {line!r}") from None
    if len(values) != 1:
        raise FitError(f"expected one figure {name}, found {len(values)}")
    if not math.isfinite(values[0]):
        raise FitError(f"figure {name} is not finite")
    return values[0]


def flicker_density(total_vrms, points_per_decade=20):
    """A pure 1/f density (frequency, V/sqrt(Hz)) that holds total_vrms over LOW_HZ to HIGH_HZ."""
    if not total_vrms > 0:
        raise FitError(f"the noise figure must be positive, not {total_vrms:g}")
    decades = math.log10(HIGH_HZ / LOW_HZ)
    frequency = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), int(round(decades * points_per_decade)) + 1)
    flicker = total_vrms ** 2 / math.log(HIGH_HZ / LOW_HZ)
    return frequency, np.sqrt(flicker / frequency)
