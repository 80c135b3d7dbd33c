"""Flow bench: the calibration engine through the stock OpenROAD flow."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow/fdsm_cal"
PLATFORM = "ihp-sg13g2"
FLOW_CORES = 2
# The flow's extraction rules have one corner, so the slow and fast corners scale them by the spread of
# the kit's max and min rules about their nominal (+11% and -12% of this block's capacitance).
RC_FACTORS = {"slow": 1.11, "fast": 0.88}
# The kit's rules give about 2.4 times the flow's capacitance on this block, so both parasitic sets are
# timed and the worse slack is reported.
KIT_RULES = "ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.{}.magic.rules"
SOURCES = ("flow", "kit")
SLACK = re.compile(r"^slack: (setup|hold) (slow|fast) (flow|kit) (-?[\d.]+(?:e[-+]?\d+)?)$", re.M)


def fail(message):
    raise SystemExit(f"flow: {message}")


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path} ({error})")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is {value!r}, not a number")
    return value


def total_cap(path):
    """Sum the nets' total capacitance in a SPEF file."""
    try:
        totals = re.findall(r"^\*D_NET \S+ ([\d.eE+-]+)", path.read_text(), re.M)
    except OSError as error:
        fail(f"cannot read {path} ({error})")
    if not totals:
        fail(f"{path} has no nets")
    return sum(map(float, totals))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the stock flow")
    kit_rules = {corner: Path(os.environ.get("PDK_ROOT", ""), KIT_RULES.format(kind))
                 for corner, kind in (("slow", "max"), ("fast", "min"))}
    for path in kit_rules.values():
        if not path.is_file():
            fail(f"no kit extraction rules at {path} (PDK_ROOT is {os.environ.get('PDK_ROOT')!r})")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            fail(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_")) / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the flow from synthesis to the final database
    # ABC hangs on a long TMPDIR, so the flow gets /tmp.
    env = dict(os.environ, NUM_CORES=str(FLOW_CORES), TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               "WORK_HOME=.", "finish"]
    print(f"flow: {' '.join(command)} in {work}", flush=True)
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        print("\n".join(tail))
        fail(f"the flow stopped (exit {run.returncode}), see {work / 'flow.log'}")
    results = work / "results" / PLATFORM / "fdsm_cal" / "base"
    logs = work / "logs" / PLATFORM / "fdsm_cal" / "base"
    print("flow: routed and finished", flush=True)

    # Read the router's violations and the design's size
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    area = metric(logs / "6_report.json", "finish__design__instance__area")
    cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    die = metric(logs / "6_report.json", "finish__design__die__area")

    # Time both corners on the routed database
    platform = Path(flow_home, "platforms", PLATFORM)
    sta_env = dict(env, RESULTS_DIR=str(results), SPEF_DIR=str(work),
                   SLOW_LIB=str(platform / "lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
                   FAST_LIB=str(platform / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib"),
                   RCX_RULES=str(platform / "rcx_patterns.rules"),
                   KIT_MAX_RULES=str(kit_rules["slow"]), KIT_MIN_RULES=str(kit_rules["fast"]),
                   SLOW_RC=str(RC_FACTORS["slow"]), FAST_RC=str(RC_FACTORS["fast"]))
    print("flow: timing the routed engine at the slow and fast corners", flush=True)
    sta = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "slack.tcl")],
                         cwd=work, env=sta_env, capture_output=True, text=True, timeout=600)
    (work / "slack.log").write_text(sta.stdout + sta.stderr)
    found = {(kind, corner, source): float(value)
             for kind, corner, source, value in SLACK.findall(sta.stdout)}
    if sta.returncode != 0 or len(found) != 8:
        print(sta.stdout[-3000:] + sta.stderr[-3000:])
        fail(f"the timing script stopped (exit {sta.returncode}) or gave {len(found)} of 8 slacks")

    # Check the corners' parasitics against the flow's own extraction
    nominal = total_cap(results / "6_final.spef")
    for corner, factor in RC_FACTORS.items():
        ratio = total_cap(work / f"{corner}.spef") / nominal
        print(f"flow: {corner} corner parasitics at {ratio:.4f} of nominal")
        if abs(ratio - factor) > 0.005:
            fail(f"the {corner} corner's capacitance is {ratio:.4f} of nominal, not {factor}")
    kit_caps = {corner: total_cap(work / f"kit_{corner}.spef") / nominal for corner in RC_FACTORS}
    print(f"flow: kit max and min rules at {kit_caps['slow']:.4f} and {kit_caps['fast']:.4f} of nominal")
    if not kit_caps["slow"] > kit_caps["fast"] > 0:
        fail("the kit's max rules give no more capacitance than its min rules")

    # Take the worse parasitic set at each corner
    slacks = {}
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            values = [found[(kind, corner, source)] for source in SOURCES]
            print(f"flow: {kind} slack at {corner}: " +
                  ", ".join(f"{v:.4f} ns with the {s} parasitics" for s, v in zip(SOURCES, values)))
            slacks[(kind, corner)] = min(values)

    print(f"flow: {cells} cells, {area:.1f} um^2 of cells in a die of {die:.1f} um^2")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            print(f"{kind}_slack_{corner}_ns = {slacks[(kind, corner)]:.4f}")


if __name__ == "__main__":
    sys.exit(main())
