#!/usr/bin/env python3

import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "test_logic_path.sp"
MARKER = ("* The PWL lines of vtst_csb, vsck_window and vtst_sdi are typed by "
          "benches/make_test_logic_stimulus.py.")
WIDTH = 100            # characters before a continuation line

# FRAMES
# Slots of 12 us from 30 us, each a 16-bit word of key and command, clocked at 2 MHz.
KEY = 0xC5A
START, SLOT, PERIOD, EDGE = 30.0, 12.0, 0.5, 0.005   # us
FRAMES = [(KEY, 1), (KEY, 2), (KEY, 3), (KEY, 4), (0xC5B, 1), (KEY, 5), (KEY, 2), (KEY, 0)]


def pwl(points, high="{vddd}"):
    words, level = ["0 0"], 0
    for time, value in points:
        if value != level:
            words.append(f"{time:g}u {high if level else 0} {time + EDGE:g}u {high if value else 0}")
            level = value
    return words


def source_lines(head, words):
    lines, row = [], head + " pwl("
    for word in words:
        if len(row) + len(word) > WIDTH:
            lines.append(row)
            row = "+"
        row += word if row.endswith("(") else " " + word
    return lines + [row + ")"]


def stimulus():
    select, window, data = [(24.0, 1)], [], []
    for n, (key, command) in enumerate(FRAMES):
        start = START + SLOT * n
        word = (key << 4) | command
        select += [(start + 0.1, 0), (start + 16 * PERIOD + 0.35, 1)]
        window += [(start + 0.3, 1), (start + 19 * PERIOD + 0.35, 0)]
        for k in range(1, 17):
            data.append((start + (k - 1) * PERIOD + 0.3, (word >> (16 - k)) & 1))
    data.append((START + SLOT * len(FRAMES) - 1, 0))
    return (source_lines("vtst_csb tst_csb_source 0", pwl(select))
            + source_lines("vsck_window sck_window 0", pwl(window, "1"))
            + source_lines("vtst_sdi tst_sdi_source 0", pwl(data)))


# DECK
# Everything but the lines after the marker is kept as it stands in the deck.
def main():
    lines = DECK.read_text().splitlines()
    first = last = lines.index(MARKER) + 1
    while last < len(lines) and lines[last].startswith(("vtst_csb ", "vsck_window ", "vtst_sdi ", "+")):
        last += 1
    lines[first:last] = stimulus()
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else DECK.parent
    (folder / DECK.name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
