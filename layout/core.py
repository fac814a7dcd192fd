"""Layout of the core block (cells/core.spice): amplifier, second stage, damping stage, Cm1 and Cm2.

    $PYTHON_EXE layout/core.py build/gds/core.gds

Devices are the kit's PCells (library SG13_dev). Floorplan, left to right above R4:
column 1 holds the PMOS at VIN (ntap ring) over the NMOS of the second and damping stages and the
switches (ptap ring); column 2 the input pair in its own well at TAIL over the mirror with XMN3; then
Cm1 and Cm2 side by side. R4 runs straight under everything. Wiring: Metal1 up and down from the
devices, Metal2 buses along each row, Metal3 trunks up and down, Metal4 lines across the band
between the lower and the upper groups.
"""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

# --- Device sizes (um): width, length, fingers, as in cells/*.spice ----------------------------
MPB = (10, 2, 1)      # ea.spice XMPB, tail mirror input
MPT = (20, 2, 2)      # ea.spice XMPT, tail
MSW = (1, 0.45, 1)    # ea.spice XMSF XMSC XMSR, input mux
MP12 = (40, 2, 4)     # ea.spice XMP1 XMP2, input pair: one finger a unit, common centroid
MN12 = (10, 1, 1)     # ea.spice XMN1 XMN2, mirror: drawn as MIRROR_UNITS fingers each
MEQ = (1, 0.45, 1)    # ea.spice XMEN XMEP, equaliser
MN3 = (20, 1, 2)      # second_stage.spice XMN3, in fingers of the mirror's unit width
MP3 = (10, 0.5, 1)    # second_stage.spice XMP3
MP4 = (30, 0.5, 3)    # second_stage.spice XMP4
MP67 = (10, 2, 1)     # second_stage.spice XMP6 XMP7
MN6 = (4, 1, 1)       # second_stage.spice XMN6
MN5 = (12, 1, 2)      # second_stage.spice XMN5
MP89 = (10, 2, 1)     # dfc.spice XMP8 XMP9
MN8 = (4, 1, 1)       # dfc.spice XMN8
MN4 = (12, 1, 2)      # dfc.spice XM4
R4 = (0.5, 192)       # dfc.spice XR4, rppd, drawn straight
CM2 = (36, 36)        # dfc.spice XCM2, cap_cmim
CM1 = (40, 40)        # core.spice XCM1, cap_cmim
MCN = (10, 0.45, 2)   # core.spice XMCN, Cm1 cut switch
MCP = (20, 0.45, 4)   # core.spice XMCP, Cm1 cut switch
MIRROR_UNITS = 2      # fingers of XMN1 and of XMN2

