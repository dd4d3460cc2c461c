#!/usr/bin/env python3
"""Script tests
Runs the project's netlist writer and record comparison on inputs with known answers.
"""
import importlib.util
import pathlib
import random
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "tests" / "scripts"

MERGED = """\
* NGSPICE file created from powerstage.ext - technology: sky130A
.subckt powerstage pdrive ndrive sw vin pgnd well substrate
X0 sw ndrive pgnd substrate sky130_fd_pr__nfet_g5v0d10v5 M=1 ad=22.88 as=6 l=0.5 pd=45.75 ps=12 w=30
X1 sw pdrive vin well sky130_fd_pr__pfet_g5v0d10v5 M=1 ad=7.625 as=10 l=0.5 pd=15.25 ps=20 w=10
X2 vin ndrive sw well sky130_fd_pr__pfet_g5v0d10v5 M=2 ad=20 as=15.25 l=0.5 pd=40 ps=30.5 w=20
C0 m1_100_200# substrate 1.235f
C1 ndrive pgnd 93.51f
C2 pdrive vin 1.457f
C3 pgnd substrate 55f
C4 pgnd sw 438.7f
C5 sw vin 76.68f
C6 vin well 77.26f
.ends
"""


def run(command):
    return subprocess.run([sys.executable] + command, cwd=ROOT, capture_output=True, text=True)


def write_junctions(raw, name, *options):
    merged = WORK / name
    result = run(["layout/junctions.py", str(raw), str(CASES / "junctions" / "schematic.spice"),
                  str(merged), *options])
    return result, merged.read_text() if result.returncode == 0 else ""


def scrambled(text):
    """Lines shuffled, capacitor terminals swapped and one value moved in its seventh digit."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("X"))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    body = []
    for line in lines[start:end]:
        fields = line.split()
        if line.startswith("C"):
            fields[1], fields[2] = fields[2], fields[1]
        body.append(" ".join(fields))
    random.Random(7).shuffle(body)
    body = [line.replace("76.67519f", "76.67518f") for line in body]
    return "\n".join(lines[:start] + body + lines[end:]) + "\n"


def junction_cases():
    raw = CASES / "junctions" / "raw.spice"
    problems = []

    # known answer
    result, text = write_junctions(raw, "known.spice")
    if result.returncode != 0:
        problems.append(f"known netlist: exit {result.returncode}: {result.stderr.strip()}")
    elif text != MERGED:
        problems.append("known netlist differs from its known answer:\n" + text)
    yield "known junction shares, terminal order, rounding and a floating net's comment", problems

    # scrambled copy
    problems = []
    copy = WORK / "scrambled_raw.spice"
    copy.write_text(scrambled(raw.read_text()))
    first, text = write_junctions(raw, "first.spice")
    second, other = write_junctions(copy, "second.spice")
    if first.returncode or second.returncode:
        problems.append(f"exit {first.returncode} and {second.returncode}")
    elif text != other:
        problems.append("a shuffled copy with swapped terminals gives another netlist")
    yield "shuffled lines, swapped terminals, seventh digit: same netlist", problems

    # digits either side
    problems = []
    for digits, capacitor, junction in (("3", "C5 sw vin 76.7f", "ad=22.9 "),
                                        ("5", "C5 sw vin 76.675f", "ad=22.875 ")):
        result, text = write_junctions(raw, f"digits{digits}.spice", "--digits", digits)
        if capacitor not in text.splitlines() or junction not in text:
            problems.append(f"--digits {digits}: no {capacitor!r} or {junction.strip()!r}")
    yield "values rounded to one digit fewer and more", problems

    # missing and garbled input
    problems = []
    result, _ = write_junctions(CASES / "junctions" / "absent.spice", "absent.spice")
    if result.returncode == 0 or "cannot read" not in result.stderr:
        problems.append(f"a missing netlist gave exit {result.returncode}: {result.stderr.strip()}")
    result, _ = write_junctions(CASES / "junctions" / "garbled.spice", "garbled.spice")
    if result.returncode == 0 or "not a number" not in result.stderr:
        problems.append(f"a garbled value gave exit {result.returncode}: {result.stderr.strip()}")
    yield "missing and garbled netlists fail", problems


def load_spread():
    spec = importlib.util.spec_from_file_location("spread", ROOT / "benches" / "spread.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spread_cases():
    spread = load_spread()
    folder = CASES / "spread"
    committed = spread.read_figures(folder / "committed.log")
    near = spread.read_figures(folder / "near.log")
    far = spread.read_figures(folder / "far.log")

    # known answer
    problems = []
    if committed["averages"] != [4.0, -1.5, -1.2]:
        problems.append(f"averages read as {committed['averages']}")
    rows, holds = spread.judge({"heavy": {"committed": committed, "step": near}})
    efficiency, drift = rows[1][3], rows[1][4]
    if abs(efficiency + 0.15) > 1e-9 or abs(drift - 0.25) > 1e-9:
        problems.append(f"changes {efficiency:+.3f} points and {drift:+.3f} mV, expected -0.15 and +0.25")
    if not holds:
        problems.append("0.15 points, 0.25 mV and 0.4 mV of wander judged outside the bounds")
    yield "changes against the committed run, within the bounds", problems

    # outside the bounds
    problems = []
    _, holds = spread.judge({"heavy": {"committed": committed, "fewer": far}})
    if holds:
        problems.append("0.25 points judged within 0.2")
    wandering = dict(near, wander_mv=0.6)
    _, holds = spread.judge({"light": {"committed": committed, "more": wandering}})
    if holds:
        problems.append("0.6 mV of wander judged within 0.5")
    yield "a change of 0.25 points or 0.6 mV of wander is outside", problems

    # worst in both orders
    problems = []
    for order in (("step", near), ("fewer", far)), (("fewer", far), ("step", near)):
        runs = {"committed": committed, **dict(order)}
        rows, _ = spread.judge({"heavy": runs})
        if spread.worst(rows, 3)[1] != "fewer" or spread.worst(rows, 4)[1] != "step":
            problems.append(f"order {[name for name, _ in order]}: worst picked wrongly")
    yield "largest changes picked in both orders", problems

    # missing and garbled input
    problems = []
    for name, words in (("absent.log", "cannot read"), ("garbled.log", "not a number"),
                        ("missing.log", "no wander_mv")):
        try:
            spread.read_figures(folder / name)
            problems.append(f"{name} was read without an error")
        except spread.RecordError as error:
            if words not in str(error):
                problems.append(f"{name}: {error}")
    try:
        spread.judge({"heavy": {"step": near}})
        problems.append("a load without its committed run was judged")
    except spread.RecordError:
        pass
    yield "missing, garbled and incomplete records fail", problems


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    total = failed = 0
    for title, cases in (("junctions: layout/junctions.py", junction_cases),
                         ("spread: benches/spread.py", spread_cases)):
        print(title)
        for name, problems in cases():
            total += 1
            if problems:
                failed += 1
                print(f"  FAIL {name}")
                for problem in problems:
                    print(f"       {problem}")
            else:
                print(f"  pass {name}")
    print(f"script tests: {total - failed} of {total} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
