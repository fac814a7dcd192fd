"""Layout of the core block (cells/core.spice): amplifier, second stage, damping stage, Cm1 and Cm2.

    $PYTHON_EXE layout/core.py build/gds/core.gds

Devices are the kit's PCells (library SG13_dev). Floorplan, bottom up: two rows across the whole block,
M4 with its diode strings MKD, the limits' sense copies and MLP-MLC in the middle (ntap ring), and above
it the replica sink MN4S with MN8, the strings MKS, the push limit's sink MLR and the small mirrors of S
and T in the middle (ptap ring), MLS right under MLR; over them on the left the second stage's NMOS, the
switches, the mirror with MN3 and MN3B and the return limit's MUE-MUG (ptap rings), a band of Metal4
lines, and the PMOS at VIN beside the input pair in its own well at TAIL; on the right Cm1 and Cm2 side
by side. Wiring: Metal1 up and down from the devices, Metal2 buses along each row, Metal3 trunks up and
down, Metal4 lines across the band and one joining PG's halves over the MN4S row. Cm1 meets its two
lines at its left edge; Cm2 drops onto the buses of the MN4S row below it.
"""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

# --- Device sizes (um): width, length, fingers, as in cells/*.spice ----------------------------
# Mirrors are drawn in one finger width, that of the first device named: LVS compares total widths.
MPB = (10, 2, 1)      # ea.spice XMPB, tail mirror input
MPT = (20, 2, 2)      # ea.spice XMPT, tail, in MPB's finger either side of it
MSW = (1, 0.45, 1)    # ea.spice XMSF XMSC XMSR, input mux
MP12 = (40, 2, 4)     # ea.spice XMP1 XMP2, input pair: one finger a unit, common centroid
MN12 = (10, 1, 2)     # ea.spice XMN1 XMN2, mirror: drawn as MIRROR_UNITS fingers each
MEQ = (1, 0.45, 1)    # ea.spice XMEN XMEP, equaliser
MN3 = (10, 1, 2)      # second_stage.spice XMN3, in the mirror's finger, half on each side of it
MN3B = (15, 1, 3)     # second_stage.spice XMN3B, in the mirror's finger, left of MN3
MP3 = (5, 0.5, 1)     # second_stage.spice XMP3, push mirror input
MP4 = (10, 0.5, 2)    # second_stage.spice XMP4, in MP3's finger either side of it
MP6 = (10, 2, 2)      # second_stage.spice XMP6
MP7 = (25, 2, 5)      # second_stage.spice XMP7, in MP6's finger either side of it
MNX = (2, 0.5, 2)     # second_stage.spice XMNX, pull mirror input
MN5 = (6, 0.5, 6)     # second_stage.spice XMN5, in MNX's finger, common centroid with it
MP8 = (16, 1, 2)      # dfc.spice XMP8
MP9 = (16, 1, 2)      # dfc.spice XMP9, in MP8's finger, common centroid
MN8 = (16, 1, 16)     # dfc.spice XMN8, half on each side of the MKS and MLR chains
M4 = (128, 1, 128)    # dfc.spice XM4, half on each side of the MKD, MLS and MUS chains
MN4S = (104, 1, 104)  # dfc.spice XMN4S, half on each side of MN8
# strings: (w, l, n), n devices in series, each sharing a diffusion with the next
MKD = (1, 1, 12)      # dfc.spice XMKDA1..12 XMKDB1..12: two strings VIN to G4, one at the outer end of
                      #   each of M4's two chains