PORTS = "VIN VSS VREF FB VOUT PG N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA IB_SS IB_DFC".split()
# nets on Metal4 lines in the band between lower and upper groups, bottom first; the first four reach
# the capacitors, whose bottom edges sit above them. N1 lies between CMV (Cm1's other plate) and TAIL,
# away from PG, which the second stage drives in phase with N1.
LINES = "G4 PG CMV N1 TAIL CAL_HV N1D INA INB D3 VOUT D6 D8 VIN".split()

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
     "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
     "ThickGateOx": (44, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("core")
_cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", params)
    return _cells[key]


def put(cell, name, x, y, rot=0, **params):
    c = pcell(name, **params)
    cell.insert(db.DCellInstArray(c.cell_index(), db.DTrans(rot, False, x, y)))
    return c


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(ly.layer(*L[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(cell, x, y, bottom, top_layer, n=1):
    put(cell, "via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=n, vn_rows=n)
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(top_layer)]:
        if layer in ("Metal2", "Metal3", "Metal4"):   # the least area (M2.d to M4.d)
            box(cell, layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def shapes(c, layer):
    return sorted((s.dbbox() for s in c.shapes(ly.layer(*L[layer])).each()), key=lambda b: b.left)


def um(v):
    return f"{v:g}u"



class Group:
    """One row of devices in a tap ring, Metal2 buses above (sources, drains) and below (gates).

    devices: (w, l, ng, source, gate, drain); tracks: nets on each bus track, "|" between tracks.
    Nets of the ring itself run straight to it on Metal1."""

    def __init__(self, name, kind, ring_net, devices, top_tracks, bottom_tracks):
        self.name, self.cell, self.ring_net, self.points = name, ly.create_cell(name), ring_net, {}
        pmos = kind == "pmosHV"
        tops = [t.split() for t in top_tracks.split("|")]
        bots = [t.split() for t in bottom_tracks.split("|")] if bottom_tracks else []
        x, height, pads, strips = 0.0, 0.0, [], []
        for w, l, ng, s, g, d in devices:
            c = put(self.cell, kind, x, 0, w=um(w), l=um(l), ng=ng)
            poly = shapes(c, "GatPoly")
            for k, b in enumerate(shapes(c, "Metal1")):
                strips.append((b.center().x + x, w / ng, (s, d)[k % 2]))
            if ng > 1:   # one poly strap below the fingers
                box(self.cell, "GatPoly", poly[0].left + x, -0.48, poly[-1].right + x, -0.18)
            gx = round(x + (poly[0].left + poly[-1].right) / 2, 2)
            box(self.cell, "GatPoly", gx - 0.15, -0.63, gx + 0.15, -0.18)
            via(self.cell, gx, -0.48, "GatPoly", "Metal1")
            pads.append((gx, g))
            x += max(b.width() for b in shapes(c, "Activ")) + 0.8
            height = max(height, w / ng)
        self.width = x - 0.8
        ytop = [height + 0.9 + 0.8 * i for i in range(len(tops))]
        ybot = [-1.4 - 0.8 * i for i in range(len(bots))]
        tw = 1.0 if pmos else 0.78   # an ntap1 at least 1 um wide (NBL.a)
        y0, y1 = (ybot[-1] if ybot else -0.6) - 0.9 - tw, ytop[-1] + 0.9
        x0, x1 = -1.4 - tw, self.width + 1.4
        self.ring = (x0, y0, x1 + tw, y1 + tw)
        for bx0, by0, bx1, by1 in ((x0, y0, x1 + tw, y0 + tw), (x0, y1, x1 + tw, y1 + tw),
                                   (x0, y0 + tw, x0 + tw, y1), (x1, y0 + tw, x1 + tw, y1)):
            put(self.cell, "ntap1" if pmos else "ptap1", bx0, by0, w=um(round(bx1 - bx0, 3)),
                l=um(round(by1 - by0, 3)))
        self.bars = (y0 + tw / 2, y1 + tw / 2, x0 + tw / 2, x1 + tw / 2)
        b, e = self.bars, 0.08 if pmos else 0.09   # Metal1 over the bars, whole at the corners
        for bx0, by0, bx1, by1 in ((x0, y0, x1 + tw, y0 + tw), (x0, y1, x1 + tw, y1 + tw),
                                   (x0, y0, x0 + tw, y1 + tw), (x1, y0, x1 + tw, y1 + tw)):
            box(self.cell, "Metal1", bx0 + e, by0 + e, bx1 - e, by1 - e)
        if pmos:
            box(self.cell, "NWell", x0 - 0.7, y0 - 0.7, x1 + tw + 0.7, y1 + tw + 0.7)
        track = lambda tracks, net: [i for i, t in enumerate(tracks) if net in t][0]
        for sx, h, net in strips:
            if net == ring_net:
                box(self.cell, "Metal1", sx - 0.08, h, sx + 0.08, b[1])
            else:
                self.connect(net, sx, ytop[track(tops, net)], h)
        for gx, net in pads:
            if net == ring_net:
                box(self.cell, "Metal1", gx - 0.1, -0.48, gx + 0.1, b[0])
            else:
                self.connect(net, gx, ybot[track(bots, net)], -0.48)

    def connect(self, net, x, y, y_from):
        box(self.cell, "Metal1", x - 0.08, y_from, x + 0.08, y)
        via(self.cell, x, y, "Metal1", "Metal2")
        self.points.setdefault(net, []).append((x, y))

    def place(self, x, y):
        """Put the ring's lower left corner at x, y."""
        dx, dy = x - self.ring[0], y - self.ring[1]
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(dx, dy)))
        r, b = self.ring, self.bars
        self.ring = (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)
        self.bars = (b[0] + dy, b[1] + dy, b[2] + dx, b[3] + dx)
        self.points = {n: [(px + dx, py + dy) for px, py in p] for n, p in self.points.items()}
        return self


M2_BUSES, M3_TRUNKS = [], []   # (y, x0, x1, net) and (x, y0, y1, net), checked for clashes


def buses(group, trunks):
    """Metal2 bus of each net on each track of a group, stretched to the net's trunk."""
    for net, pts in group.points.items():
        for y in sorted({py for _, py in pts}):
            xs = [px for px, py in pts if py == y] + ([trunks[net]] if net in trunks else [])
            h = 0.15 if max(xs) - min(xs) > 0.3 else 0.26   # a lone via's bus: M2.d
            box(top, "Metal2", min(xs) - 0.145, y - h, max(xs) + 0.145, y + h)
            for o in M2_BUSES:
                if o[3] != net and abs(o[0] - y) < 0.5 and o[1] < max(xs) + 0.5 and min(xs) < o[2] + 0.5:
                    raise SystemExit(f"{group.name}: Metal2 buses {net} and {o[3]} clash at y = {y:.2f}")
            M2_BUSES.append((y, min(xs) - 0.145, max(xs) + 0.145, net))


def trunk(net, x, ys, vias):
    """Metal3 from the lowest to the highest of ys, with a via stack from `vias` at each y."""
    y0, y1 = min(ys), max(ys)
    for o in M3_TRUNKS:
        if o[3] != net and abs(o[0] - x) < 0.65 and o[1] < y1 + 0.5 and y0 < o[2] + 0.5:
            raise SystemExit(f"Metal3 trunks {net} and {o[3]} clash at x = {x:.2f}")
    M3_TRUNKS.append((x, y0, y1, net))
    box(top, "Metal3", x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)
    for y, layer in zip(ys, vias):
        via(top, x, y, "Metal3", "Metal4") if layer == "Metal4" else via(top, x, y, layer, "Metal3")


def label(layer, x, y, net):
    index = ly.layer(*PIN[layer])
    top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(index).insert(db.DText(net, db.DTrans(x, y)))


# --- The four groups ---------------------------------------------------------------------------
pair_fingers, mirror_w = MP12[2], MN12[0] / MIRROR_UNITS
mn3_fingers = round(MN3[0] / mirror_w)
assert pair_fingers % 2 == 0 and mn3_fingers % 2 == 0 and abs(mn3_fingers * mirror_w - MN3[0]) < 1e-9

# input pair, one finger a unit: dummy A B B A A B B A dummy, all fingers the same way round
p_unit = (MP12[0] / pair_fingers, MP12[1], 1)
pA, pB, pD = p_unit + ("TAIL", "INA", "N1D"), p_unit + ("TAIL", "INB", "N1"), p_unit + ("TAIL",) * 3
pair = Group("pair", "pmosHV", "TAIL", [pD] + [pA, pB, pB, pA] * (pair_fingers // 2) + [pD],
             "N1D | N1", "INA | INB")

# mirror A B B A between the halves of XMN3, in units of the same width and length
m_unit = (mirror_w, MN12[1], 1)
mA, mB = m_unit + ("VSS", "N1D", "N1D"), m_unit + ("VSS", "N1D", "N1")
m3, mD = m_unit + ("VSS", "N1", "D3"), m_unit + ("VSS",) * 3
core = ([mA, mB] * MIRROR_UNITS)[:MIRROR_UNITS] + ([mB, mA] * MIRROR_UNITS)[:MIRROR_UNITS]
mirror = Group("mirror", "nmosHV", "VSS", [mD] + [m3] * (mn3_fingers // 2) + core
               + [m3] * (mn3_fingers // 2) + [mD], "D3 | N1D | N1", "N1D | N1")

pvin = Group("pvin", "pmosHV", "VIN", [
    MPB + ("VIN", "IB_EA", "IB_EA"), MPT + ("VIN", "IB_EA", "TAIL"),
    MP67 + ("VIN", "IB_SS", "IB_SS"), MP67 + ("VIN", "IB_SS", "D6"),
    MP89 + ("VIN", "IB_DFC", "IB_DFC"), MP89 + ("VIN", "IB_DFC", "D8"),
    MP3 + ("VIN", "D3", "D3"), MP4 + ("VIN", "D3", "PG"),
    MEQ + ("N1D", "EQB_HV", "N1"), MCP + ("CMV", "CAL_HV", "VOUT")],
    "IB_EA TAIL IB_SS D6 IB_DFC D8 D3 PG N1D CMV | N1 VOUT", "IB_EA IB_SS IB_DFC D3 EQB_HV CAL_HV")

nmisc = Group("nmisc", "nmosHV", "VSS", [
    MN6 + ("VSS", "D6", "D6"), MN5 + ("VSS", "D6", "PG"), MN4 + ("VSS", "G4", "PG"),
    MN8 + ("VSS", "D8", "D8"), MCN + ("CMV", "CALB_HV", "VOUT"),
    MSW + ("FB", "CALB_HV", "INA"), MSW + ("INA", "CAL_HV", "VREF"), MSW + ("VREF", "VIN", "INB"),
    MEQ + ("N1", "EQ_HV", "N1D")],
    "D6 PG D8 CMV FB INA VREF INB N1 N1D | VOUT", "D6 G4 D8 CALB_HV CAL_HV VIN EQ_HV")

# --- Floorplan ---------------------------------------------------------------------------------
Y_R4, BASE = 1.0, 2.6                       # R4's axis; lower rings start above it
nmisc.place(1.0, BASE)
# column 2 starts past the wider ring of column 1, both wells (0.7 um beyond a ring) and NW.b1 (1.8 um)
col1 = 1.0 + max(g.ring[2] - g.ring[0] for g in (nmisc, pvin)) + 0.7 + 2.0 + 0.7
mirror.place(col1, BASE)
band = max(nmisc.ring[3], mirror.ring[3]) + 1.0
LINE_Y = {net: round(band + 0.5 + 0.9 * i, 2) for i, net in enumerate(LINES)}
upper = band + 0.9 * len(LINES) + 1.0
pvin.place(1.0, upper)
pair.place(col1, upper)
groups = [nmisc, mirror, pvin, pair]

# trunks: one for each net and group that meets a line or has buses above and below its devices
line_x = {}


def free(net, x, ys):
    return all(o[3] == net or abs(o[0] - x) >= 0.65 or o[1] >= max(ys) + 0.5 or min(ys) >= o[2] + 0.5
               for o in M3_TRUNKS)


for g in groups:
    plan = {}
    for net, pts in g.points.items():
        if net in LINES or len({py for _, py in pts}) > 1:
            ys = sorted({py for _, py in pts})
            plan[net] = (ys, ["Metal2"] * len(ys), [px for px, _ in pts])
    if g.ring_net in LINES:
        plan[g.ring_net] = ([g.bars[0] if g.bars[0] > band else g.bars[1]], ["Metal1"], [g.ring[0] + 2.0])
    trunks = {}
    for net, (ys, layers, xs) in plan.items():
        if net in LINES:
            ys, layers = ys + [LINE_Y[net]], layers + ["Metal4"]
        if net == "D8" and g is nmisc:   # down to R4's end, which will sit under this trunk
            ys, layers = ys + [Y_R4], layers + ["Metal2"]
        mean = sum(xs) / len(xs)   # the nearest free place to the middle of the net's connections
        x = min((c + dx for c in xs for dx in (0, -0.7, 0.7) if free(net, c + dx, ys)),
                key=lambda c: abs(c - mean))
        trunk(net, x, ys, layers)
        trunks[net] = x
        if net in LINES:
            line_x.setdefault(net, []).append(x)
    buses(g, trunks)
d8_x = [t[0] for t in M3_TRUNKS if t[3] == "D8" and t[1] <= Y_R4][0]

# R4, straight along the bottom from the block's left edge; D8 reaches its near end on Metal2
r4 = pcell("rppd", w=um(R4[0]), l=um(R4[1]), b=0)
heads = sorted(b.dbbox().center().y for b in r4.shapes(ly.layer(*L["Metal1"])).each())
top.insert(db.DCellInstArray(r4.cell_index(), db.DTrans(3, False, 1.3 - heads[0], Y_R4 + R4[0] / 2)))
r4_end = 1.3 + heads[1] - heads[0]
via(top, 1.3, Y_R4, "Metal1", "Metal2")
box(top, "Metal2", 1.3, Y_R4 - 0.15, d8_x, Y_R4 + 0.15)

# Cm1 and Cm2 side by side, next to column 2
cap_y = max(LINE_Y[n] for n in LINES[:4]) + 3.0
cm1_x = pair.ring[2] + 3.0 + 0.6
cm2_x = cm1_x + CM1[0] + 0.6 + 3.0 + 0.6
put(top, "cmim", cm1_x, cap_y, w=um(CM1[0]), l=um(CM1[1]))
put(top, "cmim", cm2_x, cap_y, w=um(CM2[0]), l=um(CM2[1]))


def bottom_tab(x, y):
    """Metal5 from a capacitor's bottom plate down to y, with a via stack to Metal4 there."""
    box(top, "Metal5", x - 1.0, y - 0.4, x + 1.0, cap_y)
    via(top, x, y, "Metal4", "Metal5", 2)


def top_tab(x, y):
    """TopMetal1 from a capacitor's top plate down past its bottom plate to a via stack at y."""
    box(top, "TopMetal1", x - 1.0, y, x + 1.0, cap_y + 1.0)
    via(top, x, y, "Metal4", "TopMetal1")


bottom_tab(cm1_x + 2.0, LINE_Y["N1"]), line_x["N1"].append(cm1_x + 2.0)
top_tab(cm1_x + 8.0, LINE_Y["CMV"]), line_x["CMV"].append(cm1_x + 8.0)
top_tab(cm2_x + 4.0, LINE_Y["PG"]), line_x["PG"].append(cm2_x + 4.0)
bottom_tab(cm2_x + CM2[0] - 2.0, LINE_Y["G4"]), line_x["G4"].append(r4_end)
box(top, "Metal4", r4_end - 0.2, Y_R4, r4_end + 0.2, LINE_Y["G4"])   # no other line gets this far
via(top, r4_end, Y_R4, "Metal1", "Metal4")

for net, xs in line_x.items():
    y = LINE_Y[net]
    box(top, "Metal4", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

# the two VSS rings joined, and one thick-oxide marker over every transistor
box(top, "Metal1", nmisc.bars[3], nmisc.bars[0] - 0.3, mirror.bars[2], nmisc.bars[0] + 0.3)
box(top, "ThickGateOx", 0.0, BASE - 1.0, pair.ring[2] + 1.4, pair.ring[3] + 1.4)

# --- Ports: on a Metal4 line, else a Metal3 trunk, else a Metal2 bus --------------------------
for net in PORTS:
    if net in line_x:
        label("Metal4", min(line_x[net]), LINE_Y[net], net)
    elif net == "VSS":
        label("Metal1", nmisc.bars[2], nmisc.bars[0], net)
    elif any(t[3] == net for t in M3_TRUNKS):
        t = [t for t in M3_TRUNKS if t[3] == net][0]
        label("Metal3", t[0], t[1], net)
    else:
        b = [b for b in M2_BUSES if b[3] == net][0]
        label("Metal2", (b[1] + b[2]) / 2, b[0], net)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    box_um = top.dbbox()
    print(f"{out}: core {box_um.width():.1f} x {box_um.height():.1f} um")
