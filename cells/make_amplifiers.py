#!/usr/bin/env python3

from schematic import Sheet, output_folder

HVN, HVP = "sg13_hv_nmos", "sg13_hv_pmos"


def wire_loads(sheet, x, y, loads):
    for n, (net, femtofarads) in enumerate(loads):
        sheet.wire_load(f"CW{n + 1}", x + 150 * n, y, net, femtofarads)


# Both cells are the same two-stage Miller amplifier with a PMOS input pair of 80/5 um units.
def two_stage(sheet, y, units, inputs, mirror_width, second, load, notes):
    left = -100 * units
    for n in range(units):
        sheet.mos(HVP, f"MA{n + 1}", left + 200 * n, y, "D1", inputs[0], "TAIL", "VDD", "80u", "5u",
                  notes["plus"], ng=4)
        sheet.mos(HVP, f"MB{n + 1}", left + 200 * (units + n), y, "D2", inputs[1], "TAIL", "VDD",
                  "80u", "5u", notes["minus"], ng=4)
    sheet.mos(HVN, "ML1", -200, y + 300, "D1", "D2", "VSS", "VSS", mirror_width, "40u", notes["mirror"])
    sheet.mos(HVN, "ML2", 200, y + 300, "D2", "D2", "VSS", "VSS", mirror_width, "40u", "mirror diode")

    width, length, fingers = second
    sheet.mos(HVN, "MS", 600, y + 300, "OUT", "D1", "VSS", "VSS", width, length, notes["second"],
              ng=fingers)
    gate, width, fingers = load
    sheet.mos(HVP, "MP", 1000, y + 300, "OUT", gate, "VDD", "VDD", width, "4u", notes["load"],
              ng=fingers)


# ERROR AMPLIFIER
def error_amp():
    sheet = Sheet("error_amp", __file__)
    sheet.ports(-800, -600, [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUT"), ("ipin", "PBIAS"),
                             ("iopin", "VDD"), ("iopin", "VSS")])
    sheet.mos(HVP, "MT", 0, -600, "TAIL", "PBIAS", "VDD", "VDD", "8u", "4u",
              "tail, 4 uA, one reference unit")
    two_stage(sheet, -400, 4, ("INP", "INN"), "8u", ("6u", "8u", 1), ("PBIAS", "16u", 1), {
        "plus": "INP unit, 1600 um2 per side in weak inversion",
        "minus": "INN unit, body at VDD lifts TAIL for low V_BE",
        "mirror": "mirror out, long L for low load mismatch",
        "second": "second stage, short L keeps D1 light, W set for V(D1) = V(D2)",
        "load": "second stage load, 8 uA"})
    sheet.resistor("rppd", "RZ", 1400, -100, "D1", "NZ", "1u", "150u",
                   "nulling, about 39k, zero left of p2")
    sheet.cmim("CC", 1700, -100, "NZ", "OUT", "36u", "36u", "Miller, about 2 pF for 3 MHz GBW")
    wire_loads(sheet, 2000, -100, [("TAIL", 5), ("D1", 5), ("D2", 4), ("NZ", 2)])
    return sheet


# TEST FOLLOWER
def test_follower():
    sheet = Sheet("test_follower", __file__)
    sheet.ports(-800, -800, [("ipin", "IN"), ("opin", "OUT"), ("ipin", "EN"), ("ipin", "EN_N"),
                             ("ipin", "PBIAS"), ("iopin", "VDD"), ("iopin", "VSS")])
    sheet.mos(HVP, "MSW", 0, -800, "PG", "EN_N", "PBIAS", "VDD", "1u", "1u",
              "bias pass, off when EN_N high")
    sheet.mos(HVP, "MPU", 300, -800, "PG", "EN", "VDD", "VDD", "1u", "1u",
              "pulls PG to VDD when EN low")
    sheet.mos(HVP, "MT", 600, -800, "TAIL", "PG", "VDD", "VDD", "8u", "8u",
              "tail, 2 uA, long for CMRR")
    two_stage(sheet, -500, 2, ("IN", "OUT"), "12u", ("100u", "2u", 4), ("PG", "40u", 4), {
        "plus": "IN unit, 800 um2 per side, body at VDD for the 0.35 V end",
        "minus": "feedback unit, OUT is the inverting input",
        "mirror": "mirror out, long L for mismatch",
        "second": "output, gm for 100 pF, off when D1 low",
        "load": "output load, 20 uA, off when PG high"})
    sheet.mos(HVN, "MOFF", 1400, -200, "D1", "EN_N", "VSS", "VSS", "1u", "1u",
              "holds D1 low when disabled")
    sheet.mos(HVN, "MIN", 1400, 100, "IN", "EN_N", "VSS", "VSS", "1u", "1u",
              "holds IN low when disabled, else the gate area floats up with VDD")
    sheet.resistor("rppd", "RZ", 1700, -200, "D1", "NZ", "1u", "100u", "nulling, about 26k")
    sheet.cmim("CC", 2000, -200, "NZ", "OUT", "100u", "100u",
               "Miller, about 15 pF, UGF below gm2/100 pF")
    wire_loads(sheet, 2300, -200, [("PG", 5), ("TAIL", 5), ("D1", 5), ("D2", 3), ("NZ", 2)])
    return sheet


if __name__ == "__main__":
    folder = output_folder()
    for build in (error_amp, test_follower):
        build().write(folder)
