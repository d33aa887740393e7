"""Routed SAR netlist co-simulated in a whole-circuit bench."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from . import sar_flow, sar_reset

ROOT = pathlib.Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "sim" / "hescap_sar_cosim.sv"
# What a whole-circuit bench reads from the project, linked into the copy that it runs in
LINKED = ("benches", "spice", "signoff", "hescap", "build/xschem", "build/layout")


class GateError(Exception):
    pass


def icarus_sdf(text):
    """OpenSTA's SDF in the subset that Icarus reads.

    Icarus stops at COND expressions, at header triples without a typical value and at empty delay
    lists, and warns at every TIMINGCHECK. OpenSTA writes each conditional IOPATH once more without
    its condition, so the conditional copies go. Timing checks go too, since Icarus has none.
    """
    text, conditions = re.subn(r"\n\s*\(COND [^\n]*\n\s*\(IOPATH [^\n]*\)\)", "", text)
    text = re.sub(r"\n\s*\((?:VOLTAGE|PROCESS|TEMPERATURE) [^\n]*\)(?=\n)", "", text)
    text, checks = re.subn(r"\n\s*\(TIMINGCHECK\n(?:\s+\((?!TIMINGCHECK)[^\n]*\)\n)*?\s*\)(?=\n)", "", text)
    text = re.sub(r"\(IOPATH (\S+) (\S+) \(\) (\([^()]*\))\)", r"(IOPATH \1 \2 \3 \3)", text)
    text = re.sub(r"\(IOPATH (\S+) (\S+) (\([^()]*\)) \(\)\)", r"(IOPATH \1 \2 \3 \3)", text)
    if "COND" in text or "TIMINGCHECK" in text or "()" in text:
        raise GateError("the SDF holds a construct that Icarus cannot read")
    if "(IOPATH" not in text:
        raise GateError("the SDF holds no cell delays")
    return text, conditions, checks


def flow_results(folder):
    results = folder / "orfs" / "results" / sar_flow.PLATFORM / sar_flow.DESIGN / "base"
    netlist, sdf = results / "6_final.v", folder / f"{sar_flow.DESIGN}_typ.sdf"
    for path in (netlist, sdf):
        if not path.is_file():
            raise GateError(f"{path} is missing (make flow)")
    return netlist, sdf


def build_binary(netlist, sdf, binary):
    """The co-simulation binary of the routed netlist with its typical delays."""
    binary.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", f'-DHESCAP_SDF="{sdf}"',
               "-o", str(binary), "-s", "hescap_sar_cosim", str(netlist), *map(str, sar_reset.cell_models()), str(WRAPPER)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise GateError(f"iverilog failed:\n{compiled.stderr}")

    # Run the binary alone, which only annotates, and fail on any complaint about the SDF
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    complaints = [line for line in (ran.stdout + ran.stderr).splitlines() if "SDF" in line or "rror" in line]
    if ran.returncode != 0 or complaints:
        raise GateError("the SDF was not annotated cleanly:\n" + "\n".join(complaints[:10]))


def project_copy(folder, binary_source):
    """A copy of the project of links, whose build/sar/hescap_sar.vvp is the gate-level binary."""
    if folder.exists():
        shutil.rmtree(folder)
    for name in LINKED:
        link = folder / name
        link.parent.mkdir(parents=True, exist_ok=True)
        if not (ROOT / name).exists():
            raise GateError(f"{ROOT / name} is missing (make all)")
        link.symlink_to(ROOT / name)
    binary = folder / "build" / "sar" / "hescap_sar.vvp"
    binary.parent.mkdir(parents=True)
    shutil.copy(binary_source, binary)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", default="build/flow", help="the folder of the sar_flow run")
    parser.add_argument("--out", default="build/gate_cosim", help="folder for the binary and the run")
    parser.add_argument("--bench", default="convert", help="the whole-circuit bench to run at tt")
    args = parser.parse_args(argv)
    work = pathlib.Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp", "signoff"):
            if shutil.which(tool) is None:
                raise GateError(f"{tool} is not installed")
        netlist, sdf = flow_results(pathlib.Path(args.flow).resolve())
        print(f"gate_cosim: netlist {netlist}", flush=True)

        # Run the reset test on the routed netlist
        reset_folder = work / "reset"
        reset_folder.mkdir(exist_ok=True)
        unknown, checks = sar_reset.unknown_outputs(
            sar_reset.simulate(reset_folder, [netlist, *sar_reset.cell_models()]))
        print(f"reset test on the routed netlist: {unknown} unknown output bits in {len(checks)} checks")

        # Build the binary with the typical delays
        text, conditions, timing_checks = icarus_sdf(sdf.read_text())
        icarus = work / f"{sar_flow.DESIGN}_icarus.sdf"
        icarus.write_text(text)
        print(f"SDF for Icarus: {conditions} conditional delays and {timing_checks} timing check blocks left out")
        binary = work / "hescap_sar_gate.vvp"
        build_binary(netlist, icarus, binary)
        print(f"built {binary}", flush=True)

        # Check the binary through the bridges against an ideal comparator
        check = subprocess.run([sys.executable, "-m", "pytest", "-q", "tests/test_sar_cosim.py"], cwd=ROOT,
                               env={**os.environ, "HESCAP_SAR_VVP": str(binary)})
        if check.returncode != 0:
            raise GateError("the routed netlist fails the co-simulation test through the bridges")

        # Run the bench in a copy of the project that holds the gate-level binary
        project = project_copy(work / "project", binary)
        command = ["signoff", "sim", "signoff/hescap.toml", args.bench, "--corner", "tt", "-j", "1",
                   "--out", str(work / "run")]
        print(f"running {' '.join(command)} in {project}", flush=True)
        start = time.monotonic()
        ran = subprocess.run(command, cwd=project)
        print(f"{args.bench} took {time.monotonic() - start:.0f} s wall", flush=True)
        if ran.returncode != 0:
            raise GateError(f"signoff sim stopped with exit status {ran.returncode}")
    except (GateError, sar_reset.ResetError, subprocess.TimeoutExpired) as error:
        print(f"gate_cosim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
