"""Pelbuck merged extraction: schematic port order and junctions per finger."""

# Magic gives a merged device the whole junction area of its nets, and ngspice multiplies it by m
# once more. Each net's area and perimeter are shared here among the devices on it, in proportion
# to their width times m, and written per finger.

import re
import sys
from collections import defaultdict

raw, schematic, merged = sys.argv[1:4]

# schematic port order
text = open(schematic).read().replace("\n+", " ")
ports = re.search(r"^\.subckt powerstage (.*)$", text, re.M).group(1).split()

lines = open(raw).read().splitlines()
devices = []
for number, line in enumerate(lines):
    if line.startswith("X"):
        fields = line.split()
        values = dict(field.split("=") for field in fields[6:])
        devices.append((number, fields, values))

def number(value):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value)

# totals per net
area = defaultdict(float)
perimeter = defaultdict(float)
weight = defaultdict(float)
for _, fields, values in devices:
    drain, source = fields[1], fields[3]
    size = number(values["w"]) * number(values.get("M", "1"))
    area[drain] += number(values["ad"])
    perimeter[drain] += number(values["pd"])
    area[source] += number(values["as"])
    perimeter[source] += number(values["ps"])
    weight[drain] += size
    weight[source] += size

# shares per finger
for index, fields, values in devices:
    drain, source = fields[1], fields[3]
    count = number(values.get("M", "1"))
    share = number(values["w"]) * count
    values["ad"] = "%.4g" % (area[drain] * share / weight[drain] / count)
    values["pd"] = "%.4g" % (perimeter[drain] * share / weight[drain] / count)
    values["as"] = "%.4g" % (area[source] * share / weight[source] / count)
    values["ps"] = "%.4g" % (perimeter[source] * share / weight[source] / count)
    lines[index] = " ".join(fields[:6] + ["%s=%s" % item for item in values.items()])

for index, line in enumerate(lines):
    if line.startswith(".subckt powerstage"):
        lines[index] = ".subckt powerstage " + " ".join(ports)

# capacitors in a fixed order
# Magic writes the parasitic capacitors in an order that changes from one extraction to the next.
# The order changes the simulator's rounding, and a switching run amplifies that: two extractions
# of the same drawing gave 0.58% and 1.31% of stored-energy change in the same heavy run.
capacitors = sorted((line for line in lines if line.startswith("C")),
                    key=lambda line: (sorted(line.split()[1:3]), line.split()[3]))
slots = [index for index, line in enumerate(lines) if line.startswith("C")]
for count, (index, line) in enumerate(zip(slots, capacitors)):
    lines[index] = " ".join(["C%d" % count] + line.split()[1:])
open(merged, "w").write("\n".join(lines) + "\n")
print("junctions: wrote %s, %d devices" % (merged, len(devices)))
