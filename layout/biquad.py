import os
import pya

# device sizes (um), as in netlist/biquad.spice
SIZES = {
    "m1n": dict(w=240.0, l=0.3, ng=60),
    "m1p": dict(w=240.0, l=0.2, ng=60),
    "dn": dict(w=120.0, l=0.3, ng=30),
    "dp": dict(w=120.0, l=0.2, ng=30),
    "mnf": dict(w=12.0, l=1.0, ng=3),
    "mpf": dict(w=2.0, l=2.0, ng=1),
    "m3n": dict(w=42.15, l=0.5, ng=15),
    "m3p": dict(w=155.55, l=0.5, ng=15),
    "m5n": dict(w=17.5, l=1.0, ng=4),
    "m5p": dict(w=56.0, l=1.0, ng=16),
    "rf0": dict(w=0.5, l=50.0),
    "rg": dict(w=0.5, l=577.0),
    "rtp": dict(w=8.9, l=0.5),
    "rtn": dict(w=8.9, l=0.8),
    "cd": dict(w=26.0, l=26.0),
    "co": dict(w=11.0, l=11.0),
    "cg": dict(w=32.0, l=32.0),
    "cx": dict(w=10.0, l=10.0),
}
MIM_SPLIT = 2     # each capacitor as split x split parallel units
MIM_DUMMY = 3.0   # width of the dummy ring units

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 6: (126, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("biquad")
half = layout.create_cell("biquad_half")


def fmt(value):
    return "%gu" % value


def box(cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(pya.DText(text, x, y))


def pcell(cell, name, params, trans):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    return device


def stack(cell, x, y, bottom, upper):
    # single vias with 0.4 um landing pads
    for level in range(bottom, upper + 1):
        box(cell, METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(bottom, upper):
        box(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def grid(value):
    # onto the 5 nm drawing grid
    return round(value / 0.005) * 0.005


def pitch(l):
    return l + 0.38


def tie_gate(cell, x, l, edge, side, strips, bus_y):
    half_poly = max(l, 0.3) / 2
    box(cell, GATPOLY, x - l / 2, edge, x + l / 2, edge + side * 0.53)
    # keep the widened pad clear of the source and drain contacts
    box(cell, GATPOLY, x - half_poly, edge + side * 0.23, x + half_poly, edge + side * 0.53)
    box(cell, CONT, x - 0.08, edge + side * 0.30, x + 0.08, edge + side * 0.46)
    box(cell, METAL[1], strips[0] - 0.08, edge + side * 0.25, strips[1] + 0.08, bus_y)


def finger_row(cell, kind, x0, ya, l, finger, ng, roles, bus_y, gate_up):
    # roles[k] names strip k: rail strips run to the bus, the others land on one metal2 bar per role
    p = pitch(l)
    dummy = l + 0.68
    gap = 0.3
    main_x = x0 + dummy + gap
    width = ng * p + 0.3
    params = {"w": fmt(finger), "l": fmt(l), "ng": 1}

    # main device and dummies
    pcell(cell, kind, {"w": fmt(finger * ng), "l": fmt(l), "ng": ng}, pya.DCplxTrans(main_x, ya))
    for dx in (x0, main_x + width + gap):
        pcell(cell, kind, params, pya.DCplxTrans(dx, ya))
        strips = [dx + 0.15, dx + p + 0.15]
        for xs in strips:
            box(cell, METAL[1], xs - 0.08, ya + finger / 2, xs + 0.08, bus_y)
        # dummy gate tied to its strips on the bus side
        gate_x = dx + 0.34 + l / 2
        side = -1 if bus_y < ya else 1
        edge = ya if side < 0 else ya + finger
        tie_gate(cell, gate_x, l, edge, side, strips, bus_y)

    # source and drain strips
    strip_x = [main_x + k * p + 0.15 for k in range(ng + 1)]
    named = sorted(set(r for r in roles if r != "rail"))
    bars = {}
    for index, role in enumerate(named):
        bars[role] = grid(ya + finger * (index + 0.5) / len(named))
    bar_half = min(0.3, finger / (4 * max(1, len(named))))
    for k, xs in enumerate(strip_x):
        role = roles[k]
        if role == "rail":
            box(cell, METAL[1], xs - 0.08, ya + finger / 2, xs + 0.08, bus_y)
        else:
            y = bars[role]
            box(cell, METAL[1], xs - 0.105, y - 0.155, xs + 0.105, y + 0.155)
            box(cell, VIA[1], xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
    for role, y in bars.items():
        used = [strip_x[k] for k in range(ng + 1) if roles[k] == role]
        box(cell, METAL[2], min(used) - 0.2, y - bar_half, max(used) + 0.2, y + bar_half)

    # gate poly bar with a contact over every finger
    gates = [main_x + 0.34 + j * p + l / 2 for j in range(ng)]
    if gate_up:
        y1, y2 = ya + finger, ya + finger + 0.65
        bar = (ya + finger + 0.25, ya + finger + 0.65)
        contact = ya + finger + 0.45
    else:
        y1, y2 = ya - 0.65, ya
        bar = (ya - 0.65, ya - 0.25)
        contact = ya - 0.45
    for xg in gates:
        box(cell, GATPOLY, xg - l / 2, y1, xg + l / 2, y2)
        box(cell, CONT, xg - 0.08, contact - 0.08, xg + 0.08, contact + 0.08)
    overhang = max(l / 2, 0.15)
    box(cell, GATPOLY, gates[0] - overhang, bar[0], gates[-1] + overhang, bar[1])
    return dict(gates=gates, bars=bars, bar_half=bar_half, x1=x0, x2=main_x + width + gap + dummy)


def bar_to(cell, row, role, x):
    y = row["bars"][role]
    h = row["bar_half"]
    box(cell, METAL[2], x - 0.3, y - h, x + 0.3, y + h)
    xs = row["gates"]
    box(cell, METAL[2], min(x, xs[0]), y - h, max(x, xs[-1]), y + h)


def taps(cell, x1, x2, y, kind):
    box(cell, ACTIV, x1, y + 0.05, x2, y + 0.55)
    box(cell, METAL[1], x1, y, x2, y + 0.6)
    x = x1 + 0.2
    while x + 0.36 <= x2:
        box(cell, CONT, x, y + 0.22, x + 0.16, y + 0.38)
        x += 0.5
    if kind == "p":
        box(cell, PSD, x1 - 0.1, y - 0.05, x2 + 0.1, y + 0.65)
    else:
        box(cell, NWELL, x1 - 0.25, y - 0.2, x2 + 0.25, y + 0.8)


def nwell(cell, row, y1, y2):
    box(cell, NWELL, row["x1"] - 0.5, y1, row["x2"] + 0.5, y2)


# rows of a band: ptap bus at y0, nmos at y0 + 1.2, gate gap, pmos, ntap bus
def band(y0, wn, gap, wp):
    yn = y0 + 1.2
    yp = yn + wn + gap
    top = yp + wp + 0.65
    return dict(y0=y0, yn=yn, yp=yp, top=top, well=(yp - 0.4, top + 0.8), gate=(yn + wn + 0.32, yp - 0.32))


def roles_alternate(ng, even, odd):
    return [even if k % 2 == 0 else odd for k in range(ng + 1)]


def device(name):
    size = SIZES[name]
    return size["l"], size["w"] / size["ng"], size["ng"]


def finger(*names):
    return max(device(name)[1] for name in names)


# half core, drawn for the n side (x >= 0) and mirrored for the p side
OUT_TRUNK, IN_TRUNK = 2.0, 3.2      # own output and input, metal3
VSS_TRUNK, VC_TRUNK = 52.0, 53.2    # supplies, metal3
TRUNK = 0.3


def trunk(cell, x, y1, y2):
    box(cell, METAL[3], x - TRUNK, y1, x + TRUNK, y2)


# inv1 / inv2
BAND_SPACE = 1.85
b1 = band(0.0, finger("m1n"), 1.3, finger("m1p"))
l, f, ng = device("m1n")
inv_n = finger_row(half, "nmos", 5.0, b1["yn"], l, f, ng, roles_alternate(ng, "rail", "out"), b1["y0"] + 0.3, True)
l, f, ng = device("m1p")
inv_p = finger_row(half, "pmos", 5.0, b1["yp"], l, f, ng, roles_alternate(ng, "rail", "out"), b1["top"] + 0.3, False)
nwell(half, inv_p, *b1["well"])
box(half, METAL[1], IN_TRUNK - 0.2, b1["gate"][0], max(inv_n["gates"][-1], 48.0), b1["gate"][1])
taps(half, 0.0, VSS_TRUNK + 0.3, b1["y0"], "p")
taps(half, 0.0, VC_TRUNK + 0.3, b1["top"], "n")
bar_to(half, inv_n, "out", OUT_TRUNK)
bar_to(half, inv_n, "out", 49.0)
bar_to(half, inv_p, "out", OUT_TRUNK)
gate1 = sum(b1["gate"]) / 2

# neutralization copies and the feedback pair
# inv3 and inv4 share the band on the axis. Their pmos sits 1.3 um over their nmos and ends at the
# ntap bus, so the band grows above the other pmos rows when it is the taller one.
n_height = finger("dn", "mnf", "m3n")
p_height = max(finger("dp", "mpf"), finger("m3n") + 1.3 + finger("m3p") - n_height - 2.2)
b2 = band(b1["top"] + BAND_SPACE, n_height, 2.2, p_height)
l, f, ng = device("dn")
neut_n = finger_row(half, "nmos", 17.0, b2["yn"], l, f, ng, ["other"] * (ng + 1), b2["y0"] + 0.3, True)
l, f, ng = device("dp")
neut_p = finger_row(half, "pmos", 17.0, b2["yp"], l, f, ng, ["other"] * (ng + 1), b2["top"] + 0.3, False)
nwell(half, neut_p, *b2["well"])
box(half, METAL[1], 17.3, b2["gate"][0], neut_n["gates"][-1] + 0.3, b2["gate"][1])
l, f, ng = device("mnf")
mnf = finger_row(half, "nmos", 42.0, b2["yn"], l, f, ng, roles_alternate(ng, "in", "out"), b2["y0"] + 0.3, True)
l, f, ng = device("mpf")
mpf = finger_row(half, "pmos", 42.0, b2["yp"], l, f, ng, roles_alternate(ng, "in", "out"), b2["top"] + 0.3, False)
nwell(half, mpf, b2["well"][0], b2["well"][1])
gate_y = b2["yn"] + finger("mnf") + 0.45
vcp_y = b2["yp"] - 0.45
box(half, METAL[1], mnf["gates"][0] - 0.3, gate_y - 0.2, mnf["gates"][-1] + 0.3, gate_y + 0.2)
box(half, METAL[1], mpf["gates"][0] - 0.3, vcp_y - 0.2, mpf["gates"][-1] + 0.3, vcp_y + 0.2)
taps(half, 15.0, VSS_TRUNK + 0.3, b2["y0"], "p")
taps(half, 15.0, VC_TRUNK + 0.3, b2["top"], "n")
for row in (mnf, mpf):
    for role in ("in", "out"):
        bar_to(half, row, role, 43.7)
        bar_to(half, row, role, 49.3)

# inv5 / inv6 in their own vq well, over the gap that holds the cross pair's tail resistors
# resistor bodies start 1 um above the ntap well (0.8 um over the bus) plus the 0.61 um head; the
# next band's ptap bus sits 0.6 um above the longer resistor's 0.61 um head
TAIL_BASE = b2["top"] + 2.41
TAIL_SPACE = 2.41 + max(SIZES["rtp"]["l"], SIZES["rtn"]["l"]) + 1.21
b3 = band(b2["top"] + TAIL_SPACE, finger("m5n"), 1.3, finger("m5p"))
l, f, ng = device("m5n")
self_n = finger_row(half, "nmos", 5.0, b3["yn"], l, f, ng, roles_alternate(ng, "rail", "out"), b3["y0"] + 0.3, True)
l, f, ng = device("m5p")
self_p = finger_row(half, "pmos", 5.0, b3["yp"], l, f, ng, roles_alternate(ng, "rail", "out"), b3["top"] + 0.3, False)
nwell(half, self_p, *b3["well"])
box(half, METAL[1], OUT_TRUNK - 0.2, b3["gate"][0], self_p["gates"][-1] + 0.3, b3["gate"][1])
taps(half, 0.0, VSS_TRUNK + 0.3, b3["y0"], "p")
taps(half, 0.0, self_p["x2"] + 0.6, b3["top"], "n")
bar_to(half, self_n, "out", OUT_TRUNK)
bar_to(half, self_p, "out", OUT_TRUNK)
gate3 = sum(b3["gate"]) / 2

# floor resistor, laid along x
rf = SIZES["rf0"]
rf_y = b3["top"] + 2.35
rf_x = 4.5
pcell(half, "rppd", {"w": fmt(rf["w"]), "l": fmt(rf["l"]), "b": 0}, pya.DCplxTrans(1, 90, False, rf_x + rf["l"], rf_y))
rf_mid = rf_y + rf["w"] / 2
box(half, METAL[1], IN_TRUNK - 0.2, rf_mid - 0.2, rf_x - 0.13, rf_mid + 0.2)
stack(half, IN_TRUNK, rf_mid, 1, 3)
far = rf_x + rf["l"] + 0.28
stack(half, far, rf_mid, 1, 2)
box(half, METAL[2], 49.0 - 0.2, rf_mid - 0.2, far + 0.2, rf_mid + 0.2)

# input trunk and its stubs
stack(half, IN_TRUNK, gate1, 1, 3)
stack(half, 17.5, gate1, 1, 3)
stack(half, 17.5, sum(b2["gate"]) / 2, 1, 3)
trunk(half, 17.5, gate1 - 0.2, sum(b2["gate"]) / 2 + 0.2)
stack(half, 44.0, gate1, 1, 3)
trunk(half, 44.0, gate1 - 0.2, mpf["bars"]["in"] + 0.3)
for row in (mnf, mpf):
    stack(half, 44.0, row["bars"]["in"], 2, 3)

# output trunk and its stubs
for row in (inv_n, inv_p, self_n, self_p):
    stack(half, OUT_TRUNK, row["bars"]["out"], 2, 3)
stack(half, OUT_TRUNK, gate3, 1, 3)
stack(half, 49.0, inv_n["bars"]["out"], 2, 3)
for row in (mnf, mpf):
    stack(half, 49.0, row["bars"]["out"], 2, 3)
stack(half, 49.0, rf_mid, 2, 3)
trunk(half, 49.0, inv_n["bars"]["out"] - 0.3, rf_mid + 0.3)

# neutralization nets leave on a metal3 stub for the other side
OTHER_STUB = 19.0
for row in (neut_n, neut_p):
    stack(half, OTHER_STUB, row["bars"]["other"], 2, 3)
trunk(half, OTHER_STUB, neut_n["bars"]["other"] - 0.3, neut_p["bars"]["other"] + 0.3)

# vcp on a metal4 line that meets the other half's on the axis
stack(half, 46.3, vcp_y, 1, 4)
box(half, METAL[4], 0.0, vcp_y - 0.2, 46.5, vcp_y + 0.2)


def plate_down(cell, x, y):
    # top plate to metal3 through a metal5 island clear of the bottom plates
    stack(cell, x, y, 3, 5)
    box(cell, METAL[5], x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box(cell, VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# gate network of mnf, over the bands
# cx lands on the neutralization stub, which already carries the other output. The bottom plates
# of cx and cg are one metal5 sheet with the gate bar's via and the near end of rg.
gate_cap, cross_cap = SIZES["cg"], SIZES["cx"]
CX_X, CX_Y = OTHER_STUB - cross_cap["w"] / 2, 0.6
CG_X, CG_Y = 14.9, 14.0
pcell(half, "cmim", {"w": fmt(cross_cap["w"]), "l": fmt(cross_cap["l"])}, pya.DCplxTrans(CX_X, CX_Y))
pcell(half, "cmim", {"w": fmt(gate_cap["w"]), "l": fmt(gate_cap["l"])}, pya.DCplxTrans(CG_X, CG_Y))
box(half, METAL[5], CG_X - 0.6, CX_Y + cross_cap["l"], OTHER_STUB - 1.5, CG_Y)
stack(half, 47.5, gate_y, 1, 5)

# top plates down to metal3
cx_drop = CX_Y + cross_cap["l"] + 1.25
box(half, METAL[6], OTHER_STUB - 1.0, CX_Y + cross_cap["l"] - 0.6, OTHER_STUB + 1.0, cx_drop + 0.65)
plate_down(half, OTHER_STUB, cx_drop)
trunk(half, OTHER_STUB, cx_drop - 0.2, neut_n["bars"]["other"])
cg_drop = CG_Y + gate_cap["l"] / 2
box(half, METAL[6], CG_X + gate_cap["w"] - 1.0, cg_drop - 1.0, 49.7, cg_drop + 1.0)
plate_down(half, 49.0, cg_drop)

# rg folded beside the capacitor array, both ends clear of the ring's metal4 line to vss
# the kit's model counts each bend as 2 weff / 1.85 + ps of body, so the stripes are cut to give
# 577 um in all. The drawn centre line is 0.9 % longer, which LVS accepts.
rg = SIZES["rg"]
RG_BENDS, RG_SPACE = 11, 0.18
rg_bend = 2 * (rg["w"] + 0.006) / 1.85 + RG_SPACE
rg_stripe = grid((rg["l"] - RG_BENDS * rg_bend) / (RG_BENDS + 1))
near_x = CG_X + gate_cap["w"] + 0.4
rg_x, rg_y = near_x - 0.25 - RG_BENDS * (rg["w"] + RG_SPACE), b3["top"] + 7.25
pcell(half, "rppd", {"w": fmt(rg["w"]), "l": fmt(rg_stripe), "b": RG_BENDS, "ps": fmt(RG_SPACE)},
      pya.DCplxTrans(rg_x, rg_y))
vcn_y = rg_y - 0.3
stack(half, near_x, vcn_y, 1, 5)
box(half, METAL[5], near_x - 0.2, CG_Y + gate_cap["l"], near_x + 0.2, vcn_y)

# vcn from the far end to the axis
stack(half, rg_x + 0.25, vcn_y, 1, 4)
box(half, METAL[4], 0.0, vcn_y - 0.2, rg_x + 0.45, vcn_y + 0.2)

# supply trunks
for y0 in (b1["y0"], b2["y0"], b3["y0"]):
    stack(half, VSS_TRUNK, y0 + 0.3, 1, 3)
for y in (b1["top"], b2["top"]):
    stack(half, VC_TRUNK, y + 0.3, 1, 3)
trunk(half, VC_TRUNK, b1["top"], b2["top"] + 0.6)


# cross-coupled inv3 and inv4 on the axis, fingers alternated in pairs
def cross_pair(cell):
    l, fn, ng = device("m3n")
    _, fp, _ = device("m3p")
    p = pitch(l)
    count = 2 * ng
    # gates: b a a b b a a ... a, so that each device owns 15 fingers
    gate_owner = ["b"] + [("a" if (j // 2) % 2 == 0 else "b") for j in range(count - 2)] + ["a"]
    strip_role = ["drain_b"]
    for j in range(count):
        left = gate_owner[j]
        right = gate_owner[j + 1] if j + 1 < count else None
        if right == left:
            strip_role.append("drain_" + left)
        elif right is None:
            strip_role.append("drain_" + left)
        else:
            strip_role.append("tail")
    width = count * p + 0.3
    x0 = -width / 2
    ya_n = b2["yn"]
    ya_p = b2["top"] - 0.65 - fp
    rows = []
    for kind, ya, finger, bus in (("nmos", ya_n, fn, b2["y0"] + 0.3), ("pmos", ya_p, fp, b2["top"] + 0.3)):
        strips = [x0 + k * p + 0.15 for k in range(count + 1)]
        for j in range(count):
            pcell(cell, kind, {"w": fmt(finger), "l": fmt(l), "ng": 1}, pya.DCplxTrans(x0 + j * p, ya))
        # dummies at both ends
        for dx in (x0 - 0.3 - (l + 0.68), x0 + width + 0.3):
            pcell(cell, kind, {"w": fmt(finger), "l": fmt(l), "ng": 1}, pya.DCplxTrans(dx, ya))
            pair = [dx + 0.15, dx + p + 0.15]
            for xs in pair:
                box(cell, METAL[1], xs - 0.08, ya + finger / 2, xs + 0.08, bus)
            gate_x = dx + 0.34 + l / 2
            side = -1 if bus < ya else 1
            edge = ya if side < 0 else ya + finger
            tie_gate(cell, gate_x, l, edge, side, pair, bus)
        # sources land on a tail bar of their own, between the two drain bars
        bars = {"drain_a": grid(ya + finger / 6), "tail": grid(ya + finger / 2), "drain_b": grid(ya + finger * 5 / 6)}
        for k, xs in enumerate(strips):
            y = bars[strip_role[k]]
            box(cell, METAL[1], xs - 0.105, y - 0.155, xs + 0.105, y + 0.155)
            box(cell, VIA[1], xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
        for role, y in bars.items():
            box(cell, METAL[2], x0, y - 0.2, x0 + width, y + 0.2)
        rows.append(bars)
        if kind == "pmos":
            box(cell, NWELL, x0 - 0.3 - (l + 0.68) - 0.5, b2["well"][0], x0 + width + 0.3 + l + 0.68 + 0.5, b2["well"][1])

    # one poly line per finger through both rows, contacted on its own track
    track = {"a": ya_n + fn + 0.45, "b": ya_n + fn + 0.9}
    for j in range(count):
        xg = x0 + 0.34 + j * p + l / 2
        box(cell, GATPOLY, xg - l / 2, ya_n + fn, xg + l / 2, ya_p)
        y = track[gate_owner[j]]
        box(cell, CONT, xg - 0.08, y - 0.08, xg + 0.08, y + 0.08)
    for y in track.values():
        box(cell, METAL[1], x0, y - 0.13, x0 + width, y + 0.13)
    taps(cell, -15.0, 15.0, b2["y0"], "p")
    taps(cell, -15.0, 15.0, b2["top"], "n")
    tail_resistors(cell, rows)
    return rows, track


# tail resistors of the cross pair, on the axis in the gap over its band: rtp from the vc bus up to
# the pmos tail, rtn from the nmos tail up to the vss bus of the next band. Each tail climbs on metal3.
TAIL_X = 0.6


def tail_resistors(cell, rows):
    nmos_bars, pmos_bars = rows
    for name, x1, tail_y, side in (("rtp", -TAIL_X - SIZES["rtp"]["w"], pmos_bars["tail"], -1), ("rtn", TAIL_X, nmos_bars["tail"], 1)):
        size = SIZES[name]
        pcell(cell, "rppd", {"w": fmt(size["w"]), "l": fmt(size["l"]), "b": 0}, pya.DCplxTrans(x1, TAIL_BASE))
        low = TAIL_BASE - 0.28
        high = TAIL_BASE + size["l"] + 0.28
        x2 = x1 + size["w"]
        if name == "rtp":
            box(cell, METAL[1], x1 + 0.02, b2["top"] + 0.3, x2 - 0.02, TAIL_BASE - 0.13)
            head = high
        else:
            box(cell, METAL[1], x1 + 0.02, TAIL_BASE + size["l"] + 0.13, x2 - 0.02, b3["y0"] + 0.3)
            head = low
        x = side * TAIL_X
        stack(cell, x, head, 1, 3)
        stack(cell, x, tail_y, 2, 3)
        trunk(cell, x, min(head, tail_y) - 0.2, max(head, tail_y) + 0.2)


# place the halves: n side as drawn, p side mirrored about the axis
MIRROR = pya.DCplxTrans(1, 180, True, 0, 0)
top.insert(pya.DCellInstArray(half.cell_index(), pya.DCplxTrans()))
top.insert(pya.DCellInstArray(half.cell_index(), MIRROR))

CAP_BASE = b3["top"] + 11.95
rows, track = cross_pair(top)
for bars in rows:
    stack(top, -OUT_TRUNK, bars["drain_a"], 2, 3)   # m3 drain: outp
    stack(top, OUT_TRUNK, bars["drain_b"], 2, 3)    # m4 drain: outn
# the gate tracks are too close for metal1 landing pads
for x, y in ((OUT_TRUNK, track["a"]), (-OUT_TRUNK, track["b"])):
    box(top, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    stack(top, x, y, 2, 3)

# neutralization crossings on metal4
for side, y in ((-1, vcp_y + 1.05), (1, vcp_y + 2.05)):
    stack(top, side * OTHER_STUB, y, 3, 4)
    stack(top, -side * OUT_TRUNK, y, 3, 4)
    box(top, METAL[4], side * OTHER_STUB, y - 0.2, -side * OUT_TRUNK, y + 0.2)


# capacitor array: Cd below Co on each side, ring of dummy units around
def mim_block(cell, cx, cy, size, output):
    unit_w = size["w"] / MIM_SPLIT
    unit_l = size["l"] / MIM_SPLIT
    span_x = MIM_SPLIT * unit_w + (MIM_SPLIT - 1) * 3.2
    span_y = MIM_SPLIT * unit_l + (MIM_SPLIT - 1) * 3.2
    x0, y0 = cx - span_x / 2, cy - span_y / 2
    for i in range(MIM_SPLIT):
        for j in range(MIM_SPLIT):
            pcell(cell, "cmim", {"w": fmt(unit_w), "l": fmt(unit_l)},
                  pya.DCplxTrans(x0 + i * (unit_w + 3.2), y0 + j * (unit_l + 3.2)))
    box(cell, METAL[6], x0 + 0.2, y0 + 0.2, x0 + span_x - 0.2, y0 + span_y - 0.2)
    if not output:
        # bottom plates as one sheet
        box(cell, METAL[5], x0 - 0.6, y0 - 0.6, x0 + span_x + 0.6, y0 + span_y + 0.6)
        stack(cell, cx, cy, 4, 5)
        return x0, y0, span_x, span_y
    # top plate comes down through an island in the middle of the gaps
    box(cell, METAL[5], cx - 0.4, cy - 0.4, cx + 0.4, cy + 0.4)
    box(cell, VIA[5], cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    box(cell, METAL[4], cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
    box(cell, VIA[4], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    box(cell, METAL[5], cx - 1.6, y0, cx + 1.6, cy - 2.6)
    box(cell, METAL[5], cx - 1.6, cy + 2.6, cx + 1.6, y0 + span_y)
    box(cell, METAL[5], x0, cy - 1.6, cx - 2.6, cy + 1.6)
    box(cell, METAL[5], cx + 2.6, cy - 1.6, x0 + span_x, cy + 1.6)
    return x0, y0, span_x, span_y


GAP = 2.4
cd, co = SIZES["cd"], SIZES["co"]
block_w = cd["w"] + 3.2 * (MIM_SPLIT - 1)
block_h = cd["l"] + 3.2 * (MIM_SPLIT - 1)
centres = {}
for side in (-1, 1):
    cx = side * (GAP / 2 + block_w / 2)
    centres[("cd", side)] = (cx, CAP_BASE + block_h / 2)
    centres[("co", side)] = (cx, CAP_BASE + block_h + GAP + block_h / 2)
blocks = {}
for (name, side), (cx, cy) in centres.items():
    blocks[(name, side)] = mim_block(top, cx, cy, SIZES[name], name == "co")

# bottom plates of co join the ring through the top edge of their slot
for side in (-1, 1):
    x0, y0, sx, sy = blocks[("co", side)]
    box(top, METAL[5], x0 + 2.0, y0 + sy - 1.0, x0 + 6.0, CAP_BASE + 2 * block_h + 2 * GAP + 0.6)

# dummy ring
array_x = GAP / 2 + block_w
array_y1, array_y2 = CAP_BASE, CAP_BASE + 2 * block_h + GAP
unit = cd["w"] / MIM_SPLIT
columns = []
for side in (-1, 1):
    for i in range(MIM_SPLIT):
        start = GAP / 2 + i * (unit + 3.2)
        columns.append((side * start, side * (start + unit)))
rows_y = []
for base in (array_y1, array_y1 + block_h + GAP):
    for j in range(MIM_SPLIT):
        rows_y.append((base + j * (unit + 3.2), base + j * (unit + 3.2) + unit))
inner_x = array_x + GAP
outer_x = inner_x + MIM_DUMMY
low_y, high_y = array_y1 - GAP - MIM_DUMMY, array_y2 + GAP
dummies = []
for xa, xb in columns:
    dummies.append(((min(xa, xb), low_y, abs(xb - xa), MIM_DUMMY), "down"))
    dummies.append(((min(xa, xb), high_y, abs(xb - xa), MIM_DUMMY), "up"))
for ya, yb in rows_y:
    dummies.append(((-outer_x, ya, MIM_DUMMY, yb - ya), "left"))
    dummies.append(((inner_x, ya, MIM_DUMMY, yb - ya), "right"))
for x in (-outer_x, inner_x):
    dummies.append(((x, low_y, MIM_DUMMY, MIM_DUMMY), "down"))
    dummies.append(((x, high_y, MIM_DUMMY, MIM_DUMMY), "up"))
for (x, y, w, h), face in dummies:
    pcell(top, "cmim", {"w": fmt(w), "l": fmt(h)}, pya.DCplxTrans(x, y))
    # top plate reaches out past the unit to a via onto the ring
    if face == "down":
        box(top, METAL[6], x + 0.2, y - 1.6, x + w - 0.2, y + h - 0.2)
        tv = (x + w / 2, y - 0.81)
    elif face == "up":
        box(top, METAL[6], x + 0.2, y + 0.2, x + w - 0.2, y + h + 1.6)
        tv = (x + w / 2, y + h + 0.81)
    elif face == "left":
        box(top, METAL[6], x - 1.6, y + 0.2, x + w - 0.2, y + h - 0.2)
        tv = (x - 0.81, y + h / 2)
    else:
        box(top, METAL[6], x + 0.2, y + 0.2, x + w + 1.6, y + h - 0.2)
        tv = (x + w + 0.81, y + h / 2)
    box(top, VIA[5], tv[0] - 0.21, tv[1] - 0.21, tv[0] + 0.21, tv[1] + 0.21)
ring_in_x, ring_out_x = inner_x - 0.6, outer_x + 2.2
ring_low, ring_high = low_y - 2.2, high_y + MIM_DUMMY + 2.2
box(top, METAL[5], -ring_out_x, ring_low, ring_out_x, low_y + MIM_DUMMY + 0.6)
box(top, METAL[5], -ring_out_x, high_y - 0.6, ring_out_x, ring_high)
box(top, METAL[5], -ring_out_x, ring_low, -ring_in_x, ring_high)
box(top, METAL[5], ring_in_x, ring_low, ring_out_x, ring_high)

# capacitor nets down to the trunks
for side in (-1, 1):
    cx, cy = centres[("cd", side)]
    box(top, METAL[4], cx, cy - 0.2, side * IN_TRUNK, cy + 0.2)
    stack(top, side * IN_TRUNK, cy, 3, 4)
    trunk(top, side * IN_TRUNK, gate1 - 0.2, cy + 0.2)
    cx, cy = centres[("co", side)]
    box(top, METAL[4], cx, cy - 0.2, side * OUT_TRUNK, cy + 0.2)
    stack(top, side * OUT_TRUNK, cy, 3, 4)
    trunk(top, side * OUT_TRUNK, inv_n["bars"]["out"] - 0.3, cy + 0.2)
    # ring to the vss trunk
    ring_y = ring_low + 1.0
    stack(top, side * (ring_out_x - 1.0), ring_y, 4, 5)
    box(top, METAL[4], side * (ring_out_x - 1.0), ring_y - 0.2, side * VSS_TRUNK, ring_y + 0.2)
    stack(top, side * VSS_TRUNK, ring_y, 3, 4)
    trunk(top, side * VSS_TRUNK, 0.0, ring_y + 0.2)

# ports
label(top, TEXT[6], "inp", *centres[("cd", -1)])
label(top, TEXT[6], "inn", *centres[("cd", 1)])
label(top, TEXT[3], "outp", -OUT_TRUNK, 5.0)
label(top, TEXT[3], "outn", OUT_TRUNK, 5.0)
label(top, TEXT[4], "vcn", 0.0, vcn_y)
label(top, TEXT[4], "vcp", 0.0, vcp_y)
label(top, TEXT[1], "vc", 0.0, b1["top"] + 0.3)
label(top, TEXT[1], "vq", 0.0, b3["top"] + 0.3)
label(top, TEXT[1], "vss", 0.0, b1["y0"] + 0.3)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/biquad.gds")
print("biquad", top.dbbox())
