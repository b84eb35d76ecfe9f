"""Flattened instances of a leaf subcircuit in a SPICE deck, named as ngspice names them."""

import os
import re
from dataclasses import dataclass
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


@dataclass
class _Subckt:
    name: str
    ports: list
    calls: list
    where: str


@dataclass
class Deck:
    """Parsed deck: subcircuit definitions, top-level calls and global nets."""
    subckts: dict
    top: list
    globals: set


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
