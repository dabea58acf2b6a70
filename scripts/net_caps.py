"""Print the wiring capacitance of the named nets in an extracted netlist.

Each Cw line is counted on both of its nets, so a net's figure is its whole wiring
capacitance, to ground and to its neighbours.

    python3 scripts/net_caps.py build/extracted/charge_pump_merged.spice out ib pbias ...
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def main(path, nets):
    total = {net: 0.0 for net in nets}
    for line in open(path):
        fields = line.split()
        if not fields or not re.match(r"^Cw?\d", fields[0], re.IGNORECASE):
            continue
        number = re.fullmatch(r"([-+0-9.eE]+)([fpn]?)", fields[3])
        if not number:
            raise ValueError(f"unreadable capacitor: {line.strip()}")
        farads = float(number.group(1)) * SCALE[number.group(2)]
        for net in fields[1:3]:
            if net in total:
                total[net] += farads
    for net in nets:
        print(f"{net} = {total[net] * 1e15:.1f} fF")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
