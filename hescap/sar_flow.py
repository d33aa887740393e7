"""SAR logic through the stock OpenROAD flow."""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_FOLDER = ROOT / "flow"
DESIGN = "hescap_sar"
PLATFORM = "ihp-sg13g2"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
# Corner and role of each timing session: setup at the slow corner, hold at the fast one, and the
# typical corner only for the delays of the gate-level co-simulation
SESSIONS = (("slow", "setup"), ("fast", "hold"), ("typ", "delays"))
# Clock tree synthesis leaves dummy loads on the leaf nets, whose outputs drive nothing
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


class FlowError(Exception):
    pass


def number(text, what):
    """A finite float, or a FlowError naming what was read."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"cannot read {what} from {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing ({path})")
    try:
        return path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {what} ({path}): {error}") from None


def drc_violations(report, log):
    """Violations left by detailed routing: its report's entries, which must agree with its log."""
    count = 0
    for index, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"^\s+(srcs:|bbox = .* on Layer \S+$)", line) and line.strip():
            raise FlowError(f"line {index} of the routing DRC report is not understood: {line.strip()!r}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed routing log gives no number of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"the routing DRC report holds {count} violations and its log {counts[-1]}")
    return count


def antenna_violations(text, what):
    """Net violations of the last antenna check in a log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise FlowError(f"{what} holds no antenna check")
    return int(counts[-1])


def worst_slack(text, side):
    """The worst slack that report_worst_slack printed for max (setup) or min (hold), in ns."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing log holds {len(found)} worst {side} slacks in place of one")
    return number(found[0], f"the worst {side} slack")


def unannotated(text):
    """Drivers without parasitics, less the clock tree's dummy loads, and the partly annotated count."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)Found (\d+) partially unannotated drivers\.",
                      text, re.M)
    if not match:
        raise FlowError("the timing log holds no parasitic annotation report")
    names = match.group(2).split()
    if len(names) != int(match.group(1)):
        raise FlowError(f"the annotation report counts {match.group(1)} drivers and lists {len(names)}")
    return [name for name in names if not DUMMY_LOAD.match(name)], int(match.group(3))


def setup_problems(text):
    """What check_setup printed between its markers."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not match:
        raise FlowError("the timing log holds no check_setup")
    return [line for line in match.group(1).splitlines() if line.strip()]


def cell_usage(text):
    """Cell count and area of each cell type, and the design's own area and utilisation."""
    area = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.", text, re.M)
    if len(area) != 1:
        raise FlowError("the timing log holds no design area")
    table = re.search(r"^Cell type report:\s+Count\s+Area\n((?:\s+.*\n)*?)\s+Total\s+(\d+)\s+(\S+)", text, re.M)
    if not table:
        raise FlowError("the timing log holds no cell type report")
    types = {}
    for line in table.group(1).splitlines():
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)$", line)
        if not match:
            raise FlowError(f"cannot read the cell type line {line.strip()!r}")
        types[match.group(1)] = (int(match.group(2)), number(match.group(3), f"the area of {match.group(1)}"))
    if sum(count for count, _ in types.values()) != int(table.group(2)):
        raise FlowError("the cell types do not add up to the total")
    return types, number(area[0][0], "the design area"), number(area[0][1], "the utilisation")


def run_stage(command, log, env, label):
    """Run one command into its log, print its CPU and wall time, and fail on a non-zero exit."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{label}: {cpu:.1f} s of CPU, {time.monotonic() - start:.1f} s wall", flush=True)
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{label} stopped with exit status {done.returncode} (log {log}):\n{tail}")
    return cpu


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) is not an OpenROAD-flow-scripts flow folder")
    return pathlib.Path(home)


def clean_environment():
    """The environment without a calling make's job server and flags."""
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES"):
        env.pop(name, None)
    return env


def run_flow(work, home):
    """Run every stage of the stock flow with its results under work/orfs."""
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    env = clean_environment()

    # Start from an empty folder, because the flow's make would take older results as up to date
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW_FOLDER / 'config.mk'}",
               f"WORK_HOME={orfs}", "NUM_CORES=1"]
    total = 0.0
    for stage in STAGES:
        total += run_stage(command + [stage], work / f"make_{stage}.log", env, f"stage {stage}")
    return orfs, total


def run_timing(work, home, results):
    """Time the routed design at one corner a session, and write the typical delays."""
    env = clean_environment()
    logs = {}
    total = 0.0
    for corner, role in SESSIONS:
        env.update(HESCAP_ODB=str(results / "6_final.odb"), HESCAP_SPEF=str(results / "6_final.spef"),
                   HESCAP_SDC=str(FLOW_FOLDER / "constraint.sdc"), HESCAP_ROLE=role,
                   HESCAP_LIBERTY=str(home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]))
        env.pop("HESCAP_SDF", None)
        if role == "delays":
            env["HESCAP_SDF"] = str(work / f"{DESIGN}_typ.sdf")
        log = work / f"timing_{corner}.log"
        total += run_stage(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW_FOLDER / "timing.tcl")],
                           log, env, f"timing {corner} ({role})")
        logs[role] = read(log, f"the {corner} timing log")
    return logs, total


def judge(reports, logs, flow_logs):
    """The three figures, after checking every report that they rest on."""
    drc = drc_violations(read(reports / "5_route_drc.rpt", "the routing DRC report"),
                         read(flow_logs / "5_2_route.log", "the detailed routing log"))
    routed_antennas = antenna_violations(read(flow_logs / "5_2_route.log", "the detailed routing log"),
                                         "the detailed routing log")
    final_antennas = antenna_violations(logs["setup"], "the slow timing log")
    if routed_antennas != final_antennas:
        raise FlowError(f"the antenna checks after routing ({routed_antennas}) and on the final database "
                        f"({final_antennas}) disagree")
    print(f"routing DRC violations: {drc}, antenna net violations: {final_antennas}")

    for role in ("setup", "hold"):
        missing, partial = unannotated(logs[role])
        if missing or partial:
            raise FlowError(f"{role} timing: {len(missing)} drivers without parasitics ({' '.join(missing[:5])}) "
                            f"and {partial} partly annotated")
        problems = setup_problems(logs[role])
        if problems:
            raise FlowError(f"{role} timing: check_setup reports {'; '.join(problems[:5])}")

    types, area, utilisation = cell_usage(logs["setup"])
    cells = sum(count for name, (count, _) in types.items() if name != "Fill cell")
    registers = types.get("Sequential cell", (0, 0.0))[0]
    print(f"cells: {cells} ({registers} registers) besides fill, {area:.0f} um2 at {utilisation:.0f} % utilisation")
    return drc + final_antennas, worst_slack(logs["setup"], "max"), worst_slack(logs["hold"], "min")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="folder for the flow's results (default $SIGNOFF_DIR, or a new temporary one)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sar_flow_")
    work = pathlib.Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"sar_flow: working in {work}", flush=True)
    try:
        home = flow_home()
        orfs, flow_cpu = run_flow(work, home)
        results = orfs / "results" / PLATFORM / DESIGN / "base"
        reports = orfs / "reports" / PLATFORM / DESIGN / "base"
        flow_logs = orfs / "logs" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        logs, timing_cpu = run_timing(work, home, results)
        violations, setup, hold = judge(reports, logs, flow_logs)
    except FlowError as error:
        print(f"sar_flow: error: {error}", file=sys.stderr)
        return 1
    print(f"CPU time: {flow_cpu:.1f} s in the flow, {timing_cpu:.1f} s in timing")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
