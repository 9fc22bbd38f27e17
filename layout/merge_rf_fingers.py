"""Merge the one-finger RF transistors of an extracted cell back into the schematic's devices."""
import argparse
import re
import sys
from pathlib import Path

SIZE = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def rf_devices(lines):
    """Instance lines of rfmode=1 transistors: (index, name, [d, g, s, b], model, sizes)."""
    devices = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or "rfmode=1" not in fields:
            continue
        nodes, model = fields[1:5], fields[5]
        sizes = dict(SIZE.findall(" ".join(fields[6:])))
        devices.append((index, fields[0], nodes, model, sizes))
    return devices


def merge(schematic_text, extracted_text):
    schematic = rf_devices(schematic_text.splitlines())
    lines = extracted_text.splitlines()
    fingers = rf_devices(lines)
    if not schematic:
        raise NetlistError("the schematic has no rfmode=1 transistor")

    used = set()
    merged = []
    for _, name, (drain, gate, source, bulk), model, sizes in schematic:
        ends = {drain.lower(), source.lower()}
        group = [f for f in fingers
                 if f[2][1].lower() == gate.lower() and {f[2][0].lower(), f[2][2].lower()} == ends]
        expected = int(sizes.get("ng", "1"))
        if len(group) != expected:
            raise NetlistError(f"{name}: {len(group)} fingers found on gate {gate}, the schematic has ng={expected}")

        # areas and perimeters follow each finger's own orientation
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        width = 0.0
        for _, _, (finger_drain, _, _, _), _, finger in group:
            flipped = finger_drain.lower() != drain.lower()
            width += number(finger["w"])
            for key in totals:
                source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
                totals[key] += number(finger[source_key])
            if number(finger["l"]) != number(group[0][4]["l"]):
                raise NetlistError(f"{name}: fingers of different length")
        if abs(width - number(sizes["w"])) > 1e-3 * number(sizes["w"]):
            raise NetlistError(f"{name}: fingers add up to {width:.4g} m, the schematic has w={sizes['w']}")

        first = group[0][4]
        nets = {net.lower(): net for net in group[0][2]}
        terminals = " ".join(nets[net.lower()] for net in (drain, gate, source, bulk))
        merged.append(
            f"{name} {terminals} {model} w={width:.6g} l={first['l']} ng={expected} "
            f"ad={totals['ad']:.6g} as={totals['as']:.6g} pd={totals['pd']:.6g} ps={totals['ps']:.6g} "
            f"pre_layout={first.get('pre_layout', '0')} rfmode=1"
        )
        used.update(f[0] for f in group)

    left = [f[1] for f in fingers if f[0] not in used]
    if left:
        raise NetlistError(f"rfmode=1 devices that fit no schematic device: {' '.join(left)}")

    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError("the extracted netlist must hold exactly one subcircuit")
    kept = [line for index, line in enumerate(lines) if index not in used]
    at = kept.index(lines[ends[0]])
    return "\n".join(kept[:at] + merged + kept[at:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text = merge(Path(args.schematic).read_text(), Path(args.extracted).read_text())
    except (OSError, NetlistError, KeyError) as error:
        sys.exit(f"merge_rf_fingers: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
