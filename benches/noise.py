"""Noise bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fdsm import spiceout
from fdsm.noise import contributions
from front import trim_code

LEVEL = 0.6
LEVEL_STEP = 0.1
RAIL_STEP = 0.02
SETTLE_US = 12
PERIODS = 10
SETTLED = 1e-3
TOP = 8

# Share of each starver kind in the period: both edges trip at one voltage near mid-rail
EDGE_SHARE = 0.5

FRONT = """.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Iref iref 0 1u
Vin source 0 dc {level} ac 1
Rsource source vin 10k
{bits}
Xgm vin ix vgn vbp vdd 0 fdsm_gm
Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac
Xrail vrail vgn vbp vdd 0 fdsm_softrail
Xls p n rck vdd 0 fdsm_ls

* Wire loads
Cw_vin vin 0 10f
Cw_iref iref 0 10f
Cw_ix ix 0 8f
Cw_vgn vgn 0 15f
Cw_vbp vbp 0 15f
Cw_vrail vrail 0 12f
Cw_p p 0 3f
Cw_n n 0 3f
Cw_rck rck 0 4f
"""

RING = """Noise bench ring slopes
.include {header}
.include {netlist}
""" + FRONT + """
Xring vrail vgn p n 0 fdsm_ring

* Rail hold, open (1 TOhm) unless a case forces the rail
Vhold hold 0 0.7
Rhold hold vrail 1e12

.ic v(xring.r0)=0

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16
save v(p) v(vrail)

{cases}
.endc
.end
"""

CASE = """alter Vin dc = {level}
alter Vhold dc = {hold}
alter @Rhold[resistance] = {rhold}
tran 5n {stop}u 0 10n
meas tran ta when v(p)={half} rise=1 td={settle}u
meas tran tm when v(p)={half} rise={middle} td={settle}u
meas tran tb when v(p)={half} rise={last} td={settle}u
meas tran vr avg v(vrail) from=ta to=tb
let fr = {periods}/(tb - ta)
let drift = abs((tm - ta)/(tb - tm) - 1)
echo "case_f {name} $&fr"
echo "case_vrail {name} $&vr"
echo "case_drift {name} $&drift"
"""

# The ring is held with R0 low, so it sits in one state of its cycle with every trip inverter at a rail.
# Its bias lines, the rail and every copy then carry their converting currents, and .noise sees them.
NOISE = """Noise bench small-signal sum
.include {header}
.include {netlist}
""" + FRONT + """
{held}
Xring vrail vgn p n 0 r0 vbn vbpr fdsm_ring_held
Vr0 r0 0 0

* Starver replicas on the ring's own bias lines, drains at the dump levels of the held ring
{replicas}
Vsn hsn 0 0.4
Vsp hsp 0 0.4

* Sensed replica currents as voltages, 1 V per A
Hn hn 0 Vsn 1
Hp hp 0 Vsp 1

* Input-referred sum; the weights are noiseless bench levels set from the operating point
Vwn wn 0 0
Vwp wp 0 0
Vwr wr 0 {weight_rail:.6e}
Bsum sum 0 V = (v(wn)*v(hn) + v(wp)*v(hp) + v(wr)*v(vrail)) / {dlnf_dvin:.6e}
Rsum sum 0 1e9

* KLU breaks .noise
.option sparse

.control
set num_threads=1
option method=gear reltol=1e-4

* Hold the replica drains where the ring's dumped starvers sit
op
let dump_n = v(xring.sn0)
let dump_p = v(xring.sp1)
echo "op_dump_n $&dump_n"
echo "op_dump_p $&dump_p"
echo "op_vrail $&v(vrail)"
alter Vsn dc = $&dump_n
alter Vsp dc = $&dump_p

* Weight each kind by its share of the period and its own current
op
let wn = {share:.4f}/i(Vsn)
let wp = {share:.4f}/i(Vsp)
let isn = abs(i(Vsn))/3
let isp = abs(i(Vsp))/3
echo "op_isn $&isn"
echo "op_isp $&isp"
echo "op_vbn $&v(vbn)"
echo "op_vbpr $&v(vbpr)"
alter Vwn dc = $&wn
alter Vwp dc = $&wp

