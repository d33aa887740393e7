"""SAR bench around the real-number model."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

from . import model
from .measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "hescap_sar.sv", ROOT / "rtl" / "hescap_model.sv", ROOT / "sim" / "sar_bench.sv")
END = re.compile(r"^sar_bench end: (\d+) checks, (\d+) failed$")


def count_failures(text):
    """The number of failed checks that the bench printed, held against its own count."""
    lines = text.splitlines()
    failed = [line for line in lines if line.startswith("FAIL ")]
    ends = [END.match(line) for line in lines if line.startswith("sar_bench end")]
    if len(ends) != 1 or ends[0] is None:
        raise MeasureError("the bench did not print its last line")
    checks, failures = int(ends[0].group(1)), int(ends[0].group(2))
    if checks == 0 or failures != len(failed):
        raise MeasureError(f"the bench counts {failures} failures of {checks} checks "
                           f"and printed {len(failed)}")
    return failures


def run(folder):
    """Compile and run the bench in the folder, and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    model.write_parameters(folder / "parameters.txt", model.nominal_parameters())

    print(f"compiling the bench in {folder}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", "sar_bench.vvp", "-s", "sar_bench", *map(str, SOURCES)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{done.stdout}{done.stderr}")

    done = subprocess.run(["vvp", "-n", "sar_bench.vvp", "+parameters=parameters.txt"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "sar_bench.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("case ", "FAIL ", "sar_bench end")):
            print(line, flush=True)
    if done.returncode != 0:
        raise MeasureError(f"the bench exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "sar_bench")
    try:
        failures = count_failures(run(folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
