"""Noise bench."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fdsm import spicerun, spiceout
from fdsm.noise import contributions, integrated, labels, read_raw, split, write_spectrum

import front

LEVEL = 0.6
LEVEL_STEP = 0.1
RAIL_STEP = 0.02
SETTLE_US = 6
PERIODS = 6
TOP = 8
BAND_HZ = (1.0, 1e3)
SPECTRUM_STOP_HZ = 1e5
COPIES = {"xu": "ring XMU copy of M2", "xdp": "ring XMDP diode", "xcn": "ring XMCN copy",
          "xdn": "ring XMDN diode", "xsp": "ring XMTP starvers", "xsn": "ring XMTN starvers"}
BLOCKS = {"xgm": "fdsm_gm", "xdac": "fdsm_dac", "xrail": "fdsm_softrail"}

# Shared front end at mid-scale, at the trimmed code
FRONT = """.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Iref iref 0 1u
Vin source 0 dc {level} ac 1
Rsource source vin 10k
{bits}
Xgm vin ix vgn vbp vdd 0 fdsm_gm
Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac
Xrail vrail vgn vbp vdd 0 fdsm_softrail

* Wire loads
Cw_vin vin 0 5f
Cw_ix ix 0 8f
Cw_vgn vgn 0 15f
Cw_vbp vbp 0 15f
Cw_vrail vrail 0 12f
"""

# Rail hold, open (1 TOhm) unless a case forces the rail
HOLD = """Vhold hold 0 0.7
Rhold hold vrail 1e12
"""

RING = """Noise bench ring slopes
.include {header}
.include {netlist}
""" + FRONT + HOLD + """
Vring vrail ring_rail 0
Xring ring_rail vgn p n 0 fdsm_ring

* Level shifter input devices on P and N
XLP 0 p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLN 0 n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_p p 0 3f
Cw_n n 0 3f

.ic v(xring.r0)=0

.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(p) v(vrail) i(Vring)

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
meas tran iring avg i(Vring) from=ta to=tb
meas tran tm when v(p)={half} rise={middle} td={settle}u
let fr = {periods}/(tb - ta)
let drift = 1e6*abs((tm - ta)/(tb - tm) - 1)
echo "case_f {name} $&fr"
echo "case_vrail {name} $&vr"
echo "case_iring {name} $&iring"
echo "case_drift {name} $&drift"
"""

# The ring's bias chain and starvers, copied device for device, with no ring stand-in on the rail.
# Each starver copy's drain follows half the rail, the middle of its node's swing at any corner.
CHAIN = """Noise bench small-signal sum
.include {header}
.include {netlist}
""" + FRONT + """{hold}
* Bench copy of the ring's bias chain: M2's eight segments, the PMOS diode, its PMOS copy and the NMOS diode
XUA bpr vgn u1 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUB u1 vgn u2 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUC u2 vgn u3 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUD u3 vgn u4 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUE u4 vgn u5 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUF u5 vgn u6 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUG u6 vgn u7 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XUH u7 vgn 0 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XDP bpr bpr vrail vrail sg13_lv_pmos w=24u l=2u ng=3
XCN bn bpr vrail vrail sg13_lv_pmos w=24u l=2u ng=3
XDN bn bn 0 0 sg13_lv_nmos w=1.8u l=8u ng=3

* Mid-swing drain level for the starver copies
Emid mid 0 vrail 0 0.5

* Bench copies of the three NMOS starvers, one per stage, so that their own noise averages as in the ring
Vsense3 mid sn3 0
XSN1 sn3 bn 0 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSN2 sn3 bn 0 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSN3 sn3 bn 0 0 sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Bench copies of the three PMOS starvers
Vpsense2 pdrain mid 0
XSP1 pdrain bpr vrail vrail sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSP2 pdrain bpr vrail vrail sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSP3 pdrain bpr vrail vrail sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Sensed starver currents as voltages, 1 V per A
Hn hn 0 Vsense3 1
Hp hp 0 Vpsense2 1

* Input-referred sum; the weights are noiseless bench levels set once the currents are known
Vwn wn 0 0
Vwp wp 0 0
Vwr wr 0 {weight_rail:.6e}
Bsum sum 0 V = v(wn)*v(hn) + v(wp)*v(hp) + v(wr)*v(vrail)
Rsum sum 0 1e9

* Relative change of the starvers' mean current
Vrn rn 0 0
Vrp rp 0 0
Brel rel 0 V = v(rn)*v(hn) + v(rp)*v(hp)
Rrel rel 0 1e9

* KLU breaks .noise
.option sparse

"""

# Operating points at the transient cases' input and rail
POINT = """alter Vin dc = {level}
alter Vhold dc = {rail:.6f}
alter @Rhold[resistance] = 1
op
let isn = abs(i(Vsense3))
let isp = abs(i(Vpsense2))
echo "point_n {name} $&isn"
echo "point_p {name} $&isp"
"""

CHAIN_OP = CHAIN + """.control
set num_threads=1
option method=gear reltol=1e-4

* Free rail at mid-scale
op
echo "free vrail $&v(vrail)"

