import argparse
import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
STRIP = re.compile(r"sky130_fd_pr__res_\w+_po_\w+")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
AREAS = ("ad", "as", "pd", "ps")


def parse_device(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not MOS.fullmatch(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"'{line.strip()}': '{word}' is not a parameter")
        parameters[key.lower()] = value
    return words[0], words[1:5], words[5], parameters


def number(parameters, key, line):
    value = parameters.get(key, "0")
    match = NUMBER.fullmatch(value)
    if not match:
        raise ValueError(f"'{line.strip()}': {key}={value} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def merge(text):
    """The netlist with every group of identical parallel MOSFETs as one device with mult=N m=N.

    Parallel means the same model, w, l, gate and bulk, and the same pair of source and drain nets in
    either order. Junction areas and perimeters are summed and shared out again per device."""
    lines = text.splitlines()
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if set(parameters) - {"w", "l", *AREAS}:
            raise ValueError(f"'{line.strip()}' has parameters other than w, l and the junctions")
        width, length = number(parameters, "w", line), number(parameters, "l", line)
        key = (model, gate, bulk, width, length, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "count": 0,
                           **{area: 0.0 for area in AREAS}}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = drain != group["nets"][0]
        group["count"] += 1
        for area in AREAS:
            partner = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if swapped else area
            group[area] += number(parameters, partner, line)

    text_out = []
    for entry in out:
        if isinstance(entry, str):
            text_out.append(entry)
            continue
        group, (model, _, _, width, length, _) = groups[entry], entry
        count = group["count"]
        shares = " ".join(f"{area}={group[area] / count:.6g}" for area in AREAS)
        line = f"{group['name']} {' '.join(group['nets'])} {model} {shares} w={width:g} l={length:g}"
        text_out.append(line + (f" mult={count} m={count}" if count > 1 else ""))
    return "\n".join(text_out) + "\n", sum(groups[key]["count"] for key in order), len(order)


def parse_strip(line):
    """(name, r0, r1, sub, model, length) of a fixed-width poly resistor line, or None."""
    words = line.split()
    if len(words) != 6 or words[0][0] not in "xX" or not STRIP.fullmatch(words[4]) or not words[5].startswith("l="):
        return None
    return words[0], words[1], words[2], words[3], words[4], number({"l": words[5][2:]}, "l", line)


def on_one_net(line):
    """Whether a device's terminals (four for a MOSFET, three for a strip) are all one net."""
    words = line.split()
    if line[:1] not in "xX" or len(words) <= 4:
        return False
    return len(set(words[1:5 if parse_device(line) else 4])) == 1


def tidy(text):
    """Drops devices whose terminals are all one net, and joins strips that run in series through a
    net that nothing else but capacitors touches. That net's capacitors move to the joined strip's
    first end."""
    lines = text.splitlines()
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    lines = [line for line in lines if not on_one_net(line)]
    joined = 0
    while True:
        strips = {k: strip for k, line in enumerate(lines) if (strip := parse_strip(line))}
        touches = {}
        for k, line in enumerate(lines):
            words = line.split()
            if not words or words[0][0] not in "xXrR":
                continue
            nets = words[1:3] if k in strips else words[1:5 if parse_device(line) else 3]
            for net in nets:
                touches.setdefault(net, []).append(k)
        found = None
        for net, users in touches.items():
            if net in ports or len(users) != 2 or not all(k in strips for k in users):
                continue
            first, second = (strips[k] for k in users)
            if first[3:5] == second[3:5] and first[4].endswith("_2p85"):
                found = net, users
                break
        if found is None:
            break
        net, (k1, k2) = found
        one, two = strips[k1], strips[k2]
        start = one[1] if one[2] == net else one[2]
        end = two[1] if two[2] == net else two[2]
        lines[k1] = f"{one[0]} {start} {end} {one[3]} {one[4]} l={one[5] + two[5]:.6g}"
        del lines[k2]
        lines = [" ".join(start if word == net else word for word in line.split()) if line[:1] in "cC" else line
                 for line in lines]
        joined += 1
    return "\n".join(lines) + "\n", joined


def main():
    parser = argparse.ArgumentParser(description="Merge parallel MOSFETs and series trim strips of an extracted netlist.")
    parser.add_argument("source", type=pathlib.Path, help="netlist from signoff extract")
    parser.add_argument("target", type=pathlib.Path)
    options = parser.parse_args()
    try:
        text, joined = tidy(options.source.read_text())
        text, before, after = merge(text)
    except (OSError, ValueError) as error:
        sys.exit(f"simplify_extraction: {error}")
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(text)
    print(f"{options.target}: {before} MOSFETs as {after}, {joined} series strip joints removed")


if __name__ == "__main__":
    main()