MKS = (1, 1, 12)      # dfc.spice XMKSA1..12 XMKSB1..12: two strings G4 to VSS, likewise in MN4S's row
MLS = (1, 1, 2)       # dfc.spice XMLSA1/2..XMLSP1/2, push limit's sense of M4: a string of two,
MLS_STRINGS = 16      #   sixteen in M4's finger, eight in each chain after MKD
MLR = (1, 1, 2)       # dfc.spice XMLRA1/2..XMLRS1/2, push limit's sink: a string of two MN8 fingers,
MLR_STRINGS = 19      #   nineteen, 10 and 9 in the two chains after MKS, under MLS
MLD = (1, 1, 1)       # dfc.spice XMLD, push limit's NMOS mirror input
MLM = (2, 1, 2)       # dfc.spice XMLM, in MLD's finger either side of it
MLP = (1, 1, 1)       # dfc.spice XMLP, push limit's PMOS mirror input, in M4's finger between its chains
MLC = (2, 1, 2)       # dfc.spice XMLC, in MLP's finger, half on each side of it
MUS = (2, 1, 2)       # dfc.spice XMUS, return limit's sense of M4: in its finger, at each chain's inner end
MUD = (4, 4, 1)       # dfc.spice XMUD, return limit's sense mirror input, in the middle of MN4S's row under
                      #   its top tracks
MUM = (4, 4, 1)       # dfc.spice XMUM, beside MUD
MUR = (4, 1, 4)       # dfc.spice XMUR1..4, a string of four: 1/16 of MP8 at its L, between MP8's fingers
MUE = (1, 1, 1)       # dfc.spice XMUE, return limit's output mirror input, in a ring of its own by U's line
MUG = (8, 1, 8)       # dfc.spice XMUG, in MUE's finger, half on each side of it
CM2 = (52, 52)        # dfc.spice XCM2, cap_cmim
CM1 = (52, 52)        # core.spice XCM1, cap_cmim
MCN = (10, 0.45, 2)   # core.spice XMCN, Cm1 cut switch
MCP = (20, 0.45, 4)   # core.spice XMCP, Cm1 cut switch
MIRROR_UNITS = 2      # fingers of XMN1 and of XMN2

PORTS = "VIN VSS VREF FB VOUT PG N1 N1D CAL_HV CALB_HV EQ_HV EQB_HV IB_EA IB_SS IB_DFC".split()
# nets on Metal4 lines in the band between lower and upper groups, bottom first; the first four reach
# the trunks up from the rows, CMV and N1 reach Cm1. N1 lies between CMV (Cm1's other plate) and TAIL,
# away from PG, which the second stage drives in phase with N1.
LINES = "PG D8 VIN U CMV N1 TAIL CAL_HV N1D INA INB D3 X VOUT".split()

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


def unit(size, width):
    """One finger `width` wide of a device of size (w, l, ng), and how many of them make it up."""
    n = round(size[0] / width)
    assert n > 0 and abs(n * width - size[0]) < 1e-9, f"{size} is no whole number of {width} um fingers"
    return (width, size[1], 1), n


