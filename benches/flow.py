#!/usr/bin/env python3
"""Stock OpenROAD flow for mira_cal on ihp-sg13g2, then timing and limit checks at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "mira_cal"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACKS = ("setup_slack_ns", "hold_slack_ns")
# pins over the limit, as counted by OpenSTA in flow/timing.tcl
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no {path})"


def run_flow(root, work, flow_home):
    log = work / "make.log"
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"MIRA_ROOT={root}",
        "NUM_CORES=2",
        str(target),
    ]

    # the flow runs from its own folder, and the final images and temporary
    # files of the tools are kept there too, so nothing lands outside build/flow
    environment = dict(os.environ)
    for name, folder in (("XDG_RUNTIME_DIR", "runtime"), ("TMPDIR", "tmp")):
        (work / folder).mkdir(mode=0o700)
        environment[name] = str(work / folder)
    with log.open("w") as out:
        status = subprocess.run(command, cwd=work, env=environment,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0 or not target.exists():
        fail(f"the flow stopped (exit {status}), see {log}\n{tail(log)}")


def route_violations(work):
    metrics_file = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    try:
        metrics = json.loads(metrics_file.read_text())
    except (OSError, ValueError) as error:
        fail(f"can't read the routing metrics {metrics_file}: {error}")

    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    counts = []
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            fail(f"{metrics_file} has no count {key} (found {value!r})")
        counts.append(value)
    return sum(counts)


def printed(text, name, corner, log):
    """The value of the one line `name = value` in the timing log."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"timing at the {corner} corner printed {name} {len(found)} times, see {log}")
    return found[0]


def timing_figures(text, corner, log):
    """The slacks and the limit violation counts printed by flow/timing.tcl."""
    figures = {}
    for name in SLACKS:
        value = printed(text, name, corner, log)
        try:
            figures[name] = float(value)
        except ValueError:
            fail(f"timing at the {corner} corner printed {name} = {value}")
        if figures[name] != figures[name] or abs(figures[name]) > 1e6:
            fail(f"timing at the {corner} corner found no constrained path for {name}")
    for name in COUNTS:
        value = printed(text, name, corner, log)
        if not re.fullmatch(r"[0-9]+", value):
            fail(f"timing at the {corner} corner printed {name} = {value}, not a count")
        figures[name] = int(value)
    return figures


def worst_over(corners):
    """The least slack and the most violations of each figure over the corners."""
    worst = {}
    for figures in corners.values():
        for name, value in figures.items():
            pick = max if name in COUNTS else min
            worst[name] = pick(value, worst.get(name, value))
    return worst


def corner_timing(root, work, flow_home, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {name} in {results}")
    liberty = flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBERTY[corner]

    environment = dict(os.environ)
    environment.update(
        MIRA_RESULTS=str(results),
        MIRA_LIBERTY=str(liberty),
        MIRA_SDC=str(root / "flow" / "mira_cal.sdc"),
    )
    log = work / f"timing_{corner}.log"
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(root / "flow" / "timing.tcl")]
    with log.open("w") as out:
        status = subprocess.run(command, cwd=work, env=environment,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        fail(f"timing at the {corner} corner stopped (exit {status})\n{tail(log)}")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"timing at the {corner} corner reported an error, see {log}")
    return timing_figures(text, corner, log)


def main():
    root = Path.cwd()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    # every run starts from an empty folder
    work = root / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    run_flow(root, work, flow_home)
    violations = route_violations(work)

    corners = {}
    for corner in CORNER_LIBERTY:
        corners[corner] = corner_timing(root, work, flow_home, corner)
        for name in SLACKS:
            print(f"{name.removesuffix('_ns')}_{corner}_ns = {corners[corner][name]:.4f}")
        for name in COUNTS:
            print(f"{name}_{corner} = {corners[corner][name]}")
    worst = worst_over(corners)

    print(f"route_violations = {violations}")
    for name in SLACKS:
        print(f"{name} = {worst[name]:.4f}")
    for name in COUNTS:
        print(f"{name} = {worst[name]}")


if __name__ == "__main__":
    main()
