"""Device shares and spectra of a .noise run."""

import math
import re
from pathlib import Path

import numpy as np

from .spiceout import SpiceError

DEVICE = re.compile(r"^onoise_total_n\.(\S+?)\.n\w+ = (\S+)$")
FLICKER = ("_flicker", "_1overf")
TOTAL = "onoise_spectrum"
FALL = 1.5


def contributions(path, names=None):
    """Integrated rms noise of each device or stack, from a noise summary printed by 'print all'.

    names maps a flattened instance to a label, and devices with one label are summed in power.
    Other devices are grouped by a shared stem and a final letter or digit (xua to xuh, xsp1 to xsp3).
    """
    devices = {}
    for line in path.read_text().splitlines():
        match = DEVICE.match(line.strip())
        if match and not re.search(r"_(flicker|id\w*|ib\w*|ig\w*|r\w+)$", match[0].split(" = ")[0]):
            devices[match[1]] = float(match[2])
    if not devices:
        raise SpiceError(f"no device noise in {path}")
    names = names or {}
    stems = {}
    for name in devices:
        if name not in names:
            stems.setdefault(name[:-1], []).append(name)
    groups = {}
    for name, value in devices.items():
        if name in names:
            key = names[name]
        else:
            siblings = stems[name[:-1]]
            key = name[:-1] if len(siblings) > 1 and name[-1] in "abcdefghij123" else name
        groups[key] = groups.get(key, 0.0) + value ** 2
    return {key: math.sqrt(value) for key, value in groups.items()}


def labels(netlist, blocks):
    """Label every MOS device under the given top-level instances by block, type, size and gate net.

    blocks maps an instance name (xgm) to its subcircuit (fdsm_gm). The segments of a stack share a label,
    so an extracted netlist, whose devices are numbered, still ranks by stack.
    """
    subckts, current = {}, None
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = subckts.setdefault(fields[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.append(fields)

    result = {}

    def walk(prefix, subckt, block):
        # Descend into nested subcircuits, label the kit's MOS devices
        for fields in subckts[subckt]:
            first = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
            model = fields[first - 1].lower()
            name = prefix + fields[0].lower()
            if model in subckts:
                walk(name + ".", model, block)
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos") and first == 6:
                size = dict(field.lower().split("=", 1) for field in fields[first:])
                fingers = f" ng={size['ng']}" if size.get("ng", "1") != "1" else ""
                result[name] = (f"{block} {model[-4:]} {size.get('w', '?')}/{size.get('l', '?')}{fingers}, "
                                f"gate {fields[2]}")

    for instance, subckt in blocks.items():
        if subckt.lower() not in subckts:
            raise SpiceError(f"the netlist holds no subcircuit {subckt}")
        walk(instance.lower() + ".", subckt.lower(), subckt)
    return result


def read_raw(path):
    """Named real vectors of a binary raw file written by ngspice's write, as a list of (name, array)."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    if fields.get("Flags", "").lower() != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')!r}, expected real data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count") from None
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    names = [line.split()[1] for line in header[start:start + count]] if start else []
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of data for {count} variables at {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return [(name.lower(), values[:, column].copy()) for column, name in enumerate(names)]


def split(vectors):
    """Frequency, total density and its flicker and white parts, from a noise plot with every source's curve.

    The flicker part sums the flicker sources in power, and the white part is what remains of the total.
    A source is one device's term (its name is the device's plus a suffix). It counts as flicker when
    named so, or when it falls by more than FALL over the first decade, because the kit's resistor
    model names its 1/f and thermal body noise alike.
    """
    named = dict(vectors)
    if not vectors or vectors[0][0] != "frequency":
        raise SpiceError("the noise plot does not start with its frequency")
    if TOTAL not in named:
        raise SpiceError(f"the noise plot holds no {TOTAL}")
    frequency, total = vectors[0][1], named[TOTAL]
    decade = int(np.searchsorted(frequency, 10 * frequency[0] * (1 - 1e-9)))
    sources = [value for name, value in vectors
               if name.startswith("onoise_") and name.rsplit("_", 1)[0] in named
               and (name.endswith(FLICKER) or decade < len(frequency) and value[0] > FALL * value[decade])]
    if not sources:
        raise SpiceError("the noise plot holds no flicker source, so it was written without source curves")
    flicker = np.sqrt(sum(value ** 2 for value in sources))
    if not (np.all(np.isfinite(total)) and np.all(total > 0)):
        raise SpiceError("the total density is not a positive number at every point")
    if np.any(np.diff(frequency) <= 0):
        raise SpiceError("the frequency does not rise")
    if np.any(flicker > total * (1 + 1e-6)):
        raise SpiceError("the flicker sources exceed the total density")
    white = np.sqrt(np.clip(total ** 2 - flicker ** 2, 0, None))
    return [list(map(float, column)) for column in (frequency, total, flicker, white)]


def integrated(frequency, density):
    """Rms noise over the spectrum's span, integrating the density's square."""
    if len(frequency) < 2:
        raise SpiceError("fewer than two spectrum points")
    power = 0.0
    for k in range(1, len(frequency)):
        power += (frequency[k] - frequency[k - 1]) * (density[k] ** 2 + density[k - 1] ** 2) / 2
    return math.sqrt(power)


def write_spectrum(path, frequency, density, flicker, white, title):
    """Four columns under two '#' lines: frequency in Hz, then total, flicker and white in V/sqrt(Hz)."""
    lines = [f"# {title}", "# frequency_hz total_v_rthz flicker_v_rthz white_v_rthz"]
    lines += [f"{f:.6e} {d:.6e} {a:.6e} {b:.6e}" for f, d, a, b in zip(frequency, density, flicker, white)]
    path.write_text("\n".join(lines) + "\n")


def read_spectrum(path):
    """The four columns that write_spectrum leaves, as lists."""
    columns = [[], [], [], []]
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != 4:
            raise SpiceError(f"{path}:{number}: {len(values)} columns, expected 4")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SpiceError(f"{path}: fewer than two spectrum points")
    return columns
