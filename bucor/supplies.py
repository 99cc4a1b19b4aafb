import argparse
import re
import sys
from pathlib import Path

SUPPLY = "vdd"
PREFIX = "bucor_"
SUFFIX = "_metered"


class NetlistError(ValueError):
    pass


def statements(text):
    """The netlist's statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation line '{line}' has no statement to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in the text, in file order."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def instance_parts(words):
    """(name, nets, cell, parameters) of an X instance line."""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1], [word for word in words if "=" in word]


def block_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def leaves(text, top="bucor"):
    """The leaf cells under top, in the order of their instances. A leaf is a cell that the file does not
    define."""
    defined = subcircuits(text)
    if top not in defined:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    found = []
    for words in defined[top][1]:
        if not words[0].lower().startswith("x"):
            continue
        cell = instance_parts(words)[2]
        found += leaves(text, cell) if cell in defined else [cell]
    return found


def metered(text, top="bucor"):
    """A copy of top and of the subcircuits under it, named NAME_metered, in which each leaf's supply pin is on
    a net of its own, vdd_BLOCK, brought out as a port after the original ones in the order of the leaves."""
    defined = subcircuits(text)
    blocks = [block_name(cell) for cell in leaves(text, top)]
    if len(set(blocks)) != len(blocks):
        raise NetlistError(f"a leaf is placed more than once under {top}: {' '.join(blocks)}")
    written, lines = set(), []

    def write(name):
        ports, body = defined[name]
        below = [block_name(cell) for cell in leaves(text, name)]
        supplies = [f"{SUPPLY}_{block}" for block in below]
        if set(supplies) & set(ports):
            raise NetlistError(f"{name} already has a port named like a leaf's supply")
        out = []
        for words in body:
            if not words[0].lower().startswith("x"):
                out.append(" ".join(words))
                continue
            instance, nets, cell, parameters = instance_parts(words)
            if cell in defined:
                if cell not in written:
                    write(cell)
                extra = [f"{SUPPLY}_{block}" for block in (block_name(leaf) for leaf in leaves(text, cell))]
                out.append(" ".join([instance] + nets + extra + [cell + SUFFIX] + parameters))
                continue
            if SUPPLY not in nets:
                raise NetlistError(f"leaf {instance} ({cell}) in {name} is not on the net {SUPPLY}")
            own = [f"{SUPPLY}_{block_name(cell)}" if net == SUPPLY else net for net in nets]
            out.append(" ".join([instance] + own + [cell] + parameters))
        lines.extend([f".subckt {name}{SUFFIX} " + " ".join(ports + supplies)] + out + [f".ends {name}{SUFFIX}", ""])
        written.add(name)

    write(top)
    return "\n".join(lines)


def supply_ports(definitions, deck, instance, cell):
    """[(port, net)] of the supply ports, vdd_BLOCK, of the metered cell defined in definitions, as the
    instance in deck places them."""
    defined = subcircuits(definitions)
    if cell not in defined:
        raise NetlistError(f"no subcircuit {cell} is defined")
    ports = defined[cell][0]
    lines = [words for words in (line.split() for line in statements(deck)) if words[0].lower() == instance]
    if len(lines) != 1:
        raise NetlistError(f"the deck has {len(lines)} instances {instance}, one was expected")
    _, nets, placed, _ = instance_parts(lines[0])
    if placed != cell or len(nets) != len(ports):
        raise NetlistError(f"{instance} places {placed} on {len(nets)} nets, {cell} has {len(ports)} ports")
    return [(port, net) for port, net in zip(ports, nets) if re.fullmatch(rf"{SUPPLY}_\w+", port)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucor.supplies",
                                     description="bucor with each leaf's supply pin on a port of its own")
    parser.add_argument("source", type=Path, help="cells/bucor.spice")
    parser.add_argument("target", type=Path)
    options = parser.parse_args(argv)
    try:
        text = metered(options.source.read_text())
    except (NetlistError, OSError) as error:
        print(f"bucor.supplies: {error}", file=sys.stderr)
        return 1
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(f"* Written from {options.source} by python3 -m bucor.supplies\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
