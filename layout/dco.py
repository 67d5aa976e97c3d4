import os

import klayout.db as db

GRID = 0.005
OUTPUT = os.environ.get("DCO_GDS", "build/gds/dco.gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# FLOORPLAN
AXIS_GAP = 0.6        # switch edge to the gate spine
SPINE_X = 12.0        # tank spines and MIM columns
SPINE_WIDTH = 2.0
EDGE_X = 20.0         # supply straps
RAIL_X = EDGE_X + 1.8
STRAP = 0.7           # bank node straps, two vias wide
FACING = 1.20         # from an Activ top to the Activ whose gates face it
TRACKING_MIM = 1.145

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("dco")
pcells = {}


# DRAWING

def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
    return (x0, y0, x1, y1)


def cut(layer, cx, cy, side):
    cx, cy = snap(cx), snap(cy)
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2))


def label(layer, x, y, text):
    number = LAYERS[layer][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    top.shapes(pin).insert(db.DText(text, db.DTrans(0, False, snap(x), snap(y))))


def shapes_of(cell, layer):
    found = set()
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        if shape.is_box():
            b = shape.box.to_dtype(layout.dbu)
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(found)


def via_array(layer, x0, y0, x1, y1, size, pitch):
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - size - (columns - 1) * pitch) / 2)
    bottom = snap((y0 + y1 - size - (rows - 1) * pitch) / 2)
    for i in range(columns):
        for j in range(rows):
            cut(layer, left + i * pitch + size / 2, bottom + j * pitch + size / 2, size)


