import re
from typing import NamedTuple

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*$", re.I)


class NetlistError(ValueError):
    """A netlist that lacks a subcircuit, or holds a line that cannot be read."""


class Leaf(NamedTuple):
    """One kit device of a flattened subcircuit: instance path, kit cell, nodes and parameters."""

    name: str
    cell: str
    nodes: tuple
    parameters: dict


def number(text):
    match = NUMBER.match(text.strip("'\"{}"))
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def subcircuits(text):
    """Every .subckt of a SPICE text, by upper-case name: its ports and its device lines."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip() if line.lstrip().startswith(("X", "x", "C", "c")) else line.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].upper()
            found[current] = ([word.upper() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            found[current][1].append(words)
    return found


def flatten(text, top):
    """The kit devices of subcircuit top, with its own port and net names and dotted paths below it."""
    cells = subcircuits(text)
    if top.upper() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    leaves = []

    def walk(cell, mapping, prefix):
        for words in cells[cell][1]:
            name = words[0]
            if name[0] in "Cc":
                if len(words) < 4:
                    raise NetlistError(f"capacitor line {' '.join(words)} is cut off")
                nodes = tuple(mapping.get(node.upper(), prefix + node.upper()) for node in words[1:3])
                leaves.append(Leaf(prefix + name.upper(), "C", nodes, {"c": number(words[3])}))
                continue
            if name[0] not in "Xx":
                continue
            plain = [word for word in words[1:] if "=" not in word]
            parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
            kind, nodes = plain[-1].upper(), [mapping.get(node.upper(), prefix + node.upper()) for node in plain[:-1]]
            if kind in cells:
                ports = cells[kind][0]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{prefix}{name} gives {len(nodes)} nodes to {kind}, which has {len(ports)} ports")
                walk(kind, dict(zip(ports, nodes)), f"{prefix}{name.upper()}.")
            else:
                leaves.append(Leaf(prefix + name.upper(), kind, tuple(nodes), parameters))

    ports = cells[top.upper()][0]
    walk(top.upper(), {port: port for port in ports}, "")
    return leaves


class Side(NamedTuple):
    """The capacitors of one side of an integrator, as its charge equation uses them."""

    ci: float      # summing node to its own output, less what couples to the other output
    cs: float      # sampling capacitor
    cp: float      # the rest of the summing island, cross couplings included
    units: list    # DAC units 1 .. 7, with their bottom-plate couplings
    parts: dict    # the cap_cmim instances of ci, cs and units 1 .. 7, as (capacitance, area in um2)


def islands(leaves):
    """Summing islands of an integrator in phase 2: SUMP or SUMN and the top plates that TOPSUM joins to it."""
    found = {"P": {"SUMP"}, "N": {"SUMN"}}
    for leaf in leaves:
        if leaf.cell.startswith("SG13_LV_") and leaf.nodes[1] in ("TOPSUM", "TOPSUM_B"):
            drain, source = leaf.nodes[0], leaf.nodes[2]
            for nodes in found.values():
                if drain in nodes:
                    nodes.add(source)
                elif source in nodes:
                    nodes.add(drain)
    return found


def bottoms(leaves):
    """Bottom-plate nodes by side: the sampling capacitor's, which PHI1 joins to INP or INN, and DAC unit k's."""
    found = {}
    for leaf in leaves:
        if not leaf.cell.startswith("SG13_LV_"):
            continue
        drain, gate, source = leaf.nodes[:3]
        for side, pin in (("P", "INP"), ("N", "INN")):
            if gate in ("PHI1", "PHI1_B") and pin in (drain, source):
                found[drain if source == pin else source] = (side, "cs")
        match = re.fullmatch(r"([PN])UPB([1-7])", gate)
        if match and "VREFP" in (drain, source):
            found[drain if source == "VREFP" else source] = (match[1], int(match[2]))
    return found


def sides(leaves, capacitance):
    """Side P and side N of an integrator from its flattened devices, capacitance(leaf) giving each value."""
    island = islands(leaves)
    bottom = bottoms(leaves)
    if len(island["P"]) < 3 or len(island["N"]) < 3:
        raise NetlistError(f"the summing islands are {sorted(island['P'])} and {sorted(island['N'])}, not a node and two top plates")
    kinds = sorted(set(bottom.values()), key=str)
    if len(kinds) != 16:
        raise NetlistError(f"found the bottom plates {kinds}, not the sampling capacitor and seven DAC units a side")
    result = {}
    for side, other in (("P", "N"), ("N", "P")):
        ci = cs = cp = 0.0
        units = [0.0] * 8
        parts = {"ci": [], "cs": [], **{k: [] for k in range(1, 8)}}
        own_output, other_output = f"OUT{side}", f"OUT{other}"
        for leaf in leaves:
            if leaf.cell not in ("C", "CAP_CMIM", "CPARASITIC"):
                continue
            a, b = leaf.nodes[:2]
            if (a in island[side]) == (b in island[side]):
                continue
            far = b if a in island[side] else a
            value = capacitance(leaf)
            # A coupling to the other side's output or bottom plates moves the other way, so it counts
            # against its own kind and twice into the rest of the island.
            sign = 1.0
            if far == other_output or bottom.get(far, ("",))[0] == other:
                sign = -1.0
                cp += 2 * value
            kind = None
            if far in (own_output, other_output):
                ci += sign * value
                kind = "ci"
            elif far in bottom and bottom[far][1] == "cs":
                cs += sign * value
                kind = "cs"
            elif far in bottom:
                units[bottom[far][1]] += sign * value
                kind = bottom[far][1]
            else:
                cp += value
            if leaf.cell == "CAP_CMIM" and sign > 0 and kind is not None:
                area = number(leaf.parameters["w"]) * number(leaf.parameters["l"]) * 1e12
                parts[kind].append((value, area))
        result[side] = Side(ci, cs, cp, units[1:], parts)
    return result["P"], result["N"]
