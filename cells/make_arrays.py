#!/usr/bin/env python3

# NPN GRID
# Place plan of npn_array, 20 x 20 at one device pitch, row 0 at the top.
# A = Q1 (32), C = Q2 (256), Z = Q4 (16), D = dummy (96, all pins on VSS).
# The inner 18 x 18 is mirrored about both centre lines, so every group has
# its centroid at the array centre. The 20 inner dummies trim the corners of
# the active area. The generator reads this block to place the schematic, so
# change the placement here only.
#
#|  0  D D D D D D D D D D D D D D D D D D D D
#|  1  D D D D C C C A C C C C A C C C D D D D
#|  2  D D C C Z C C C C C C C C C C Z C C D D
#|  3  D D C C C C A C C C C C C A C C C C D D
#|  4  D A C C C C C C Z C C Z C C C C C C A D
#|  5  D C C A C C C C C C C C C C C C A C C D
#|  6  D C C C C C C C A C C A C C C C C C C D
#|  7  D C Z C C A C C C C C C C C A C C Z C D
#|  8  D C C C C C C Z C A A C Z C C C C C C D
#|  9  D C C C A C C C C C C C C C C A C C C D
#| 10  D C C C A C C C C C C C C C C A C C C D
#| 11  D C C C C C C Z C A A C Z C C C C C C D
#| 12  D C Z C C A C C C C C C C C A C C Z C D
#| 13  D C C C C C C C A C C A C C C C C C C D
#| 14  D C C A C C C C C C C C C C C C A C C D
#| 15  D A C C C C C C Z C C Z C C C C C C A D
#| 16  D D C C C C A C C C C C C A C C C C D D
#| 17  D D C C Z C C C C C C C C C C Z C C D D
#| 18  D D D D C C C A C C C C A C C C D D D D
#| 19  D D D D D D D D D D D D D D D D D D D D

import math
from pathlib import Path

from schematic import Sheet, output_folder

# TRIM STRING SEGMENTS
# Ohms of segment k, from T(k-1) up to Tk, k = 1 ... 31, then T31 to TOP.
# Graded so that every code moves VREF by the same step.
SEGMENT_OHMS = [
    60.08, 59.41, 58.74, 58.06, 57.45, 56.77, 56.1, 55.48, 54.87, 54.3, 53.69, 53.13, 52.51, 51.95, 51.39, 50.88,
    50.27, 49.76, 49.26, 48.75, 48.25, 47.69, 47.24, 46.73, 46.28, 45.83, 45.27, 44.82, 44.38, 43.98, 43.59, 43.59,
]

RPPD_SHEET = 260.0     # ohm/sq, body
RPPD_HEAD = 35e-6      # ohm m, each contact head
RPPD_DELTA_W = 6e-9    # effective width is drawn width plus this, as in the kit
HEAD_SHARE_MAX = 0.05  # both heads against the smallest segment
WIDTH_STEP = 0.5e-6
LENGTH_MIN = 2.4e-6
GRID = 5e-9

# WIRE LOAD ESTIMATE
WIRE_FF_PER_UM = 0.1   # Metal2 at 0.3 um, between field (0.075) and over Metal1 (0.12)
TAP_PITCH_UM = 6.0     # trim string segment pitch along the mux column
MUX_NODE_FF = 1.0      # contacts and drain diffusion wiring of one node

# TRIM MUX SWITCHES
# Five switches in series sit in the amplifier's input, so their thermal noise reaches VREF with the
# amplifier's gain (8% of the output noise power to 100 kHz at 1 um). The select lines of the closed
# switches sit at VDD, so a wider gate also couples more supply into the tap: 2 um halves the noise share
# for 2 dB of rejection at 1 kHz, where 4 um costs 6.5 dB.
SWITCH_W = "2u"
SWITCH_L = "0.45u"


def snap(value):
    return round(value / GRID) * GRID


def micron(value):
    return f"{value * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


# NPN ARRAY
def read_grid():
    rows = [line[6:].split() for line in Path(__file__).read_text().splitlines()
            if line.startswith("#| ")]
    size = len(rows)
    assert size == 20 and all(len(row) == size for row in rows)
    edge = [rows[0], rows[-1], [row[0] for row in rows], [row[-1] for row in rows]]
    assert all(place == "D" for side in edge for place in side)

    centre = (size - 1) / 2
    for group, count in (("A", 32), ("C", 256), ("Z", 16), ("D", 96)):
        places = [(r, c) for r in range(size) for c in range(size) if rows[r][c] == group]
        assert len(places) == count, group
        assert sum(r for r, _ in places) == count * centre, group
        assert sum(c for _, c in places) == count * centre, group
    return rows