def centred(a, na, b, nb):
    """na fingers a and nb fingers b in a row, both centred on its middle: two halves that mirror
    each other, an odd finger in the middle, a's fingers spread from the middle out."""
    assert na % 2 == 0 or nb % 2 == 0, "two odd counts have no common centroid in one row"
    ha, hb = na // 2, nb // 2
    half = [b] * (ha + hb)
    for i in range(ha):
        half[ha + hb - 1 - i * (ha + hb) // ha] = a
    return half + ([a] if na % 2 else [b] if nb % 2 else []) + half[::-1]


def mirror_pair(a, a_nets, b, b_nets):
    """Mirror devices a and b in a's finger, common centroid."""
    (ua, na), (ub, nb) = unit(a, a[0] / a[2]), unit(b, a[0] / a[2])
    return centred(ua + a_nets, na, ub + b_nets, nb)


def part(size, k, nets):
    """k of the fingers of a device of size (w, l, ng), drawn as one device."""
    return (size[0] / size[2] * k, size[1], k) + nets


def chain(size, gate, diffusions):
    """Devices of size's w and l in series under one gate, one between each two neighbouring diffusions
    of the list, each sharing its diffusions with its neighbours; None marks a diffusion with no wire."""
    return (size[0], size[1], len(diffusions) - 1, diffusions[0], gate, diffusions[-1], "series",
            tuple(diffusions))


def strings(size, k, end, other):
    """The diffusions of k strings of size[2] in series, one after the other, each turned round so
    that neighbours share their ends: end, other, end, ... at the strings' ends."""
    d = [end]
    for i in range(k):
        d += [None] * (size[2] - 1) + [(other, end)[i % 2]]
    return d


def halves(size, nets):
    """A device of an even number of fingers as two devices of half its size."""
    assert size[2] % 2 == 0
    return part(size, size[2] // 2, nets)


class Group:
    """One row of devices in a tap ring, Metal2 buses above (sources, drains) and below (gates).

    devices: (w, l, ng, source, gate, drain), or (w, l, n, first, gate, last, "series") for n devices
    in series that share their inner diffusions, which get no wire (see chain for a wire to some of
    them); tracks: nets on each bus track, "|" between tracks. Nets of the ring itself run straight to
    it on Metal1. floor: the height the top tracks start above, if not the tallest device's; the tracks
    cross a taller device over its contacts, and its own nets drop onto them."""

    def __init__(self, name, kind, ring_net, devices, top_tracks, bottom_tracks, floor=None):
        self.name, self.cell, self.ring_net, self.points = name, ly.create_cell(name), ring_net, {}
        self.devices = devices
        pmos = kind == "pmosHV"
        tops = [t.split() for t in top_tracks.split("|")]
        bots = [t.split() for t in bottom_tracks.split("|")] if bottom_tracks else []
        x, height, pads, strips, self.gates = 0.0, 0.0, [], [], []
        for w, l, ng, s, g, d, *series in devices:
            diffusions = series[1] if len(series) > 1 else [s] + [None] * (ng - 1) + [d]
            c = pcell(kind, w=um(w), l=um(l), ng=1 if series else ng)
            m1 = [b.center().x for b in shapes(c, "Metal1")]
            if series:   # one single-finger device every finger pitch, so neighbours share a diffusion
                offsets = [k * (m1[1] - m1[0]) for k in range(ng)]
                xs, nets, h = [m1[0]] + [m1[1] + o for o in offsets], diffusions, w
            else:
                offsets, xs, nets, h = [0.0], m1, [(s, d)[k % 2] for k in range(len(m1))], w / ng
            for o in offsets:
                put(self.cell, kind, x + o, 0, w=um(w), l=um(l), ng=1 if series else ng)
            strips += [(sx + x, h, net) for sx, net in zip(xs, nets) if net]
            poly = [b.moved(o + x, 0) for o in offsets for b in shapes(c, "GatPoly")]
            if len(poly) > 1:   # one poly strap below the fingers
                box(self.cell, "GatPoly", poly[0].left, -0.48, poly[-1].right, -0.18)
            gx = round((poly[0].left + poly[-1].right) / 2, 2)
            box(self.cell, "GatPoly", gx - 0.15, -0.63, gx + 0.15, -0.18)
            via(self.cell, gx, -0.48, "GatPoly", "Metal1")
            pads.append((gx, g))
            self.gates.append(gx)
            x += offsets[-1] + max(b.width() for b in shapes(c, "Activ")) + 0.8
            height = max(height, h)
        self.width = x - 0.8
        ytop = [(floor or height) + 0.9 + 0.8 * i for i in range(len(tops))]
        ybot = [-1.4 - 0.8 * i for i in range(len(bots))]
        self.tracks = {n: y for t, y in zip(tops, ytop) for n in t}
        self.gate_tracks = {n: y for t, y in zip(bots, ybot) for n in t}
        tw = 1.0 if pmos else 0.78   # an ntap1 at least 1 um wide (NBL.a)
        y0, y1 = (ybot[-1] if ybot else -0.6) - 0.9 - tw, max(ytop[-1], height) + 0.9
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
        for sx, h, net in strips:
            if net == ring_net:
                box(self.cell, "Metal1", sx - 0.08, h, sx + 0.08, b[1])
            else:
                self.connect(net, sx, self.tracks[net], h)
        for gx, net in pads:
            if net == ring_net:
                box(self.cell, "Metal1", gx - 0.1, -0.48, gx + 0.1, b[0])
            else:
                self.connect(net, gx, self.gate_tracks[net], -0.48)

    def connect(self, net, x, y, y_from):
        box(self.cell, "Metal1", x - 0.08, y_from, x + 0.08, y)
        via(self.cell, x, y, "Metal1", "Metal2")
        self.points.setdefault(net, []).append((x, y))

    def gates_of(self, device):
        """x of the gate contact of each device drawn as `device`."""
        return [gx for gx, d in zip(self.gates, self.devices) if d == device]

    def at(self, net, y):
        """x of the net's contacts on the track at y."""
        return [px for px, py in self.points[net] if py == y]

    def place(self, x, y):
        """Put the ring's lower left corner at x, y."""
        dx, dy = x - self.ring[0], y - self.ring[1]
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(dx, dy)))
        r, b = self.ring, self.bars
        self.ring = (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)
        self.bars = (b[0] + dy, b[1] + dy, b[2] + dx, b[3] + dx)
        self.points = {n: [(px + dx, py + dy) for px, py in p] for n, p in self.points.items()}
        self.tracks = {n: y + dy for n, y in self.tracks.items()}
        self.gate_tracks = {n: y + dy for n, y in self.gate_tracks.items()}
        self.gates = [gx + dx for gx in self.gates]
        return self


