"""Logic, reset and flow benches' own arithmetic and parsing."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
flow = load("flow")
reset = load("reset")


def write(tmp_path, text, name="model.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


MODEL = """# test ring
fclk_hz 1e6
code_fit 31
step_hz 8000
point 0.3 1300000
point 0.6 1500000
point 0.9 1800000
"""


# Model files
def test_read_model(tmp_path):
    keys, points = logic.read_model(write(tmp_path, MODEL))
    assert keys == {"fclk_hz": 1e6, "code_fit": 31, "step_hz": 8000}
    assert points == [(0.3, 1.3e6), (0.6, 1.5e6), (0.9, 1.8e6)]


@pytest.mark.parametrize("bad", [
    MODEL.replace("step_hz 8000", "step_hz"),
    MODEL.replace("step_hz 8000", "step_hz eight"),
    MODEL.replace("step_hz 8000\n", ""),
    MODEL.replace("point 0.6 1500000", "point 0.6"),
    MODEL.replace("point 0.9", "point 0.5"),
    MODEL + "gain 2\n",
    "fclk_hz 1e6\ncode_fit 31\nstep_hz 8000\npoint 0.3 1300000\n",
    "",
])
def test_read_model_refuses(tmp_path, bad):
    with pytest.raises(SystemExit):
        logic.read_model(write(tmp_path, bad))


def test_write_model_round_trip(tmp_path):
    keys, points = logic.read_model(write(tmp_path, MODEL))
    path = tmp_path / "shifted.txt"
    logic.write_model(path, keys, points, -1000.0)
    again, moved = logic.read_model(path)
    assert again == keys
    assert moved == [(0.3, 1.299e6), (0.6, 1.499e6), (0.9, 1.799e6)]


# Curve between and beyond its points
def test_curve_hz():
    points = [(0.3, 1.3e6), (0.6, 1.5e6), (0.9, 1.8e6)]
    assert logic.curve_hz(points, 0.45) == pytest.approx(1.4e6)
    assert logic.curve_hz(points, 0.75) == pytest.approx(1.65e6)
    assert logic.curve_hz(points, 0.0) == pytest.approx(1.1e6)
    assert logic.curve_hz(points, 1.0) == pytest.approx(1.9e6)


# Each case puts its end code where it should be
def test_cases_place_the_end_codes(tmp_path):
    keys, points = logic.read_model(write(tmp_path, MODEL))
    fclk = keys["fclk_hz"]
    step = keys["step_hz"]
    mid = logic.curve_hz(points, logic.MID_SCALE_V)

    def clk_at(code, shift):
        return (mid + shift + step * (code - keys["code_fit"])) / fclk

    found = {name: (expect, shift) for name, expect, shift in logic.cases("tt", keys, points)}
    assert set(found) == {"tt", "tt_edge_code0", "tt_edge_code63", "tt_beyond_code0", "tt_beyond_code63"}
    assert found["tt"] == ("in", 0.0)
    assert found["tt_edge_code0"][0] == "in"
    assert clk_at(0, found["tt_edge_code0"][1]) == pytest.approx(1.51)
    assert clk_at(63, found["tt_edge_code63"][1]) == pytest.approx(1.49)
    assert found["tt_beyond_code0"][0] == "low"
    assert clk_at(0, found["tt_beyond_code0"][1]) == pytest.approx(1.6)
    assert found["tt_beyond_code63"][0] == "high"
    assert clk_at(63, found["tt_beyond_code63"][1]) == pytest.approx(1.4)


# Every corner's case file reads
@pytest.mark.parametrize("corner", logic.CORNERS)
def test_case_files_read(corner):
    keys, points = logic.read_model(logic.CASE_FOLDER / f"{corner}.txt")
    assert 0 <= keys["code_fit"] <= 63
    assert keys["step_hz"] > 0


# Flow's SPEF sum and slack lines
SPEF = """*SPEF "IEEE 1481-1998"
*C_UNIT 1 PF
*D_NET net1 0.0125
*CONN
*END
*D_NET net2 1.5e-3
*END
"""


def test_total_cap(tmp_path):
    assert flow.total_cap(write(tmp_path, SPEF, "a.spef")) == pytest.approx(0.014)


def test_total_cap_refuses(tmp_path):
    with pytest.raises(SystemExit):
        flow.total_cap(write(tmp_path, "*SPEF\n*C_UNIT 1 PF\n", "empty.spef"))
    with pytest.raises(SystemExit):
        flow.total_cap(tmp_path / "missing.spef")


def test_slack_lines():
    text = ("slack: setup slow flow 798.3329\nslack: hold fast kit -0.0125\n"
            "slack: hold fast kit\nslack: hold typ flow 1.0\nnote: slack: setup slow flow 1.0\n")
    assert flow.SLACK.findall(text) == [("setup", "slow", "flow", "798.3329"), ("hold", "fast", "kit", "-0.0125")]


def test_metric(tmp_path):
    path = write(tmp_path, '{"a": 3, "b": "ERR"}', "m.json")
    assert flow.metric(path, "a") == 3
    with pytest.raises(SystemExit):
        flow.metric(path, "b")
    with pytest.raises(SystemExit):
        flow.metric(path, "c")


# Reset test against an engine with an unreset register
def test_reset_finds_an_unreset_register(tmp_path):
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"
    copy = tmp_path / "copy"
    for part in ("rtl", "benches"):
        shutil.copytree(ROOT / part, copy / part)
    patch = ROOT / "tests/cases/reset/ones_not_reset.patch"
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run(["python3", str(copy / "benches/reset.py")], capture_output=True, text=True,
                         env=env, timeout=300)
    print(run.stdout)
    assert run.returncode == 0
    unknowns = re.findall(r"(?m)^unknowns = (\d+)$", run.stdout)
    assert len(unknowns) == 1 and int(unknowns[0]) > 0
