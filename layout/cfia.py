"""The CFIA's layout in sky130A, drawn with klayout.db shapes.

    $PYTHON_EXE layout/cfia.py CELL OUT.gds

Small functions draw the devices (a MOSFET of W, L and fingers, a res_high_po segment, a tap ring) and
the wires (met1 stubs, via1 onto met2 tracks, via2 onto met3 trunks, port labels); the blocks are placed
and wired by the coordinates written below. Cells: cfia_tc, the test cell of the flow (the CFIA's front
end in small); cfia_dev, every device of the CFIA at its finger size, for the rules. All sizes
are in nm on the kit's 5 nm grid. Layers and rules are the kit's: the GDS numbers of
libs.tech/klayout/tech/sky130A.map, the spacings of Magic's full rules (libs.tech/magic/sky130A.tech)
and of the KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc).

Wiring plan: met1 runs vertical (device strips and stubs), met2 horizontal (tracks beside each
block), met3 vertical (one trunk a net, on the left of the cell); li1 carries the gate bars and the tap
rings, so that met1 crosses them freely.
"""

import sys

import klayout.db as db

# GDS layers (sky130A.map)
NWELL, DIFF, TAP, POLY, POLYRES = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, M1, VIA1, M2, VIA2, M3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, LVTN, RPM = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5)}

# Rules (nm) that set the geometry below
SD = 290          # diffusion beside a gate: licon 170 with 60 to the gate and 60 to the diffusion's edge
ENDCAP = 130      # poly past the diffusion
CUT = {LICON: (170, 170), MCON: (170, 190), VIA1: (150, 170), VIA2: (200, 200)}  # size, space
TRACK = 320       # met2 track: via1 150 with 85 above and below
TRACK_PITCH = 460
TRUNK = 330       # met3 trunk: via2 200 with 65 each side
TRUNK_PITCH = 630
RING = 340        # tap ring: licon 170 with 85 each side (li.5 asks 80)
NW_ENC = 180      # nwell around p-diffusion and n-tap
IMP_ENC = 125     # nsdm / psdm around diffusion and tap
LVT_ENC = 180     # lvtn around the gate
RES_SPACE = 480   # poly between res_high_po segments (the kit's generator)
RES_HEAD = 2080   # poly past the body at each end; six rows of contacts


def snap(value):
    return int(round(value / 5.0)) * 5