* Check the summed gain from VIN, which must come out near 1
ac lin 1 10 10
let gain = mag(v(sum))
echo "sum gain $&gain"

* Integrate the summed output over 1 Hz to 1 kHz, by device
noise v(sum) Vin dec 20 1 1k 100
print all > sum_devices.txt
echo "sum total $&onoise_total"

* Split it into the current path and the rail path
alter Vwr dc = 0
noise v(sum) Vin dec 20 1 1k
echo "path current $&onoise_total"
alter Vwr dc = {weight_rail:.6e}
alter Vwn dc = 0
alter Vwp dc = 0
noise v(sum) Vin dec 20 1 1k
echo "path rail $&onoise_total"
.endc
.end
"""

DEVICE = re.compile(r"^(X\S+)\s+(.*)$", re.IGNORECASE)


def run(folder, name, deck):
    """Run one deck in the run folder and return its log, failing on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"noise: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise spiceout.SpiceError(f"ngspice exited with {result.returncode} on {path}")
    spiceout.check_log(log)
    return log


def ring_subckt(netlist):
    """The ring's subcircuit body, with its port line, from the netlist that the run simulates."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+fdsm_ring\s+([^\n]*)\n(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise spiceout.SpiceError(f"no fdsm_ring subcircuit in {netlist}")
    return match[1].split(), match[2]


def held_ring(ports, body):
    """The same ring with R0 and its two bias lines brought out as ports, so that the bench can hold it."""
    names = [port.upper() for port in ports]
    if names != ["VRAIL", "VGN", "P", "N", "VSS"]:
        raise spiceout.SpiceError(f"fdsm_ring has ports {ports}, not VRAIL VGN P N VSS")
    return f".subckt fdsm_ring_held VRAIL VGN P N VSS R0 VBN VBPR\n{body}.ends fdsm_ring_held\n"


def replicas(body, drain, kind, copies=3):
    """Copies of stage 0's starver stack whose drain is the node drain (SN0 or SP0), hung on the bench."""
    lines = [line for line in body.splitlines() if DEVICE.match(line.strip())]
    stack = []
    for line in lines:
        name, rest = DEVICE.match(line.strip()).groups()
        nodes = rest.split()[:4]
        if any(node.upper() == drain or node.upper().startswith(drain + "_") for node in nodes[:1] + nodes[2:3]):
            stack.append((name, rest))
    if not stack:
        raise spiceout.SpiceError(f"no starver stack on {drain} in fdsm_ring")
    out = []
    for copy in range(copies):
        for name, rest in stack:
            fields = rest.split()
            mapped = []
            for node in fields[:4]:
                upper = node.upper()
                if upper == drain:
                    mapped.append(f"hs{kind}")
                elif upper.startswith(drain + "_"):
                    mapped.append(f"r{kind}{copy}_{upper[len(drain) + 1:]}")
                elif upper in ("VBN", "VBPR", "VRAIL"):
                    mapped.append(upper.lower())
                elif upper == "VSS":
                    mapped.append("0")
                else:
                    raise spiceout.SpiceError(f"starver device {name} reaches node {node}")
            out.append(" ".join([f"XR{kind.upper()}{copy}{name[1:]}"] + mapped + fields[4:]))
    print(f"noise: {copies} replicas of the {len(stack)}-device starver stack on {drain}")
    return "\n".join(out)