M2_BUSES, M3_TRUNKS = [], []   # (y, x0, x1, net) and (x, y0, y1, net), checked for clashes


def buses(group, trunks, split=()):
    """Metal2 bus of each net on each track of a group, stretched to the net's trunks. A net in split
    gets one bus above the devices for each run of its contacts (no gap over 10 um), each joined to
    its nearest trunks, so that it leaves the stretch between runs to other nets."""
    for net, pts in group.points.items():
        for y in sorted({py for _, py in pts}):
            xs = sorted(px for px, py in pts if py == y)
            runs = [[xs[0]]]
            for x in xs[1:]:
                if net in split and y == group.tracks[net] and x - runs[-1][-1] > 10.0:
                    runs.append([x])
                else:
                    runs[-1].append(x)
            joined = [False] * len(runs)
            for t in trunks.get(net, []):
                k = min(range(len(runs)), key=lambda i: max(min(runs[i]) - t, t - max(runs[i]), 0))
                runs[k].append(t)
                joined[k] = True
            if len(runs) > 1 and not all(joined):
                raise SystemExit(f"{group.name}: a run of {net}'s bus at y = {y:.2f} meets no trunk")
            for xs in runs:
                h = 0.15 if max(xs) - min(xs) > 0.3 else 0.26   # a lone via's bus: M2.d
                box(top, "Metal2", min(xs) - 0.145, y - h, max(xs) + 0.145, y + h)
                for o in M2_BUSES:
                    if o[3] != net and abs(o[0] - y) < 0.5 and o[1] < max(xs) + 0.5 and min(xs) < o[2] + 0.5:
                        raise SystemExit(f"{group.name}: Metal2 buses {net} and {o[3]} clash at y = {y:.2f}")
                M2_BUSES.append((y, min(xs) - 0.145, max(xs) + 0.145, net))


def free(net, x, ys):
    """No other trunk within reach; one of the same net only on the same x, so that no two of its via
    stacks overlap in part."""
    return all((o[3] == net and abs(o[0] - x) < 0.001) or abs(o[0] - x) >= 0.65 or o[1] >= max(ys) + 0.5
               or min(ys) >= o[2] + 0.5 for o in M3_TRUNKS)