class Sheet:
    """One flat cell: boxes in nm on named layers, and labels."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))
        return db.Box(x0, y0, x1, y1)

    def label(self, text, layer, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))


def cuts(s, layer, x0, y0, x1, y1):
    """An array of cuts centred in a box, as many as fit; returns the span (x0, y0, x1, y1) that they take."""
    size, space = CUT[layer]
    nx, ny = max(1, (x1 - x0 + space) // (size + space)), max(1, (y1 - y0 + space) // (size + space))
    sx, sy = nx * (size + space) - space, ny * (size + space) - space
    cx, cy = snap(x0 + (x1 - x0 - sx) / 2), snap(y0 + (y1 - y0 - sy) / 2)
    for i in range(nx):
        for j in range(ny):
            s.box(layer, cx + i * (size + space), cy + j * (size + space), cx + i * (size + space) + size, cy + j * (size + space) + size)
    return cx, cy, cx + sx, cy + sy


class Mos:
    """Where a drawn MOSFET's parts are: the centre x of each source/drain strip (left to right), the
    diffusion's bottom and top, the gate bar's li centre y, and the extent of everything drawn."""

    def __init__(self, strips, y0, y1, gate_y, box):
        self.strips, self.y0, self.y1, self.gate_y, self.box = strips, y0, y1, gate_y, box


def mos(s, x, y, model, w, l, nf, gate="bottom", gate_at=None, dummies=False):
    """A MOSFET of nf fingers of width w and length l (nm), its diffusion's lower left at (x, y).

    Fingers share their diffusion; each strip between gates gets licons, li1, mcons and a met1 strip as
    tall as the diffusion. The gates are joined by a poly bar on the gate side ("bottom" or "top") with
    licons and an li1 bar; gate_at (a strip's index) puts an mcon and a met1 pad on that bar below
    (above) that strip, from which the caller runs the gate's wire. With dummies, one more finger at
    each end has its gate on the other side, tied by met1 to the two strips beside it: a dummy whose
    gate, source and drain are one net, which LVS drops.
    """
    n = nf + 2 * dummies
    pitch = l + SD
    width = n * l + (n + 1) * SD
    s.box(DIFF, x, y, x + width, y + w)
    pfet = "pfet" in model
    s.box(PSDM if pfet else NSDM, x - IMP_ENC, y - IMP_ENC, x + width + IMP_ENC, y + w + IMP_ENC)
    if "lvt" in model:
        s.box(LVTN, x + SD - LVT_ENC, y - LVT_ENC, x + width - SD + LVT_ENC, y + w + LVT_ENC)
    strips = [x + SD // 2 + k * pitch for k in range(n + 1)]
    # source/drain strips
    for xc in strips:
        c = cuts(s, LICON, xc - 85, y + 60, xc + 85, y + w - 60)
        s.box(LI, xc - 85, c[1] - 80, xc + 85, c[3] + 80)
        cuts(s, MCON, xc - 85, max(c[1] - 80, y + 60), xc + 85, min(c[3] + 80, y + w - 60))
        s.box(M1, xc - 130, y, xc + 130, y + w)
    # fingers, each from its endcap to its gate bar
    sign = -1 if gate == "bottom" else 1
    edge = y if gate == "bottom" else y + w
    far = y + w if gate == "bottom" else y
    active = range(dummies, n - dummies)
    for k in range(n):
        fx = x + SD + k * pitch
        near_end = edge + sign * 485 if k in active else edge + sign * ENDCAP
        far_end = far - sign * ENDCAP if k in active else far - sign * 485
        s.box(POLY, fx, near_end, fx + l, far_end)
    # the gate bar: poly 130..485 past the diffusion, licons 235..405 (0.235 from p-diffusion), npc 135..505
    gx0, gx1 = x + SD + dummies * pitch, x + SD + (n - dummies) * pitch - SD
    if gx1 - gx0 < 330:
        gx0, gx1 = (gx0 + gx1) // 2 - 165, (gx0 + gx1) // 2 + 165
    s.box(POLY, gx0, edge + sign * 130, gx1, edge + sign * 485)
    s.box(NPC, gx0 - 20, edge + sign * 135, gx1 + 20, edge + sign * 505)
    c = cuts(s, LICON, gx0 + 80, min(edge + sign * 235, edge + sign * 405), gx1 - 80, max(edge + sign * 235, edge + sign * 405))
    lx0, lx1 = c[0] - 80, c[2] + 80
    if gate_at is not None:
        gx = snap((gx0 + gx1) / 2) if gate_at == "mid" else strips[gate_at]
        lx0, lx1 = min(lx0, gx - 165), max(lx1, gx + 165)
        s.box(MCON, gx - 85, edge + sign * 235, gx + 85, edge + sign * 405)
        s.box(M1, gx - 145, edge + sign * 175, gx + 145, edge + sign * 520)
    s.box(LI, lx0, edge + sign * 235, lx1, edge + sign * 405)
    box = db.Box(x, min(y, edge + sign * 520), x + width, max(y + w, edge + sign * 520))
    # dummies: gate pad on the far side, tied by met1 to the strips on either side
    for k in ([0, n - 1] if dummies else []):
        fx = x + SD + k * pitch
        px0, px1 = min(fx, fx + l // 2 - 165), max(fx + l, fx + l // 2 + 165)
        fedge = far
        s.box(POLY, px0, fedge - sign * 130, px1, fedge - sign * 485)
        s.box(NPC, px0 - 20, fedge - sign * 135, px1 + 20, fedge - sign * 505)
        cx = snap(fx + l / 2)
        s.box(LICON, cx - 85, fedge - sign * 235, cx + 85, fedge - sign * 405)
        s.box(LI, cx - 165, fedge - sign * 235, cx + 165, fedge - sign * 405)
        s.box(MCON, cx - 85, fedge - sign * 235, cx + 85, fedge - sign * 405)
        s.box(M1, strips[k] - 130, fedge - sign * 175, strips[k + 1] + 130, fedge - sign * 465)
        box += db.Box(x, fedge - sign * 520, x + width, fedge)
    return Mos(strips, y, y + w, edge + sign * 320, box)


def ring(s, inner, kind, m1_sides="", well=False):
    """A tap ring RING wide around the box inner (its inner edge on inner's): p-tap (kind "p") or n-tap
    ("n", with its nwell when well is set). li1 runs all round; met1 straps the sides named in m1_sides
    (any of "tblr"). Returns the outer box.

    A ring holds no current: li1 (about 13 ohm a square) is enough, and it leaves met1 free to cross."""
    outer = inner.enlarged(RING, RING)
    sides = {"b": (outer.left, outer.bottom, outer.right, inner.bottom), "t": (outer.left, inner.top, outer.right, outer.top),
             "l": (outer.left, inner.bottom, inner.left, inner.top), "r": (inner.right, inner.bottom, outer.right, inner.top)}
    for key, (x0, y0, x1, y1) in sides.items():
        s.box(TAP, x0, y0, x1, y1)
        s.box(LI, x0, y0, x1, y1)
        if key in "bt":  # none in the corners, where the tap would enclose a licon by 85 both ways
            cuts(s, LICON, x0 + RING + 50, y0 + 85, x1 - RING - 50, y1 - 85)
        else:
            cuts(s, LICON, x0 + 85, y0 + 170, x1 - 85, y1 - 170)
        if key in m1_sides:
            s.box(M1, x0, y0, x1, y1)
            if key in "bt":
                cuts(s, MCON, x0 + 85, y0 + 85, x1 - 85, y1 - 85)
            else:
                cuts(s, MCON, x0 + 85, y0 + 190, x1 - 85, y1 - 190)
    implant = NSDM if kind == "n" else PSDM
    for x0, y0, x1, y1 in sides.values():
        s.box(implant, x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    if well:
        s.box(NWELL, outer.left - NW_ENC, outer.bottom - NW_ENC, outer.right + NW_ENC, outer.top + NW_ENC)
    return outer


def res(s, x, y, w, l):
    """A straight res_high_po segment, body w by l (nm) with its lower left at (x, y): poly with the
    poly-resistor marker over the body, heads of RES_HEAD with six rows of licons and mcons (the kit's
    generator's heads), rpm, psdm and npc around. Magic reads the marker's length as l. Returns the
    met1 of the bottom and top heads."""
    s.box(POLY, x, y - RES_HEAD, x + w, y + l + RES_HEAD)
    s.box(POLYRES, x, y, x + w, y + l)
    s.box(RPM, x - 290, y - RES_HEAD - 200, x + w + 290, y + l + RES_HEAD + 200)
    s.box(PSDM, x - 290, y - RES_HEAD - 200, x + w + 290, y + l + RES_HEAD + 200)
    s.box(NPC, x - 95, y - RES_HEAD - 95, x + w + 95, y + l + RES_HEAD + 95)
    columns = (w - 160 + 190) // 360
    x0 = x + snap((w - (columns * 360 - 190)) / 2)
    heads = []
    for base, step in ((y - 10 - 170, -1), (y + l + 10, 1)):
        for i in range(columns):
            for j in range(6):
                yy = base + step * j * 360
                for layer in (LICON, MCON):
                    s.box(layer, x0 + i * 360, yy, x0 + i * 360 + 170, yy + 170)
        end = y if step < 0 else y + l
        s.box(LI, x, end - step * 80, x + w, end + step * RES_HEAD)
        heads.append(s.box(M1, x + 50, end - step * 55, x + w - 50, end + step * (RES_HEAD - 30)))
    return heads


def resistors(s, x, y, w, lengths, pattern, levels):
    """Segments side by side in the order of pattern (a letter for each, 'd' a dummy), each resistor's
    segments joined in series in metal, bottom-top-bottom..., by met2 bridges at a height of its own in
    the heads (levels: letter -> 0, 1, 2 ...). Returns ({letter: [first bottom head, last head]},
    [dummy heads], the extent)."""
    pitch = w + RES_SPACE
    segments = {}
    dummies = []
    box = db.Box()
    for k, letter in enumerate(pattern):
        heads = res(s, x + k * pitch, y, w, lengths.get(letter, max(lengths.values())))
        box += heads[0] + heads[1]
        if letter == "d":
            dummies += heads
        else:
            segments.setdefault(letter, []).append(heads)
    ends = {}
    for letter, chain in segments.items():
        level = levels[letter]
        for n, (a, b) in enumerate(zip(chain, chain[1:])):
            top = n % 2 == 0          # first segment runs up, so the first bridge is at the top
            head_a, head_b = (a[1], b[1]) if top else (a[0], b[0])
            yy = head_a.bottom + 300 + level * TRACK_PITCH if top else head_a.top - 300 - level * TRACK_PITCH
            xa, xb = head_a.center().x, head_b.center().x
            for xx in (xa, xb):
                s.box(VIA1, xx - 75, yy - 75, xx + 75, yy + 75)
            s.box(M2, xa - 130, yy - TRACK // 2, xb + 130, yy + TRACK // 2)
        last = chain[-1][1] if len(chain) % 2 else chain[-1][0]
        ends[letter] = [chain[0][0], last]
    return ends, dummies, box


def m1(s, x, y0, y1):
    """A vertical met1 wire, 260 wide (via1 with 55 each side)."""
    return s.box(M1, x - 130, y0, x + 130, y1)


def drop(s, x, y):
    """via1 from a met1 wire down onto a met2 track at (x, y)."""
    s.box(VIA1, x - 75, y - 75, x + 75, y + 75)


def tie(s, x, y):
    """An mcon from a met1 wire onto an li1 tap ring at (x, y)."""
    s.box(MCON, x - 85, y - 85, x + 85, y + 85)


class Spine:
    """One met3 trunk for each net, side by side left of x_right. reach() runs a met2 track from a block
    to its net's trunk; draw() draws the trunks and labels the ports on them."""

    def __init__(self, s, nets, x_right):
        self.s, self.ends = s, {}
        self.x = {net: x_right - (k + 1) * TRUNK_PITCH for k, net in enumerate(nets)}

    def reach(self, net, y, x_from):
        x = self.x[net]
        self.s.box(M2, x - 185, y - TRACK // 2, x_from, y + TRACK // 2)
        self.s.box(VIA2, x - 100, y - 100, x + 100, y + 100)
        low, high = self.ends.get(net, (y, y))
        self.ends[net] = (min(low, y), max(high, y))

    def draw(self, ports):
        for net, (low, high) in self.ends.items():
            x = self.x[net]
            self.s.box(M3, x - TRUNK // 2, low - 400, x + TRUNK // 2, high + 400)
            if net in ports:
                self.s.label(net, M3, x, high + 200)


def zone(s, spine, y, nets, stubs, step=TRACK_PITCH):
    """met2 tracks for nets, the first centred at y and the next every step (negative: downward). Each
    met1 stub (x, net) of stubs gets a via1 on its own net's track. Every track of a zone spans all its
    stubs and runs left to its net's trunk, so that the tracks of a matched pair are equally long; a
    pair's tracks sit mirrored about the zone's middle (the caller's order), so that they have like
    neighbours. Returns the far edge of the zone."""
    right = max(x for x, _ in stubs) + 130
    for k, net in enumerate(nets):
        yy = y + k * step
        for x in [x for x, n in stubs if n == net]:
            drop(s, x, yy)
        spine.reach(net, yy, right)
    last = y + (len(nets) - 1) * step
    return last + TRACK // 2 if step > 0 else last - TRACK // 2


def strap_to_spine(s, spine, net, outer):
    """A tap ring's left met1 strap, via1 onto a met2 stub to its net's trunk, at the ring's middle."""
    x, y = outer.left + RING // 2, snap(outer.center().y)
    drop(s, x, y)
    spine.reach(net, y, x + 130)


def gm_unit(layout, name, w, l, nf):
    """One unit of the input pairs: a pfet_01v8_lvt of nf fingers in its own nwell, whose n-tap ring is
    tied to the unit's source (bulk = source). Drawn facing down: met1 stubs for the source (strip 0),
    the drain (strip 1) and the gate (under strip 2) leave it downward. Returns the cell, the stubs' x
    {S, D, G} and the nwell's box."""
    s = Sheet(layout, name)
    m = mos(s, 0, 0, "pfet_01v8_lvt", w, l, nf, gate="bottom", gate_at=2)
    outer = ring(s, m.box.enlarged(300, 300), "n", m1_sides="t", well=True)
    for k in range(0, nf + 1, 2):  # the sources up into the ring's strap: the well's tie
        m1(s, m.strips[k], w, outer.top)
    for k in (0, 1):               # source and drain down
        m1(s, m.strips[k], outer.bottom - NW_ENC, 0)
    m1(s, m.strips[2], outer.bottom - NW_ENC, m.gate_y)
    return s, {"S": m.strips[0], "D": m.strips[1], "G": m.strips[2]}, outer.enlarged(NW_ENC, NW_ENC)


def draw_testcell(s):
    """The test cell cfia_tc: the CFIA's front end in small, drawn as the CFIA will be. From the bottom:
    the sinks (nfet_01v8, ABBA, dummy fingers), the resistors (R_d pair and a divider, interdigitated
    res_high_po segments joined in metal, dummy segments), the tails (pfet_01v8, interdigitated, dummy
    fingers), the input pairs (two pfet_01v8_lvt pairs, each unit in its own nwell tied to its source,
    one common-centroid array with dummy units at both ends) and CH1 (four transmission gates side by
    side and mirrored), each in its guard ring; a met3 trunk for each net on the left, ports labelled on
    the trunks. Every block's wires leave it as met1 stubs of one length onto met2 tracks."""
    nets = ["VSS", "VDD", "I1", "I2", "G1A", "G1B", "PA", "PAB", "PB", "PBB", "TA", "TB", "DT", "S1A", "S1B",
            "S2A", "S2B", "FA", "FB", "VBP", "NB"]
    ports = {"I1", "I2", "DT", "TB", "VBP", "NB", "FA", "FB", "PA", "PAB", "PB", "PBB", "VDD", "VSS"}
    spine = Spine(s, nets, -1500)
    x0, gap = 2000, 300 + RING + 300  # gap: from a zone to the devices inside the next ring

    # ---- sinks: nfet_01v8 W 8 L 1 each, four fingers of 2 um, drains A B B A, dummy fingers ----
    bottom = 0
    order = ["FA", "NB", "FB"]
    y = bottom + TRACK // 2 + (len(order) - 1) * TRACK_PITCH + TRACK // 2 + gap + 520
    m = mos(s, x0, y, "nfet_01v8", 2000, 1000, 8, gate="bottom", gate_at=1, dummies=True)
    outer = ring(s, m.box.enlarged(300, 300), "p", m1_sides="tl")
    for k in (0, 1, 3, 5, 7, 9, 10):
        m1(s, m.strips[k], m.y1, outer.top)
    stubs = [(m.strips[1], "NB")] + list(zip((m.strips[2], m.strips[4], m.strips[6], m.strips[8]), ("FA", "FB", "FB", "FA")))
    for x, net in stubs:
        m1(s, x, bottom, m.gate_y if net == "NB" else m.y0)
    zone(s, spine, bottom + TRACK // 2, order, stubs)
    strap_to_spine(s, spine, "VSS", outer)
    bottom = outer.top + 1500

    # ---- resistors: R_d pair (w 2, four 6 um segments each, A B B A A B B A) and a divider
    # (w 0.69, upper U four 4 um segments, lower L four 4.015 um: 0.4 % longer), dummy segments ----
    order = ["S1A", "S2A", "DT", "TA", "S2B", "S1B"]
    inner_bottom = bottom + TRACK // 2 + (len(order) - 1) * TRACK_PITCH + TRACK // 2 + 300 + RING
    yb = inner_bottom + 500 + RES_HEAD + 200  # poly 0.48 from the ring's tap (poly.9)
    ends_d, dums_d, box_d = resistors(s, x0, yb, 2000, {"A": 6000, "B": 6000}, "dABBAABBAd", {"A": 0, "B": 1})
    ends_v, dums_v, box_v = resistors(s, box_d.right + 2000, yb, 690, {"U": 4000, "L": 4015}, "dULLUULLUd", {"U": 0, "L": 1})
    both = box_d + box_v
    inner = db.Box(both.left - 600, inner_bottom, both.right + 600, both.top + 700)
    s.box(PSDM, inner.left, inner.bottom, inner.right, inner.top)
    outer = ring(s, inner, "p", m1_sides="tl")
    ring_y = inner.bottom - RING // 2
    stubs = []
    for net, head in zip(("S1A", "S1B", "S2A", "S2B", "DT", "TA", "TA"), ends_d["A"] + ends_d["B"] + ends_v["U"] + ends_v["L"][1:]):
        m1(s, head.center().x, bottom, head.bottom + 100)
        stubs.append((head.center().x, net))
    for head in dums_d + dums_v + ends_v["L"][:1]:  # dummies, and the divider's foot, to the ring (VSS)
        if head.bottom < yb:
            m1(s, head.center().x, ring_y - 150, head.top)
            tie(s, head.center().x, ring_y)
        else:
            m1(s, head.center().x, head.bottom, outer.top)
    zone(s, spine, bottom + TRACK // 2, order, stubs)
    strap_to_spine(s, spine, "VSS", outer)
    bottom = outer.top + 1500

    # ---- tails: pfet_01v8 W 8 L 2 each, drains A B C D D C B A, dummy fingers, one nwell at VDD ----
    order = ["S1A", "S2A", "VBP", "S2B", "S1B"]
    y = bottom + TRACK // 2 + (len(order) - 1) * TRACK_PITCH + TRACK // 2 + gap + NW_ENC + 520
    m = mos(s, x0, y, "pfet_01v8", 2000, 2000, 16, gate="bottom", gate_at=1, dummies=True)
    outer = ring(s, m.box.enlarged(300, 300), "n", m1_sides="tl", well=True)
    for k in [0] + list(range(1, 18, 2)) + [18]:
        m1(s, m.strips[k], m.y1, outer.top)
    stubs = [(m.strips[1], "VBP")] + list(zip(m.strips[2:17:2], ("S1A", "S1B", "S2A", "S2B", "S2B", "S2A", "S1B", "S1A")))
    for x, net in stubs:
        m1(s, x, bottom, m.gate_y if net == "VBP" else m.y0)
    zone(s, spine, bottom + TRACK // 2, order, stubs)
    strap_to_spine(s, spine, "VDD", outer)
    bottom = outer.top + NW_ENC + 1500

    # ---- input pairs: rows of 8 units and 2 dummies, A B C D D C B A over B A D C C D A B; A = M1a,
    # B = M1b, C = M2a, D = M2b; the lower row faces down, the upper up, each onto its own zone ----
    unit, dx, well = gm_unit(s.layout, "gm_unit", 2000, 500, 2)
    pitch = well.width() + 1270
    terminals = {"A": ("S1A", "FA", "G1A"), "B": ("S1B", "FB", "G1B"), "C": ("S2A", "FB", "TA"),
                 "D": ("S2B", "FA", "TB"), "d": ("VDD", "VDD", "VDD")}
    order = ["FA", "S2A", "S1A", "TA", "G1A", "VDD", "G1B", "TB", "S1B", "S2B", "FB"]
    depth = TRACK // 2 + (len(order) - 1) * TRACK_PITCH + TRACK // 2
    low = bottom + 300 + RING + 300                   # the lower zone's bottom edge
    row2 = low + depth + 400 - well.bottom            # origin of the lower row (its well 400 over the zone)
    row1 = row2 + well.top + 1270 + well.top          # the upper row, mirrored
    high = row1 - well.bottom + 400 + depth           # the upper zone's top edge
    stubs = {False: [], True: []}
    for pattern, oy, up in (("dBADCCDABd", row2, False), ("dABCDDCBAd", row1, True)):
        for k, letter in enumerate(pattern):
            ox = x0 + k * pitch - well.left
            s.cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(db.Trans.M0 if up else db.Trans.R0, ox, oy)))
            for key, net in zip("SDG", terminals[letter]):
                if up:
                    m1(s, ox + dx[key], oy - well.bottom, high)
                else:
                    m1(s, ox + dx[key], low, oy + well.bottom)
                stubs[up].append((ox + dx[key], net))
    zone(s, spine, low + TRACK // 2, order, stubs[False])
    zone(s, spine, high - TRACK // 2, order[::-1], stubs[True], step=-TRACK_PITCH)  # each pair's ends swap
    outer = ring(s, db.Box(x0 - 600, low - 300, x0 + 10 * pitch + 300, high + 300), "p", m1_sides="l")
    strap_to_spine(s, spine, "VSS", outer)
    bottom = outer.top + 1500

    # ---- CH1: four transmission gates a c d b (d and b mirror c and a); nfet_01v8_lvt 1/0.15 below,
    # pfet_01v8_lvt 2/0.35 above; PA, PB under the nfets, PAB, PBB over the pfets, G1A I1 I2 G1B between.
    # Every gate stub crosses both phase tracks of its side and every source/drain stub all four middle
    # tracks, so that each phase and each output sees the same wires ----
    cp = 2400
    mirror2 = 2 * x0 + 3 * cp + 1830
    switches = [("I1", "G1A", "PA", "PAB"), ("I1", "G1B", "PB", "PBB"), ("I2", "G1A", "PB", "PBB"), ("I2", "G1B", "PA", "PAB")]
    phase_depth = TRACK // 2 + TRACK_PITCH + TRACK // 2
    yn = bottom + phase_depth + gap + 520
    mid_low = yn + 1000 + gap                       # middle zone, between the two rings
    mid_depth = TRACK // 2 + 3 * TRACK_PITCH + TRACK // 2
    yp = mid_low + mid_depth + gap + NW_ENC
    high = yp + 2000 + 520 + gap + NW_ENC + phase_depth
    nbox, pbox, mid, lows, highs = db.Box(), db.Box(), [], [], []
    for k, (i, o, pn, pp) in enumerate(switches):
        flip = k >= 2
        base = x0 + (3 - k if flip else k) * cp
        xn = mirror2 - base - 730 if flip else base
        xp = mirror2 - (base + 900) - 930 if flip else base + 900
        mn = mos(s, xn, yn, "nfet_01v8_lvt", 1000, 150, 1, gate="bottom", gate_at="mid")
        mp = mos(s, xp, yp, "pfet_01v8_lvt", 2000, 350, 1, gate="top", gate_at="mid")
        nbox, pbox = nbox + mn.box, pbox + mp.box
        (n_in, n_out), (p_in, p_out) = (mn.strips[::-1], mp.strips[::-1]) if flip else (mn.strips, mp.strips)
        for x, net in ((n_in, i), (n_out, o)):
            m1(s, x, mn.y1, mid_low + mid_depth)
            mid.append((x, net))
        for x, net in ((p_in, i), (p_out, o)):
            m1(s, x, mid_low, mp.y0)
            mid.append((x, net))
        gn, gp = snap((mn.strips[0] + mn.strips[1]) / 2), snap((mp.strips[0] + mp.strips[1]) / 2)
        m1(s, gn, bottom, mn.gate_y)
        m1(s, gp, mp.gate_y, high)
        lows.append((gn, pn))
        highs.append((gp, pp))
    s.box(PSDM, pbox.left - IMP_ENC, yp - IMP_ENC, pbox.right + IMP_ENC, yp + 2000 + IMP_ENC)  # one implant
    s.box(NSDM, nbox.left - IMP_ENC, yn - IMP_ENC, nbox.right + IMP_ENC, yn + 1000 + IMP_ENC)  # over each row
    n_outer = ring(s, nbox.enlarged(300, 300), "p", m1_sides="l")
    p_outer = ring(s, pbox.enlarged(300, 300), "n", m1_sides="l", well=True)
    zone(s, spine, bottom + TRACK // 2, ["PA", "PB"], lows)
    zone(s, spine, mid_low + TRACK // 2, ["G1A", "I1", "I2", "G1B"], mid)
    zone(s, spine, high - TRACK // 2, ["PAB", "PBB"], highs, step=-TRACK_PITCH)
    strap_to_spine(s, spine, "VSS", n_outer)
    strap_to_spine(s, spine, "VDD", p_outer)
    spine.draw(ports)
    s.cell.flatten(True)


# Every device kind of the CFIA at the finger sizes that its drawing will use: (model, finger w,
# l, fingers, dummies) in nm, and res_high_po segments (w, l). Drawn each in its ring by draw_devices.
FINGERS = [
    ("pfet_01v8_lvt", 10000, 500, 4, False),   # Gm unit (W 40, a quarter of 160)
    ("pfet_01v8", 21375, 2000, 2, True),       # tail (2 of its 16 fingers of 21.375)
    ("nfet_01v8", 23500, 4000, 2, True),       # sink (2 of its 8 fingers of 23.5)
    ("nfet_01v8", 20000, 4000, 1, False),      # IB diode, legs
    ("nfet_01v8", 5000, 500, 1, False),        # IB diode's cascode
    ("nfet_01v8", 3200, 5000, 1, False),       # NMOS cascode bias diode
    ("pfet_01v8", 12000, 2000, 8, True),       # PMOS reference (W 96)
    ("pfet_01v8_lvt", 5000, 4000, 1, False),   # PMOS cascode bias replica
    ("nfet_01v8", 5000, 500, 2, True),         # cascode pair 2 (W 10)
    ("nfet_01v8", 2000, 150, 1, False),        # CH3
    ("nfet_01v8_lvt", 10000, 500, 4, True),    # cascode pair 1 (W 40)
    ("pfet_01v8_lvt", 5000, 4000, 2, True),    # load mirror (W 10)
    ("pfet_01v8_lvt", 10000, 1000, 8, True),   # PMOS cascodes (W 80)
    ("pfet_01v8_lvt", 4000, 350, 2, False),    # CH4 (W 8)
    ("nfet_01v8_lvt", 1000, 150, 1, False),    # CH1
    ("pfet_01v8_lvt", 2000, 350, 1, False),    # CH1
    ("nfet_01v8_lvt", 5000, 150, 5, False),    # CH2 (W 25)
    ("pfet_01v8_lvt", 10000, 350, 10, False),  # CH2 (W 100)
]
SEGMENTS = [(2000, 31340), (690, 32450), (690, 32580), (1000, 28075)]  # R_d, R_div halves, RBC


def draw_devices(s):
    """cfia_dev: each entry of FINGERS and SEGMENTS in its ring, for the rules alone (no wiring)."""
    x, y, row = 0, 0, 0
    for model, w, l, nf, dummies in FINGERS:
        m = mos(s, x, y, model, w, l, nf, gate="bottom", gate_at=1 if nf > 1 else "mid", dummies=dummies)
        pfet = "pfet" in model
        outer = ring(s, m.box.enlarged(300, 300), "n" if pfet else "p", m1_sides="t", well=pfet)
        row = max(row, outer.height())
        x = outer.right + 2500
        if x > 120000:
            x, y, row = 0, y + row + 3000, 0
    x, y = 0, y + row + 3000
    for w, l in SEGMENTS:
        heads = res(s, x + 1200, y + RES_HEAD + 1400, w, l)
        inner = db.Box(x, y, x + w + 2400, heads[1].top + 730)
        s.box(PSDM, inner.left, inner.bottom, inner.right, inner.top)
        ring(s, inner, "p", m1_sides="t")
        x = inner.right + 3000


def main():
    name, path = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    drawers = {"cfia_tc": draw_testcell, "cfia_dev": draw_devices}
    drawers[name](Sheet(layout, name))
    layout.write(path)


if __name__ == "__main__":
    main()
