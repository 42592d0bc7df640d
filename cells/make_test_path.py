#!/usr/bin/env python3

from schematic import Sheet, output_folder

HVN, HVP = "sg13_hv_nmos", "sg13_hv_pmos"
LVN, LVP = "sg13_lv_nmos", "sg13_lv_pmos"

# SIZES
LEVEL_SHIFTER = {"wp": "0.3u", "lp": "4u", "wn": "2u", "wenable": "4u"}
VDDD_MONITOR = {"wsense": "0.3u", "lsense": "8u", "lload": "45u", "ltop": "20u", "cw": "6u"}
TGATE = {"wn": "0.3u", "wp": "0.6u", "l": "0.55u"}


def grid(column, row):
    return round(400 * column), round(250 * row)


def wire_loads(sheet, places, loads, first=1):
    for n, ((net, femtofarads), place) in enumerate(zip(loads, places)):
        sheet.wire_load(f"C{first + n}", *place, net, femtofarads)


def inverter(sheet, column, row, a, y, wp="1u", wn="0.5u", note="inverter"):
    sheet.mos(HVP, sheet.unique("M"), *grid(column, row), y, a, "VDD", "VDD", wp, "0.45u", note)
    sheet.mos(HVN, sheet.unique("M"), *grid(column, row + 1), y, a, "VSS", "VSS", wn, "0.45u", note)


# LEVEL SHIFTER
def level_shifter(size=LEVEL_SHIFTER):
    sheet = Sheet("level_shifter", __file__)
    sheet.ports(-200, 0, [("ipin", "IN"), ("opin", "OUT"), ("opin", "OUT_N"), ("ipin", "HOLD"),
                          ("iopin", "VDD"), ("iopin", "VDDD"), ("iopin", "VSS")])

    sheet.text(*grid(0, -1), "INPUT INVERTER ON VDDD")
    sheet.mos(LVP, "M1", *grid(0, 0), "INB", "IN", "VDDD", "VDDD", "1u", "0.13u",
              "core device, sees VDDD only")
    sheet.mos(LVN, "M2", *grid(0, 1), "INB", "IN", "VSS", "VSS", "0.5u", "0.13u",
              "core device, sees VDDD only")

    sheet.text(*grid(1, -1), "LATCH")
    sheet.mos(HVP, "M3", *grid(1, 0), "X", "Y", "VDD", "VDD", size["wp"], size["lp"],
              "long and narrow so a 1.08 V input wins at ss, -40 C, 3.6 V")
    sheet.mos(HVP, "M4", *grid(2, 0), "Y", "X", "VDD", "VDD", size["wp"], size["lp"], "matches M3")
    sheet.mos(HVN, "M5", *grid(1, 1), "X", "IN", "SRC", "VSS", size["wn"], "0.45u",
              "pull-down with 0.4 V overdrive at 1.08 V, ss, -40 C")
    sheet.mos(HVN, "M6", *grid(2, 1), "Y", "INB", "SRC", "VSS", size["wn"], "0.45u", "matches M5")
    sheet.mos(HVN, "M7", *grid(1.5, 2), "SRC", "HOLD_N", "VSS", "VSS", size["wenable"], "0.45u",
              "shared foot, cut in hold so the latch draws nothing")

    sheet.text(*grid(3, -1), "HOLD")
    sheet.mos(HVN, "M8", *grid(3, 1), "Y", "HOLD", "VSS", "VSS", "0.6u", "0.45u",
              "forces OUT low and OUT_N high, only fights M4")
    sheet.mos(HVP, "M9", *grid(3, 2), "HOLD_N", "HOLD", "VDD", "VDD", "0.6u", "0.45u", "hold inverter")
    sheet.mos(HVN, "M10", *grid(3, 3), "HOLD_N", "HOLD", "VSS", "VSS", "0.3u", "0.45u", "hold inverter")
    sheet.cmim("C6", *grid(2, 2), "VDD", "X", "2.6u", "2.6u",
               "pulls X up with a VDD ramp, so OUT starts low before HOLD can act")

    sheet.text(*grid(4, -1), "OUTPUT INVERTERS")
    for column, (out, a) in enumerate((("OUT", "X"), ("OUT_N", "Y")), start=4):
        sheet.mos(HVP, f"M{2 * column + 3}", *grid(column, 0), out, a, "VDD", "VDD", "1.2u", "0.45u",
                  "drives the decoder and trim gates")
        sheet.mos(HVN, f"M{2 * column + 4}", *grid(column, 1), out, a, "VSS", "VSS", "0.6u", "0.45u",
                  "drives the decoder and trim gates")

    sheet.text(*grid(0, 4), "WIRE LOADS")
    wire_loads(sheet, [grid(n, 5) for n in range(5)],
               [("INB", 2), ("X", 3), ("Y", 3), ("SRC", 2), ("HOLD_N", 2)])
    return sheet


