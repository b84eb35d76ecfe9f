"""Flattened instances of a leaf subcircuit in a SPICE deck, named as ngspice names them."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


# Kit devices and their pin counts; the PDK defines them, so they are leaves here
KIT_LEAVES = {
    "npn13g2": 4,
    "rppd": 3,
    "cap_cmim": 2,
    "cap_rfcmim": 3,
    "cparasitic": 2,
    "sg13_hv_pmos": 4,
    "sg13_hv_nmos": 4,
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
}

GROUND = {"0", "gnd"}
MAX_DEPTH = 64


@dataclass(frozen=True)
class Instance:
    """One flattened leaf instance: its ngspice path, cell name and pin nodes in pin order."""
    path: str
    cell: str
    nodes: tuple


@dataclass
class _Call:
    name: str
    nodes: list
    cell: str
    where: str


@dataclass(frozen=True)
class Capacitor:
    """One capacitor element as written: its name, two nodes and value text."""
    name: str
    nodes: tuple
    value: str
    where: str


@dataclass
class _Subckt:
    name: str
    ports: list
    calls: list
    where: str
    capacitors: list = field(default_factory=list)


@dataclass
class Deck:
    """Parsed deck: subcircuit definitions, top-level calls and global nets."""
    subckts: dict
    top: list
    globals: set
    top_capacitors: list = field(default_factory=list)


def kit_root():
    """The kit folder that .lib and .include lines into the PDK point at."""
    pdk = os.environ.get("PDK_ROOT")
    return Path(pdk).resolve() if pdk else None


def _in_kit(path):
    text = str(path)
    kit = kit_root()
    if kit is not None:
        try:
            Path(path).resolve().relative_to(kit)
            return True
        except ValueError:
            pass
    return "/ihp-sg13g2/" in text or text.startswith("$PDK_ROOT")


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]


def _logical_lines(path, is_top):
    """Yield (line number, text) with continuation lines joined and comments removed."""
    try:
        raw = Path(path).read_bytes()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read deck ({error.strerror})") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    if "\0" in text:
        raise NetlistError(f"{path}: not a text file")
    lines = text.splitlines()
    if is_top:
        if not text.strip():
            raise NetlistError(f"{path}: empty deck")
        lines[0] = ""

    joined = []
    for number, line in enumerate(lines, 1):
        body = _strip_comment(line).rstrip()
        if body.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation line with nothing before it")
            joined[-1][1] += " " + body.lstrip()[1:]
            continue
        if not body.strip():
            continue
        joined.append([number, body.strip()])
    return joined


def _tokens(text):
    """Split a line into tokens, keeping {...}, '...' and (...) groups and name=value pairs whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quote = False
    for char in text:
        if char == "'":
            quote = not quote
        elif not quote and char in "{(":
            depth += 1
        elif not quote and char in "})":
            depth -= 1
        if char.isspace() and depth <= 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
            depth = 0
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _split_params(tokens):
    for index, token in enumerate(tokens):
        if "=" in token or token.lower() == "params:":
            return tokens[:index]
    return tokens


def _resolve_include(name, here, deck_dir, root):
    name = name.strip("'\"")
    candidate = Path(os.path.expandvars(name))
    if candidate.is_absolute():
        return candidate
    for base in (here, deck_dir, root):
        if base is not None and (Path(base) / candidate).is_file():
            return Path(base) / candidate
    return None


def read_deck(deck, root=None):
    """Parse a deck and every file it includes into subcircuits and top-level calls."""
    deck = Path(deck)
    if not deck.is_file():
        raise NetlistError(f"{deck}: no such deck")
    state = Deck(subckts={}, top=[], globals=set())
    _read_file(deck, True, deck.parent, root, state, [], [None])
    return state


