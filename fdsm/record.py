"""Bitstream records."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_HZ = 1.0e6


class RecordError(ValueError):
    """A bitstream record that cannot be measured."""


@dataclass
class Record:
    clock_hz: float
    bits: np.ndarray


def check(record, clock_hz=CLOCK_HZ):
    bits = np.asarray(record.bits)
    if bits.size == 0:
        raise RecordError("the record holds no samples")
    if not np.all((bits == 0) | (bits == 1)):
        raise RecordError("the record holds values other than 0 and 1")
    if abs(record.clock_hz - clock_hz) > 1e-6 * clock_hz:
        raise RecordError(f"the record was taken at {record.clock_hz:g} Hz, not at {clock_hz:g} Hz")
    return bits.astype(np.int8)


def read(path):
    """Read a record: 'clock_hz = F' and 'samples = N' lines, then the bits as 0 and 1 characters."""
    header, bits = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if "=" in line:
            key, _, value = line.partition("=")
            key = key.strip()
            if key not in ("clock_hz", "samples"):
                raise RecordError(f"{path}:{number}: unknown header key {key!r}")
            try:
                header[key] = float(value)
            except ValueError:
                raise RecordError(f"{path}:{number}: {key} is not a number: {value.strip()!r}") from None
            continue
        if set(line) - {"0", "1"}:
            raise RecordError(f"{path}:{number}: a bit line holds characters other than 0 and 1")
        bits.extend(int(char) for char in line)
    for key in ("clock_hz", "samples"):
        if key not in header:
            raise RecordError(f"{path}: the header has no {key}")
    if len(bits) != int(header["samples"]):
        raise RecordError(f"{path}: the header promises {int(header['samples'])} samples, the record holds {len(bits)}")
    return Record(header["clock_hz"], np.array(bits, dtype=np.int8))


def write(path, record, line_length=64):
    bits = "".join(str(int(bit)) for bit in record.bits)
    lines = [f"clock_hz = {record.clock_hz:.0f}", f"samples = {len(bits)}"]
    lines += [bits[start:start + line_length] for start in range(0, len(bits), line_length)]
    Path(path).write_text("\n".join(lines) + "\n")
