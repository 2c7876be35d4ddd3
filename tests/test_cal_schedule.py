import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "cal_tb.sv", ROOT / "rtl" / "mira_cal.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)

CHECKS = 893


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_bench(tmp_path):
    image = tmp_path / "cal_tb.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        check=True, capture_output=True, text=True, timeout=120,
    )
    result = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def summary(output):
    matches = SUMMARY.findall(output)
    if len(matches) != 1:
        pytest.fail(f"no single summary line in the bench output:\n{output}")
    passed, failed = matches[0]
    return int(passed), int(failed)


def test_summary_parser():
    assert summary("x\n893 passed, 0 failed\nend\n") == (893, 0)
    assert summary("12 passed, 3 failed") == (12, 3)
    for garbled in ["", "893 passed", "passed, failed", "1 passed, 2 failed\n3 passed, 0 failed"]:
        with pytest.raises(pytest.fail.Exception):
            summary(garbled)


def test_cal_schedule(tmp_path):
    output = run_bench(tmp_path)
    passed, failed = summary(output)
    assert failed == 0, output
    assert passed == CHECKS, output
