"""Join the parallel fingers of the extracted charge pump into multi-finger devices.

Magic writes one MOS a finger, so the pump's 1720 fingers cost the benches far more than its
schematic's 420 devices. Fingers with the same model, length, finger width and nets (source
and drain either way round) become one device with ng fingers, w the sum of their widths
and the sums of their junction areas and perimeters, which is how the kit's models take a
multi-finger device. Devices whose four terminals share one net are dummies and are dropped.
Every other line, the wiring capacitors included, is copied unchanged.

    python3 scripts/merge_fingers.py build/magic/charge_pump.spice build/extracted/charge_pump_merged.spice
"""

import re
import sys

MOS = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        drain, gate, source, body, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if drain == gate == source == body:
            continue
        if set(params) - {"ad", "as", "pd", "ps", "w", "l", "pre_layout"}:
            raise ValueError(f"unexpected parameters in: {line}")
        key = (model, params["l"], params["w"], gate, body, *sorted((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(params)

    devices = []
    for index, key in enumerate(order):
        model, length, width, gate, body, first, second = key
        fingers = groups[key]
        sums = {name: sum(value(f[name]) for f in fingers) for name in ("ad", "as", "pd", "ps")}
        total = value(width) * len(fingers)
        devices.append(f"Xm{index} {first} {gate} {second} {body} {model} w={total:.6g} l={length} "
                       f"ng={len(fingers)} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                       f"pd={sums['pd']:.6g} ps={sums['ps']:.6g}")

    # devices go in after the subcircuit line
    at = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    return kept[:at] + devices + kept[at:], sum(len(v) for v in groups.values()), len(order)


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    merged, fingers, devices = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* {source} with its parallel fingers joined by scripts/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main(*sys.argv[1:3])