def _read_file(path, is_top, deck_dir, root, state, stack, scope):
    resolved = Path(path).resolve()
    if resolved in stack:
        raise NetlistError(f"{path}: included from itself")
    stack.append(resolved)

    in_control = False
    for number, line in _logical_lines(path, is_top):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()

        # Control blocks
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if keyword == ".end":
            break

        # Includes and libraries
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{where}: .include without a file")
            name = line.split(None, 1)[1].strip()
            if _in_kit(name.strip("'\"")):
                continue
            target = _resolve_include(name, Path(path).parent, deck_dir, root)
            if target is None or not target.is_file():
                raise NetlistError(f"{where}: included file {name} not found")
            if _in_kit(target):
                continue
            _read_file(target, False, deck_dir, root, state, stack, scope)
            continue
        if keyword == ".lib":
            if len(words) >= 3 and _in_kit(words[1].strip("'\"")):
                continue
            raise NetlistError(f"{where}: only .lib lines into the PDK are understood")

        # Subcircuit definitions
        if keyword == ".subckt":
            if scope[0] is not None:
                raise NetlistError(f"{where}: nested .subckt inside {scope[0].name}")
            header = _split_params(_tokens(line))
            if len(header) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name = header[1].lower()
            if name in state.subckts:
                raise NetlistError(f"{where}: subcircuit {name} defined twice")
            scope[0] = _Subckt(name, [p.lower() for p in header[2:]], [], where)
            continue
        if keyword == ".ends":
            if scope[0] is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            state.subckts[scope[0].name] = scope[0]
            scope[0] = None
            continue
        if keyword == ".global":
            state.globals.update(word.lower() for word in words[1:])
            continue

        # Subcircuit calls
        if keyword.startswith("x"):
            fields = _split_params(_tokens(line))
            if len(fields) < 2:
                raise NetlistError(f"{where}: instance {words[0]} has no subcircuit")
            call = _Call(fields[0].lower(), [n.lower() for n in fields[1:-1]], fields[-1].lower(), where)
            (scope[0].calls if scope[0] is not None else state.top).append(call)
            continue

        # Capacitors, kept as written; capacitors() reads their values
        if keyword.startswith("c"):
            fields = _split_params(_tokens(line))
            value = fields[3] if len(fields) == 4 else None
            capacitor = Capacitor(fields[0].lower(), tuple(n.lower() for n in fields[1:3]), value, where)
            (scope[0].capacitors if scope[0] is not None else state.top_capacitors).append(capacitor)

    if is_top and scope[0] is not None:
        raise NetlistError(f"{scope[0].where}: .subckt {scope[0].name} has no .ends")
    stack.pop()


def _map_node(node, prefix, ports, state):
    if node in GROUND:
        return "0"
    if node in state.globals:
        return node
    if node in ports:
        return ports[node]
    return f"{prefix}.{node}" if prefix else node


def flatten(deck, leaf="npn13G2", root=None):
    """Every instance of cell leaf in a deck, flattened from the top level in netlist order."""
    state = deck if isinstance(deck, Deck) else read_deck(deck, root)
    leaf = leaf.lower()
    found = []
    _expand(state.top, "", {}, state, leaf, found, 0)
    return found


def _expand(calls, prefix, ports, state, leaf, found, depth):
    if depth > MAX_DEPTH:
        raise NetlistError(f"hierarchy deeper than {MAX_DEPTH} at {prefix} (a subcircuit that calls itself)")
    for call in calls:
        path = f"{prefix}.{call.name}" if prefix else call.name
        nodes = [_map_node(node, prefix, ports, state) for node in call.nodes]
        definition = state.subckts.get(call.cell)

        if call.cell == leaf:
            count = len(definition.ports) if definition else KIT_LEAVES.get(call.cell)
            if count is not None:
                _check_count(call, count, path)
            found.append(Instance(path, call.cell, tuple(nodes)))
            continue

        if definition is None:
            if call.cell in KIT_LEAVES:
                _check_count(call, KIT_LEAVES[call.cell], path)
                continue
            raise NetlistError(f"{call.where}: instance {path} of unknown subcircuit {call.cell}")

        _check_count(call, len(definition.ports), path)
        inner = dict(zip(definition.ports, nodes))
        _expand(definition.calls, path, inner, state, leaf, found, depth + 1)


def _check_count(call, count, path):
    if len(call.nodes) != count:
        raise NetlistError(
            f"{call.where}: instance {path} of {call.cell} has {len(call.nodes)} nodes, "
            f"the subcircuit has {count} ports")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