def stack(cx, cy, low, high, width=0.4, height=0.4):
    """Via stack centred at cx, cy from metal `low` to metal `high`."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        metal = METALS[level]
        w, h = width, height
        if metal == "topmetal1":
            w, h = max(w, 1.64), max(h, 1.64)
        box(metal, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
    for level in range(first, last):
        via = VIAS[level]
        if via == "topvia1":
            half_w = min(width / 2 - 0.1, max(width, 1.64) / 2 - 0.42)
            half_h = min(height / 2 - 0.1, max(height, 1.64) / 2 - 0.42)
            via_array(via, cx - half_w, cy - half_h, cx + half_w, cy + half_h, 0.42, 0.84)
        else:
            via_array(via, cx - width / 2 + 0.05, cy - height / 2 + 0.05, cx + width / 2 - 0.05,
                      cy + height / 2 - 0.05, 0.19, 0.41)


# DEVICES

def device(kind, w, l, ng):
    key = (kind, round(w, 4), l, ng)
    if key not in pcells:
        params = {"w": f"{w:.4f}u", "l": f"{l:.3f}u", "ng": ng}
        cell = layout.create_cell(kind, "SG13_dev", params)
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"]))).bbox()
        pcells[key] = (cell, activ.to_dtype(layout.dbu))
    return pcells[key]


def size(kind, w, l, ng):
    activ = device(kind, w, l, ng)[1]
    return activ.width(), activ.height()


def mos(kind, x, y, w, l, ng, gate, rail=None, rail_y=None):
    """Transistor with its Activ's lower left corner at x, y.

    gate is 'top' or 'bottom'. Strips of parity `rail` run to rail_y on Metal1, and the
    others get Via1 and a Metal2 bar through their middle (every strip when rail is None).
    """
    cell, activ = device(kind, w, l, ng)
    x, y = snap(x), snap(y)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, False, x, y)))
    strips = [(x + a, y + b, x + c, y + d) for a, b, c, d in shapes_of(cell, "metal1")]
    gates = [(x + a, y + b, x + c, y + d) for a, b, c, d in shapes_of(cell, "gatpoly")]
    bottom, upper = y + activ.bottom, y + activ.top
    result = {"x0": x + activ.left, "x1": x + activ.right, "bottom": bottom, "top": upper}

    # GATE CONTACTS
    length = gates[0][2] - gates[0][0]
    extend = max(0.0, (0.30 - length) / 2)
    if gate == "top":
        bar = upper + 0.20
        for g in gates:
            box("gatpoly", g[0], g[3] - 0.01, g[2], bar + 0.01)
    else:
        bar = bottom - 0.50
        for g in gates:
            box("gatpoly", g[0], bar + 0.29, g[2], g[1] + 0.01)
    box("gatpoly", gates[0][0] - extend, bar, gates[-1][2] + extend, bar + 0.30)
    centres = [(g[0] + g[2]) / 2 for g in gates]
    for cx in centres:
        box("cont", cx - 0.08, bar + 0.07, cx + 0.08, bar + 0.23)
    left, right = centres[0] - 0.13, centres[-1] + 0.13
    if right - left < 0.40:
        left, right = (left + right) / 2 - 0.20, (left + right) / 2 + 0.20
    result["gate"] = box("metal1", left, bar + 0.02, right, bar + 0.28)

    # SOURCE AND DRAIN
    middle = (bottom + upper) / 2
    linked = []
    for index, s in enumerate(strips):
        if rail is not None and index % 2 == rail:
            box("metal1", s[0], min(s[1], rail_y), s[2], max(s[3], rail_y))
        else:
            cx = (s[0] + s[2]) / 2
            pad = 0.105 if s[3] - s[1] >= 0.6 else 0.155
            box("metal1", cx - pad, middle - 0.155, cx + pad, middle + 0.155)
            cut("via1", cx, middle, 0.19)
            linked.append(cx)
    if linked:
        left, right = linked[0] - 0.15, linked[-1] + 0.15
        if right - left < 0.5:
            left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
        result["mid"] = box("metal2", left, middle - 0.15, right, middle + 0.15)
    return result


def gate_vias(device_drawn, pitch=2.0):
    """Via1 along a gate bar, onto the Metal2 track that covers it."""
    x0, y0, x1, y1 = device_drawn["gate"]
    cy = (y0 + y1) / 2
    count = max(1, int((x1 - x0 - 0.3) / pitch) + 1)
    step = (x1 - x0 - 0.3) / max(1, count - 1) if count > 1 else 0
    for i in range(count):
        cx = x0 + 0.15 + i * step if count > 1 else (x0 + x1) / 2
        cut("via1", cx, cy, 0.19)


def split(ng, most):
    """Fingers in at most `most` a part, in an even number of parts when there are several."""
    parts = -(-ng // most)
    parts += parts % 2 if parts > 1 else 0
    base, extra = divmod(ng, parts)
    return [base + (1 if i < extra else 0) for i in range(parts)]


def fingers_for(w):
    return max(1, int(-(-w // 2.0)))


def tap(kind, x0, y0, x1, y1):
    params = {"w": f"{x1 - x0:.3f}u", "l": f"{y1 - y0:.3f}u"}
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(0, False, snap(x0), snap(y0))))


supply_rails = {"vdd": [], "vss": []}


def rail(y, net):
    """Supply rail on Metal1 over its substrate or well tap."""
    if net == "vdd":
        box("metal1", -RAIL_X, y, RAIL_X, y + 1.0)
        tap("ntap1", -RAIL_X + 0.3, y, RAIL_X - 0.3, y + 1.0)
        for x in (-EDGE_X - 1.2, EDGE_X + 1.2):
            stack(x, y + 0.5, "metal1", "metal3", 0.7, 0.7)
        supply_rails["vdd"].append(y + 0.5)
    else:
        box("metal1", -RAIL_X, y, RAIL_X, y + 0.6)
        tap("ptap1", -RAIL_X + 0.3, y, RAIL_X - 0.3, y + 0.6)
        for x in (-EDGE_X, EDGE_X):
            stack(x, y + 0.3, "metal1", "metal3", 0.7, 0.6)
        supply_rails["vss"].append(y + 0.3)


def mim(x, y, side):
    """MIM centred at x, y; its top plate meets the tank spine above it."""
    half = side / 2
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, False, snap(x - half), snap(y - half))))


def strap(x, y0, y1, layer="metal3", width=STRAP):
    box(layer, x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


strap_stacks = {}


def to_strap(bar, x, layer_low):
    """Run a bar sideways to a node strap at x and drop a via stack onto it.

    A stack closer than 0.8 um to one already on the strap would merge its vias into
    odd shapes, so the bar then joins the earlier stack on its own metal instead.
    """
    x0, y0, x1, y1 = bar
    cy = (y0 + y1) / 2
    box(layer_low, min(x0, x - STRAP / 2), y0, max(x1, x + STRAP / 2), y1)
    near = [y for y in strap_stacks.get(round(x, 3), []) if abs(y - cy) < 0.8]
    if near:
        box(layer_low, x - STRAP / 2, min(cy, near[0]) - 0.15, x + STRAP / 2, max(cy, near[0]) + 0.15)
    else:
        stack(x, cy, layer_low, "metal3", STRAP, 0.3)
        strap_stacks.setdefault(round(x, 3), []).append(cy)
    return cy


# BANK BIT

def bank_row(y0, bit):
    """Switch on the axis, pull-up and pull-down on each side, one MIM to each tank node."""
    finger = bit["finger"]
    parts = split(bit["ng"], 26)
    down_ng = fingers_for(bit["down"])
    buffer = bit.get("buffer", [])
    height_n = max([finger, size("nmos", bit["down"], 0.13, down_ng)[1]]
                   + [size("nmos", n, 0.13, fingers_for(n))[1] for n, p in buffer])
    height_p = max([size("pmos", bit["up"], 0.13, 1)[1]]
                   + [size("pmos", p, 0.13, fingers_for(p))[1] for n, p in buffer])

    rail(y0, "vss")
    first = y0 + 0.6 + 0.75
    pitch = finger + 1.14
    nmos_top = first + (len(parts) - 1) * pitch + height_n
    pmos_base = nmos_top + FACING
    vdd_y = pmos_base + height_p + 0.40
    rail(vdd_y, "vdd")
    box("nwell", -RAIL_X - 0.3, nmos_top + FACING - 0.31, RAIL_X + 0.3, vdd_y + 1.24)
    track = (nmos_top + 0.25, pmos_base - 0.25)

    widths = [size("nmos", finger * ng, 0.13, ng)[0] for ng in parts]
    half = max(widths) / 2
    x_gate, x_a, x_b = -(half + AXIS_GAP), -(half + 1.5), half + 1.5

    # SWITCH
    # Parts alternate which node takes the Metal1 bar below and which the Metal2 bar, so that
    # both bank nodes carry the same wiring.
    lows = {x_a: [], x_b: []}
    for index, ng in enumerate(parts):
        base = first + index * pitch if index < len(parts) - 1 else nmos_top - finger
        d = mos("nmos", -widths[index] / 2, base, finger * ng, 0.13, ng, "top", rail=0, rail_y=base - 0.35)
        below, middle = (x_b, x_a) if index % 2 else (x_a, x_b)
        bar = box("metal1", min(below, d["x0"]), base - 0.48, max(below, d["x1"]), base - 0.22)
        lows[below].append(to_strap(bar, below, "metal1"))
        lows[middle].append(to_strap(d["mid"], middle, "metal2"))
        if index < len(parts) - 1:
            g = d["gate"]
            box("metal2", x_gate - 0.2, g[1] - 0.02, g[2], g[3] + 0.02)
            gate_vias(d)
            stack(x_gate, (g[1] + g[3]) / 2, "metal2", "metal3", 0.4, 0.4)
            strap(x_gate, (g[1] + g[3]) / 2, sum(track) / 2, width=0.4)
        else:
            gate_vias(d)
    if len(parts) > 1:
        stack(x_gate, sum(track) / 2, "metal2", "metal3", 0.4, 0.4)
    a_low, b_low = min(lows[x_a]), min(lows[x_b])

    # PULL-DOWN AND PULL-UP
    taps = {}
    for sign, x_node in ((-1, x_a), (1, x_b)):
        w_n, h_n = size("nmos", bit["down"], 0.13, down_ng)
        w_p, h_p = size("pmos", bit["up"], 0.13, 1)
        x_n = x_node - 0.6 - w_n if sign < 0 else x_node + 0.6
        x_p = x_node - 0.6 - w_p if sign < 0 else x_node + 0.6
        n = mos("nmos", x_n, nmos_top - h_n, bit["down"], 0.13, down_ng, "top", rail=0, rail_y=y0 + 0.3)
        p = mos("pmos", x_p, pmos_base, bit["up"], 0.13, 1, "bottom", rail=0, rail_y=vdd_y + 0.5)
        gate_vias(n)
        gate_vias(p)
        to_strap(n["mid"], x_node, "metal2")
        taps[sign] = to_strap(p["mid"], x_node, "metal2")
        taps[sign, "outer"] = min(x_n, x_p) if sign < 0 else max(x_n + w_n, x_p + w_p)

    # GATE BUFFER
    track_left = taps[-1, "outer"] - 0.3
    if buffer:
        x_right = taps[-1, "outer"] - 1.4
        after = None
        for stage, (w_n, w_p) in enumerate(reversed(buffer)):
            size_n = size("nmos", w_n, 0.13, fingers_for(w_n))
            size_p = size("pmos", w_p, 0.13, fingers_for(w_p))
            n = mos("nmos", x_right - size_n[0], nmos_top - size_n[1], w_n, 0.13, fingers_for(w_n), "top",
                    rail=0, rail_y=y0 + 0.3)
            p = mos("pmos", x_right - size_p[0], pmos_base, w_p, 0.13, fingers_for(w_p), "bottom",
                    rail=0, rail_y=vdd_y + 0.5)
            bridge = (max(n["gate"][0], p["gate"][0]), min(n["gate"][2], p["gate"][2]))
            box("metal1", bridge[0], n["gate"][1], bridge[1], p["gate"][3])
            x_out = x_right + 0.5
            box("metal2", n["mid"][0], n["mid"][1], x_out + 0.15, n["mid"][3])
            box("metal2", p["mid"][0], p["mid"][1], x_out + 0.15, p["mid"][3])
            box("metal2", x_out - 0.15, n["mid"][1], x_out + 0.15, p["mid"][3])
            gate = ((bridge[0] + bridge[1]) / 2, nmos_top + FACING / 2)
            if after is None:
                track_left = x_out - 0.15
            else:
                cut("via1", after[0], after[1], 0.19)
                box("metal2", x_out - 0.15, after[1] - 0.15, after[0] + 0.15, after[1] + 0.15)
            after = gate
            x_right = x_right - max(size_n[0], size_p[0]) - 1.4
        label("metal1", after[0], after[1], bit["port"])

    box("metal2", track_left, track[0], taps[1, "outer"] + 0.3, track[1])
    if not buffer:
        label("metal2", track_left + 0.2, sum(track) / 2, bit["port"])

    # BANK MIMS
    row_top = max(vdd_y + 1.84, y0 + bit["cap"] + 2.2)
    centre = (y0 + row_top) / 2
    for sign, x_node, low in ((-1, x_a, a_low), (1, x_b, b_low)):
        mim(sign * SPINE_X, centre, bit["cap"])
        stack(x_node, centre, "metal3", "metal5", STRAP, STRAP)
        box("metal5", x_node, centre - STRAP / 2, sign * SPINE_X, centre + STRAP / 2)
        strap(x_node, min(low, centre), max(taps[sign], centre))
    return row_top


# TRACKING UNIT

def tracking_row(y0, units):
    """Two tracking units, each side under its coupling MIM, with the bias pull-ups above."""
    rail(y0, "vss")
    nmos_top = y0 + 0.6 + 0.9
    pmos_base = nmos_top + FACING
    vdd_y = pmos_base + size("pmos", 0.15, 0.5, 1)[1] + 0.40
    rail(vdd_y, "vdd")
    box("nwell", -RAIL_X - 0.3, nmos_top + FACING - 0.31, RAIL_X + 0.3, vdd_y + 1.24)
    plate = TRACKING_MIM + 1.2
    centres = (y0 + 0.5 + plate / 2, y0 + 1.5 + plate * 1.5)
    row_top = max(vdd_y + 1.84, centres[1] + plate / 2 + 1.0)
    w_n, h_n = size("nmos", 0.15, 0.13, 1)
    w_p, h_p = size("pmos", 0.15, 0.5, 1)
    pull_gates = []

    # Each unit sits under its own MIM, so its varactor gate node is one via stack. The inner unit
    # uses the lower MIM; the outer unit's control runs on Metal4 across the inner one.
    for index, (unit, x_node) in enumerate(zip(units, (SPINE_X - 0.6, SPINE_X + 0.6))):
        mids = []
        for sign in (-1, 1):
            if index == 0:
                x_n = -x_node + 0.7 if sign < 0 else x_node - 0.7 - w_n
                x_p = -x_node + 0.7 if sign < 0 else x_node - 0.7 - w_p
            else:
                x_n = -x_node - 0.7 - w_n if sign < 0 else x_node + 0.7
                x_p = -x_node - 0.7 - w_p if sign < 0 else x_node + 0.7
            n = mos("nmos", x_n, nmos_top - h_n, 0.15, 0.13, 1, "top")
            p = mos("pmos", x_p, pmos_base, 0.15, 0.5, 1, "bottom", rail=0, rail_y=vdd_y + 0.5)
            mids.append(n["mid"])
            pull_gates.append(p["gate"])
            gate_vias(p)
            g = n["gate"]
            low = to_strap(g, sign * x_node, "metal1")
            high = to_strap(p["mid"], sign * x_node, "metal2")

            # COUPLING MIM
            # The stack lands on the plate's upper part, clear of the outer unit's Metal4 control line.
            mim(sign * SPINE_X, centres[index], TRACKING_MIM)
            landing = centres[index] + plate / 2 - 0.6
            stack(sign * x_node, landing, "metal3", "metal5", STRAP, STRAP)
            box("metal5", sign * x_node, landing - STRAP / 2, sign * SPINE_X, landing + STRAP / 2)
            strap(sign * x_node, min(low, landing), max(high, landing))

        # CONTROL
        y = (mids[0][1] + mids[0][3]) / 2
        if index == 0:
            box("metal2", mids[0][0], mids[0][1], mids[1][2], mids[0][3])
            label("metal2", 0.0, y, f"trk{unit}")
        else:
            for m in mids:
                stack((m[0] + m[2]) / 2, y, "metal2", "metal4", 0.5, 0.4)
            box("metal4", mids[0][0], y - 0.2, mids[1][2], y + 0.2)
            label("metal4", -SPINE_X / 2, y, f"trk{unit}")

    # BIAS
    bias = (pull_gates[0][1], pull_gates[0][3])
    box("metal2", min(g[0] for g in pull_gates), bias[0], max(g[2] for g in pull_gates), bias[1])
    cut("via2", 0.0, sum(bias) / 2, 0.19)
    return row_top


# CORE

def core(y0):
    """Tail mirror and cross-coupled pair."""
    rail(y0, "vss")

    # TAIL MIRROR
    tail_w, tail_h = size("nmos", 36.0, 0.5, 18)
    diode_w, diode_h = size("nmos", 4.0, 0.5, 2)
    tail_top = y0 + 0.6 + 0.6 + tail_h
    tail_base = tail_top + FACING
    upper_rail = tail_base + tail_h + 0.40
    tail_mids = []
    tail_gates = []
    for sign in (-1, 1):
        x = -1.5 - tail_w if sign < 0 else 1.5
        low = mos("nmos", x, tail_top - tail_h, 36.0, 0.5, 18, "top", rail=0, rail_y=y0 + 0.3)
        high = mos("nmos", x, tail_base, 36.0, 0.5, 18, "bottom", rail=0, rail_y=upper_rail + 0.3)
        tail_mids += [low["mid"], high["mid"]]
        tail_gates += [low, high]
    diode = mos("nmos", -diode_w / 2, tail_top - diode_h, 4.0, 0.5, 2, "top", rail=0, rail_y=y0 + 0.3)
    tail_gates.append(diode)
    for d in tail_gates:
        gate_vias(d)
    bias = (tail_top + 0.25, tail_base - 0.25)
    box("metal2", -1.5 - tail_w, bias[0], 1.5 + tail_w, bias[1])
    m = diode["mid"]
    box("metal2", -0.15, m[1], 0.15, bias[0] + 0.01)
    cut("via2", 0.0, sum(bias) / 2, 0.19)
    rail(upper_rail, "vss")

    # CROSS-COUPLED PAIR
    # Each side is four 20-finger parts in two blocks; the facing gates of a block share a track.
    pair_w, pair_h = size("nmos", 40.0, 0.13, 20)
    low_base = upper_rail + 0.6 + 0.75
    spine_start = low_base
    tail_bars = [(low_base - 0.48, low_base - 0.22)]
    blocks = []
    for block in range(2):
        pair_top = low_base + pair_h
        high_base = pair_top + FACING
        high_top = high_base + pair_h
        drains = {}
        for sign in (-1, 1):
            x = sign * SPINE_X - pair_w / 2
            low = mos("nmos", x, low_base, 40.0, 0.13, 20, "top", rail=0, rail_y=low_base - 0.35)
            high = mos("nmos", x, high_base, 40.0, 0.13, 20, "bottom", rail=0, rail_y=high_top + 0.35)
            gate_vias(low)
            gate_vias(high)
            for d in (low, high):
                m = d["mid"]
                stack(sign * SPINE_X, (m[1] + m[3]) / 2, "metal2", "topmetal1", SPINE_WIDTH, 0.7)
            drains[sign] = (low["mid"], high["mid"])
            inner = -0.6 if sign < 0 else 0.6
            box("metal2", x if sign < 0 else inner, pair_top + 0.25,
                inner if sign < 0 else x + pair_w, high_base - 0.25)
        tail_bars.append((high_top + 0.22, high_top + 0.48))
        blocks.append((pair_top + FACING / 2, drains))
        low_base = high_top + 0.70

    # TAIL NODE
    for y0_bar, y1_bar in tail_bars:
        box("metal1", -1.5 - tail_w, y0_bar, 1.5 + tail_w, y1_bar)
    for x in (-16.0, -5.5, 5.5, 16.0):
        for y0_bar, y1_bar in tail_bars:
            stack(x, (y0_bar + y1_bar) / 2, "metal1", "metal3", STRAP, 0.26)
        for m in tail_mids:
            if m[0] < x < m[2]:
                stack(x, (m[1] + m[3]) / 2, "metal2", "metal3", STRAP, 0.4)
        strap(x, tail_mids[0][1], tail_bars[-1][1])

    # CROSS COUPLING
    # The outn gates (left) rise to a Metal4 line above the track, the outp gates fall to one below.
    for centre, drains in blocks:
        for sign in (-1, 1):
            x = sign * 1.0
            rise = centre + 0.8 if sign < 0 else centre - 0.8
            stack(x, centre, "metal2", "metal3", 0.4, 0.4)
            strap(x, centre, rise, width=0.4)
            stack(x, rise, "metal3", "metal4", 0.4, 0.4)
            box("metal4", x, rise - 0.2, -sign * SPINE_X, rise + 0.2)
            drain = drains[-sign][1 if sign < 0 else 0]
            box("metal4", -sign * SPINE_X - SPINE_WIDTH / 2, rise, -sign * SPINE_X + SPINE_WIDTH / 2,
                (drain[1] + drain[3]) / 2)

    return tail_bars[-1][1] + 1.0, sum(bias) / 2, spine_start


# BANKS

PVT = [  # MIM side, switch width and fingers, pull-down and pull-up widths, gate buffer
    {"port": "pvt0", "cap": 3.32, "w": 19.0, "ng": 10, "down": 0.2, "up": 0.15},
    {"port": "pvt1", "cap": 4.72, "w": 36.99, "ng": 18, "down": 0.4, "up": 0.2},
    {"port": "pvt2", "cap": 6.7, "w": 75.05, "ng": 38, "down": 0.8, "up": 0.4, "buffer": [(0.5, 1.0), (1.5, 3.0)]},
    {"port": "pvt3", "cap": 9.5, "w": 150.1, "ng": 76, "down": 1.6, "up": 0.8, "buffer": [(1.0, 2.0), (3.0, 6.0)]},
    {"port": "pvt4", "cap": 13.45, "w": 299.25, "ng": 150, "down": 3.2, "up": 1.6,
     "buffer": [(2.0, 4.0), (6.0, 12.0)]},
]
ACQ = [
    {"port": "acq0", "cap": 1.145, "w": 8.6, "ng": 4, "down": 0.15, "up": 0.15},
    {"port": "acq1", "cap": 1.205, "w": 1.87, "ng": 1, "down": 0.15, "up": 0.15},
    {"port": "acq2", "cap": 1.625, "w": 4.02, "ng": 2, "down": 0.15, "up": 0.15},
    {"port": "acq3", "cap": 2.3, "w": 8.54, "ng": 4, "down": 0.15, "up": 0.15},
    {"port": "acq4", "cap": 3.265, "w": 17.64, "ng": 8, "down": 0.2, "up": 0.15},
]


def main():
    y, bias_y, spine_start = core(0.0)
    for bit in reversed(PVT):
        bit["finger"] = bit["w"] / bit["ng"]
        y = bank_row(y, bit)
    for bit in reversed(ACQ):
        bit["finger"] = bit["w"] / bit["ng"]
        y = bank_row(y, bit)
    for unit in range(8):
        y = tracking_row(y, (unit, unit + 8))

    # TANK SPINES
    for sign, net in ((-1, "outp"), (1, "outn")):
        box("topmetal1", sign * SPINE_X - SPINE_WIDTH / 2, spine_start, sign * SPINE_X + SPINE_WIDTH / 2, y)
        label("topmetal1", sign * SPINE_X, spine_start + 1.0, net)

    # BIAS AND SUPPLY STRAPS
    box("metal3", -0.2, bias_y - 0.2, 0.2, y - 1.0)
    label("metal3", 0.0, bias_y, "itail")
    for net, x in (("vss", EDGE_X), ("vdd", EDGE_X + 1.2)):
        levels = supply_rails[net]
        for sign in (-1, 1):
            strap(sign * x, min(levels), max(levels))
        label("metal3", -x, min(levels), net)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
