"""Device shares of a .noise run."""

import math
import re
from pathlib import Path

from .spiceout import SpiceError

DEVICE = re.compile(r"^onoise_total_n\.(\S+?)\.n\w+ = (\S+)$")


def contributions(path):
    """Integrated rms noise of each device or stack, from a noise summary printed by 'print all'."""
    devices = {}
    for line in path.read_text().splitlines():
        match = DEVICE.match(line.strip())
        if match and not re.search(r"_(flicker|id\w*|ib\w*|ig\w*|r\w+)$", match[0].split(" = ")[0]):
            devices[match[1]] = float(match[2])
    if not devices:
        raise SpiceError(f"no device noise in {path}")
    stems = {}
    for name in devices:
        stems.setdefault(name[:-1], []).append(name)
    groups = {}
    for name, value in devices.items():
        siblings = stems[name[:-1]]
        key = name[:-1] if len(siblings) > 1 and name[-1] in "abcdefghij123" else name
        groups[key] = groups.get(key, 0.0) + value ** 2
    return {key: math.sqrt(value) for key, value in groups.items()}
