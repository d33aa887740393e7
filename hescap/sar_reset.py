"""SAR outputs after reset, in Icarus."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "hescap_sar.sv"
BENCH = ROOT / "sim" / "sar_reset.sv"
OUTPUT_BITS = 25
CHECK = re.compile(r"^check (\d+) \((.+)\): unknown (\d+) of (\d+), outputs [01xz]+$")
TOTAL = re.compile(r"^sar_reset checks = (\d+)$")


class ResetError(Exception):
    pass


def cell_models():
    """The kit's Verilog models of sg13g2_stdcell, for a gate-level netlist."""
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise ResetError(f"the cell model {model} is missing")
    return models


def unknown_outputs(text):
    """The unknown output bits over every check, after checking that each check was printed once and in order."""
    checks, totals = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise ResetError(f"cannot read {line!r}")
            if int(match.group(4)) != OUTPUT_BITS or int(match.group(3)) > OUTPUT_BITS:
                raise ResetError(f"{line!r} does not count {OUTPUT_BITS} output bits")
            checks.append((int(match.group(1)), match.group(2), int(match.group(3))))
        elif line.startswith("sar_reset checks"):
            match = TOTAL.match(line)
            if not match:
                raise ResetError(f"cannot read {line!r}")
            totals.append(int(match.group(1)))
    if len(totals) != 1:
        raise ResetError("the testbench did not run to its end")
    if not checks or [number for number, _, _ in checks] != list(range(1, totals[0] + 1)):
        raise ResetError(f"the testbench reports {totals[0]} checks and printed {len(checks)}")
    return sum(unknown for _, _, unknown in checks), checks


def simulate(work, design):
    """Compile and run the testbench in work around the design's sources."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    for source in (*design, BENCH):
        if not pathlib.Path(source).is_file():
            raise ResetError(f"{source} is missing")
    binary = work / "sar_reset.vvp"
    print("compiling the testbench", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "sar_reset", *map(str, design), str(BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetError(f"iverilog failed:\n{compiled.stderr}")
    print("simulating", flush=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work, timeout=300)
    (work / "sar_reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetError(f"vvp stopped with exit status {ran.returncode}:\n{ran.stderr}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="a gate-level netlist of hescap_sar in place of the RTL")
    args = parser.parse_args(argv)
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sar_reset_"))
    work.mkdir(parents=True, exist_ok=True)
    print(f"sar_reset: {args.netlist or RTL.relative_to(ROOT)} in {work}", flush=True)
    try:
        design = [pathlib.Path(args.netlist).resolve(), *cell_models()] if args.netlist else [RTL]
        text = simulate(work, design)
        total, checks = unknown_outputs(text)
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"sar_reset: error: {error}", file=sys.stderr)
        return 1
    for number, name, unknown in checks:
        if unknown:
            print(f"check {number} ({name}): {unknown} unknown output bits")
    print(f"{len(checks)} checks of {OUTPUT_BITS} output bits")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
