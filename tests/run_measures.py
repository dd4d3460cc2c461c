#!/usr/bin/env python3
"""Measurement tests
Runs each case of tests/cases/*.toml through ngspice with the bench's measurement file and checks
the figures it prints against the known answers.
"""
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "tests"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TOLERANCE = 2e-3
ABSOLUTE = 0.01


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                found[match.group(1)] = None
    return found


def close(got, want):
    if want == 0 or abs(want) == 999:
        return got == want
    return abs(got - want) <= TOLERANCE * abs(want) + ABSOLUTE


def run_case(suite, number, case, control, default_deck, may_fail):
    folder = WORK / suite / str(number)
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / case.get("deck", default_deck)).read_text()
    title, body = deck.split("\n", 1)
    params = "".join(f".param {name} = {value}\n" for name, value in case["params"].items())
    body = body.replace("MEASURE", str(ROOT / control))
    (folder / "run.sp").write_text(f"{title}\n{params}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if "error" in case:
        if any(case["error"] in line for line in errors):
            return []
        return [f"expected an ngspice error naming {case['error']}, got {errors or 'none'}"]
    expected = [line for line in errors
                if any(re.search(rf"measure\s+{name}\b", line) for name in may_fail)]
    problems = [f"ngspice error: {line}" for line in errors if line not in expected]
    found = figures(output)
    for name, want in case["expect"].items():
        if name not in found:
            problems.append(f"{name} was not printed")
        elif found[name] is None:
            problems.append(f"{name} printed no number")
        elif not close(found[name], want):
            problems.append(f"{name} = {found[name]:g}, expected {want:g}")
    return problems


def main():
    suites = sorted((ROOT / "tests" / "cases").glob("*.toml"))
    if not suites:
        print("no test cases found in tests/cases")
        return 1
    failed = 0
    total = 0
    for path in suites:
        spec = tomllib.loads(path.read_text())
        for key in ("control", "deck", "case"):
            if key not in spec:
                print(f"{path.name}: missing key {key}")
                return 1
        print(f"{path.stem}: {len(spec['case'])} cases with {spec['control']}")
        for number, case in enumerate(spec["case"], 1):
            total += 1
            problems = run_case(path.stem, number, case, spec["control"], spec["deck"],
                                spec.get("may_fail", []))
            if problems:
                failed += 1
                print(f"  FAIL {case['name']}")
                for problem in problems:
                    print(f"       {problem}")
            else:
                print(f"  pass {case['name']}")
    print(f"measurement tests: {total - failed} of {total} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