def spice_number(text):
    """Value of a SPICE number such as 2.3e-18, 1.5f or 1.5fF."""
    match = _NUMBER.fullmatch(text.strip()) if text else None
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def capacitors(deck, cell=None, root=None):
    """Plain capacitors of one subcircuit (or of the top level) as (name, node, node, farads).

    With no cell named, the deck must hold capacitors in exactly one place."""
    state = deck if isinstance(deck, Deck) else read_deck(deck, root)
    places = {name: sub.capacitors for name, sub in state.subckts.items() if sub.capacitors}
    if state.top_capacitors:
        places[""] = state.top_capacitors
    if cell is not None:
        if cell.lower() not in state.subckts:
            raise NetlistError(f"no subcircuit {cell}")
        found = state.subckts[cell.lower()].capacitors
    elif len(places) == 1:
        found = next(iter(places.values()))
    elif not places:
        raise NetlistError("no capacitors in the deck")
    else:
        raise NetlistError(f"capacitors in several subcircuits ({', '.join(sorted(places))}); name one")

    result = []
    for capacitor in found:
        if len(capacitor.nodes) != 2 or capacitor.value is None:
            raise NetlistError(f"{capacitor.where}: capacitor {capacitor.name} is not 'name node node value'")
        try:
            farads = spice_number(capacitor.value)
        except NetlistError as error:
            raise NetlistError(f"{capacitor.where}: capacitor {capacitor.name}: {error}") from None
        result.append((capacitor.name, *capacitor.nodes, farads))
    return result


# Element letters of independent and controlled sources, switches and code models
IDEAL_LETTERS = "VIEFGHBSWA"


def ideal_elements(path):
    """Every independent or controlled source, switch or code-model element that one netlist file writes.

    Its includes are not read. Returns 'file:line: name' for each, in file order."""
    found, elements, in_control = [], 0, False
    for number, line in _logical_lines(path, False):
        name = line.split()[0]
        keyword = name.lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif not in_control and not keyword.startswith("."):
            elements += 1
            if name[0].upper() in IDEAL_LETTERS:
                found.append(f"{path}:{number}: {name}")
    if elements == 0:
        raise NetlistError(f"{path}: no elements")
    return found


# The pin that drives a net: the collector of a bipolar unit, the drain of a MOS unit
DRIVING_PIN = {"npn13g2": 0, "sg13_hv_pmos": 0, "sg13_hv_nmos": 0, "sg13_lv_nmos": 0, "sg13_lv_pmos": 0}


def break_net(text, cell, net, driver_net, probe):
    """The netlist text with net of subckt cell cut by a 0 V source, for a loop-gain probe.

    The collectors and drains on net move to driver_net; every other pin stays on net, which is the
    probe's positive node, the loop's load side as meas.loopgain reads it. Returns the new text and
    the names of the moved and the staying instances."""
    pattern = rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*"
    match = re.search(pattern, text, re.M | re.S | re.I)
    if match is None:
        raise NetlistError(f"no subckt {cell} in the netlist")
    lines = match.group(0).splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise NetlistError(f"subckt {cell} has continuation lines, which break_net does not join")
    net, driver_net = net.lower(), driver_net.lower()

    body, moved, staying = [], [], []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            body.append(line)
            continue
        if fields[0].lower() == probe.lower():
            raise NetlistError(f"subckt {cell} already has an element {probe}")
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0][0] in "xX":
            nodes = nodes[:-1]
        if driver_net in (node.lower() for node in nodes):
            raise NetlistError(f"subckt {cell} already has a net {driver_net}")
        if net not in (node.lower() for node in nodes):
            body.append(line)
            continue
        model = fields[len(nodes) + 1].lower() if fields[0][0] in "xX" else ""
        pin = DRIVING_PIN.get(model)
        if pin is not None and nodes[pin].lower() == net:
            fields[pin + 1] = driver_net
            moved.append(fields[0])
            body.append(" ".join(fields))
        else:
            staying.append(fields[0])
            body.append(line)
    if not moved:
        raise NetlistError(f"no collector or drain on net {net} in subckt {cell}")
    if not staying:
        raise NetlistError(f"nothing but collectors and drains on net {net} in subckt {cell}")

    probed = [lines[0], *body, f"{probe} {net} {driver_net} 0", lines[-1]]
    return text[:match.start()] + "\n".join(probed) + text[match.end():], moved, staying
