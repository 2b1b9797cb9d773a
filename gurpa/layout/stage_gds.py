"""GDS writer of cfcs_stage1 (klayout.db with the kit's PCell library SG13_dev)."""

from __future__ import annotations

import klayout.db as db

from gurpa import layers as L
from gurpa.circuits import opamp as OPAMP
from gurpa.circuits.network import STAGE, STAGE_PORTS, stage_circuit
from gurpa.design import StageDesign
from gurpa.layout import write_gds
from gurpa.layout.caparray_gds import draw_caparray
from gurpa.layout.network_gds import (SPACE, box_clear, draw_network_parts, draw_stack, label, port_boxes,
                                      stack_clear, stack_pads)
from gurpa.layout.opamp_gds import draw_opamp_routed

GAP = 5000            # network to opamp
STRAP = 3000          # the supply straps on TopMetal2
SUMMING_W = 2000      # the summing nodes on TopMetal2
SHIELD = 1000         # their TopMetal1 plane beyond their edges
SHIELD_OUT = 5000     # and beyond the risers' outer edges, over the spines beside them
WIRE_W = 1000         # outputs and PHI1 down the gap on Metal4
WIRE_PITCH = 1500
LAND = 1500           # an output's stack along its opamp track
RISER = 500           # a sense track's Metal5 up to its output's track
BALANCE = 38000       # TOPN's dead-end TopMetal2 down the gap
STEP = 50             # search step along a track