# VDDD MONITOR
def vddd_monitor(size=VDDD_MONITOR):
    sheet = Sheet("vddd_monitor", __file__)
    sheet.ports(-200, 0, [("ipin", "VDDD"), ("opin", "HOLD"), ("opin", "HOLD_N"),
                          ("iopin", "VDD"), ("iopin", "VSS")])

    sheet.text(*grid(0, -1), "SENSE AND LOAD")
    sheet.mos(HVN, "M1", *grid(0, 6), "DET", "VDDD", "VSS", "VSS", size["wsense"], size["lsense"],
              "sets the trip at Vth plus the overdrive for the load current")
    stack = ["VDD", "N1", "N2", "N3", "N4", "DET"]
    sheet.mos(HVP, "M2", *grid(0, 0), "N1", "VSS", "VDD", "VDD", "0.3u", size["ltop"],
              "a tenth of the stack, shorted in hold")
    for k in range(1, 5):
        sheet.mos(HVP, f"M{k + 2}", *grid(0, k), stack[k + 1], "VSS", stack[k], "VDD", "0.3u",
                  size["lload"], "load stack, 0.15 uA at 3.3 V")
    sheet.mos(HVP, "M7", *grid(1, 0), "N1", "HOLD_N", "VDD", "VDD", "0.3u", "0.45u",
              "hysteresis, raises the load 10% in hold")
    sheet.cmim("C1", *grid(1, 4), "VDD", "DET", size["cw"], size["cw"],
               "keeps DET at VDD during a supply ramp")

    sheet.text(*grid(2, -1), "OUTPUT")
    sheet.mos(HVP, "M8", *grid(2, 0), "HOLD_N", "DET", "VDD", "VDD", "0.3u", "2u",
              "long to limit crowbar while DET crosses")
    sheet.mos(HVN, "M9", *grid(2, 1), "HOLD_N", "DET", "VSS", "VSS", "0.3u", "2u",
              "long to limit crowbar while DET crosses")
    sheet.mos(HVP, "M10", *grid(3, 0), "HOLD", "HOLD_N", "VDD", "VDD", "2u", "0.45u",
              "drives eight shifters")
    sheet.mos(HVN, "M11", *grid(3, 1), "HOLD", "HOLD_N", "VSS", "VSS", "1u", "0.45u",
              "drives eight shifters")

    sheet.text(*grid(4, -1), "WIRE LOADS")
    wire_loads(sheet, [grid(4 + n, 0) for n in range(5)],
               [("DET", 3), ("N1", 1), ("N2", 1), ("N3", 1), ("N4", 1)], first=2)
    return sheet


# SELECT DECODER
def select_decoder():
    sheet = Sheet("select_decoder", __file__)
    sheet.ports(-200, 0, [("ipin", "EN"), ("ipin", "SEL1"), ("ipin", "SEL0"),
                          ("opin", "G0"), ("opin", "G0_N"), ("opin", "G1"), ("opin", "G1_N"),
                          ("opin", "G2"), ("opin", "G2_N"), ("opin", "G3"), ("opin", "G3_N"),
                          ("opin", "FEN"), ("opin", "FEN_N"), ("iopin", "VDD"), ("iopin", "VSS")])

    sheet.text(*grid(0, -1), "INPUT COMPLEMENTS AND FOLLOWER ENABLE")
    inverter(sheet, 0, 0, "SEL1", "SEL1_N")
    inverter(sheet, 1, 0, "SEL0", "SEL0_N")
    inverter(sheet, 2, 0, "EN", "FEN_N", note="follower enable, complement")
    inverter(sheet, 3, 0, "FEN_N", "FEN", note="follower enable")

    codes = [("SEL1_N", "SEL0_N"), ("SEL1_N", "SEL0"), ("SEL1", "SEL0_N"), ("SEL1", "SEL0")]
    for k, (high, low) in enumerate(codes):
        row = 3 + 4 * k
        sheet.text(*grid(0, row - 0.6), f"GATE {k}")
        nand, top, middle = f"G{k}_N", f"S{k}A", f"S{k}B"
        for j, a in enumerate(("EN", high, low)):
            sheet.mos(HVP, sheet.unique("M"), *grid(j, row), nand, a, "VDD", "VDD", "1u", "0.45u",
                      "NAND3 pull-up")
        stack = (("EN", nand, top), (high, top, middle), (low, middle, "VSS"))
        for j, (a, d, source) in enumerate(stack):
            sheet.mos(HVN, sheet.unique("M"), *grid(j, row + 1), d, a, source, "VSS", "1.5u", "0.45u",
                      "NAND3 stack, three in series")
        inverter(sheet, 3, row, nand, f"G{k}", wp="0.5u", wn="1u", note="skewed low so the switch "
                 "stays open while a VDD ramp is too low to set the inputs")

    sheet.text(*grid(5, -1), "WIRE LOADS")
    inner = ["SEL1_N", "SEL0_N"] + [f"S{k}{x}" for k in range(4) for x in "AB"]
    wire_loads(sheet, [grid(5, n) for n in range(len(inner))], [(net, 2) for net in inner])
    return sheet


# TRANSMISSION GATE
def tgate(size=TGATE):
    sheet = Sheet("tgate", __file__)
    sheet.ports(-200, 0, [("iopin", "A"), ("iopin", "B"), ("ipin", "G"), ("ipin", "G_N"),
                          ("iopin", "VDD"), ("iopin", "VSS")])
    sheet.mos(HVN, "M1", *grid(0, 0), "A", "G", "B", "VSS", size["wn"], size["l"],
              "carries the low end, node A at 0.4 V")
    sheet.mos(HVP, "M2", *grid(1, 0), "A", "G_N", "B", "VDD", size["wp"], size["l"],
              "carries the high end, VREF at 1.2 V")
    return sheet


if __name__ == "__main__":
    folder = output_folder()
    for build in (level_shifter, vddd_monitor, select_decoder, tgate):
        build().write(folder)
