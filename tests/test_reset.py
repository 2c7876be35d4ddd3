import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from reset import SOURCES, BenchError, run, summary

CHECKS = 268

FAILED_OUTPUT = """\
FAIL at 90005.171 ns: outputs while RST_N is low, trim 000000 half 0 fine_seg 00111 fine_div 000000000000000 az 0 latch 0 ready 0 limit 0 comp_on 0
FAIL at 90006.171 ns: outputs just before RST_N rises, trim 000000 half 0 fine_seg 00111 fine_div 000000000000000 az 0 latch 0 ready 0 limit 0 comp_on 0
reset bench: 147 checks, 117 failures
"""


def tools():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")


def test_summary_of_a_clean_run():
    assert summary("reset bench: 128 checks, 0 failures\n") == (128, 0, [])


def test_summary_counts_failures():
    checks, failed, lines = summary(FAILED_OUTPUT)
    assert (checks, failed) == (147, 117)
    assert len(lines) == 2 and lines[0].startswith("FAIL at 90005.171 ns")


@pytest.mark.parametrize("garbled", [
    "",
    "reset bench: 128 checks\n",
    "reset bench: 128 checks, 0 failures\nreset bench: 128 checks, 0 failures\n",
    "reset bench: 0 checks, 0 failures\n",
    "reset bench: 5 checks, 6 failures\n",
    "FAIL at 1.000 ns: outputs 1 ns after RST_N falls\nreset bench: 128 checks, 0 failures\n",
    "reset bench: 128 checks, 3 failures\n",
    "ERROR: reset_tb.sv:12: bad\nreset bench: 128 checks, 0 failures\n",
])
def test_garbled_output_fails(garbled):
    with pytest.raises(BenchError):
        summary(garbled)


def test_reset_bench_on_the_rtl(tmp_path):
    tools()
    checks, failed, lines = run(tmp_path)
    assert failed == 0, "\n".join(lines)
    assert checks == CHECKS


def test_reset_bench_catches_a_wrong_reset_code(tmp_path):
    tools()
    rtl = (ROOT / "rtl" / "mira_cal.sv").read_text()
    assert "trim <= NOMINAL_CODE;" in rtl
    broken = tmp_path / "mira_cal.sv"
    broken.write_text(rtl.replace("trim <= NOMINAL_CODE;", "trim <= 6'd0;"))
    checks, failed, lines = run(tmp_path, [SOURCES[0], broken])
    assert failed > 0 and lines
    assert any("trim 000000" in line for line in lines)


def test_missing_source_fails(tmp_path):
    tools()
    with pytest.raises(BenchError, match="iverilog failed"):
        run(tmp_path, [SOURCES[0], tmp_path / "missing.sv"])
