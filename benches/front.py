"""Ring frequency of the front end at chosen codes and inputs, for the command benches."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fdsm import spicerun, spiceout

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Trim decisions need only a few tenths of a percent, so the trim deck takes loose Newton tolerances and
# keeps the truncation error tight (trtol=1). At code 0, ss_cold, its ring period was 0.854275 us against
# 0.854191 us with the level settings (0.010%). The default abstol of 1 pA stopped it at ss_cold with
# "timestep too small" at IREF during a ring edge, and 10 pA lets Newton converge there.
# Input levels need tens of ppm, and the loose settings moved single periods by about 1e-4, so the levels
# keep reltol=1e-4.
TRIM = {"options": "klu method=gear reltol=1e-3 trtol=1 abstol=1e-11 vntol=1e-5 chgtol=1e-16",
        "first_us": 5.0, "settle_us": 0.0, "periods": 4}
# Each level waits 8 us, because 4 us left the window at 0.9 V 0.2% short of settled at ff_hot after the
# step from 0.3 V.
LEVELS = {"options": "klu method=gear reltol=1e-4 chgtol=1e-16", "first_us": 8.0, "settle_us": 8.0, "periods": 4}
# longest ring period the windows allow for is PERIOD_US * periods / (periods + 1), unless the settings give
# their own period_us
PERIOD_US = 1.05
# largest difference between the two halves of a window that counts as settled
SETTLED = 1e-3

DECK = """Front end ring frequency
.include {header}
.include {netlist}
.include {root}/cells/fdsm_front.spice
.include {stdcells}

Vdd vdd 0 {vdd}
Iref iref 0 1u
Vin source 0 pwl({steps})
Rsource source vin 10k
{bits}
Xfront vin iref d0 d1 d2 d3 d4 d5 rck vdd 0 fdsm_front

* RCK load: the toggle flop, held in reset
Xtoggle tq tqn rck tqn 0 vdd 0 sg13g2_dfrbp_1
Cw_rck rck 0 4f
Cw_vin vin 0 10f
Cw_iref iref 0 10f

* start the ring away from its balance point
.ic v(xfront.xring.r0)=0

.control
set num_threads=1
option {options}
tran 20n {stop}u
{measures}
.endc
.end
"""

MEASURE = """meas tran first{index} trig v(rck) val={half} rise=1 td={start}u targ v(rck) val={half} rise={middle} td={start}u
meas tran second{index} trig v(rck) val={half} rise={middle} td={start}u targ v(rck) val={half} rise={last} td={start}u
let clk{index} = {periods} / (first{index} + second{index}) / 1e6
let drift{index} = abs(first{index} / second{index} - 1)
echo "f_clk {label} $&clk{index}"
echo "f_drift {label} $&drift{index}"
"""


def frequencies(code, levels, name, settings=LEVELS):
    """Ring frequency in clocks at one code for each input level, in one transient that steps the input."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    bits = "\n".join(f"Vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))

    # Hold each level for its settling and its window
    period_us = settings.get("period_us", PERIOD_US)
    starts, steps, measures, labels = [], [], [], []
    time = 0.0
    for index, level in enumerate(levels):
        begin = time
        start = begin + (settings["first_us"] if index == 0 else settings["settle_us"])
        time = start + settings["periods"] * period_us
        steps += [f"{begin + (0.01 if index else 0):.3f}u {level}", f"{time:.3f}u {level}"]
        label = f"{level:.4f}"
        labels.append(label)
        measures.append(MEASURE.format(index=index, half=vdd / 2, start=f"{start:.3f}", last=settings["periods"] + 1,
                                       middle=settings["periods"] // 2 + 1, periods=settings["periods"], label=label))
        starts.append(start)

    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        stdcells=os.path.expandvars(STDCELLS), vdd=vdd, bits=bits, steps=" ".join(steps),
        options=settings["options"], stop=f"{time + 0.5:.3f}", measures="\n".join(measures))
    print(f"front: simulating code {code} at {len(levels)} input level(s) ({name})", flush=True)
    stdout, _ = spicerun.simulate(folder, name, deck)

    # Refuse a window whose two halves disagree, because the ring or its loops were still moving
    for label, drift in zip(labels, spiceout.tagged(stdout, "f_drift", labels)):
        if not drift < SETTLED:
            raise spiceout.SpiceError(f"{name}: the ring at {label} V has not settled (halves differ by {drift:.2e})")
    return spiceout.tagged(stdout, "f_clk", labels)


def trim_code():
    """The code that the engine's rule finds at mid-scale."""
    from fdsm import trim
    code, _ = trim.search(lambda code: frequencies(code, [0.6], f"trim{code}", TRIM)[0])
    return code