{points}
.endc
.end
"""

NOISE = CHAIN + """.control
set num_threads=1
option method=gear reltol=1e-4

* Weight each starver copy by its own current
op
let isn = abs(i(Vsense3))
let isp = abs(i(Vpsense2))
let wn = {scale:.6e}/isn
let wp = {scale:.6e}/isp
let rn = 0.5/isn
let rp = 0.5/isp
echo "op_isn $&isn"
echo "op_isp $&isp"
echo "op_vrail $&v(vrail)"
alter Vwn dc = $&wn
alter Vwp dc = $&wp
alter Vrn dc = $&rn
alter Vrp dc = $&rp

* Check the summed gain from VIN, which must come out near 1
ac lin 1 10 10
let gain = mag(v(sum))
echo "sum gain $&gain"

* Write the summed spectrum with every source's own curve
* A summary point at every frequency keeps each source's curve in the plot.
noise v(sum) Vin dec 20 {start} {spectrum_stop} 1
setplot noise1
set filetype=binary
write sum_spectrum.raw

* Integrate the summed output over the band, by device
noise v(sum) Vin dec 20 {start} {stop} 100
print all > sum_devices.txt
echo "sum total $&onoise_total"

* Split it into the current path and the rail path
alter Vwr dc = 0
noise v(sum) Vin dec 20 {start} {stop}
echo "path current $&onoise_total"
alter Vwr dc = {weight_rail:.6e}
alter Vwn dc = 0
alter Vwp dc = 0
noise v(sum) Vin dec 20 {start} {stop}
echo "path rail $&onoise_total"

* Integrate the starvers' relative current, by device
noise v(rel) Vin dec 20 {start} {stop} 100
print all > rel_devices.txt
echo "rel total $&onoise_total"
.endc
.end
"""


def run(folder, name, deck):
    """Run one deck in the run folder and return its log, failing on any ngspice error."""
    print(f"noise: simulating {name}", flush=True)
    _, log = spicerun.simulate(folder, name, deck)
    return log


def ring_cases(folder, common):
    """Frequency, mean rail and ring draw of the running ring at two inputs and at two held rails."""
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
    names = [name for name, _, _ in cases]
    log = run(folder, "noise_ring", RING.format(cases="\n".join(script), **common))
    table = {key: dict(zip(names, spiceout.tagged(log, f"case_{key}", names)))
             for key in ("f", "vrail", "iring", "drift")}
    levels = {name: level for name, level, _ in cases}
    return table, levels


def copy_currents(folder, common, levels, rails):
    """Starver copy currents at each case's input and measured rail, and the free rail at mid-scale."""
    points = "\n".join(POINT.format(name=name, level=levels[name], rail=rails[name]) for name in levels)
    log = run(folder, "noise_chain", CHAIN_OP.format(hold=HOLD, weight_rail=0.0, points=points, **common))
    names = list(levels)
    nmos = dict(zip(names, spiceout.tagged(log, "point_n", names)))
    pmos = dict(zip(names, spiceout.tagged(log, "point_p", names)))
    free_rail = spiceout.tagged(log, "free", ["vrail"])[0]
    return nmos, pmos, free_rail


