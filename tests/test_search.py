import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from measure.search import (
    analysis_temperatures,
    codes_at,
    end_state,
    fine_codes_at,
    initial_solution,
    parse_levels,
    pulse_count,
    rising_edges,
    settle_at_latch,
    trial_steps,
)
from runs import check_log
from search import KLU, Bench, BenchError, clock_source, node_sets, same_state_sets

DVDD = 1.2
THRESHOLD = DVDD / 2
EDGE = 0.1e-9


def pulses(time, starts, width):
    """Logic pulses with 0.1 ns edges."""
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - width) / EDGE, 0, 1)
        value += DVDD * (rise - fall)
    return value


def code_lines(time, changes):
    """Bit lines, least significant first, for a code that changes at the given times."""
    lines = np.zeros((6, time.size))
    for at, code in changes:
        for bit in range(6):
            lines[bit, time >= at] = DVDD * ((code >> bit) & 1)
    return list(lines)


# one search: trial codes 32 16 24 28 30 31, LATCH 1.2 us after each trial is set

STEP = 1.6e-6
SETS = 0.35e-6 + STEP * np.arange(6)
LATCHES = SETS + 1.2e-6
TRIALS = [32, 16, 24, 28, 30, 31]
FINAL = 30


def search_waveforms():
    time = np.linspace(0, 10e-6, 200001)
    changes = [(0.0, 32)] + list(zip(SETS, TRIALS)) + [(SETS[-1] + 1.5e-6, FINAL)]
    bits = code_lines(time, changes)
    latch = pulses(time, LATCHES, 100e-9)
    # vrefp approaches 1 V + (code - 30) mV with a 0.3 us time constant after each trial
    vrefp = np.full_like(time, 1.002)
    for at, code in changes[1:]:
        after = time >= at
        start = vrefp[np.searchsorted(time, at) - 1]
        target = 1.0 + (code - FINAL) * 1e-3
        vrefp[after] = target + (start - target) * np.exp(-(time[after] - at) / 0.3e-6)
    return time, vrefp, latch, bits


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert rising_edges(time, value, 0.6) == pytest.approx([1.5])
    assert rising_edges(time, value, 0.3) == pytest.approx([1.25])
    assert rising_edges(time, 1.2 - value, 0.6) == pytest.approx([3.5])
    assert rising_edges(time, np.zeros(5), 0.6).size == 0


def test_pulse_count():
    time = np.linspace(0, 1e-6, 10001)
    assert pulse_count(time, pulses(time, [0.1e-6, 0.5e-6], 50e-9), THRESHOLD) == 2
    # a glitch below the threshold is no pulse
    assert pulse_count(time, 0.4 * pulses(time, [0.1e-6], 50e-9), THRESHOLD) == 0


def test_codes_bit_order():
    time = np.linspace(0, 1e-6, 101)
    bits = code_lines(time, [(0.0, 1), (0.5e-6, 32)])
    assert list(codes_at(time, bits, [0.2e-6, 0.8e-6], THRESHOLD)) == [1, 32]
    bits = code_lines(time, [(0.0, 6)])
    assert codes_at(time, bits, 0.3e-6, THRESHOLD)[0] == 6
    with pytest.raises(ValueError):
        codes_at(time, bits, 2e-6, THRESHOLD)


def test_fine_codes_thermometer():
    time = np.linspace(0, 1e-6, 101)
    high = np.full_like(time, DVDD)
    low = np.zeros_like(time)
    step = np.where(time >= 0.5e-6, DVDD, 0.0)
    # three full segments and no branch, then two segments and fifteen branches
    segments = [high, high, 1.2 - step, low, low]
    dividers = [step] * 15
    assert list(fine_codes_at(time, segments, dividers, [0.2e-6, 0.8e-6], THRESHOLD)) == [48, 47]
    with pytest.raises(ValueError):
        fine_codes_at(time, segments, dividers, 2e-6, THRESHOLD)


