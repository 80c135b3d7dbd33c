"""Long transistor record of the converter."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fdsm import modelfit, record, sndr, spiceout

import front

CENTRE = 0.6
AMPLITUDE = 0.3 * 10 ** (-1 / 20)
TONE_HZ = 250.0
# clocks before the record: reset, then the ring and the rail settling on the sine's first value
RESET_CLOCKS = 16
LEAD_CLOCKS = 48

DECK = """Long record: whole converter at a fixed code with a -1 dBFS sine
.include {header}
.include {netlist}
.include {root}/cells/fdsm_core.spice
.include {stdcells}

Vdd vdd 0 {vdd}
Iref iref 0 1u
{bits}

* clock with 1 ns edges, rising at (n + 0.5) us, through the driver's resistance
Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source clk 1k
Vreset reset_source 0 pwl(0 0 {release}u 0 {release_end}u {vdd})
Rreset reset_source rst_n 1k

* sine that starts at the record's first clock, behind the source resistance
Vin source 0 sin({centre} {amplitude} {tone_hz} {start}u)
Rsource source vin 10k

Xcore vin iref clk rst_n d0 d1 d2 d3 d4 d5 bs vdd 0 fdsm_core

Cw_vin vin 0 10f
Cw_iref iref 0 10f
Cw_clk clk 0 5f
Cw_rst rst_n 0 5f
Cw_bs bs 0 5f

.ic v(xcore.xfront.xring.r0)=0

.control
set num_threads=1
* The whole-circuit deck's settings, because the figure is a count
option klu method=gear maxord=2 reltol=1e-3 chgtol=1e-16 xtrtol=3 abstol=1e-11 vntol=1e-5 gmin=1e-11
save v(bs)
echo "progress: transient to {stop} us"
tran 1u {stop}u
linearize v(bs)
wrdata bits.dat v(bs)
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    clocks = int(os.environ.get("LONG_CLOCKS", str(sndr.minimum_samples())))
    if clocks < sndr.minimum_samples():
        raise ValueError(f"{clocks} clocks is below the SNDR measurement's minimum of {sndr.minimum_samples()}")

    # Trim, then hold the code for the whole record
    code = front.trim_code()
    cycles = modelfit.coherent_cycles(clocks, TONE_HZ, 1e6)
    start = RESET_CLOCKS + LEAD_CLOCKS
    stop = start + clocks + 1
    print(f"long: code {code}, {clocks} clocks of a {cycles * 1e6 / clocks:.3f} Hz sine, transient to {stop} us",
          flush=True)

    # Write and run the deck
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        stdcells=os.path.expandvars(front.STDCELLS), vdd=vdd,
        bits="\n".join(f"Vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)),
        release=RESET_CLOCKS - 0.3, release_end=RESET_CLOCKS - 0.299, centre=CENTRE, amplitude=f"{AMPLITUDE:.6f}",
        tone_hz=f"{cycles * 1e6 / clocks:.9g}", start=start, stop=stop)
    path = folder / "long.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "long.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spiceout.SpiceError(f"ngspice exited with {result.returncode} on {path}")
    spiceout.check_log(result.stdout + result.stderr)

    # Sample BS half a clock after each rising edge, at whole microseconds
    data = np.loadtxt(folder / "bits.dat")
    times, levels = data[:, 0], data[:, 1]
    index = np.rint(times * 1e6).astype(int)
    if np.any(np.abs(times * 1e6 - index) > 1e-3):
        raise spiceout.SpiceError("the linearized record is not on whole microseconds")
    taken = (index > start) & (index <= start + clocks)
    bits = (levels[taken] > vdd / 2).astype(np.uint8)
    if bits.size != clocks:
        raise spiceout.SpiceError(f"the record holds {bits.size} clocks, not {clocks}")
    record.write(folder / "long_bits.txt", record.Record(1e6, bits))

    value, tone_hz = sndr.sndr_db(record.Record(1e6, bits))
    print(f"long: tone at {tone_hz:.2f} Hz, density {bits.mean():.4f}, from the schematic or extracted transistors")
    print(f"long_sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
