"""Loop margins of the FVF and the soft rail"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fdsm import spicerun, spiceout

import front

DECKS = {"loop_ac": ["phase_margin_deg"], "loop_rail": ["rail_phase_margin_deg"]}
PARENTS = {"fdsm_front", "fdsm_core"}
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def prepare(deck, header, netlist, vdd):
    """The block deck with the run's models, cells and kit cells in place of its own includes."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+\S*cells/(\w+)\.spice", line.strip(), re.IGNORECASE)
        if match and match[1] not in PARENTS:
            continue
        if match:
            line = f".include {ROOT}/cells/{match[1]}.spice"
        body.append(line)
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    stdcells = os.path.expandvars(STDCELLS)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n.include {stdcells}\n.param vdd={vdd}\n{text}\n"


def halves(netlist, folder):
    """The transconductor's schematic halves, when the run's netlist has only the drawn block."""
    if re.search(r"^\.subckt\s+fdsm_gm_follower\b", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE):
        return ""
    text = (ROOT / "cells" / "fdsm_gm.spice").read_text()
    found = re.findall(r"^(\.subckt\s+(?:fdsm_gm_follower|fdsm_gm_shunt)\b.*?^\.ends\b.*?)$", text,
                       re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if len(found) != 2:
        raise spiceout.SpiceError("cells/fdsm_gm.spice lacks its follower and shunt halves")
    path = folder / "gm_halves.spice"
    path.write_text("\n".join(found) + "\n")
    print("loop: the FVF loop is opened between the schematic halves of fdsm_gm, because the drawn block "
          "cannot be opened; the rest of the deck is the run's netlist")
    return f".include {path}\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    failed = []

    # Trim first, so that the rail loop runs at the code that calibration picks
    code = front.trim_code()
    print(f"trim_code = {code}")
    bits = " ".join(f"bit{bit}={code >> bit & 1}" for bit in range(6))

    for name, required in DECKS.items():
        deck = prepare(ROOT / "benches" / f"{name}.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
        if name == "loop_ac":
            title, rest = deck.split("\n", 1)
            deck = f"{title}\n{halves(os.environ['SIGNOFF_NETLIST'], folder)}{rest}"
        else:
            default = ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1"
            if default not in deck:
                raise spiceout.SpiceError(f"{name} lacks its code parameters")
            deck = deck.replace(default, f".param {bits}")
        print(f"loop: running {name}", flush=True)
        try:
            stdout, _ = spicerun.simulate(folder, name, deck)
        except spiceout.SpiceError as error:
            print(f"loop: {name}: {error}")
            failed.append(name)
            continue

        # Pass every figure on, and insist on the ones that rows read
        seen = set()
        for line in stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                print(f"{match[1]} = {match[2]}")
                seen.add(match[1])
        missing = [figure for figure in required if figure not in seen]
        if missing:
            print(f"loop: {name} printed no {', '.join(missing)}")
            failed.append(name)
    if failed:
        sys.exit(f"loop: {', '.join(failed)} failed")


if __name__ == "__main__":
    main()
