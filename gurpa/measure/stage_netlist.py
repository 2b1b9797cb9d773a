"""Copies of a stage netlist for its benches: parallel devices merged, an offset in series with the pair's gates."""

from __future__ import annotations

import re
from dataclasses import dataclass

from gurpa.measure._post_io import PostError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    head: int
    tail: int


def cards(text: str) -> list[str]:
    """The netlist's lines with continuations joined and blanks dropped."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.rstrip())
    return joined


def _words(card: str) -> list[str]:
    return re.sub(r"\s*=\s*", "=", card).split()


def subckts(netlist_cards: list[str]) -> dict[str, Subckt]:
    found: dict[str, Subckt] = {}
    head = None
    for index, card in enumerate(netlist_cards):
        words = _words(card)
        key = words[0].lower()
        if key == ".subckt":
            if head is not None or len(words) < 2:
                raise PostError(f"netlist line {card!r}: a .subckt inside a .subckt or without a name")
            head = index
        elif key == ".ends":
            if head is None:
                raise PostError("netlist: .ends without .subckt")
            head_words = _words(netlist_cards[head])
            name = head_words[1]
            ports = tuple(w for w in head_words[2:] if "=" not in w and w.lower() != "params:")
            if name.lower() in found:
                raise PostError(f"netlist: .subckt {name} defined twice")
            found[name.lower()] = Subckt(name, ports, head, index)
            head = None
    if head is not None:
        raise PostError(f"netlist: .subckt {_words(netlist_cards[head])[1]} has no .ends")
    return found


def instance(card: str) -> tuple[str, list[str], str, list[str]] | None:
    """(name, nodes, model or subcircuit, parameters) of an X or M card; None for anything else."""
    words = _words(card)
    kind = words[0][0].lower()
    if kind not in "xm":
        return None
    cut = next((i for i, w in enumerate(words) if "=" in w or w.lower() == "params:"), len(words))
    if kind == "m":
        if cut < 6:
            raise PostError(f"netlist: MOS card {card!r} has fewer than four nodes and a model")
        return words[0], words[1:5], words[5], words[6:]
    if cut < 3:
        raise PostError(f"netlist: instance card {card!r} has no nodes")
    return words[0], words[1:cut - 1], words[cut - 1], words[cut:]


def _card(name: str, nodes: list[str], model: str, params: list[str]) -> str:
    return " ".join([name, *nodes, model, *params])


def add_gate_offset(text: str, top: str, net: str, volts: float, tag: str = "vos") -> tuple[str, list[str]]:
    """The netlist with every MOS whose gate is net (in the cell top or below it) moved onto net_TAG, and a
    source net_TAG = net + volts; returns the text and the moved devices as paths (xop.xmin2)."""
    netlist_cards = cards(text)
    cells = subckts(netlist_cards)
    if top.lower() not in cells:
        raise PostError(f"netlist: no .subckt {top}")
    copies: dict[tuple[str, frozenset], tuple[str, list[str]]] = {}
    names: set[str] = set()

    def walk(key: str, nets: frozenset, name: str) -> tuple[list[str], list[str]]:
        cell = cells[key]
        head = _words(netlist_cards[cell.head])
        out = [" ".join([head[0], name, *head[2:]])]
        moved: list[str] = []
        gates: dict[str, str] = {}
        extra: list[str] = []
        for card in netlist_cards[cell.head + 1:cell.tail]:
            parsed = instance(card)
            if parsed is None:
                out.append(card)
                continue
            device, nodes, model, params = parsed
            if model.lower() in MOS_MODELS and nodes[1].lower() in nets:
                gate = gates.setdefault(nodes[1].lower(), f"{nodes[1]}_{tag}")
                card = _card(device, [nodes[0], gate, *nodes[2:]], model, params)
                moved.append(device.lower())
            elif model.lower() in cells:
                child = cells[model.lower()]
                if len(child.ports) != len(nodes):
                    raise PostError(f"netlist: {device} has {len(nodes)} nodes, .subckt {child.name} "
                                    f"{len(child.ports)} ports")
                inside = frozenset(p.lower() for p, n in zip(child.ports, nodes) if n.lower() in nets)
                if inside:
                    entry = copies.get((model.lower(), inside))
                    if entry is None:
                        copy_name = f"{child.name}_{tag}"
                        number = 1
                        while copy_name.lower() in cells or copy_name.lower() in names:
                            number += 1
                            copy_name = f"{child.name}_{tag}{number}"
                        names.add(copy_name.lower())
                        body, below = walk(model.lower(), inside, copy_name)
                        entry = (copy_name if below else "", below)
                        copies[(model.lower(), inside)] = entry
                        if below:
                            extra += body
                    if entry[0]:
                        card = _card(device, nodes, entry[0], params)
                        moved += [f"{device.lower()}.{m}" for m in entry[1]]
            out.append(card)
        taken = {n.lower() for card in netlist_cards[cell.head:cell.tail] for n in _words(card)}
        for gate, shifted in gates.items():
            if shifted.lower() in taken:
                raise PostError(f"netlist: .subckt {cell.name} already has a net {shifted}")
            out.append(f"V{tag}_{gate} {shifted} {gate} dc {volts:.9g}")
        out.append(netlist_cards[cell.tail])
        return out + extra, moved

    top_cell = cells[top.lower()]
    pieces = re.compile(rf"{re.escape(net.lower())}(__\w+)?")
    nets = frozenset(n.lower() for card in netlist_cards[top_cell.head:top_cell.tail + 1] for n in _words(card)
                     if pieces.fullmatch(n.lower()))
    if not nets:
        raise PostError(f"netlist: .subckt {top_cell.name} has no net {net}")
    body, moved = walk(top.lower(), nets, top_cell.name)
    if not moved:
        raise PostError(f"netlist: no MOS gate on {net} in .subckt {top_cell.name} or below it: the input pair "
                        f"is not found")
    out = netlist_cards[:top_cell.head] + body + netlist_cards[top_cell.tail + 1:]
    return "\n".join(out) + "\n", moved


def merge_parallel(text: str) -> tuple[str, int, int]:
    """The netlist with the kit MOS instances of each subcircuit that share nets, model and parameters (drain and
    source read either way) merged into the first of them, their m summed; the instance counts before and after."""
    out: list[str | list] = []
    groups: dict[tuple, list] = {}
    before = 0
    for card in cards(text):
        key_word = _words(card)[0].lower()
        if key_word in (".subckt", ".ends"):
            groups = {}
        parsed = instance(card) if key_word.startswith("x") else None
        if parsed is None or parsed[2].lower() not in MOS_MODELS:
            out.append(card)
            continue
        before += 1
        name, nodes, model, params = parsed
        values = {}
        for word in params:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        multiplier = values.pop("m", "1")
        if not multiplier.isdigit():
            out.append(card)
            continue
        d, g, s, b = (n.lower() for n in nodes)
        if s < d:
            d, s = s, d
            values = {SWAPPED.get(k, k): v for k, v in values.items()}
        key = (d, g, s, b, model.lower(), tuple(sorted(values.items())))
        if key in groups:
            groups[key][1] += int(multiplier)
            continue
        groups[key] = [card, int(multiplier)]
        out.append(groups[key])
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, nodes, model, params = instance(item[0])
        kept = [w for w in params if w.partition("=")[0].lower() != "m"]
        lines.append(_card(name, nodes, model, [*kept, f"m={item[1]}"]))
    return "\n".join(lines) + "\n", before, sum(1 for item in out if not isinstance(item, str))
