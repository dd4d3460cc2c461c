"""Pelbuck power stage: metal and poly resistance from the drawing."""

# Each element is solved as a one-dimensional resistive line: current enters where the fingers or
# straps feed it and leaves where it is collected, and the value is the one that dissipates the same
# power as the line when the whole current flows through it. Sheet resistances are the kit's typical
# ones at 27 C; powerpath.spice scales them by corner and temperature.

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy

REFERENCE = {"poly": 48.2, "metal1": 0.124, "metal2": 0.124, "metal3": 0.046, "metal4": 0.046,
             "metal5": 0.0275}
COEFFICIENT = {"poly": 8.916e-4, "metal1": 3.179e-3, "metal2": 3.161e-3, "metal3": 3.424e-3,
               "metal4": 3.424e-3, "metal5": 3.5e-3}
SHEET = {layer: value * (1 - 3 * COEFFICIENT[layer]) for layer, value in REFERENCE.items()}
STEP = 0.25


def line(length, resistance_per_um, feeds, sinks):
    """Power-equivalent resistance of a line from 0 to length.

    feeds: list of (start, end, weight) over which current enters uniformly (start == end for a point).
    sinks: list of (start, end) held at zero volts.
    """
    count = int(round(length / STEP)) + 1
    position = numpy.linspace(0.0, length, count)
    current = numpy.zeros(count)
    for start, end, weight in feeds:
        inside = (position >= start - 1e-9) & (position <= end + 1e-9)
        if start == end:
            inside = numpy.zeros(count, bool)
            inside[numpy.argmin(abs(position - start))] = True
        current[inside] += weight / inside.sum()
    current /= current.sum()
    held = numpy.zeros(count, bool)
    for start, end in sinks:
        held |= (position >= start - 1e-9) & (position <= end + 1e-9)
    conductance = 1.0 / (resistance_per_um * STEP)
    free = numpy.flatnonzero(~held)
    index = {node: number for number, node in enumerate(free)}
    matrix = numpy.zeros((len(free), len(free)))
    for node in free:
        row = index[node]
        for neighbour in (node - 1, node + 1):
            if 0 <= neighbour < count:
                matrix[row, row] += conductance
                if neighbour in index:
                    matrix[row, index[neighbour]] -= conductance
    voltage = numpy.linalg.solve(matrix, current[free])
    return float(numpy.dot(current[free], voltage))


def per_um(layers):
    """Resistance per um of parallel pieces: list of (layer, width)."""
    return 1.0 / sum(width / SHEET[layer] for layer, width in layers)


def finger_stripe(width, own):
    """A finger's metal1 stripe (0.32 um) from -width/2 to width/2, collected under its own straps."""
    sinks = [(width / 2 + offset - 2.0, width / 2 + offset + 2.0) for offset in own]
    return line(width, per_um([("metal1", 0.32)]), [(0, width, 1)], sinks)


def strap(pieces, length):
    """A 4 um metal2 strap fed by the fingers along it and collected by its own metal3 stripes."""
    return line(length, per_um([("metal2", 4.0)]), [(0, length, 1)], pieces)


elements = []

def add(name, geometry, layer, value):
    elements.append((name, geometry, layer, value))
    print("resistance: %-34s %10.4f ohm" % (name, value))

stripes = [("metal3", 4 * 3.9), ("metal4", 4 * 3.9)]
switch_node = stripes + [("metal5", 38.2)]

# input side, one segment
vin = line(92.0, per_um(stripes), [(10.0 + 20.0 * k, 10.0 + 20.0 * k, 1) for k in range(5)], [(0, 0)])
add("vin stripes", "4 x 3.9 um, metal3 and metal4, 92 um, 5 straps", "metal3", vin)
offsets = [-40, -20, 0, 20, 40]
source = finger_stripe(85, offsets) / 26
add("pmos source fingers", "26 x 0.32 um metal1, 85 um, straps at 20 um", "metal1", source)
windows = [(0.85 + 9.8 * k + 0.1, 0.85 + 9.8 * k + 3.8) for k in range(4)]
vin_straps = strap(windows, 42.0) / 5
add("vin straps", "5 x 4 um metal2, 42 um, 4 stripes", "metal2", vin_straps)

