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

import front

LEVEL = 0.6
LEVEL_STEP = 0.1
RAIL_STEP = 0.02
SETTLE_US = 10
PERIODS = 10
TOP = 6
COPIES = {"xu": "ring XMU copy of M2", "xdp": "ring XMDP diode", "xcn": "ring XMCN copy",
          "xdn": "ring XMDN diode", "xsp": "ring XMTP copies", "xsn": "ring XMTN copies",
          "xrl": "ring load copy"}

# Shared front end at mid-scale, code 32 on the DAC pins
FRONT = """.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Iref iref 0 1u
Vin source 0 dc {level} ac 1
Rsource source vin 10k
{bits}
Xgm vin ix vgn vbp vdd 0 fdsm_gm
Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac
Xrail vrail vgn vbp vdd 0 fdsm_softrail

* Bench copy of one NMOS starver, drain held near the ring's mid-swing
Vdrain sdrain 0 0.35
Vsense sdrain sn 0
XSN sn vgn 0 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Wire loads
Cw_vin vin 0 5f
Cw_ix ix 0 8f
Cw_vgn vgn 0 15f
Cw_vbp vbp 0 15f
Cw_vrail vrail 0 12f
"""

RING = """Noise bench ring slopes
.include {header}
.include {netlist}
""" + FRONT + """
Vring vrail ring_rail 0
Xring ring_rail vgn p n 0 fdsm_ring

* Level shifter input devices on P and N
XLP 0 p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLN 0 n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_p p 0 3f
Cw_n n 0 3f

* Rail hold, open (1 TOhm) unless a case forces the rail
Vhold hold 0 0.7
Rhold hold vrail 1e12

.ic v(xring.r0)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(p) v(vrail) i(Vsense) i(Vring)

{cases}
.endc
.end
"""

CASE = """alter Vin dc = {level}
alter Vhold dc = {hold}
alter @Rhold[resistance] = {rhold}
tran 5n {stop}u 0 10n
meas tran ta when v(p)={half} rise=1 td={settle}u
meas tran tb when v(p)={half} rise={last} td={settle}u
meas tran vr avg v(vrail) from=ta to=tb
meas tran is avg i(Vsense) from=ta to=tb
meas tran iring avg i(Vring) from=ta to=tb
meas tran tm when v(p)={half} rise={middle} td={settle}u
let fr = {periods}/(tb - ta)
let drift = 1e6*abs((tm - ta)/(tb - tm) - 1)
echo "case_f {name} $&fr"
echo "case_vrail {name} $&vr"
echo "case_isense {name} $&is"
echo "case_iring {name} $&iring"
echo "case_drift {name} $&drift"
"""

CHAIN = """Noise bench small-signal sum
.include {header}
.include {netlist}
""" + FRONT + """
* Ring stand-in on the rail: a starver copy as wide as the ring's draw beyond its bias chain (all {ring_ua:.3f} uA)
XRL vrail vgn 0 0 sg13_lv_nmos w={load_w:.4f}u l=8u ng=1 ad={load_a:.4f}p as={load_a:.4f}p pd={load_p:.4f}u ps={load_p:.4f}u

* Bench copy of the ring's bias chain: M2's eight segments, the PMOS diode, its PMOS copy and the NMOS diode
XUA bpr vgn u1 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUB u1 vgn u2 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUC u2 vgn u3 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUD u3 vgn u4 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUE u4 vgn u5 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUF u5 vgn u6 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUG u6 vgn u7 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUH u7 vgn 0 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
Vchain vrail chain 0
XDP bpr bpr chain vrail sg13_lv_pmos w=24u l=2u ng=3
XCN bn bpr chain vrail sg13_lv_pmos w=24u l=2u ng=3
XDN bn bn 0 0 sg13_lv_nmos w=1.8u l=8u ng=3

* Bench copies of the three NMOS starvers, one per stage, so that their own noise averages as in the ring
Vdrain3 sdrain3 0 0.35
Vsense3 sdrain3 sn3 0
XSN1 sn3 bn 0 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSN2 sn3 bn 0 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSN3 sn3 bn 0 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Bench copies of the three PMOS starvers
Vpsense psource 0 0.35
Vpsense2 pdrain psource 0
XSP1 pdrain bpr vrail vrail sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSP2 pdrain bpr vrail vrail sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSP3 pdrain bpr vrail vrail sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Sensed starver currents as voltages, 1 V per A
Hn hn 0 Vsense3 1
Hp hp 0 Vpsense2 1
Hone one 0 Vsense 1

* Input-referred sum; the weights are noiseless bench levels set once the currents are known
Vwn wn 0 0
Vwp wp 0 0
Vwr wr 0 {weight_rail:.6e}
Vwrel wrel 0 0
Bsum sum 0 V = v(wn)*v(hn) + v(wp)*v(hp) + v(wr)*v(vrail)
Rsum sum 0 1e9
Brel rel 0 V = v(wrel)*v(one)
Rrel rel 0 1e9

* KLU breaks .noise
.option sparse

"""

