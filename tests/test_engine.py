"""Calibration engine testbench in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_engine_testbench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "fdsm_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/fdsm_cal.sv"),
                    str(ROOT / "tests/rtl/fdsm_cal_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", run.stdout)
    assert summary, "the testbench printed no 'N passed, M failed' line"
    passed, failed = map(int, summary[-1])
    assert run.returncode == 0
    assert failed == 0 and passed > 0


def test_cosim_image_builds(tmp_path):
    image = tmp_path / "fdsm_cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/fdsm_cal_cosim.sv"),
                    str(ROOT / "rtl/fdsm_cal.sv")], check=True)
    assert image.stat().st_size > 0
