"""Ring frequency of the front end at chosen codes and inputs, for the command benches."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fdsm import spiceout

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SETTLE_US = 15
PERIODS = 20

DECK = """Front end ring frequency
.include {header}
.include {netlist}
.include {root}/cells/fdsm_front.spice
.include {stdcells}

.param level=0.6 vdd={vdd}
Vdd vdd 0 {{vdd}}
Iref iref 0 1u
Vin source 0 {{level}}
Rsource source vin 10k
{bits}
Xfront vin iref d0 d1 d2 d3 d4 d5 rck vdd 0 fdsm_front

* RCK load: the toggle flop, held in reset
Xtoggle tq tqn rck tqn 0 vdd 0 sg13g2_dfrbp_1
Cw_rck rck 0 4f

.control
set num_threads=1
option method=gear reltol=1e-4
foreach value {levels}
  alterparam level=$value
  reset
  tran 5n {stop}u
  meas tran period trig v(rck) val={half} rise=1 td={settle}u targ v(rck) val={half} rise={last} td={settle}u
  let clk = {periods} / period / 1e6
  echo "f_clk $value $&clk"
end
.endc
.end
"""


def frequencies(code, levels, name):
    """Ring frequency in clocks at one code for each input level, from one ngspice run."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    bits = "\n".join(f"Vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))
    labels = [f"{level:.4f}" for level in levels]
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        stdcells=os.path.expandvars(STDCELLS), vdd=vdd, bits=bits, levels=" ".join(labels),
        stop=SETTLE_US + 1.0 * PERIODS + 1, half=vdd / 2, settle=SETTLE_US, periods=PERIODS,
        last=PERIODS + 1)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise spiceout.SpiceError(f"ngspice exited with {run.returncode} on {path}")
    spiceout.check_log(run.stdout + run.stderr)
    return spiceout.tagged(run.stdout, "f_clk", labels)