def test_trial_steps_known_search():
    time, vrefp, latch, bits = search_waveforms()
    latches, codes, at_latch = trial_steps(time, vrefp, latch, bits, THRESHOLD)
    assert latches == pytest.approx(LATCHES + EDGE / 2, abs=1e-12)
    assert list(codes) == TRIALS
    # four time constants after each trial: the remaining step is exp(-4) of its size
    expected = []
    level = 1.002
    for code in TRIALS:
        target = 1.0 + (code - FINAL) * 1e-3
        level = target + (level - target) * np.exp(-(1.2e-6 + EDGE / 2) / 0.3e-6)
        expected.append(level)
        level = target + (level - target) * np.exp(-(STEP - 1.2e-6 - EDGE / 2) / 0.3e-6)
    assert at_latch == pytest.approx(expected, abs=1e-7)


def test_trial_steps_needs_six_latches():
    time, vrefp, latch, bits = search_waveforms()
    short = pulses(time, LATCHES[:5], 100e-9)
    with pytest.raises(ValueError):
        trial_steps(time, vrefp, short, bits, THRESHOLD)
    with pytest.raises(ValueError):
        trial_steps(time, vrefp, np.zeros_like(time), bits, THRESHOLD)


def test_settle_picks_largest_either_sign():
    settled = [1.0, 0.99, 1.01]
    worst, differences = settle_at_latch([1.0, 0.99 - 0.2e-3, 1.01 + 0.1e-3], settled)
    assert worst == pytest.approx(0.2e-3)
    assert differences == pytest.approx([0.0, -0.2e-3, 0.1e-3])
    worst, _ = settle_at_latch([1.0 + 0.3e-3, 0.99 - 0.2e-3, 1.01], settled)
    assert worst == pytest.approx(0.3e-3)
    with pytest.raises(ValueError):
        settle_at_latch([], [])
    with pytest.raises(ValueError):
        settle_at_latch([1.0, 1.0], [1.0])


LEVELS = """Circuit: MIRA trim search
level 32 48 op1
v(vrefp) = 1.0015361744e+00
v(vref_in) = 9.9999995082e-01
Note: Starting dynamic gmin stepping
level 94 41 op2

v(vrefp) = 1.0000853456e+00
v(vref_in) = 9.9999995082e-01
"""


def test_parse_levels():
    levels = parse_levels(LEVELS)
    assert levels == {(32, 48): ("op1", 1.0015361744, 0.99999995082),
                      (94, 41): ("op2", 1.0000853456, 0.99999995082)}


@pytest.mark.parametrize("text", [
    # a failed operating point leaves the previous plot current
    LEVELS.replace("level 94 41 op2", "level 94 41 op1"),
    LEVELS.replace("v(vrefp) = 1.0000853456e+00", "v(vrefp) = 1.00008x"),
    LEVELS.replace("v(vrefp) = 1.0000853456e+00", "v(vrefp) = nan"),
    LEVELS.replace("v(vrefp) = 1.0000853456e+00\n", ""),
    LEVELS.replace("level 94 41 op2", "level op2"),
    LEVELS.replace("level 94 41 op2", "level 94 op2"),
    LEVELS.replace("level 94 41 op2", "level 32 48 op2"),
])
def test_parse_levels_garbled(text):
    with pytest.raises(ValueError):
        parse_levels(text)


def test_parse_levels_empty():
    assert parse_levels("no levels here\n") == {}


SOLUTION = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
avdd                                   3.29885
trim5                                  1.19998
xmira.xcore.xtc5_0.a                  0.423761
xmira.xcore.xtc5_0.b                  0.984668
xmira.xcore.xtc4_0.a                  0.972993
xmira.xcore.xtc4_0.b                  0.428941
xmira.xcore.xtc4_1.a                  0.972990
xmira.xcore.xth.a                     0.972000
xmira.xcore.trimb4                     1.19998
vrefp                                  1.00154
vavdd#branch                      -0.00213