# switch node, one segment
high = line(162.0, per_um(switch_node), [(y, y, 1) for y in (90, 110, 130, 150)], [(0, 0)])
low = line(162.0, per_um(switch_node), [(y, y, 1) for y in (25, 45)], [(0, 0)])
add("sw stripes, pmos current", "metal3, metal4 and 38.2 um metal5, 162 um", "metal3", high)
add("sw stripes, nmos current", "same, fed at 25 and 45 um", "metal3", low)
drain = finger_stripe(85, [-30, -10, 10, 30]) / 26
add("pmos drain fingers", "26 x 0.32 um metal1, 85 um, straps at 20 um", "metal1", drain)
high_straps = strap(windows, 42.0) / 4
add("sw straps, pmos", "4 x 4 um metal2, 42 um", "metal2", high_straps)
low_drain = finger_stripe(50, [-10, 10]) / 22
add("nmos drain fingers", "22 x 0.32 um metal1, 50 um, straps at 20 um", "metal1", low_drain)
low_straps = strap(windows, 38.6) / 2
add("sw straps, nmos", "2 x 4 um metal2, 38.6 um", "metal2", low_straps)

# ground side, one segment
pgnd = line(57.0, per_um(stripes), [(y, y, 1) for y in (15, 35, 55)], [(0, 0)])
add("pgnd stripes", "4 x 3.9 um, metal3 and metal4, 57 um, 3 straps", "metal3", pgnd)
low_source = finger_stripe(50, [-20, 0, 20]) / 20
add("nmos source fingers", "20 x 0.32 um metal1, 50 um, straps at 20 um", "metal1", low_source)
pgnd_straps = strap(windows, 42.0) / 3
add("pgnd straps", "3 x 4 um metal2, 42 um", "metal2", pgnd_straps)

# gates, one segment
# A finger contacted at both ends charges through a twelfth of its end-to-end resistance.
pfinger = SHEET["poly"] * 85 / 0.5 / 12 / 50
add("pmos gate poly", "50 fingers 85/0.5 um, both ends", "poly", pfinger)
nfinger = SHEET["poly"] * 50 / 0.5 / 12 / 40
add("nmos gate poly", "40 fingers 50/0.5 um, both ends", "poly", nfinger)
pbars = line(42.0, per_um([("metal1", 2.995)]), [(1.0, 42.0, 1)], [(0, 0)]) / 2
add("pmos gate bars", "2 x 3 um metal1, 42 um, fed at one end", "metal1", pbars)
nbars = line(37.0, per_um([("metal1", 2.995)]), [(3.5, 37.0, 1)], [(0, 0)]) / 2
add("nmos gate bars", "2 x 3 um metal1, 37 um, fed at one end", "metal1", nbars)
pcolumn = SHEET["metal3"] * 44.3 / 1.6 / 2
add("pmos gate column", "1.6 um metal3, 44 um to each bar", "metal3", pcolumn)
ncolumn = SHEET["metal3"] * 26.8 / 2.2 / 2
add("nmos gate column", "2.2 um metal3, 27 um to each bar", "metal3", ncolumn)

# common straps at the level above
# Three 30 um metal5 buses along the stage, 240 um long, each with its pin in the middle and the
# four segment ports at 29 and 87 um from it, all four carrying equal current.
common = line(120.0, per_um([("metal5", 30.0)]), [(29.0, 29.0, 1), (87.0, 87.0, 1)], [(0, 0)]) / 2
add("common bus", "30 um metal5, 240 um, pin in the middle", "metal5", common)

print("resistance: segment input side (metal3) %.4f, metal1 and metal2 %.4f"
      % (vin + high - low, source + vin_straps + drain + high_straps))
print("resistance: segment switch node (metal3) %.4f, metal1 and metal2 %.4f"
      % (low, low_drain + low_straps))
print("resistance: segment ground (metal3) %.4f, metal1 and metal2 %.4f"
      % (pgnd, low_source + pgnd_straps))
print("resistance: pmos gate poly %.3f metal %.3f, nmos gate poly %.3f metal %.3f"
      % (pfinger, pbars + pcolumn, nfinger, nbars + ncolumn))
