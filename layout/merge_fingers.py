#!/usr/bin/env python3
"""Merge the extracted fingers of each MOS device and name it after the schematic."""
import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
ROOT = pathlib.Path(__file__).resolve().parents[1]


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Name, nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, value = field.split("=", 1)
        parameters[key] = value
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Fingers with the same model, length, gate, bulk and pair of diffusion nets become one device.

    Widths, junction areas and perimeters add up on each diffusion net, and ng counts the fingers.
    """
    groups = {}
    order = []
    others = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            others.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        if "ng" in parameters or "m" in parameters:
            raise ValueError(f"{name} already has ng or m")
        key = (model, parameters["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["w"] += number(parameters["w"])
        group["ng"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(parameters[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(parameters[perimeter])
    devices = []
    for key in order:
        model, length, gate, bulk, (first, second) = key
        group = groups[key]
        devices.append(
            f"{group['name']} {first} {gate} {second} {bulk} {model}"
            f" ad={group['area'].get(first, 0.0) * 1e12:.6g}p pd={group['perimeter'].get(first, 0.0) * 1e6:.6g}u"
            f" as={group['area'].get(second, 0.0) * 1e12:.6g}p ps={group['perimeter'].get(second, 0.0) * 1e6:.6g}u"
            f" w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']}")
    return others, devices, sum(groups[key]["ng"] for key in order)


def device_key(model, gate, diffusion, bulk, width, length):
    """What a merged device and a schematic instance must share to take one name."""
    return model, gate.lower(), bulk.lower(), tuple(sorted(net.lower() for net in diffusion)), \
        round(width * 1e9), round(length * 1e9)


def schematic_names(lines):
    """Schematic MOS instances by model, nets, total width and length."""
    names = {}
    for line in lines:
        mos = parse_mos(line.split("$", 1)[0])
        if mos is None:
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        try:
            key = device_key(model, gate, (drain, source), bulk, number(parameters["w"]), number(parameters["l"]))
        except (KeyError, ValueError):
            continue
        names.setdefault(key, []).append(name)
    return names


def rename(others, devices, schematic):
    """Give a merged device the name of the one schematic instance that matches it.

    A device that matches none or several instances, shares its match with another device or
    would take a name already in the netlist keeps its extracted name.
    """
    names = schematic_names(schematic)
    taken = {line.split()[0].lower() for line in others if line[:1].upper() == "X"}
    taken |= {line.split()[0].lower() for line in devices}
    keys = []
    for line in devices:
        name, (first, gate, second, bulk), model, parameters = parse_mos(line)
        keys.append(device_key(model, gate, (first, second), bulk, number(parameters["w"]), number(parameters["l"])))
    renamed = []
    for line, key in zip(devices, keys):
        candidates = names.get(key, [])
        if len(candidates) == 1 and keys.count(key) == 1 and candidates[0].lower() not in taken:
            taken.add(candidates[0].lower())
            line = candidates[0] + line[line.index(" "):]
        renamed.append(line)
    return renamed, sum(old != new for old, new in zip(devices, renamed))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    parser.add_argument("--schematic", type=pathlib.Path,
                        help="schematic whose instance names the devices take (default cells/NAME.sp)")
    args = parser.parse_args()
    lines = args.extracted.read_text().splitlines()
    others, devices, fingers = merge(lines)
    ends = [index for index, line in enumerate(others) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError(f"{args.extracted} holds {len(ends)} subcircuits, not one")

    # name the devices after the schematic
    cell = next((line.split()[1] for line in others if line.lower().startswith(".subckt")), None)
    if cell is None:
        raise ValueError(f"{args.extracted} holds no .subckt line")
    schematic = args.schematic or ROOT / "cells" / f"{cell}.sp"
    devices, named = rename(others, devices, schematic.read_text().splitlines())
    header = [f"* Generated by layout/merge_fingers.py from {args.extracted.name}; do not edit"]
    text = header + others[:ends[0]] + devices + others[ends[0]:]
    args.merged.write_text("\n".join(text) + "\n")
    print(f"merged {fingers} fingers into {len(devices)} devices, named {named} after {schematic.name},"
          f" wrote {args.merged}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        sys.exit(1)