def npn_array():
    rows = read_grid()
    sheet = Sheet("npn_array", __file__)
    sheet.ports(-300, 0, [("iopin", net) for net in ("A", "C", "Z", "VSS")], pitch=60)

    group = {"A": "Q1", "C": "Q2", "Z": "Q4", "D": "QD"}
    for r, row in enumerate(rows):
        for c, place in enumerate(row):
            net = "VSS" if place == "D" else place
            sheet.npn(f"{group[place]}_{r}_{c}", 220 * c, 160 * r, net, net, "VSS", "VSS")
    sheet.text(-400, -420, "Unit devices, one instance each: the kit draws the area factor "
                           "of every instance with a 10% sigma, so only separate instances average.")
    sheet.text(-400, -370, "Instance names give row and column in the grid of make_arrays.py.")
    sheet.text(-400, -320, "Drawn in layout/npn_array.tcl, so its wiring comes from extraction, not a wire load.")
    return sheet


# TRIM STRING
# One width for the whole string, so the heads and the width offset scale every segment alike.
def segment_width():
    steps = math.ceil(2 * RPPD_HEAD / (HEAD_SHARE_MAX * min(SEGMENT_OHMS)) / WIDTH_STEP)
    return steps * WIDTH_STEP


def segment_length(ohms, width):
    length = snap((ohms - 2 * RPPD_HEAD / width) * (width + RPPD_DELTA_W) / RPPD_SHEET)
    assert length >= LENGTH_MIN, ohms
    return length


def trim_string():
    sheet = Sheet("trim_string", __file__)
    ports = ["TOP"] + [f"T{k}" for k in range(31, -1, -1)] + ["VSS"]
    sheet.ports(-400, -3300, [("iopin", net) for net in ports], pitch=60)

    assert len(SEGMENT_OHMS) == 32
    width = segment_width()
    for k, ohms in enumerate(SEGMENT_OHMS, start=1):
        top = "TOP" if k == 32 else f"T{k}"
        sheet.resistor("rppd", f"R{k}", 0, -100 * k, top, f"T{k - 1}",
                       micron(width), micron(segment_length(ohms, width)), f"{ohms:g} ohm")

    sheet.text(500, -3300, f"Segments {width * 1e6:g} um wide keep the two contact heads "
                           f"(35 ohm um each, -950 ppm/K) under {HEAD_SHARE_MAX:.0%} "
                           "of the smallest segment.")
    sheet.text(500, -3250, "Lengths are solved from the ohms beside each segment "
                           "and snapped to the 5 nm grid.")
    sheet.text(500, -3200, "Drawn in layout/trim_string.tcl, so its wiring comes from extraction, not a wire load.")
    return sheet


# TRIM MUX
def trim_mux():
    sheet = Sheet("trim_mux", __file__)
    ports = [f"T{k}" for k in range(32)] + ["TAP"]
    ports += [name for bit in range(4, -1, -1) for name in (f"S{bit}", f"S{bit}_N")]
    kinds = {"TAP": "opin", "VSS": "iopin"}
    sheet.ports(-400, 0, [(kinds.get(net, "ipin"), net) for net in ports + ["VSS"]], pitch=60)

    pitch = 120
    for level in range(1, 6):
        inputs = 2 ** (6 - level)
        span = pitch * 2 ** (level - 1)
        for j in range(inputs):
            source = f"T{j}" if level == 1 else f"N{level - 1}_{j}"
            target = "TAP" if level == 5 else f"N{level}_{j // 2}"
            gate = f"S{level - 1}" if j % 2 else f"S{level - 1}_N"
            sheet.mos("sg13_hv_nmos", f"M{level}_{j}", 400 * level, span * j + span // 2,
                      source, gate, target, "VSS", SWITCH_W, SWITCH_L, None)

        nodes = [f"N{level}_{j}" for j in range(inputs // 2)] if level < 5 else ["TAP"]
        load = math.ceil(MUX_NODE_FF + WIRE_FF_PER_UM * TAP_PITCH_UM * 2 ** (level - 1))
        for j, net in enumerate(nodes):
            sheet.wire_load(f"C_{net}", 400 * level + 200, 2 * span * j + span, net, load)

    sheet.text(400, -200, f"Pass gates w {SWITCH_W} l {SWITCH_L}: TAP drives a MOS gate, so no DC flows, "
                          "and the on-resistance sets settling and the thermal noise in the amplifier input.")
    sheet.text(400, -150, "Width traded between their noise and the supply coupling from the select lines, "
                          "see SWITCH_W in make_arrays.py.")
    sheet.text(400, -100, "Wire loads grow with the span of each level (6 um per tap).")
    return sheet


if __name__ == "__main__":
    folder = output_folder()
    for build in (npn_array, trim_string, trim_mux):
        build().write(folder)
