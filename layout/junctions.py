"""Pelbuck merged extraction in canonical form"""

# Magic gives a merged device the whole junction area of its nets, and ngspice multiplies it by m
# once more. Each net's area and perimeter are shared here among the devices on it, in proportion
# to their width times m, and written per finger.

# Two extractions of one drawing differ in the order of their lines, the terminal order of about
# a hundred capacitors and the seventh digit of a few capacitances, and a switching run turned
# that into a millivolt of output drift. Every element line is therefore written in one form:
# capacitor terminals in order, values rounded to DIGITS significant digits, elements sorted and
# numbered in that order.

import argparse
import re
import sys
from collections import defaultdict

DIGITS = 4
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def fail(message):
    sys.exit(f"junctions: {message}")


def number(value, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnumk]?)", value)
    if not match:
        fail(f"{where}: {value!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def rounded(value, digits):
    return float(f"{value:.{digits - 1}e}")


def femtofarads(value, digits):
    return f"{rounded(value, digits) * 1e15:.{digits}g}f"


def read_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    return text.replace("\n+", " ").splitlines()


def schematic_ports(path):
    for line in read_lines(path):
        if line.startswith(".subckt powerstage "):
            return line.split()[2:]
    fail(f"{path} has no .subckt powerstage")


def parse(raw):
    header, devices, capacitors = [], [], []
    inside = False
    for line in read_lines(raw):
        where = f"{raw}: {line[:40]!r}"

        # inline comment
        # Magic marks a net that no device touches with "$ **FLOATING" after its capacitor.
        if not line.startswith("*"):
            line = line.split("$", 1)[0].rstrip()
        fields = line.split()
        if line.startswith(".subckt powerstage"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
            continue
        elif inside and line.startswith("X"):
            if len(fields) < 7 or any("=" not in field for field in fields[6:]):
                fail(f"{where}: a device needs four nets, a model and name=value parameters")
            values = dict(field.split("=", 1) for field in fields[6:])
            for key in ("w", "ad", "pd", "as", "ps"):
                if key not in values:
                    fail(f"{where}: no {key}")
            devices.append((fields[1:6], values))
            continue
        elif inside and line.startswith("C"):
            if len(fields) != 4:
                fail(f"{where}: a capacitor needs two nets and a value")
            capacitors.append((sorted(fields[1:3]), number(fields[3], where)))
            continue
        elif inside and line.strip() and not line.startswith("*"):
            fail(f"{where}: an element of a kind not expected in a capacitance-only extraction")
        if not inside:
            header.append(line)
    if not devices:
        fail(f"{raw} holds no devices in .subckt powerstage")
    return header, devices, capacitors


def share_junctions(devices, digits):
    area = defaultdict(float)
    perimeter = defaultdict(float)
    weight = defaultdict(float)
    for nets, values in sorted(devices, key=lambda device: str(device)):
        drain, source = nets[0], nets[2]
        size = number(values["w"], "w") * number(values.get("M", "1"), "M")
        area[drain] += number(values["ad"], "ad")
        perimeter[drain] += number(values["pd"], "pd")
        area[source] += number(values["as"], "as")
        perimeter[source] += number(values["ps"], "ps")
        weight[drain] += size
        weight[source] += size

    lines = []
    for nets, values in devices:
        drain, source = nets[0], nets[2]
        count = number(values.get("M", "1"), "M")
        share = number(values["w"], "w") * count
        values = dict(values)
        for key, table, net in (("ad", area, drain), ("pd", perimeter, drain),
                                ("as", area, source), ("ps", perimeter, source)):
            values[key] = f"{rounded(table[net] * share / weight[net] / count, digits):.{digits}g}"
        lines.append(" ".join(nets + [f"{key}={values[key]}" for key in sorted(values)]))
    return sorted(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="Magic's merged netlist")
    parser.add_argument("schematic", help="cells/powerstage.spice, for the port order")
    parser.add_argument("merged", help="the canonical netlist to write")
    parser.add_argument("--digits", type=int, default=DIGITS,
                        help=f"significant digits of every parasitic value (default {DIGITS})")
    args = parser.parse_args()
    if not 2 <= args.digits <= 8:
        fail("--digits must be from 2 to 8")

    ports = schematic_ports(args.schematic)
    header, devices, capacitors = parse(args.raw)

    # elements in one form and order
    lines = [line for line in header if not line.startswith(".subckt") and line.strip()]
    lines.append(".subckt powerstage " + " ".join(ports))
    for index, line in enumerate(share_junctions(devices, args.digits)):
        lines.append(f"X{index} {line}")
    written = sorted((nets, rounded(value, args.digits)) for nets, value in capacitors)
    for index, (nets, value) in enumerate(written):
        lines.append(f"C{index} {nets[0]} {nets[1]} {femtofarads(value, args.digits)}")
    lines.append(".ends")
    with open(args.merged, "w") as output:
        output.write("\n".join(lines) + "\n")
    print(f"junctions: wrote {args.merged}, {len(devices)} devices, {len(capacitors)} capacitors, "
          f"{args.digits} significant digits", flush=True)


if __name__ == "__main__":
    main()