No. of Data Rows : 2089
"""


def test_initial_solution():
    nodes = initial_solution(SOLUTION)
    assert nodes["vrefp"] == pytest.approx(1.00154)
    assert nodes["xmira.xcore.xtc4_0.b"] == pytest.approx(0.428941)
    assert "vavdd#branch" not in nodes
    assert len(nodes) == 10


@pytest.mark.parametrize("text", [
    "no listing\n",
    SOLUTION.replace("vrefp                                  1.00154", "vrefp  1.00x"),
    SOLUTION.replace("vrefp                                  1.00154", "vrefp  1.00 2"),
    "Initial Transient Solution\n--------------------------\n\n",
])
def test_initial_solution_garbled(text):
    with pytest.raises(ValueError):
        initial_solution(text)


def test_node_sets_follow_the_code():
    nodes = initial_solution(SOLUTION)
    # code 16: bit 4 on, bit 5 off, so the two groups swap their cell voltages
    sets = node_sets(nodes, 16, 32)
    assert sets["xmira.xcore.xtc4_1.a"] == pytest.approx(0.423761)
    assert sets["xmira.xcore.xtc5_0.b"] == pytest.approx(0.428941)
    assert sets["vrefp"] == pytest.approx(1.00154)
    assert "trim5" not in sets and "xmira.xcore.trimb4" not in sets
    # the half cell follows bit 6
    assert node_sets(nodes, 16, 32)["xmira.xcore.xth.a"] == pytest.approx(0.972993)
    assert node_sets(nodes, 16 + 64, 32)["xmira.xcore.xth.a"] == pytest.approx(0.423761)
    # at the nominal code every cell keeps a voltage of its own group
    assert node_sets(nodes, 32, 32)["xmira.xcore.xtc4_1.a"] == pytest.approx(0.972993)


END_STATE = """* Intermediate Transient Solution
* Circuit: trim search
* Recorded at simulation time: 1.72e-05
.ic v(vrefp) = 0.999949
.ic v(trim5) = 1.2
.ic v(xmira.xcore.a_1762_n25072) = 0.43
.ic v(xmira.xcore.xfs2.b) = 2.1
.ic v(xcal.state) = 0
"""


def test_end_state():
    state = end_state(END_STATE)
    assert state["vrefp"] == pytest.approx(0.999949)
    assert state["xmira.xcore.a_1762_n25072"] == pytest.approx(0.43)
    assert len(state) == 5


@pytest.mark.parametrize("text", [
    "* only comments\n",
    END_STATE.replace(".ic v(vrefp) = 0.999949", ".ic v(vrefp) = 0.99x"),
    END_STATE.replace(".ic v(vrefp) = 0.999949", "v(vrefp) 0.999949"),
])
def test_end_state_garbled(text):
    with pytest.raises(ValueError):
        end_state(text)


def test_same_state_sets_keep_every_cell_and_leave_the_driven_lines_free():
    sets = same_state_sets(end_state(END_STATE))
    assert set(sets) == {"vrefp", "xmira.xcore.a_1762_n25072", "xmira.xcore.xfs2.b"}


def test_node_sets_take_the_flat_nets_only_at_their_own_code():
    nodes = dict(initial_solution(SOLUTION), **{"xmira.xcore.a_1762_n25072": 0.43, "xmira.xcore.w_n100_200": 3.3})
    assert node_sets(nodes, 32, 32)["xmira.xcore.a_1762_n25072"] == pytest.approx(0.43)
    assert "xmira.xcore.a_1762_n25072" not in node_sets(nodes, 16, 32)
    assert "xmira.xcore.w_n100_200" not in node_sets(nodes, 16, 32)


class ScriptedBench(Bench):
    """A Bench whose ngspice runs are replaced by given outcomes, in order."""

    def __init__(self, outcomes):
        self.offset = None
        self.temperature = None
        self.outcomes = list(outcomes)
        self.calls = []
        self.extras = []

    def run(self, name, extra, control):
        self.calls.append((name, bool(extra)))
        self.extras.append(extra)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


LEVEL_40 = "level 40 48 op1\nv(vrefp) = 1.0073094828e+00\nv(vref_in) = 9.9999990360e-01\n"


def test_level_runs_again_without_node_sets():
    bench = ScriptedBench([BenchError("ngspice exited with 1"), LEVEL_40])
    vrefp, vref_in = bench.level(40, initial_solution(SOLUTION))
    assert (vrefp, vref_in) == pytest.approx((1.0073094828, 0.9999999036))
    assert bench.calls == [("level_40", True), ("level_40_free", False)]


def test_level_fails_when_the_free_run_fails():
    bench = ScriptedBench([BenchError("ngspice exited with 1"), BenchError("ngspice exited with 1")])
    with pytest.raises(BenchError):
        bench.level(40, initial_solution(SOLUTION))
    assert len(bench.calls) == 2


def test_level_without_node_sets_runs_again_with_the_default_solver():
    bench = ScriptedBench([BenchError("ngspice exited with 1"), LEVEL_40])
    assert bench.level(40) == pytest.approx((1.0073094828, 0.9999999036))
    assert bench.extras[0] == KLU and bench.extras[1] == ""


def test_level_runs_with_klu_and_node_sets_first():
    bench = ScriptedBench([LEVEL_40])
    bench.level(40, initial_solution(SOLUTION))
    assert bench.extras[0].startswith(KLU) and ".nodeset v(vrefp)=1.00154" in bench.extras[0]


def test_level_in_the_end_state_takes_its_node_sets():
    bench = ScriptedBench([LEVEL_40])
    bench.level(40, initial_solution(SOLUTION), state=end_state(END_STATE))
    assert ".nodeset v(xmira.xcore.a_1762_n25072)=0.43" in bench.extras[0]
    assert ".nodeset v(xmira.xcore.xtc5_0.a)" not in bench.extras[0]


def test_start_sets_come_from_the_default_reltol_run():
    bench = ScriptedBench([SOLUTION])
    sets = bench.start_sets("search").splitlines()
    assert bench.calls == [("search_start", False)]
    assert ".nodeset v(vrefp)=1.00154" in sets
    assert ".nodeset v(xmira.xcore.xtc5_0.a)=0.423761" in sets
    # the code lines and their complements are left free
    assert not any("trim5" in line or "trimb4" in line for line in sets)


def test_start_sets_need_an_initial_solution():
    bench = ScriptedBench(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"])
    with pytest.raises(BenchError):
        bench.start_sets("search")


def test_clock_source():
    lines = clock_source(300e-9).splitlines()
    assert lines[0] == "0 0s"
    times = [float(line.split()[0]) for line in lines[1:]]
    states = [line.split()[1] for line in lines[1:]]
    assert times == pytest.approx([50e-9, 100e-9, 150e-9, 200e-9, 250e-9, 300e-9])
    assert states == ["1s", "0s"] * 3


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
    "tran simulation(s) aborted",
    "Error: no such vector vrefp",
    "op simulation(s) aborted",
    "Note: Transient op started",
])
def test_check_log_failures(line):
    with pytest.raises(BenchError):
        check_log("search.log", f"Circuit: MIRA\n{line}\nNo. of Data Rows : 1\n")


def test_check_log_clean():
    check_log("level_32.log", "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
              "Note: Dynamic gmin stepping completed\nWarning: Dynamic gmin stepping failed\n"
              "Note: True gmin stepping completed\nThis VVP simulation has already run and can not be reused\n")


def test_analysis_temperatures():
    text = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            "v(vrefp) = 1.0\n"
            "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")
    assert analysis_temperatures(text) == [-40.0, 125.0]
    with pytest.raises(ValueError, match="no analysis temperature"):
        analysis_temperatures("v(vrefp) = 1.0\n")
    with pytest.raises(ValueError, match="unparsed"):
        analysis_temperatures("Doing analysis at TEMP = hot and TNOM = 27.000000\n")


def test_prelude_sets_temperature_and_offset():
    bench = ScriptedBench([])
    assert bench.prelude == ""
    bench.temperature = -40.0
    bench.offset = -0.01
    assert bench.prelude == "option temp=-40\nalter voffset dc = -0.01\n"