def trunk(net, x, ys, vias):
    """Metal3 from the lowest to the highest of ys, with a via stack from `vias` at each y."""
    if not free(net, x, ys):
        raise SystemExit(f"Metal3 trunk {net} clashes with another at x = {x:.2f}")
    M3_TRUNKS.append((x, min(ys), max(ys), net))
    box(top, "Metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
    for y, layer in zip(ys, vias):
        via(top, x, y, "Metal3", "Metal4") if layer == "Metal4" else via(top, x, y, layer, "Metal3")
    return x


def trunk_near(net, xs, ys, vias):
    """A trunk at the free place nearest to the middle of xs: on one of them or 0.7 um either side."""
    mean = sum(xs) / len(xs)
    x = min((c + dx for c in xs for dx in (0, -0.7, 0.7) if free(net, c + dx, ys)),
            key=lambda c: abs(c - mean))
    return trunk(net, x, ys, vias)


def label(layer, x, y, net):
    index = ly.layer(*PIN[layer])
    top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(index).insert(db.DText(net, db.DTrans(x, y)))


# --- The six groups ----------------------------------------------------------------------------
pair_fingers, mirror_w = MP12[2], MN12[0] / MIRROR_UNITS
assert pair_fingers % 2 == 0

# input pair, one finger a unit: dummy A B B A A B B A dummy, all fingers the same way round
p_unit = (MP12[0] / pair_fingers, MP12[1], 1)
pA, pB, pD = p_unit + ("TAIL", "INA", "N1D"), p_unit + ("TAIL", "INB", "N1"), p_unit + ("TAIL",) * 3
pair = Group("pair", "pmosHV", "TAIL", [pD] + [pA, pB, pB, pA] * (pair_fingers // 2) + [pD],
             "N1D | N1", "INA | INB")

# mirror A B B A between the halves of XMN3, XMN3B to the left, all in units of the mirror's width and
# length
(m_unit, n12), (_, n3), (_, n3b) = (unit(s, mirror_w) for s in (MN12, MN3, MN3B))
assert n3 % 2 == 0
m3 = [m_unit + ("VSS", "N1", "D3")] * (n3 // 2)
mirror = Group("mirror", "nmosHV", "VSS", [m_unit + ("VSS",) * 3] + [m_unit + ("VSS", "N1", "X")] * n3b + m3
               + centred(m_unit + ("VSS", "N1D", "N1"), n12, m_unit + ("VSS", "N1D", "N1D"), n12) + m3
               + [m_unit + ("VSS",) * 3],
               "X D3 | N1D | N1", "N1D | N1")

# MUR, a sliver of MP8 at its L, between MP8's two fingers: MP9 MP8 MUR MP8 MP9
p89 = mirror_pair(MP8, ("VIN", "IB_DFC", "IB_DFC"), MP9, ("VIN", "IB_DFC", "D8"))
pvin = Group("pvin", "pmosHV", "VIN",
             mirror_pair(MPB, ("VIN", "IB_EA", "IB_EA"), MPT, ("VIN", "IB_EA", "TAIL"))
             + mirror_pair(MP6, ("VIN", "IB_SS", "IB_SS"), MP7, ("VIN", "IB_SS", "X"))
             + p89[:2] + [MUR + ("VIN", "IB_DFC", "U", "series")] + p89[2:]
             + mirror_pair(MP3, ("VIN", "D3", "D3"), MP4, ("VIN", "D3", "PG"))
             + [MEQ + ("N1D", "EQB_HV", "N1"), MCP + ("CMV", "CAL_HV", "VOUT")],
             "TAIL X D8 PG N1D N1 CMV | IB_EA IB_SS IB_DFC D3 VOUT | U",
             "IB_EA IB_SS IB_DFC D3 EQB_HV CAL_HV")

nmisc = Group("nmisc", "nmosHV", "VSS",
              mirror_pair(MNX, ("VSS", "X", "X"), MN5, ("VSS", "X", "PG"))
              + [MCN + ("CMV", "CALB_HV", "VOUT"),
                 MSW + ("FB", "CALB_HV", "INA"), MSW + ("INA", "CAL_HV", "VREF"),
                 MSW + ("VREF", "VIN", "INB"), MEQ + ("N1", "EQ_HV", "N1D")],
              "PG CMV FB INA VREF INB N1 N1D | X VOUT", "X CALB_HV CAL_HV VIN EQ_HV")

# the damping stage's mirrors in fingers of one size: M4 : MLS : MUS : MKD at VIN and MN4S : MN8 :
# MLR : MKS at VSS, each stack in the middle of its row, with a dummy finger at each end. The push
# limit's S is the node to keep small: MLS and MLR lie in the middle of their rows, one over the other,
# with the small mirrors between their halves, so that S, T and P each stay within a few tens of um.
# In M4's row two chains under G4 between M4's halves, each an MKD string, eight MLS strings and one
# MUS finger, mirrored about MLC-MLP-MLC: all on M4's centroid, G4 at the chains' outer ends, T at
# their inner ends. In the MN4S row two chains under D8, each an MKS string and MLR's strings, mirrored
# about MUM, MUD and MLM-MLD-MLM; MUD and MUM, 4 um tall, stand under the row's top tracks, which start
# above the 1 um fingers. MLR's 19 strings are odd: 10 and 9 put its centroid 0.5 um from MN8's;
# MN4S, MN8 and MKS share one centroid. U leaves the rows: MUE-MUG sit in a ring of their own
# by U's trunk up to its line, MUM's U goes there along the MN4S row.
assert MUS[2] == 2 and MLS_STRINGS % 2 == 0 and MKD[2] == MKS[2]
p_dummy = (M4[0] / M4[2], M4[1], 1) + ("VIN",) * 3
# MN4S's row is drawn as wide as M4's 128 fingers: a dummy finger at each end, and the fingers MN4S
# lacks of M4's count as more dummies, half a side, so that the two rows' trunks and Cm2 keep their places
n_dummy_fingers = 1 + (M4[2] - MN4S[2]) // 2
n_dummy = (MN4S[0] / MN4S[2] * n_dummy_fingers, MN4S[1], n_dummy_fingers) + ("VSS",) * 3
m4_chain = strings(MKD, 1, "G4", "VIN") + strings(MLS, MLS_STRINGS // 2, "VIN", "S")[1:] + ["T"]
mks_chain = strings(MKS, 1, "G4", "VSS")
m4_left, m4_right = chain(MKD, "G4", m4_chain), chain(MKD, "G4", m4_chain[::-1])
m4_row = Group("m4_row", "pmosHV", "VIN",
               [p_dummy, halves(M4, ("VIN", "G4", "PG")), m4_left,
                halves(MLC, ("VIN", "P", "G4")), MLP + ("VIN", "P", "P"), halves(MLC, ("VIN", "P", "G4")),
                m4_right, halves(M4, ("VIN", "G4", "PG")), p_dummy],
               "PG S | T | P | G4", "G4 | P")
n_left = chain(MLR, "D8", mks_chain + strings(MLR, (MLR_STRINGS + 1) // 2, "VSS", "S")[1:])
n_right = chain(MLR, "D8", (mks_chain + strings(MLR, MLR_STRINGS // 2, "VSS", "S")[1:])[::-1])
mn4s_row = Group("mn4s_row", "nmosHV", "VSS",
                 [n_dummy, halves(MN4S, ("VSS", "D8", "PG")), halves(MN8, ("VSS", "D8", "D8")), n_left,
                  MUM + ("VSS", "T", "U"), MUD + ("VSS", "T", "T")]
                 + mirror_pair(MLD, ("VSS", "S", "S"), MLM, ("VSS", "S", "P"))
                 + [n_right, halves(MN8, ("VSS", "D8", "D8")), halves(MN4S, ("VSS", "D8", "PG")), n_dummy],
                 "PG S | T P G4 | D8 | U", "D8 | S T", floor=MN4S[0] / MN4S[2])
ret = Group("ret", "nmosHV", "VSS",
            [halves(MUG, ("VSS", "U", "G4")), MUE + ("VSS", "U", "U"), halves(MUG, ("VSS", "U", "G4"))],
            "G4 | U", "U")

# --- Floorplan ---------------------------------------------------------------------------------
# the two rows centred on one axis; between an ntap and a ptap ring the well's 0.7 um and NW.f1's 0.62
rows_w = max(g.ring[2] - g.ring[0] for g in (m4_row, mn4s_row))
axis = 1.0 + rows_w / 2
m4_row.place(axis - (m4_row.ring[2] - m4_row.ring[0]) / 2, 1.0)
mn4s_row.place(axis - (mn4s_row.ring[2] - mn4s_row.ring[0]) / 2, m4_row.ring[3] + 0.7 + 1.2)
base = mn4s_row.ring[3] + 1.0
nmisc.place(1.0, base)
# column 2 starts past the wider ring of column 1, both wells (0.7 um beyond a ring) and NW.b1 (1.8 um)
col1 = 1.0 + max(g.ring[2] - g.ring[0] for g in (nmisc, pvin)) + 0.7 + 2.0 + 0.7
mirror.place(col1, base)
ret.place(mirror.ring[2] + 1.0, base)
band = max(nmisc.ring[3], mirror.ring[3], ret.ring[3]) + 1.0
LINE_Y = {net: round(band + 0.5 + 0.9 * i, 2) for i, net in enumerate(LINES)}
upper = band + 0.9 * len(LINES) + 1.0
pvin.place(1.0, upper)
pair.place(col1, upper)
groups = [nmisc, mirror, pvin, pair]

# trunks of the four upper left groups: one for each net and group that meets a line or has buses
# above and below its devices, at the nearest free place to the middle of its connections
line_x = {}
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
        x = trunk_near(net, xs, ys, layers)
        trunks[net] = [x]
        if net in LINES:
            line_x.setdefault(net, []).append(x)
    buses(g, trunks)

# the rows: PG joined over each half of M4, G4 from the left end of M4's chains, D8 at the right half
# of MN8; the limits' S, T and P across both rows at their small mirrors in the middle, U from MUM
# along the MN4S row to MUE-MUG; PG, D8, VIN and U (from MUR) up to their lines in a column between
# the upper groups and Cm1, and G4 up to MUG beside them
gap_x = max(pair.ring[2], mirror.ring[2], ret.ring[2]) + 0.7 + 1.0
p, n = m4_row, mn4s_row
pg = [trunk("PG", x, [p.tracks["PG"], n.tracks["PG"], n.bars[1]], ["Metal2"] * 2 + ["Metal4"])
      for x in p.gates_of(halves(M4, ("VIN", "G4", "PG")))]
box(top, "Metal4", pg[0] - 0.3, n.bars[1] - 0.2, pg[1] + 0.3, n.bars[1] + 0.2)   # the halves joined
g4 = [trunk("G4", x, [p.gate_tracks["G4"], p.tracks["G4"], n.tracks["G4"]], ["Metal2"] * 3)
      for x in (min(p.at("G4", p.tracks["G4"])), max(p.at("G4", p.tracks["G4"])))]
limit = {"S": [trunk_near("S", n.at("S", n.gate_tracks["S"]),
                          [p.tracks["S"], n.gate_tracks["S"], n.tracks["S"]], ["Metal2"] * 3)],
         "T": [trunk("T", n.gates_of(MUD + ("VSS", "T", "T"))[0],
                     [p.tracks["T"], n.gate_tracks["T"], n.tracks["T"]], ["Metal2"] * 3)],
         "P": [trunk_near("P", n.at("P", n.tracks["P"]),
                          [p.gate_tracks["P"], p.tracks["P"], n.tracks["P"]], ["Metal2"] * 3)]}
u = trunk("U", gap_x + 2.8, [n.tracks["U"], ret.gate_tracks["U"], ret.tracks["U"], LINE_Y["U"]],
          ["Metal2"] * 3 + ["Metal4"])
g4_ret = trunk("G4", gap_x + 2.1, [n.tracks["G4"], ret.tracks["G4"]], ["Metal2"] * 2)
p_trunks = {"PG": pg, "G4": g4, **limit}
n_trunks = {"PG": pg + [trunk("PG", gap_x, [n.tracks["PG"], LINE_Y["PG"]], ["Metal2", "Metal4"])],
            "G4": g4 + [g4_ret], **limit, "U": [u],
            "D8": [trunk("D8", x, [n.gate_tracks["D8"], n.tracks["D8"]], ["Metal2"] * 2)
                   for x in n.gates_of(halves(MN8, ("VSS", "D8", "D8")))]
                  + [trunk("D8", gap_x + 0.7, [n.gate_tracks["D8"], LINE_Y["D8"]], ["Metal2", "Metal4"])]}
trunk("VIN", gap_x + 1.4, [p.bars[1], LINE_Y["VIN"]], ["Metal1", "Metal4"])
buses(ret, {"U": [u], "G4": [g4_ret]})
for i, net in enumerate(("PG", "D8", "VIN")):
    line_x[net].append(gap_x + 0.7 * i)
line_x["U"].append(u)

# Cm1 right of the column, Cm2 right of Cm1, both just above the MN4S row
cap_y = n.ring[3] + 1.5
cmv_x = gap_x + 2.1 + 2.0                  # the top plate's via, clear of the bottom plate's tab
n1_x = cmv_x + 2.0
cm1_x = n1_x + 1.6
cm2_x = cm1_x + CM1[0] + 0.6 + 3.0 + 0.6
assert cap_y + 1.5 < LINE_Y["CMV"] and LINE_Y["N1"] < cap_y + CM1[1] - 1.5
put(top, "cmim", cm1_x, cap_y, w=um(CM1[0]), l=um(CM1[1]))
put(top, "cmim", cm2_x, cap_y, w=um(CM2[0]), l=um(CM2[1]))

# Cm1: the bottom plate (N1) out to the left on Metal5, the top plate (CMV) on TopMetal1
box(top, "Metal5", n1_x - 0.35, LINE_Y["N1"] - 0.3, cm1_x, LINE_Y["N1"] + 0.3)
via(top, n1_x, LINE_Y["N1"], "Metal4", "Metal5", 2)
box(top, "TopMetal1", cmv_x - 1.0, LINE_Y["CMV"] - 1.0, cm1_x + 1.0, LINE_Y["CMV"] + 1.0)
via(top, cmv_x, LINE_Y["CMV"], "Metal4", "TopMetal1")
line_x["N1"].append(n1_x), line_x["CMV"].append(cmv_x)

# Cm2: down onto the MN4S row's buses, the top plate (PG) on TopMetal1, the bottom plate (G4) on Metal5
pg2_x, g42_x = cm2_x + CM2[0] - 4.0, g4[1]   # both right of S, G4 on its trunk from M4's row
assert cm2_x + 2.0 < g42_x < pg2_x - 3.0
box(top, "TopMetal1", pg2_x - 1.0, n.tracks["PG"], pg2_x + 1.0, cap_y + 1.0)
via(top, pg2_x, n.tracks["PG"], "Metal2", "TopMetal1")
box(top, "Metal5", g42_x - 1.0, n.tracks["G4"] - 0.4, g42_x + 1.0, cap_y)
via(top, g42_x, n.tracks["G4"], "Metal2", "Metal5")
n_trunks["PG"].append(pg2_x), n_trunks["G4"].append(g42_x)
buses(p, p_trunks, split=("PG",))
buses(n, n_trunks, split=("PG", "G4", "D8"))

for net, xs in line_x.items():
    y = LINE_Y[net]
    box(top, "Metal4", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

# the VSS rings joined on Metal1, and one thick-oxide marker over every transistor
for g in (nmisc, mirror, ret):
    for x in (g.bars[2], g.bars[3]):
        box(top, "Metal1", x - 0.3, n.bars[1], x + 0.3, g.bars[0])
right = max(g.ring[2] for g in groups + [ret, p, n])
box(top, "ThickGateOx", 0.0, p.ring[1] - 1.4, right + 1.4, max(pvin.ring[3], pair.ring[3]) + 1.4)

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