def _box(cell: db.Cell, layer: tuple, x1: int, y1: int, x2: int, y2: int) -> None:
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _spots(cell: db.Cell, track: db.Box, top: tuple, skip=(), w: int = 0) -> list[int]:
    """x of every point on a Metal3 track where a via stack up to metal top, w long at least, keeps its space to
    what cell holds."""
    y = track.center().y
    out = []
    x = track.left + max(w // 2, 250)
    while x <= track.right - max(w // 2, 250):
        if stack_clear(cell, x, y, L.METAL3, top, skip, w):
            out.append(x)
        x += STEP
    return out


def summing_length(y_port: int, y_lane: int, x_riser: int, y_riser: int, x_column: int) -> int:
    """Centre-line length of a summing node's wire from its port's level, down the dummy column at x_column, along
    its lane and up its riser."""
    return abs(y_port - y_lane) + abs(x_riser - x_column) + abs(y_riser - y_lane)


def write_stage_gds(design: StageDesign, path: str) -> None:
    write_gds(draw_stage, design, path)


def draw_stage(layout: db.Layout, design: StageDesign) -> db.Cell:
    array = draw_caparray(layout, design)
    opamp, routed_op = draw_opamp_routed(layout, design)
    net = draw_network_parts(layout, design, array)
    network = net.cell
    top = layout.create_cell(STAGE)

    # placement: the opamp's top VDD track level with the network's
    nb, ob = network.bbox(), opamp.bbox()
    ports = port_boxes(network, L.METAL3)
    vdd_op = max(routed_op.tracks("VDD"), key=lambda b: b.center().y)
    ox = nb.right + GAP - ob.left
    oy = ports["VDD"].center().y - vdd_op.center().y
    top.insert(db.CellInstArray(network.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(opamp.cell_index(), db.Trans(ox, oy)))

    def tracks(port: str) -> list[db.Box]:
        return [b.moved(db.Vector(ox, oy)) for b in routed_op.tracks(port)]

    circuit = {e.name: e for e in stage_circuit(design)}
    on = dict(zip(OPAMP.PORTS, circuit["XOP"].nets))

    # summing nodes: two lanes over the opamp on a VSS plane of TopMetal1, TOPN's lowest where the plane keeps its
    # space to the opamp's TopMetal1 and TOPP's one pitch above it, both under the outputs' wires in the gap; each
    # lane ends in a riser to a stack on its input track, at mirrored places about the opamp's axis, TOPP's on VINN
    # left of it and TOPN's on VINP right of it
    vinp = [p for p in OPAMP.PORTS if on[p] == "TOPN"][0]
    vinn = [p for p in OPAMP.PORTS if on[p] == "TOPP"][0]
    ta, tb = tracks(vinp)[0], tracks(vinn)[0]
    half = SUMMING_W // 2
    apart = SUMMING_W + SPACE[L.TOPMETAL2]
    ya, yb = ta.center().y, tb.center().y
    reach = min(ox - max(ta.left, tb.left), min(ta.right, tb.right) - ox) - 250
    clear = [d for d in range(apart // 2, reach + 1, STEP)
             if stack_clear(top, ox + d, ya, L.METAL3, L.TOPMETAL2)
             and stack_clear(top, ox - d, yb, L.METAL3, L.TOPMETAL2)]
    if not clear:
        raise RuntimeError(f"{STAGE} layout: no mirrored places for the input stacks on {vinp} and {vinn}")
    # the middle of the nearest run of clear places, so that both stacks keep the most room to the spines
    run = [clear[0]]
    for d in clear[1:]:
        if d != run[-1] + STEP:
            break
        run.append(d)
    d = run[len(run) // 2]
    xa, xb = ox + d, ox - d

    # the plane reaches back to the array's right dummy column, whose TopMetal1 is on VSS too and carries both
    # summing nodes down to their lanes
    tm1 = layout.layer(*L.TOPMETAL1)
    margin = min(SHIELD, (2 * d - SUMMING_W - SPACE[L.TOPMETAL1]) // 2)
    pad = max(pw for m, pw, _ in stack_pads(L.METAL3, L.TOPMETAL2) if m == L.TOPMETAL1)
    column = net.plane.center().x

    def plane(low: int) -> list[db.Box]:
        high = low + apart
        boxes = [db.Box(column, low - half - margin, xa + half + SHIELD_OUT, high + half + margin)]
        for x, y, a, b in ((xa, ya, margin, SHIELD_OUT), (xb, yb, SHIELD_OUT, margin)):
            boxes.append(db.Box(x - half - a, high, x + half + b, y - pad // 2 - SPACE[L.TOPMETAL1]))
        return boxes

    def room(boxes: list[db.Box]) -> bool:
        for box in boxes:
            probe = box.enlarged(SPACE[L.TOPMETAL1], SPACE[L.TOPMETAL1])
            near = db.Region(top.begin_shapes_rec_touching(tm1, probe)) - db.Region(net.plane)
            if not (near & db.Region(probe)).is_empty():
                return False
        return True

    tm2 = port_boxes(network, L.TOPMETAL2)
    outputs = min(b.bottom for b in (min(tracks(n), key=lambda b: b.left) for n in ("VOUTP", "VOUTN")))
    ceiling = outputs - SPACE[L.TOPMETAL2] - half - apart
    ends = {"TOPN": (tm2["TOPN"].center().y, xa, ya), "TOPP": (tm2["TOPP"].center().y, xb, yb)}
    lows = [low for low in range(tm2["TOPN"].top + SPACE[L.TOPMETAL2] + half, ceiling + 1, STEP)
            if room(plane(low))]
    if not lows:
        raise RuntimeError(f"{STAGE} layout: no room for the summing nodes' lanes under the outputs' wires")

    # TOPN's wire is as long at every lane height and TOPP's shortens as its lane rises. The lanes go where the two
    # are nearest in length, so that both summing nodes carry the same wiring.
    def lengths(low: int) -> dict[str, int]:
        return {name: summing_length(ye, yl, x, y, column)
                for (name, (ye, x, y)), yl in zip(ends.items(), (low, low + apart))}

    low = min(lows, key=lambda v: abs(lengths(v)["TOPP"] - lengths(v)["TOPN"]))
    lane = {"TOPN": low, "TOPP": low + apart}
    top.shapes(tm1).insert(db.Region(plane(low)).merged())

    # both down the array's right dummy column, TOPP from its port above the lanes and TOPN from below them
    for name, (ye, x, y) in ends.items():
        port, yl = tm2[name], lane[name]
        _box(top, L.TOPMETAL2, min(port.left, column - half), ye - half, max(port.left, column + half), ye + half)
        _box(top, L.TOPMETAL2, column - half, min(ye, yl) - half, column + half, max(ye, yl) + half)
        _box(top, L.TOPMETAL2, column - half, yl - half, x + half, yl + half)
        _box(top, L.TOPMETAL2, x - half, yl, x + half, y)
        draw_stack(top, x, y, L.METAL3, L.TOPMETAL2)

    # a dead end down the empty gap balances TOPN against TOPP and carries no signal. cfcs_opamp alone holds 1.3 fF
    # more on VINN than on VINP, and with 38 um the extracted summing nodes agree within 0.03 fF.
    xg = nb.right + SPACE[L.TOPMETAL2] + half
    _box(top, L.TOPMETAL2, xg - half, lane["TOPN"] - BALANCE, xg + half, lane["TOPN"])

    # outputs and PHI1 down the gap
    for k, name in enumerate(("VOUTP", "VOUTN", "PHI1")):
        xg = nb.right + 1000 + k * WIRE_PITCH
        port = ports[name]
        wide = name != "PHI1"
        track = min(tracks(name), key=lambda b: b.left) if wide else max(tracks(name), key=lambda b: b.center().y)
        y = track.center().y
        land = LAND if wide else 0
        spots = _spots(top, track, L.METAL5, w=land)
        if not spots:
            raise RuntimeError(f"{STAGE} layout: no room for a stack on a {name} track")
        x = spots[0]
        draw_stack(top, x, y, L.METAL3, L.METAL5, land)
        _box(top, L.METAL3, port.right - 1000, port.bottom, xg + WIRE_W // 2, port.top)
        draw_stack(top, xg, port.center().y, L.METAL3, L.METAL4, WIRE_W, port.height())
        draw_stack(top, xg, y, L.METAL4, L.METAL5, WIRE_W, 300)
        _box(top, L.METAL4, xg - WIRE_W // 2, y - 150, xg + WIRE_W // 2, port.top)
        _box(top, L.METAL5, xg - WIRE_W // 2, y - 150, x, y + 150)
        if not wide:
            continue

        # the opamp senses its outputs where it drives them: a riser from each sense track to its output track
        sense = tracks([p for p in OPAMP.PORTS if on[p] == name and p != name][0])[0]
        ys = sense.center().y
        for xr in _spots(top, sense, L.METAL5):
            riser = db.Box(xr - RISER // 2, min(y, ys), xr + RISER // 2, max(y, ys))
            if (track.left + 250 <= xr <= track.right - 250 and stack_clear(top, xr, y, L.METAL3, L.METAL5)
                    and box_clear(top, L.METAL5, riser)):
                break
        else:
            raise RuntimeError(f"{STAGE} layout: no riser from {name}'s sense track")
        draw_stack(top, xr, ys, L.METAL3, L.METAL5)
        draw_stack(top, xr, y, L.METAL3, L.METAL5)
        _box(top, L.METAL5, riser.left, riser.bottom, riser.right, riser.top)

    # supply straps, VDD at the top and VSS at the bottom
    x1, x2 = nb.left, ob.right + ox
    y_vdd = ports["VDD"].center().y
    y_vss = nb.bottom + STRAP // 2 + 500
    _box(top, L.TOPMETAL2, x1, y_vss - STRAP // 2, x2, y_vss + STRAP // 2)

    # the VDD strap steps up over TOPP's wire and lies as far from it as the VSS strap lies from TOPN's. On the VDD
    # track it ran 4.6 um above TOPP's bus and gave TOPP 3.2 fF that TOPN did not have.
    apart_vss = tm2["TOPN"].bottom - (y_vss + STRAP // 2)
    band = db.Box(nb.left, tm2["TOPP"].bottom, nb.right, tm2["TOPP"].top)
    wire = db.Region(network.begin_shapes_rec_overlapping(layout.layer(*L.TOPMETAL2), band)) & db.Region(band)
    step = (wire.bbox().left - apart_vss - STRAP, wire.bbox().right + apart_vss + STRAP)
    y_step = tm2["TOPP"].top + apart_vss + STRAP // 2
    _box(top, L.TOPMETAL2, x1, y_vdd - STRAP // 2, step[0], y_vdd + STRAP // 2)
    _box(top, L.TOPMETAL2, step[1], y_vdd - STRAP // 2, x2, y_vdd + STRAP // 2)
    _box(top, L.TOPMETAL2, step[0], y_step - STRAP // 2, step[1], y_step + STRAP // 2)
    for x in step:
        _box(top, L.TOPMETAL2, x - STRAP // 2, y_vdd - STRAP // 2, x + STRAP // 2, y_step + STRAP // 2)
    label(top, L.TOPMETAL2, "VDD", db.Box(x2 - 2000, y_vdd - STRAP // 2, x2, y_vdd + STRAP // 2))
    label(top, L.TOPMETAL2, "VSS", db.Box(x2 - 2000, y_vss - STRAP // 2, x2, y_vss + STRAP // 2))

    def tie(track: db.Box, every: int) -> int:
        """Stacks from a supply track up to the strap over it, one each `every` nm at most; returns how many."""
        count, last = 0, None
        for x in _spots(top, track, L.TOPMETAL2, skip=(L.TOPMETAL2,)):
            if track.center().y == y_vdd and step[0] - STRAP < x < step[1] + STRAP:
                continue                    # the strap is stepped up there
            if last is None or x - last >= every:
                draw_stack(top, x, track.center().y, L.METAL3, L.TOPMETAL2)
                count, last = count + 1, x
        return count

    vdd_net = [b for b in net.routed.tracks("VDD") if b.right >= nb.right]
    if not (tie(vdd_net[0], 10000) and tie(vdd_op.moved(db.Vector(ox, oy)), 10000)):
        raise RuntimeError(f"{STAGE} layout: no room to tie VDD to its strap")
    vss_net = min(net.routed.tracks("VSS"), key=lambda b: b.center().y)
    if not tie(vss_net, 10000):
        raise RuntimeError(f"{STAGE} layout: no room to tie the network's VSS to its strap")
    vss_op = min(tracks("VSS"), key=lambda b: b.center().y)
    spots = [x for x in _spots(top, vss_op, L.TOPMETAL2)
             if box_clear(top, L.TOPMETAL2, db.Box(x - half, y_vss + STRAP // 2 + SPACE[L.TOPMETAL2], x + half,
                                                   vss_op.center().y))]
    if not spots:
        raise RuntimeError(f"{STAGE} layout: no room to tie the opamp's VSS to its strap")
    for x in sorted({spots[0], spots[-1]}):
        draw_stack(top, x, vss_op.center().y, L.METAL3, L.TOPMETAL2)
        _box(top, L.TOPMETAL2, x - half, y_vss, x + half, vss_op.center().y)

    # ports on copies of the cells' pins
    for name in STAGE_PORTS:
        if name in ("VDD", "VSS"):
            continue
        pin = _pin(network, name) if name in ports else _pin(opamp, name).moved(db.Vector(ox, oy))
        _box(top, L.METAL3, pin.left, pin.bottom, pin.right, pin.top)
        label(top, L.METAL3, name, pin)

    top.shapes(layout.layer(*L.PR_BOUNDARY)).insert(top.bbox())
    return top


def _pin(cell: db.Cell, name: str) -> db.Box:
    """The pin box of a port labelled on Metal3 in cell."""
    pins = cell.shapes(cell.layout().layer(*L.METAL3_PIN))
    for sh in pins.each():
        if sh.is_box():
            c = sh.box.center()
            for t in pins.each(db.Shapes.STexts):
                if t.text.string == name and t.text.x == c.x and t.text.y == c.y:
                    return sh.box
    raise KeyError(f"{cell.name}: no Metal3 pin {name}")