NOISE = CHAIN + """.control
set num_threads=1
option method=gear reltol=1e-4

* Weight each starver copy by its own current
op
let isn = abs(i(Vsense3))
let isp = abs(i(Vpsense2))
let isone = abs(i(Vsense))
let wn = {scale:.6e}/isn
let wp = {scale:.6e}/isp
let wrel = 1/isone
echo "op_isn $&isn"
echo "op_isp $&isp"
echo "op_vrail $&v(vrail)"
alter Vwn dc = $&wn
alter Vwp dc = $&wp
alter Vwrel dc = $&wrel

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

* Integrate the relative current of the NMOS starver copy, by device
noise v(rel) Vin dec 20 1 1k 100
print all > rel_devices.txt
echo "rel total $&onoise_total"
.endc
.end
"""

CHAIN_OP = CHAIN + """.control
set num_threads=1
option method=gear reltol=1e-4
op
echo "chain_ua $&i(Vchain)"
.endc
.end
"""


def run(folder, name, deck):
    """Run one deck in the run folder and return its log, failing on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise spiceout.SpiceError(f"ngspice exited with {result.returncode} on {path}")
    spiceout.check_log(log)
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # Trim first, so that the estimate is taken at the code that calibration picks
    code = front.trim_code()
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
                  level=LEVEL,
                  bits="\n".join(f"Vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)))
    print(f"noise: mid-scale {LEVEL} V behind 10 kOhm, trimmed code {code}")
    print(f"trim_code = {code}")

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
    sense = dict(zip(labels, spiceout.tagged(log, "case_isense", labels)))
    draw = dict(zip(labels, spiceout.tagged(log, "case_iring", labels)))
    for name in labels:
        print(f"noise: {name:9s} f {freq[name] / 1e6:.4f} MHz, vrail {rail[name]:.4f} V, "
              f"starver {abs(sense[name]) * 1e6:.4f} uA")

    drift = dict(zip(labels, spiceout.tagged(log, "case_drift", labels)))
    print(f"settle_ppm = {max(drift.values()):.4g}")

    # Derive the slopes; the current slope at a fixed rail takes out the rail's own move with the input
    dlnf_dvin = math.log(freq["free_high"] / freq["free_low"]) / LEVEL_STEP
    dlnf_dvrail = math.log(freq["rail_high"] / freq["rail_low"]) / (rail["rail_high"] - rail["rail_low"])
    dvrail_dvin = (rail["free_high"] - rail["free_low"]) / LEVEL_STEP
    dlni_dvin = math.log(sense["free_high"] / sense["free_low"]) / LEVEL_STEP
    dlnf_dlni = (dlnf_dvin - dlnf_dvrail * dvrail_dvin) / dlni_dvin
    rail_ratio = dlnf_dvrail / dlnf_dvin
    if not dlnf_dvin > 0:
        raise spiceout.SpiceError(f"ring frequency does not rise with the input (d(ln f)/dVIN = {dlnf_dvin})")
    print(f"dlnf_dvin = {dlnf_dvin:.5g}")
    print(f"dlnf_dvrail = {dlnf_dvrail:.5g}")
    print(f"dlnf_dlni = {dlnf_dlni:.5g}")
    print(f"rail_ratio = {abs(rail_ratio):.4g}")

    # Size the ring stand-in from the running ring's draw
    ring_ua = abs(draw["free_low"] + draw["free_high"]) / 2 * 1e6
    starver_ua = abs(sense["free_low"] + sense["free_high"]) / 2 * 1e6
    print(f"noise: the running ring draws {ring_ua:.3f} uA")

    # Load the rail with what the ring draws beyond its bias chain, which the bench copies itself
    sizes = dict(load_w=0.6, load_a=0.204, load_p=1.88)
    chain_log = run(folder, "noise_chain", CHAIN_OP.format(ring_ua=ring_ua, weight_rail=rail_ratio, scale=1.0,
                                                           **sizes, **common))
    match = re.search(r"^chain_ua\s+(\S+)", chain_log, re.MULTILINE)
    if not match:
        raise spiceout.SpiceError("noise_chain printed no chain current")
    chain_ua = abs(float(match[1])) * 1e6
    switching_ua = ring_ua - chain_ua
    if not switching_ua > 0:
        raise spiceout.SpiceError(f"the ring draws {ring_ua:.3f} uA, less than its bias chain's {chain_ua:.3f} uA")
    load_w = 0.6 * switching_ua / starver_ua
    print(f"noise: bias chain {chain_ua:.3f} uA, switching draw {switching_ua:.3f} uA, {switching_ua / starver_ua:.2f} starver currents")

    # Run the weighted sum through .noise
    deck = NOISE.format(ring_ua=ring_ua, load_w=load_w, load_a=0.34 * load_w, load_p=2 * load_w + 0.68,
                        weight_rail=rail_ratio, scale=0.5 * dlnf_dlni / dlnf_dvin, **common)
    log = run(folder, "noise_sum", deck)
    gain, total = spiceout.tagged(log, "sum", ["gain", "total"])
    current_path, rail_path = spiceout.tagged(log, "path", ["current", "rail"])
    relative = spiceout.tagged(log, "rel", ["total"])[0]
    print(f"noise: summed gain from VIN {gain:.4f}, 1 when the slopes agree with the small-signal path")
    if abs(gain - 1) > 0.1:
        raise spiceout.SpiceError(f"summed gain from VIN is {gain:.4f}: slopes and operating point disagree")

    # Rank the devices and stacks
    shares = contributions(folder / "sum_devices.txt")
    listed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if abs(listed / total - 1) > 0.01:
        raise spiceout.SpiceError(f"device contributions sum to {listed:.4g} V against {total:.4g} V")
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:TOP]:
        print(f"noise: {COPIES.get(name, name):22s} {value * 1e6:8.2f} uVrms, {100 * (value / total) ** 2:5.1f} % of the power")
    own = contributions(folder / "rel_devices.txt")
    pair = math.sqrt(sum(value ** 2 for name, value in own.items() if name in ("xgm.xs.xm2", "xsn")))
    print(f"noise: NMOS starver copy {relative * 1e6:.2f} ppm rms in all, M2 with the copy {pair * 1e6:.2f} ppm")

    print("noise: this is an estimate from .noise at the DC operating point, not a periodic noise analysis")
    print(f"current_path_uvrms = {current_path * 1e6:.4g}")
    print(f"rail_path_uvrms = {rail_path * 1e6:.4g}")
    print(f"starver_relative_ppm = {relative * 1e6:.4g}")
    print(f"m2_starver_ppm = {pair * 1e6:.4g}")
    print(f"sum_gain = {gain:.4g}")
    print(f"vin_noise_uvrms = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
