"""Reading figures from ngspice's output."""

import re

LINE = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s*$")


class SpiceError(RuntimeError):
    """A simulation that failed or printed what was not expected."""


def check_log(text):
    """Fail on any error that ngspice reports, since it may carry on with a wrong circuit."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered \
                or "failed" in lowered and "meas" in lowered:
            raise SpiceError(f"ngspice: {line.strip()}")


def tagged(text, tag, expected):
    """Values of lines 'tag KEY VALUE' in order, each KEY once; fails unless exactly expected keys appear."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match[1] != tag:
            continue
        key, value = match[2], match[3]
        if key in found:
            raise SpiceError(f"{tag} {key} printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise SpiceError(f"{tag} {key}: unparsed value {value!r}") from None
    missing = [key for key in expected if key not in found]
    if missing:
        raise SpiceError(f"no {tag} for {', '.join(missing)}")
    extra = [key for key in found if key not in expected]
    if extra:
        raise SpiceError(f"unexpected {tag} for {', '.join(extra)}")
    return [found[key] for key in expected]
