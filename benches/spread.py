#!/usr/bin/env python3
"""Spread of the full-loop figures under small changes of the netlist and the time step"""
import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/spread.toml"
OUT = ROOT / "build" / "spread"
RAW = ROOT / "build" / "extracted" / "merged" / "powerstage_raw.spice"
SCHEMATIC = ROOT / "cells" / "powerstage.spice"
CORNER = "fast_hot"
DIGITS = 4
LOADS = {
    "heavy": ["--at", "vin=3.3"],
    "light": ["--at", "vin=3.3", "--at", "vref_value=0.6", "--at", "load_ohms=24",
              "--at", "il0=0.05", "--at", "wsel=0"],
}
VARIANTS = {
    "committed": [],
    "step": ["--at", "step_limit=0.9"],
    "fewer": ["-D", f"netlist=build/spread/powerstage_digits{DIGITS - 1}.spice"],
    "more": ["-D", f"netlist=build/spread/powerstage_digits{DIGITS + 1}.spice"],
}
NAMES = {"committed": "committed netlist", "step": "step limit 0.9 ns",
         "fewer": f"{DIGITS - 1} digits", "more": f"{DIGITS + 1} digits"}
FIGURES = ["efficiency_pct", "stored_change_pct", "drift_mv", "wander_mv", "time_points"]
EFFICIENCY_POINTS = 0.2
DRIFT_MV = 0.3
WANDER_MV = 0.5
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class RecordError(Exception):
    pass


def read_figures(log):
    """Figures of one run's log, every one of FIGURES present and a number."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{log}: {match.group(1)} = {match.group(2)} is not a number")
    for name in FIGURES:
        if name not in found:
            raise RecordError(f"{log}: no {name}")
        if name != "time_points" and abs(found[name]) >= 999:
            raise RecordError(f"{log}: {name} = {found[name]:g}, a failed measurement")
    found["averages"] = [found[name] for name in sorted(
        (name for name in found if name.startswith("average_mv_")), key=lambda name: int(name[11:]))]
    return found


def judge(records):
    """Rows of differences against the committed run of each load, and whether all hold."""
    rows, holds = [], True
    for load, runs in records.items():
        if "committed" not in runs:
            raise RecordError(f"{load}: no committed run")
        base = runs["committed"]
        for variant, figures in runs.items():
            efficiency = figures["efficiency_pct"] - base["efficiency_pct"]
            drift = figures["drift_mv"] - base["drift_mv"]
            within = (abs(efficiency) <= EFFICIENCY_POINTS and abs(drift) <= DRIFT_MV
                      and figures["wander_mv"] <= WANDER_MV and figures["efficiency_pct"] > 0)
            holds = holds and within
            rows.append((load, variant, figures, efficiency, drift, within))
    return rows, holds


def worst(rows, column):
    """The row with the largest magnitude in a column (3 efficiency, 4 drift)."""
    return max(rows, key=lambda row: abs(row[column]))


def run_log(load, variant):
    """The one run log of a variant in build/spread."""
    logs = sorted((OUT / f"{load}_{variant}").glob("spec/spread/*/run.log"))
    if len(logs) != 1:
        raise RecordError(f"no single run of {load} {variant} in build/spread, "
                          f"see build/spread/{load}_{variant}.log")
    return logs[0]


def write_netlists():
    for digits in (DIGITS - 1, DIGITS + 1):
        target = OUT / f"powerstage_digits{digits}.spice"
        subprocess.run([sys.executable, "layout/junctions.py", str(RAW), str(SCHEMATIC),
                        str(target), "--digits", str(digits)], cwd=ROOT, check=True)


def run_variant(load, variant):
    folder = OUT / f"{load}_{variant}"
    command = ["signoff", "sim", CONFIG, "spread", "--corner", CORNER, "--samples", "0",
               "--out", str(folder)] + LOADS[load] + VARIANTS[variant]
    print("spread: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{load}_{variant}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"signoff sim failed for {load} {variant}, see build/spread/{load}_{variant}.log")
    print(f"spread: {load} {variant} done", flush=True)
    return load, variant, read_figures(run_log(load, variant))


def report(rows, holds):
    print("| Load | Run | Efficiency, % | Change | Drift, mV | Change | Wander, mV | Time points |")
    print("|---|---|---|---|---|---|---|---|")
    for load, variant, figures, efficiency, drift, within in rows:
        print(f"| {load} | {NAMES[variant]} | {figures['efficiency_pct']:.2f} | {efficiency:+.2f} | "
              f"{figures['drift_mv']:.2f} | {drift:+.2f} | {figures['wander_mv']:.2f} | "
              f"{figures['time_points']:.0f} |")
    for load, variant, figures, *_ in rows:
        averages = " ".join(f"{value:.2f}" for value in figures["averages"])
        print(f"spread: {load} {NAMES[variant]}, 250 ns averages in mV from the nominal output: {averages}")
    load, variant, _, efficiency, _, _ = worst(rows, 3)
    print(f"spread: largest efficiency change {efficiency:+.3f} points ({load}, {NAMES[variant]})")
    load, variant, _, _, drift, _ = worst(rows, 4)
    print(f"spread: largest drift change {drift:+.3f} mV ({load}, {NAMES[variant]})")
    print("spread: every run within 0.2 points, 0.3 mV and 0.5 mV of wander" if holds
          else "spread: OUTSIDE the bounds of 0.2 points, 0.3 mV and 0.5 mV of wander")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="judge the runs already in build/spread")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    records = {load: {} for load in LOADS}
    try:
        if args.reuse:
            for load in LOADS:
                for variant in VARIANTS:
                    records[load][variant] = read_figures(run_log(load, variant))
        else:
            write_netlists()
            cases = [(load, variant) for load in LOADS for variant in VARIANTS]
            with ThreadPoolExecutor(len(cases)) as pool:
                for load, variant, figures in pool.map(lambda case: run_variant(*case), cases):
                    records[load][variant] = figures
        rows, holds = judge(records)
    except RecordError as error:
        sys.exit(f"spread: {error}")
    report(rows, holds)
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
