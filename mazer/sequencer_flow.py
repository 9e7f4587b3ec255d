"""The sequencer through the kit's stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from mazer.sequencer_sim import work_folder

CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
MIXED_EDGE_OUTPUTS = ("cds_shg", "cds_shr", "int_gnd")
OUTPUTS = ("int_in", "int_park", "int_rst", "int_fb", "int_gnd", "int_ped",
           "cds_az", "cds_trk", "cds_clamp", "cds_shg", "cds_shr", "valid")
NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(Exception):
    """A flow, report or figure that is missing or cannot be read."""


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the route log")
    return int(found[-1])


def route_violations(text):
    """Routing and antenna violations left after the last detailed-route pass."""
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    return drc, antenna


def corner_report(text, corner):
    """Worst slacks and per-output slacks from one corner's timing report."""
    names = re.findall(r"^corner (\S+)$", text, re.MULTILINE)
    if names != [corner]:
        raise FlowError(f"report names corners {names}, expected {corner}")
    result = {}
    for key in ("setup_slack", "hold_slack"):
        values = re.findall(rf"^{key} (\S+)$", text, re.MULTILINE)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"{corner}: no single numeric {key}")
        result[key] = float(values[0])

    # Constraint problems
    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise FlowError(f"{corner}: check_setup section missing")
    problems = [line for line in block.group(1).splitlines() if line.strip()]
    if problems:
        raise FlowError(f"{corner}: constraint problems: {'; '.join(problems)}")

    # Outputs timed from each edge
    outputs = {}
    for port, edge, slack in re.findall(r"^output (\S+) (rise|fall) (\S+)$", text, re.MULTILINE):
        if slack != "none" and not re.fullmatch(NUMBER, slack):
            raise FlowError(f"{corner}: output {port} {edge} slack '{slack}' unreadable")
        outputs.setdefault(port, {})[edge] = None if slack == "none" else float(slack)
    for port in OUTPUTS:
        edges = outputs.get(port, {})
        if set(edges) != {"rise", "fall"}:
            raise FlowError(f"{corner}: output {port} is not reported for both edges")
        timed = [edge for edge, slack in edges.items() if slack is not None]
        if not timed:
            raise FlowError(f"{corner}: output {port} has no timed path")
        if port in MIXED_EDGE_OUTPUTS and len(timed) != 2:
            raise FlowError(f"{corner}: mixed-edge output {port} is timed from {timed} only")
    result["outputs"] = outputs
    return result


def run_flow(root, work, flow_home, pdk_root, cores, timeout):
    """Run ORFS to the final report and return its results folder."""
    design = root / "flow/sequencer"
    command = [
        "make", "-C", str(flow_home), f"DESIGN_CONFIG={design / 'config.mk'}",
        f"WORK_HOME={work}", f"SEQUENCER_RTL={root / 'rtl/sequencer.sv'}",
        f"SEQUENCER_SDC={design / 'sequencer.sdc'}", f"SEQUENCER_FLOW={design}",
        f"PDK_ROOT={pdk_root}", f"NUM_CORES={cores}", "finish",
    ]
    print(f"sequencer_flow: running ORFS in {work}", flush=True)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    print(f"sequencer_flow: ORFS finished in {time.monotonic() - start:.0f} s with status {result.returncode}",
          flush=True)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("ORFS failed:\n" + "\n".join(tail))
    return work / "results/sky130hd/sequencer/base", work / "logs/sky130hd/sequencer/base"


def time_corner(root, work, results, pdk_root, corner, timeout):
    """Time the routed block at one corner alone and return its report."""
    liberty = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / CORNERS[corner]
    environment = dict(os.environ, CORNER_NAME=corner, CORNER_LIBERTY=str(liberty),
                       SEQUENCER_ODB=str(results / "6_final.odb"),
                       SEQUENCER_SPEF=str(results / "6_final.spef"),
                       SEQUENCER_SDC=str(root / "flow/sequencer/sequencer.sdc"))
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    print(f"sequencer_flow: timing the {corner} corner", flush=True)
    script = root / "flow/sequencer/corner_timing.tcl"
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                            env=environment, capture_output=True, text=True, timeout=timeout)
    report = result.stdout + result.stderr
    (work / f"timing_{corner}.rpt").write_text(report)
    if result.returncode != 0:
        raise FlowError(f"openroad failed at the {corner} corner, see {work / f'timing_{corner}.rpt'}")
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow work folder")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()

    root = Path.cwd()
    work = work_folder("flow", arguments.work).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile under {flow_home}")

        # Start from an empty work folder so that no old result is read
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        results, logs = run_flow(root, work, flow_home, pdk_root, arguments.cores, timeout=1800)

        # Count what routing left
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"{route_log} is missing")
        drc, antenna = route_violations(route_log.read_text())
        print(f"sequencer_flow: {drc} routing violations, {antenna} antenna violations", flush=True)

        # Time each corner alone
        slacks = {}
        for corner in CORNERS:
            report = corner_report(time_corner(root, work, results, pdk_root, corner, timeout=600), corner)
            slacks[corner] = report
            for port, edges in sorted(report["outputs"].items()):
                timed = ", ".join(f"{edge} {slack:.3f} ns" for edge, slack in edges.items() if slack is not None)
                print(f"sequencer_flow: {corner} {port}: {timed}")
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + antenna}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold_slack']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
