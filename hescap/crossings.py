"""Block benches at the crossed corners, each run once through signoff sim."""

import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/crossings/hescap_crossings.toml"
CORNERS = ["ff_hot_low", "ff_wcs_cold_low", "ff_wcs_cold_high", "ss_bcs_hot_low", "ss_bcs_hot_high"]
BENCHES = ["drivers", "cmfb", "margin", "range", "comparator", "level_shifter", "phase_gen",
           "stability", "startup", "vref_filter", "dnl", "noise"]
SAMPLED = {"margin", "range", "dnl"}
SUMMARY = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def run(bench, corner, out):
    """One bench at one crossing: its printed figures and row verdicts, or the reason it failed."""
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    if bench in SAMPLED:
        command += ["--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    figures, rows, failure = {}, [], None
    for line in result.stdout.splitlines():
        if (match := ROW.match(line)):
            rows.append(f"{match.group(1)}: {match.group(2)}")
        elif (match := SUMMARY.match(line)) and match.group(1) == bench:
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
    if result.returncode != 0 or not figures or any("ngspice" in value for value in figures.values()):
        failure = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
    return bench, corner, figures, rows, failure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these corners")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cases = [(bench, corner) for bench in args.bench or BENCHES for corner in args.corner or CORNERS]

    # Run every case, a few at a time
    failures = 0
    lines = ["| Bench | Corner | Figures | Rows |", "|---|---|---|---|"]
    with ThreadPoolExecutor(args.jobs) as pool:
        for bench, corner, figures, rows, failure in pool.map(lambda case: run(*case, out), cases):
            shown = ", ".join(f"{name}={value}" for name, value in figures.items())
            if failure:
                failures += 1
                shown = f"FAILED: {failure[0]}"
            print(f"crossings: {bench} at {corner}: {shown[:160]}", flush=True)
            lines.append(f"| {bench} | {corner} | {shown} | {'; '.join(rows)} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(cases)} runs, {failures} failed, table in {out / 'table.md'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