def group(name):
    """Stack or array that a device belongs to: its path and its name less the trailing segment letters."""
    path, _, device = name.rpartition(".")
    stem = re.sub(r"(\d*[a-h]?\d*)$", "", device) or device
    return f"{path}.{stem}" if path else stem


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # Find the code that calibration picks at this corner
    code = trim_code()
    print(f"noise: trimmed code {code}, mid-scale {LEVEL} V behind 10 kOhm")
    print(f"trim_code = {code}")
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
                  level=LEVEL,
                  bits="\n".join(f"Vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)))

    # Measure the ring's slopes with short transients
    low, high = LEVEL - LEVEL_STEP / 2, LEVEL + LEVEL_STEP / 2
    cases = [("free_low", low, None), ("free_high", high, None),
             ("rail_low", LEVEL, -RAIL_STEP / 2), ("rail_high", LEVEL, RAIL_STEP / 2)]
    script = []
    for name, level, offset in cases:
        held = offset is not None
        script.append(CASE.format(
            name=name, level=level, hold=f"$vhold_{name}" if held else 0.7, rhold=1 if held else 1e12,
            stop=SETTLE_US + PERIODS + 2, half=0.35, settle=SETTLE_US, last=PERIODS + 1, periods=PERIODS,
            middle=PERIODS // 2 + 1))
        if name == "free_low":
            script.append("set rail_first = \"$&vr\"")
        if name == "free_high":
            # Keep the hold levels as variables, because vectors vanish with the next analysis's plot
            for other, _, shift in cases[2:]:
                script += [f"let hold = ($rail_first + vr)/2 + ({shift})", f"set vhold_{other} = \"$&hold\""]
    labels = [name for name, _, _ in cases]
    log = run(folder, "noise_ring", RING.format(cases="\n".join(script), **common))
    freq = dict(zip(labels, spiceout.tagged(log, "case_f", labels)))
    rail = dict(zip(labels, spiceout.tagged(log, "case_vrail", labels)))
    drift = dict(zip(labels, spiceout.tagged(log, "case_drift", labels)))
    for name in labels:
        print(f"noise: {name:9s} f {freq[name] / 1e6:.4f} MHz, vrail {rail[name]:.4f} V, drift {drift[name]:.2e}")
        if not drift[name] < SETTLED:
            raise spiceout.SpiceError(f"the ring in case {name} has not settled (halves differ by {drift[name]:.2e})")

    # Derive the slopes
    dlnf_dvin = math.log(freq["free_high"] / freq["free_low"]) / LEVEL_STEP
    dlnf_dvrail = math.log(freq["rail_high"] / freq["rail_low"]) / (rail["rail_high"] - rail["rail_low"])
    if not dlnf_dvin > 0:
        raise spiceout.SpiceError(f"ring frequency does not rise with the input (d(ln f)/dVIN = {dlnf_dvin})")
    print(f"dlnf_dvin = {dlnf_dvin:.5g}")
    print(f"dlnf_dvrail = {dlnf_dvrail:.5g}")
    print(f"rail_ratio = {abs(dlnf_dvrail / dlnf_dvin):.4g}")

    # Run the weighted sum through .noise on the held ring
    ports, body = ring_subckt(common["netlist"])
    deck = NOISE.format(held=held_ring(ports, body),
                        replicas=replicas(body, "SN0", "n") + "\n" + replicas(body, "SP0", "p"),
                        weight_rail=dlnf_dvrail, dlnf_dvin=dlnf_dvin, share=EDGE_SHARE, **common)
    log = run(folder, "noise_sum", deck)
    gain, total = spiceout.tagged(log, "sum", ["gain", "total"])
    current_path, rail_path = spiceout.tagged(log, "path", ["current", "rail"])
    print(f"noise: summed gain from VIN {gain:.4f}, 1 when the slopes agree with the small-signal path")
    if abs(gain - 1) > 0.1:
        raise spiceout.SpiceError(f"summed gain from VIN is {gain:.4f}: slopes and operating point disagree")

    # Rank the devices by stack
    shares = contributions(folder / "sum_devices.txt")
    listed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if abs(listed / total - 1) > 0.01:
        raise spiceout.SpiceError(f"device contributions sum to {listed:.4g} V against {total:.4g} V")
    groups = {}
    for name, value in shares.items():
        groups[group(name)] = groups.get(group(name), 0.0) + value ** 2
    for name, power in sorted(groups.items(), key=lambda item: -item[1])[:TOP]:
        print(f"noise: {name:24s} {math.sqrt(power) * 1e6:8.2f} uVrms, {100 * power / total ** 2:5.1f} % of the power")

    print("noise: this is an estimate from .noise at the held ring's operating point, not a periodic noise analysis")
    print(f"current_path_uvrms = {current_path * 1e6:.4g}")
    print(f"rail_path_uvrms = {rail_path * 1e6:.4g}")
    print(f"sum_gain = {gain:.4g}")
    print(f"vin_noise_uvrms = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
