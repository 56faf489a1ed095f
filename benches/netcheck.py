"""Netlist checks that a bench makes before it trusts a figure: blocks are transistors, levels only wire them."""
import re


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s;\s", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Map each subcircuit name to its port list and element lines."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current]["elements"].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


# blocks made of resistors and capacitors only
PASSIVE = ("clock_wire", "clock_term")


def check_blocks(text, names):
    """Every named block is present and holds only transistors, resistors, capacitors and instances."""
    blocks = subcircuits(text)
    for name in names:
        if name not in blocks:
            raise NetlistError(f"block {name} is missing from the netlist")
        elements = blocks[name]["elements"]
        devices = 0
        for line in elements:
            kind = line[0].upper()
            if kind == "N":
                devices += 1
            elif kind in "RCX":
                continue
            elif line.startswith("."):
                if line.split()[0].lower() not in (".param",):
                    raise NetlistError(f"{name}: control line inside a block: {line}")
            else:
                raise NetlistError(f"{name}: element {line.split()[0]} is not a transistor, resistor or capacitor")
        if name not in PASSIVE and devices == 0:
            raise NetlistError(f"block {name} holds no transistor")
    return blocks


def check_level(text, name):
    """A level instantiates blocks and nothing else."""
    blocks = subcircuits(text)
    if name not in blocks:
        raise NetlistError(f"level {name} is missing")
    for line in blocks[name]["elements"]:
        if line[0].upper() != "X":
            raise NetlistError(f"level {name} holds {line.split()[0]}, which is no instance")
    return blocks[name]
