#!/usr/bin/env python3
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$", re.IGNORECASE)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: selft_off.py EXTRACTED.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"{source}: no such file (run signoff extract first)")

    lines, devices = [], 0
    for line in source.read_text().splitlines():
        found = DEVICE.match(line)
        if found:
            if "selft" in line.lower():
                sys.exit(f"{source}: already sets selft: {line}")
            line = f"{found.group(1)} selft=0"
            devices += 1
        lines.append(line)
    if devices == 0:
        sys.exit(f"{source}: no npn13g2 device found")

    header = (f"* Written by layout/selft_off.py from {source}, Magic's extraction through signoff,\n"
              f"* with the kit's self-heating turned off on its {devices} npn13g2 devices as in the schematic.\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + "\n".join(lines) + "\n")
    print(f"{target}: selft=0 on {devices} npn13g2 devices")


if __name__ == "__main__":
    main()