def slopes(freq, rail, nmos, pmos):
    """d(ln f)/d(ln I) at a fixed rail and d(ln f)/dVRAIL at fixed starver currents.

    Both pairs of cases move the starvers' mean current and the rail together, so the two partial slopes
    come from the two pairs at once.
    """
    def step(first, second):
        current = (math.log(nmos[second] / nmos[first]) + math.log(pmos[second] / pmos[first])) / 2
        return math.log(freq[second] / freq[first]), current, rail[second] - rail[first]

    free_f, free_i, free_v = step("free_low", "free_high")
    held_f, held_i, held_v = step("rail_low", "rail_high")
    determinant = free_i * held_v - held_i * free_v
    if not abs(determinant) > 1e-3 * abs(free_i * held_v):
        raise spiceout.SpiceError("the input and rail cases do not separate the current and the rail")
    per_current = (free_f * held_v - held_f * free_v) / determinant
    per_rail = (free_i * held_f - held_i * free_f) / determinant
    return per_current, per_rail, free_i / LEVEL_STEP


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

    # Trim first, so that the estimate is taken at the code that calibration picks
    code = front.trim_code()
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
                  level=LEVEL,
                  bits="\n".join(f"Vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)))
    print(f"noise: mid-scale {LEVEL} V behind 10 kOhm, trimmed code {code}")
    print(f"trim_code = {code}")

    # Measure the running ring with short transients
    table, levels = ring_cases(folder, common)
    freq, rail, draw = table["f"], table["vrail"], table["iring"]
    for name in levels:
        print(f"noise: {name:9s} f {freq[name] / 1e6:.4f} MHz, vrail {rail[name]:.4f} V, "
              f"ring draw {abs(draw[name]) * 1e6:.3f} uA")
    print(f"settle_ppm = {max(table['drift'].values()):.4g}")

    # Take the starver copies' currents at each case's input and rail
    nmos, pmos, free_rail = copy_currents(folder, common, levels, rail)
    for name in levels:
        print(f"noise: {name:9s} NMOS starvers {nmos[name] * 1e6:.4f} uA, PMOS starvers {pmos[name] * 1e6:.4f} uA")
    running_rail = (rail["free_low"] + rail["free_high"]) / 2
    print(f"noise: rail {free_rail:.4f} V at the bench's operating point, {running_rail:.4f} V with the ring running")

    # Derive the slopes
    dlnf_dvin = math.log(freq["free_high"] / freq["free_low"]) / LEVEL_STEP
    if not dlnf_dvin > 0:
        raise spiceout.SpiceError(f"ring frequency does not rise with the input (d(ln f)/dVIN = {dlnf_dvin})")
    dlnf_dvrail = math.log(freq["rail_high"] / freq["rail_low"]) / (rail["rail_high"] - rail["rail_low"])
    dlnf_dlni, dlnf_dvrail_fixed, dlni_dvin = slopes(freq, rail, nmos, pmos)
    print(f"dlnf_dvin = {dlnf_dvin:.5g}")
    print(f"dlnf_dvrail = {dlnf_dvrail:.5g}")
    print(f"dlnf_dvrail_fixed_i = {dlnf_dvrail_fixed:.5g}")
    print(f"dlni_dvin = {dlni_dvin:.5g}")
    print(f"dlnf_dlni = {dlnf_dlni:.5g}")
    print(f"rail_ratio = {abs(dlnf_dvrail / dlnf_dvin):.4g}")

    # Run the weighted sum through .noise
    weight_rail = dlnf_dvrail_fixed / dlnf_dvin
    deck = NOISE.format(hold="", weight_rail=weight_rail, scale=0.5 * dlnf_dlni / dlnf_dvin, start=BAND_HZ[0],
                        stop=BAND_HZ[1], spectrum_stop=SPECTRUM_STOP_HZ, **common)
    log = run(folder, "noise_sum", deck)
    gain, total = spiceout.tagged(log, "sum", ["gain", "total"])
    current_path, rail_path = spiceout.tagged(log, "path", ["current", "rail"])
    relative = spiceout.tagged(log, "rel", ["total"])[0]
    print(f"noise: summed gain from VIN {gain:.4f}, 1 when the slopes agree with the small-signal path")
    if abs(gain - 1) > 0.1:
        raise spiceout.SpiceError(f"summed gain from VIN is {gain:.4f}: slopes and operating point disagree")

    # Write the input-referred spectrum, whose band must integrate to the summed total
    frequency, density, flicker, white = split(read_raw(folder / "sum_spectrum.raw"))
    band = [k for k, value in enumerate(frequency) if value <= BAND_HZ[1] * (1 + 1e-9)]
    if abs(frequency[0] / BAND_HZ[0] - 1) > 1e-6 or abs(frequency[band[-1]] / BAND_HZ[1] - 1) > 1e-6:
        raise spiceout.SpiceError(f"spectrum does not hold the band's ends ({frequency[0]:.4g} and "
                                  f"{frequency[band[-1]]:.4g} Hz)")
    in_band = integrated(frequency[:len(band)], density[:len(band)])
    if abs(in_band / total - 1) > 0.01:
        raise spiceout.SpiceError(f"spectrum integrates to {in_band:.4g} V against the summed {total:.4g} V")
    write_spectrum(folder / "noise_spectrum.txt", frequency, density, flicker, white,
                   f"input-referred noise, .noise estimate at the DC operating point, {corner}, code {code}, "
                   f"{total * 1e6:.4g} uVrms from {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz")
    corner_hz = next((f for f, a, b in zip(frequency, flicker, white) if b >= a), None)
    print(f"noise: wrote noise_spectrum.txt, {len(frequency)} points to {frequency[-1]:g} Hz, "
          f"{density[0] * 1e6:.3f} uV/sqrt(Hz) at 1 Hz, white part {white[band[-1]] * 1e9:.1f} nV/sqrt(Hz) at 1 kHz, "
          + (f"flicker corner near {corner_hz:.3g} Hz" if corner_hz else "flicker above white throughout"))

    # Rank the devices and stacks
    names = labels(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), BLOCKS)
    shares = contributions(folder / "sum_devices.txt", names)
    listed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if abs(listed / total - 1) > 0.01:
        raise spiceout.SpiceError(f"device contributions sum to {listed:.4g} V against {total:.4g} V")
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:TOP]:
        print(f"noise: {COPIES.get(name, name):44s} {value * 1e6:8.2f} uVrms, "
              f"{100 * (value / total) ** 2:5.1f} % of the power")
    print(f"noise: starvers' mean current {relative * 1e6:.2f} ppm rms")

    print("noise: this is an estimate from .noise at the DC operating point, not a periodic noise analysis")
    print(f"current_path_uvrms = {current_path * 1e6:.4g}")
    print(f"rail_path_uvrms = {rail_path * 1e6:.4g}")
    print(f"starver_relative_ppm = {relative * 1e6:.4g}")
    print(f"sum_gain = {gain:.4g}")
    print(f"vin_noise_uvrms = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
