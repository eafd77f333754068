"""The CFIA's layout in sky130A, drawn with klayout.db shapes.

    $PYTHON_EXE layout/cfia.py cfia OUT.gds

Small functions draw the devices (a MOSFET of W, L and fingers, a res_high_po segment, a tap ring or bar,
a unit in an nwell of its own) and the wires (met1 stubs, via1 onto met2 tracks, via2 onto met3 trunks,
port labels); draw_cfia places and wires the blocks by the coordinates written below, from the netlist
cells/cfia.spice, which is written as drawn (each MOSFET as its fingers, each resistor as its segments).
All sizes are in nm on the kit's 5 nm grid. Layers and rules are the kit's: the GDS numbers of
libs.tech/klayout/tech/sky130A.map, the spacings of Magic's full rules (libs.tech/magic/sky130A.tech)
and of the KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc).

Wiring plan: met1 runs vertical (device strips and stubs), met2 horizontal (tracks in a zone beside
each row of devices), met3 vertical (one trunk a net that leaves its band, in the spine on the left of
the cell); li1 carries the gate bars and the tap rings, so that met1 crosses them freely.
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


def mos(s, x, y, model, w, l, nf, gate="bottom", gate_at=None, dummies=False, m1_len=None):
    """A MOSFET of nf fingers of width w and length l (nm), its diffusion's lower left at (x, y).

    Fingers share their diffusion; each strip between gates gets licons, li1, mcons and a met1 strip as
    tall as the diffusion. The gates are joined by a poly bar on the gate side ("bottom" or "top") with
    licons and an li1 bar; gate_at (a strip's index) puts an mcon and a met1 pad on that bar below
    (above) that strip, from which the caller runs the gate's wire. With dummies, one more finger at
    each end has its gate on the other side, tied by met1 to the two strips beside it: a dummy whose
    gate, source and drain are one net, which LVS drops. With m1_len, each strip's met1 (and its mcons)
    covers only that much of the diffusion, on the side away from the gate, where its stub leaves: li1
    carries the rest, and neighbouring strips face each other in met1 over m1_len only (for switches
    that carry little current, whose source-drain coupling matters).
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
    m0, m1_ = (y, y + w) if m1_len is None else ((y + w - m1_len, y + w) if gate == "bottom" else (y, y + m1_len))
    for xc in strips:
        c = cuts(s, LICON, xc - 85, y + 60, xc + 85, y + w - 60)
        s.box(LI, xc - 85, c[1] - 80, xc + 85, c[3] + 80)
        cuts(s, MCON, xc - 85, max(c[1] - 80, m0 + 60), xc + 85, min(c[3] + 80, m1_ - 60))
        s.box(M1, xc - 130, m0, xc + 130, m1_)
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
        s.box(M1, strips[k] - 130, fedge, strips[k + 1] + 130, fedge - sign * 465)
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


def resistors(s, x, y, w, lengths, pattern, levels, reverse=""):
    """Segments side by side in the order of pattern (a letter for each, 'd' a dummy), each resistor's
    segments joined in series in metal, bottom-top-bottom..., by met2 bridges at a height of its own in
    the heads (levels: letter -> 0, 1, 2 ..., or (bottom level, top level) where the segments' lengths
    differ, so that the top heads' bridges keep apart); the letters in reverse run from their rightmost
    segment. Returns ({letter: [first bottom head, last head]}, [dummy heads], the extent)."""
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
        chain = chain[::-1] if letter in reverse else chain
        low, high = levels[letter] if isinstance(levels[letter], tuple) else (levels[letter],) * 2
        for n, (a, b) in enumerate(zip(chain, chain[1:])):
            top = n % 2 == 0          # first segment runs up, so the first bridge is at the top
            level = high if top else low
            head_a, head_b = (a[1], b[1]) if top else (a[0], b[0])
            yy = head_a.bottom + 300 + level * TRACK_PITCH if top else head_a.top - 300 - level * TRACK_PITCH
            xa, xb = sorted((head_a.center().x, head_b.center().x))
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


def zone(s, spine, y, nets, stubs, step=TRACK_PITCH, local=()):
    """met2 tracks for nets, the first centred at y and the next every step (negative: downward); returns
    the zone's far edge. Each stub (x, net, y_from[, reach]) is a met1 wire from y_from (a device's strip,
    gate pad, resistor head or ring) to its net's track, with a via1 there; with reach, it runs on to that
    net's track if it is farther, so that every gate stub of a chopper crosses both its phase tracks. A
    track runs from its pair's rightmost stub (PAIRS; a net with no stub, a shield, from the zone's) left to
    its net's trunk, so that the tracks of a matched pair are equally long; the pairs in local run only
    across their own stubs, with no trunk. Stubs from both sides share a zone, so it raises where two stubs
    of different nets would touch. A stub with y_from None only stretches its net's track to x (a riser's
    foot)."""
    ys = {net: y + k * step for k, net in enumerate(nets)}
    runs = []
    for x, net, y_from, *reach in stubs:
        if y_from is None:
            continue
        yt = max([ys[net]] + [ys[r] for r in reach], key=lambda v: abs(v - y_from))
        y_end = yt + (160 if yt > y_from else -160)
        m1(s, x, y_from, y_end)
        drop(s, x, ys[net])
        runs.append((x, net, min(y_from, y_end), max(y_from, y_end)))
    for k, (xa, na, a0, a1) in enumerate(runs):
        for xb, nb, b0, b1 in runs[k + 1:]:
            if na != nb and abs(xa - xb) < 400 and a0 < b1 + 140 and b0 < a1 + 140:
                raise ValueError(f"stubs of {na} and {nb} touch at x = {xa}, {xb}")
    right = max(x for x, _, y_from, *_ in stubs if y_from is not None) + 130
    local = {net for group in local for net in group}
    for net, yy in ys.items():
        xs = [x for x, n, *_ in stubs if n in PAIRS.get(net, (net,))]
        if net in local:                             # 185 around a riser's via2
            ends = [(x - (185 if y_from is None else 130), x + (185 if y_from is None else 130))
                    for x, n, y_from, *_ in stubs if n in PAIRS.get(net, (net,))]
            s.box(M2, min(a for a, _ in ends), yy - TRACK // 2, max(b for _, b in ends), yy + TRACK // 2)
        else:
            spine.reach(net, yy, max(xs) + 130 if xs else right)
    last = y + (len(nets) - 1) * step
    return last + (TRACK // 2 if step > 0 else -TRACK // 2)


def riser(s, x, y0, y1):
    """A met3 wire joining two met2 tracks at x, with a via2 on each."""
    for y in (y0, y1):
        s.box(VIA2, x - 100, y - 100, x + 100, y + 100)
    s.box(M3, x - TRUNK // 2, min(y0, y1) - 185, x + TRUNK // 2, max(y0, y1) + 185)


def depth(nets):
    """The height of a zone of these nets."""
    return TRACK + (len(nets) - 1) * TRACK_PITCH


def bar(s, x0, x1, y, kind):
    """A horizontal tap strip RING high from y, from x0 to x1, strapped in met1 (the sources of the rows on
    either side are tied to it), with its implant; it joins the ring whose sides it meets."""
    s.box(TAP, x0, y, x1, y + RING)
    s.box(LI, x0, y, x1, y + RING)
    cuts(s, LICON, x0 + 85, y + 85, x1 - 85, y + RING - 85)
    s.box(M1, x0, y, x1, y + RING)
    cuts(s, MCON, x0 + 85, y + 85, x1 - 85, y + RING - 85)
    s.box(NSDM if kind == "n" else PSDM, x0 - IMP_ENC, y - IMP_ENC, x1 + IMP_ENC, y + RING + IMP_ENC)


def strap_to_spine(s, spine, net, outer):
    """A tap ring's left met1 strap, via1 onto a met2 stub to its net's trunk, at the ring's middle."""
    x, y = outer.left + RING // 2, snap(outer.center().y)
    drop(s, x, y)
    spine.reach(net, y, x + 130)


def ring_stub(s, outer, net, x, side="b"):
    """A stub (for zone) from a tap ring's bottom or top side at x, with its mcon onto the ring's li1."""
    y = outer.bottom + RING // 2 if side == "b" else outer.top - RING // 2
    tie(s, x, y)
    return (x, net, y + 150 if side == "b" else y - 150)


def unit(layout, name, model, w, l, nf):
    """A device unit of nf fingers in its own nwell, whose n-tap ring is tied to the unit's source (bulk =
    source): the sources (even strips) run up into the ring's met1 strap; met1 stubs leave it downward for
    the source (strip 0), every drain strip and the gate (under strip 2). Returns the cell, [(x, terminal)]
    of the stubs and the nwell's box."""
    s = Sheet(layout, name)
    m = mos(s, 0, 0, model, w, l, nf, gate="bottom", gate_at=2)
    outer = ring(s, m.box.enlarged(300, 300), "n", m1_sides="t", well=True)
    well = outer.enlarged(NW_ENC, NW_ENC)
    for k in range(0, nf + 1, 2):
        m1(s, m.strips[k], w, outer.top)
    stubs = [(m.strips[0], "S")] + [(m.strips[k], "D") for k in range(1, nf + 1, 2)] + [(m.strips[2], "G")]
    for x, terminal in stubs:
        m1(s, x, well.bottom, m.gate_y if terminal == "G" else 0)
    return s, stubs, well


def place(s, unit_cell, x, y, up):
    """An instance of a unit with its well's lower left at (x, y); up mirrors it, so that its stubs leave
    upward. Returns the offset of its origin."""
    cell, _, well = unit_cell
    ox, oy = x - well.left, (y + well.top if up else y - well.bottom)
    s.cell.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(db.Trans.M0 if up else db.Trans.R0, ox, oy)))
    return ox, oy


def switches(s, x, y, model, w, l, nf, gate, nets, gap, m1_len=None):
    """A chopper's four switches side by side in the order a c d b, d and b drawn as the mirror images of c
    and a: nets[k] = (strip nets of switch k, phase) for k = a, b, c, d, each strip list from the left as a
    and c are drawn. Returns [(Mos, strip nets left to right, phase)] in drawn order and the extent."""
    order = [nets[0], nets[2], nets[3], nets[1]]
    out, box = [], db.Box()
    for k, (strip_nets, phase) in enumerate(order):
        m = mos(s, x, y, model, w, l, nf, gate=gate, gate_at="mid", m1_len=m1_len)
        out.append((m, strip_nets[::-1] if k >= 2 else strip_nets, phase))
        box += m.box
        x = m.box.right + gap
    return out, box


# ---- the CFIA (cells/cfia.spice): net names are the schematic's ----
PORTS = ["HS", "CS", "OUT", "VMID", "OC", "PA", "PAB", "PB", "PBB", "QA", "QAB", "QB", "QBB", "IB", "CGNX", "CGNO",
         "CBP", "CGPX", "CGPO", "VDD", "VSS"]
LABELLED = PORTS + ["x", "dta", "fa", "fb"]   # and the inner nets that benches probe or that matter most
# one met3 trunk a net, right to left from the blocks; matched pairs side by side
SPINE = ["VSS", "VDD", "fa", "fb", "s1a", "s1b", "s2a", "s2b", "vbp", "g1a", "g1b", "HS", "CS", "ta", "tb", "dta", "dtb",
         "OUT", "VMID", "x", "OC", "CBP", "CGPX", "CGPO", "CGNX", "CGNO", "IB", "vbn3", "nbg", "nbd", "n2d",
         "PA", "PB", "PAB", "PBB", "QA", "QB", "QAB", "QBB"]
# matched pairs: their tracks in a zone are equally long and have like neighbours
PAIRS = {net: pair for pair in [("fa", "fb"), ("s1a", "s1b"), ("s2a", "s2b"), ("g1a", "g1b"), ("ta", "tb"), ("dta", "dtb"),
                                ("HS", "CS"), ("OUT", "VMID"), ("PA", "PB"), ("PAB", "PBB"), ("QA", "QB"), ("QAB", "QBB"),
                                ("x", "OC"), ("CGNX", "CGNO"), ("CGPX", "CGPO"), ("ga", "gb"), ("ea", "eb"), ("sp", "sq"),
                                ("px", "po"), ("pad", "pbd"), ("pam", "pbm")] for net in pair}
X0 = 2000          # left edge of the blocks; the spine lies left of it
GAP = 1500         # between blocks, and between a block's ring and its zone's edge
EDGE = 300 + RING + 300   # from a zone's edge to the devices inside the next ring


def draw_cfia(s):
    """cfia, in four bands from VSS (bottom) to VDD (top), each with its zones of met2 tracks; a met3 trunk
    for each net that leaves its band, in the spine on the left, ports labelled on the trunks:
    - sinks: two rows of nfet_01v8_lvt 12/4 fingers with the IB diode and its copy at their left ends,
      sources on a tap bar between the rows; the bias resistors (RB2, RBC, RB1) to the right;
    - fold: NMOS row (XMNBc, XMN2c, pair 3, pair 2, CH3, pair 1), a middle zone for the nets between the
      stacks and x / OC, and the PMOS row (mirror, P1 in wells of their own, CH4, P2);
    - inputs: CH2 (NMOS row, its zone, PMOS row) and CH1 stacked at the left, the dividers, and the
      common-centroid array of Gm1 and Gm2 (each unit in an nwell on its source);
    - tails: three rows of pfet_01v8 2/22.22 fingers, A B C D D C B A units, the reference XMPB at the end
      of the middle row, R_d to the right."""
    spine = Spine(s, SPINE, X0 - 1500)
    y = draw_sinks(s, spine, 0)
    y = draw_fold(s, spine, y + GAP)
    y = draw_inputs(s, spine, y + GAP)
    draw_tails(s, spine, y + GAP)
    spine.draw(LABELLED)
    s.cell.flatten(True)


def draw_sinks(s, spine, bottom):
    """The sinks: two rows of 26 fingers of nfet_01v8_lvt 12/4 with a dummy finger at each end, gates on
    nbg. Lower row (drains down): XMN2, then 12 pairs a b a b ..., then one b finger; upper row (drains up):
    XMNB, 12 pairs b a b a ..., one a finger; 25 fingers a sink, the same centroid. The bias resistors to
    the right: RB2 (8 segments), RBC (3), RB1 (1), w 1, between dummy segments. Returns the band's top."""
    low = ["IB", "vbn3", "vbp", "n2d", "VSS", "fa", "nbg", "fb", "VSS"]
    high = ["VSS", "fa", "nbg", "fb", "VSS", "nbd", "CBP"]
    yr2 = bottom + depth(low) + EDGE + 520
    r2 = mos(s, X0, yr2, "nfet_01v8_lvt", 12000, 4000, 26, gate="bottom", gate_at=2, dummies=True)
    y_bar = r2.box.top + 300
    yr1 = y_bar + RING + 300 + 520
    r1 = mos(s, X0, yr1, "nfet_01v8_lvt", 12000, 4000, 26, gate="top", gate_at=2, dummies=True)
    outer = ring(s, (r1.box + r2.box).enlarged(300, 300), "p", m1_sides="l")
    bar(s, outer.left + RING, outer.right - RING, y_bar, "p")
    for k in range(2, 27, 2):                       # sources onto the bar
        m1(s, r2.strips[k], r2.y1, y_bar + RING)
        m1(s, r1.strips[k], y_bar, r1.y0)
    pairs2 = ["fa", "fb"] * 6
    pairs1 = ["fb", "fa"] * 6
    down = [(r2.strips[1], "n2d", r2.y0)] + [(r2.strips[3 + 2 * k], n, r2.y0) for k, n in enumerate(pairs2)]
    down += [(r2.strips[27], "fb", r2.y0), (r2.strips[2], "nbg", r2.gate_y)]
    up = [(r1.strips[1], "nbd", r1.y1)] + [(r1.strips[3 + 2 * k], n, r1.y1) for k, n in enumerate(pairs1)]
    up += [(r1.strips[27], "fa", r1.y1), (r1.strips[2], "nbg", r1.gate_y)]
    strap_to_spine(s, spine, "VSS", outer)

    # bias resistors: heads 0.5 um inside the ring (poly.9), the ring from the zone's edge
    inner_bottom = bottom + depth(low) + 300 + RING
    yb = inner_bottom + 500 + RES_HEAD + 200
    ends, dummies, box = resistors(s, outer.right + GAP + 600, yb, 1000, {"B": 32975, "C": 26220, "R": 28000},
                                   "dBBBBBBBBCCCRd", {"B": 0, "C": 0, "R": 0})
    inner = db.Box(box.left - 600, inner_bottom, box.right + 600, box.top + 700)
    s.box(PSDM, inner.left, inner.bottom, inner.right, inner.top)
    rout = ring(s, inner, "p")
    for head in dummies:
        tie_head(s, head, rout, yb)
    for (net, head) in zip(("IB", "vbn3", "vbp", "CBP", "vbn3", "nbg"), ends["B"] + ends["C"] + ends["R"]):
        (down if head.bottom < yb else up).append((head.center().x, net, head.bottom + 100 if head.bottom < yb else head.top - 100))
    down.append(ring_stub(s, rout, "VSS", rout.left + RING // 2))
    zone(s, spine, bottom + TRACK // 2, low, down)
    top = max(outer.top, rout.top) + 300
    return zone(s, spine, top + TRACK // 2, high, up)


def tie_head(s, head, outer, yb):
    """A dummy segment's head (or a resistor's end on VSS) tied by met1 and an mcon to the ring beside it."""
    x = head.center().x
    if head.bottom < yb:
        y = outer.bottom + RING // 2
        m1(s, x, y - 150, head.top)
    else:
        y = outer.top - RING // 2
        m1(s, x, head.bottom, y + 150)
    tie(s, x, y)


def draw_fold(s, spine, bottom):
    """The fold: the NMOS row over its zone (gates, and the nets that leave the band), the middle zone (the
    nets between the two stacks, x and OC), the PMOS row, its zone (gates). Returns the band's top."""
    low = ["VSS", "QA", "VSS", "QB", "VSS", "IB", "vbn3", "nbd", "nbg", "n2d", "CBP", "VSS", "fa", "VSS", "fb", "VSS"]
    mid = ["ga", "gb", "ea", "eb", "sq", "sp", "VSS", "CGNX", "CGNO", "VSS", "OC", "x", "VDD", "CGPX", "CGPO", "VDD", "po",
           "px", "pbd", "pad", "pbm", "pam", "CBP"]
    high = ["VDD", "QAB", "VDD", "QBB", "VDD"]
    local = [("ga", "gb"), ("ea", "eb"), ("sp", "sq"), ("px", "po"), ("pad", "pbd"), ("pam", "pbm")]
    yn = bottom + depth(low) + EDGE + 520
    down, up = [], []                                # NMOS stubs into the low and middle zones
    x = X0
    box = db.Box()

    def nmos(model, w, l, nf, nets, gate_at="mid", side="bottom"):
        nonlocal x, box
        m = mos(s, x, yn, model, w, l, nf, gate=side, gate_at=gate_at)
        for xs, net in zip(m.strips, nets):
            (down if net in low else up).append((xs, net, m.y0 if net in low else m.y1))
        box += m.box
        x = m.box.right + 1200
        return m

    # XMNBc, XMN2c: 3 fingers of 25/1 each, on vbn3
    for nets in (["nbd", "nbg", "nbd", "nbg"], ["n2d", "CBP", "n2d", "CBP"]):
        m = nmos("nfet_01v8_lvt", 25000, 1000, 3, nets)
        down.append((snap((m.strips[1] + m.strips[2]) / 2), "vbn3", m.gate_y))
    # pair 3: units of 2 fingers of 25/1, A B B A, the fold nodes on the end strips
    for a in (True, False, False, True):
        f, g = ("fa", "ga") if a else ("fb", "gb")
        m = nmos("nfet_01v8_lvt", 25000, 1000, 2, [f, g, f], gate_at=1)
        down.append((m.strips[1], "vbn3", m.gate_y))
    # pair 2: units of one finger of 5/1, A B B A, on IB
    x += 300
    for a in (True, False, False, True):
        m = nmos("nfet_01v8", 5000, 1000, 1, ["ga", "ea"] if a else ["gb", "eb"])
        down.append((snap((m.strips[0] + m.strips[1]) / 2), "IB", m.gate_y))
    # CH3: four switches of 4 fingers of 16/0.15, a c d b; each gate stub crosses QA and QB
    nets = [(["ea", "sq"] * 2 + ["ea"], "QA"), (["eb", "sp"] * 2 + ["eb"], "QA"),
            (["ea", "sp"] * 2 + ["ea"], "QB"), (["eb", "sq"] * 2 + ["eb"], "QB")]
    sw, sbox = switches(s, x, yn, "nfet_01v8", 16000, 150, 4, "bottom", nets, 1000, m1_len=2000)
    for m, strip_nets, phase in sw:
        up.extend((xs, net, m.y1) for xs, net in zip(m.strips, strip_nets))
        down.append((m.strips[2], phase, m.gate_y, "QA" if phase == "QB" else "QB"))
    box += sbox
    x = sbox.right + 1500
    # pair 1: units of one finger of 10/1, A B B A; A = x side (sp -> x, CGNX), B = OC side (sq -> OC, CGNO); the
    # gates up into the middle zone, away from the phase tracks
    for a in (True, False, False, True):
        m = nmos("nfet_01v8_lvt", 10000, 1000, 1, ["sp", "x"] if a else ["sq", "OC"], side="top")
        up.append((snap((m.strips[0] + m.strips[1]) / 2), "CGNX" if a else "CGNO", m.gate_y))
    nout = ring(s, box.enlarged(300, 300), "p")
    down.append(ring_stub(s, nout, "VSS", nout.left + RING // 2))
    zone(s, spine, bottom + TRACK // 2, low, down)

    # PMOS row: its diffusions' bottoms at yp, above the middle zone
    y_mid = nout.top + 300 + TRACK // 2
    mid_top = y_mid + depth(mid) - TRACK // 2
    yp = mid_top + EDGE + NW_ENC + 520
    pdown, pup = [], []                              # PMOS stubs into the middle and high zones
    # load mirror: 12 pairs of fingers of 16.665/1, a b b a a b b a a b b a, dummy fingers, gates on x
    mm = mos(s, X0, yp, "pfet_01v8", 16665, 1000, 24, gate="bottom", gate_at=13, dummies=True)
    mout = ring(s, mm.box.enlarged(300, 300), "n", m1_sides="tl", well=True)
    for k in range(1, 26, 2):
        m1(s, mm.strips[k], mm.y1, mout.top)
    for k, net in enumerate(["pam", "pbm", "pbm", "pam"] * 3):
        pdown.append((mm.strips[2 + 2 * k], net, mm.y0))
    pdown.append((mm.strips[13], "x", mm.gate_y))
    strap_to_spine(s, spine, "VDD", mout)
    # P1: units of 2 fingers of 16.665/2, each in an nwell on its source, A B B A
    p1 = unit(s.layout, "p1_unit", "pfet_01v8", 16665, 2000, 2)
    x = mout.right + NW_ENC + 1500
    for a in (True, False, False, True):
        ox, oy = place(s, p1, x, mout.bottom - NW_ENC, False)
        nets = {"S": "pam", "D": "pad", "G": "CBP"} if a else {"S": "pbm", "D": "pbd", "G": "CBP"}
        pdown.extend((ox + xs, nets[t], oy + p1[2].bottom) for xs, t in p1[1])
        x += p1[2].width() + 1500
    # CH4 and P2 in one nwell on VDD, 1.27 um from P1's
    x += 1270 - 1500 + NW_ENC + RING + 300 + 200
    pbox = db.Box()
    nets = [(["pad", "px", "pad"], "QAB"), (["pbd", "po", "pbd"], "QAB"), (["pad", "po", "pad"], "QBB"), (["pbd", "px", "pbd"], "QBB")]
    sw, sbox = switches(s, x, yp, "pfet_01v8_lvt", 16000, 350, 2, "top", nets, 1000, m1_len=2000)
    for m, strip_nets, phase in sw:
        pdown.extend((xs, net, m.y0) for xs, net in zip(m.strips, strip_nets))
        pup.append((m.strips[1], phase, m.gate_y, "QBB" if phase == "QAB" else "QAB"))
    pbox += sbox
    x = sbox.right + 1500
    for a in (True, False, False, True):
        m = mos(s, x, yp, "pfet_01v8_lvt", 20000, 1000, 1, gate="bottom", gate_at="mid")
        pdown.extend((xs, net, m.y0) for xs, net in zip(m.strips, ["px", "x"] if a else ["po", "OC"]))
        pdown.append((snap((m.strips[0] + m.strips[1]) / 2), "CGPX" if a else "CGPO", m.gate_y))
        pbox += m.box
        x = m.box.right + 1200
    pout = ring(s, pbox.enlarged(300, 300), "n", well=True)
    pup.append(ring_stub(s, pout, "VDD", pout.left + RING // 2, side="t"))
    zone(s, spine, y_mid, mid, up + pdown, local=local)
    top = max(mout.top, pout.top) + NW_ENC + 300
    return zone(s, spine, top + TRACK // 2, high, pup)


def draw_inputs(s, spine, bottom):
    """Left: CH2's NMOS row (gates down onto PA / PB), two zones of OUT dta dtb VMID (the NMOS stubs' under
    the PMOS stubs'), CH2's PMOS row, a zone of phases (PAB PBB from below, PA PB from above), CH1 (S/D
    up). Middle: the dividers, the four halves interleaved (8 segments of w 0.69 each, A B C D D C B A x 4
    between dummies; the lower halves run from the right, so that ta and tb leave beside the array, whose
    gate tracks they join on two risers instead of the spine). Right: the Gm array,
    rows d B A D C C D A B d (facing down) and d A B C D D C B A d (facing up); A = M1a, B = M1b, C = M2a,
    D = M2b, each unit 6 fingers of 20/0.5 in its own nwell tied to its source. Returns the band's top."""
    arr = ["fa", "s2a", "s1a", "VDD", "ta", "VDD", "g1a", "VDD", "g1b", "VDD", "tb", "VDD", "s1b", "s2b", "fb"]
    low = ["VSS", "PA", "VSS", "PB", "VSS", "dta", "dtb", "VSS"] + arr + ["VSS"]
    high = ["VSS"] + arr[::-1] + ["VSS", "HS", "VSS", "CS", "VSS"]
    y0 = bottom + depth(low) + 300
    down, up = [], []

    # CH2's NMOS row: 2 fingers of 21/0.15 (OUT / VMID on the end strips)
    yn = y0 + RING + 300 + 520
    nets = [(["OUT", "dta", "OUT"], "PA"), (["VMID", "dtb", "VMID"], "PA"), (["OUT", "dtb", "OUT"], "PB"),
            (["VMID", "dta", "VMID"], "PB")]
    sw, nbox = switches(s, X0, yn, "nfet_01v8_lvt", 21000, 150, 2, "bottom", nets, 1000)
    nout = ring(s, nbox.enlarged(300, 300), "p", m1_sides="l")
    strap_to_spine(s, spine, "VSS", nout)
    mid = ["OUT", "dta", "dtb", "VMID"]              # two zones: the NMOS stubs' below the PMOS stubs'
    y_mid = nout.top + 300 + TRACK // 2
    stubs, pmid = [], []
    for m, strip_nets, phase in sw:
        stubs.extend((xs, net, m.y1) for xs, net in zip(m.strips, strip_nets))
        down.append((m.strips[1], phase, m.gate_y, "PB" if phase == "PA" else "PA"))
    # CH2's PMOS row: 10 fingers of 17/0.35 (OUT / VMID on the end strips), gates up
    yp = y_mid + len(mid) * TRACK_PITCH + depth(mid) - TRACK // 2 + EDGE + NW_ENC
    nets = [(["OUT", "dta"] * 5 + ["OUT"], "PAB"), (["VMID", "dtb"] * 5 + ["VMID"], "PAB"),
            (["OUT", "dtb"] * 5 + ["OUT"], "PBB"), (["VMID", "dta"] * 5 + ["VMID"], "PBB")]
    sw, pbox = switches(s, X0, yp, "pfet_01v8_lvt", 17000, 350, 10, "top", nets, 1000)
    s.box(PSDM, pbox.left - IMP_ENC, yp - IMP_ENC, pbox.right + IMP_ENC, yp + 17000 + IMP_ENC)
    pout = ring(s, pbox.enlarged(300, 300), "n", m1_sides="l", well=True)
    strap_to_spine(s, spine, "VDD", pout)
    phases = ["VDD", "PAB", "VDD", "PBB", "VSS", "PA", "VSS", "PB", "VSS"]
    y_ph = pout.top + NW_ENC + 300 + TRACK // 2
    pstubs = []
    for m, strip_nets, phase in sw:
        pmid.extend((xs, net, m.y0) for xs, net in zip(m.strips, strip_nets))
        pstubs.append((m.strips[5], phase, m.gate_y, "PBB" if phase == "PAB" else "PAB"))
    zone(s, spine, y_mid, mid, stubs)
    zone(s, spine, y_mid + len(mid) * TRACK_PITCH, mid, pmid)
    # CH1: four nfet_01v8_lvt 2/0.15, gates down onto PA / PB, S/D up
    yc = y_ph + depth(phases) - TRACK // 2 + EDGE + 520
    nets = [(["HS", "g1a"], "PA"), (["CS", "g1b"], "PA"), (["HS", "g1b"], "PB"), (["CS", "g1a"], "PB")]
    sw, cbox = switches(s, X0, yc, "nfet_01v8_lvt", 2000, 150, 1, "bottom", nets, 1000)
    s.box(NSDM, cbox.left - IMP_ENC, yc - IMP_ENC, cbox.right + IMP_ENC, yc + 2000 + IMP_ENC)
    cout = ring(s, cbox.enlarged(300, 300), "p", m1_sides="l")
    strap_to_spine(s, spine, "VSS", cout)
    for m, strip_nets, phase in sw:
        up.extend((xs, net, m.y1) for xs, net in zip(m.strips, strip_nets))
        pstubs.append((snap((m.strips[0] + m.strips[1]) / 2), phase, m.gate_y, "PB" if phase == "PA" else "PA"))
    zone(s, spine, y_ph, phases, pstubs)
    left_top = cout.top

    # dividers
    xr = max(nout.right, pout.right + NW_ENC, cout.right) + GAP + 600
    yb = y0 + RING + 500 + RES_HEAD + 200
    ends, dummies, box = resistors(s, xr, yb, 690, {"A": 39585, "B": 40225, "C": 39585, "D": 40225},
                                   "d" + "ABCDDCBA" * 4 + "d", {"A": (0, 0), "B": (1, 1), "C": (2, 1), "D": (3, 2)}, "BD")
    inner = db.Box(box.left - 600, y0 + RING, box.right + 600, box.top + 700)
    s.box(PSDM, inner.left, inner.bottom, inner.right, inner.top)
    rout = ring(s, inner, "p")
    for head in dummies + ends["B"][1:] + ends["D"][1:]:
        tie_head(s, head, rout, yb)
    for net, head in zip(("dta", "ta", "ta", "dtb", "tb", "tb"), ends["A"] + ends["B"][:1] + ends["C"] + ends["D"][:1]):
        down.append((head.center().x, net, head.bottom + 100))
    down.append(ring_stub(s, rout, "VSS", rout.left + RING // 2))

    # the Gm array
    gm = unit(s.layout, "gm_unit", "pfet_01v8_lvt", 20000, 500, 6)
    well = gm[2]
    pitch = well.width() + 1270
    terminals = {"A": ("s1a", "fa", "g1a"), "B": ("s1b", "fb", "g1b"), "C": ("s2a", "fb", "ta"),
                 "D": ("s2b", "fa", "tb"), "d": ("VDD", "VDD", "VDD")}
    xa = rout.right + GAP + 300
    row2 = y0 + RING + 300                           # the lower row's wells
    row1 = row2 + well.height() + 1270               # the upper row, mirrored
    for pattern, yy, facing_up in (("dBADCCDABd", row2, False), ("dABCDDCBAd", row1, True)):
        for k, letter in enumerate(pattern):
            ox, oy = place(s, gm, xa + k * pitch, yy, facing_up)
            for xs, t in gm[1]:
                net = dict(zip("SDG", terminals[letter]))[t]
                if facing_up:
                    up.append((ox + xs, net, oy - well.bottom))
                else:
                    down.append((ox + xs, net, oy + well.bottom))
    aout = ring(s, db.Box(xa - 300, row2 - 300, xa + 9 * pitch + well.width() + 300, row1 + well.height() + 300), "p")
    down.append(ring_stub(s, aout, "VSS", aout.left + RING // 2))
    # ta and tb stay in the band: their tracks in both zones meet on two risers between dividers and array
    xt = {"ta": rout.right + 600, "tb": rout.right + 600 + TRUNK_PITCH}
    down += [(xt[net], net, None) for net in xt]
    up += [(xt[net], net, None) for net in xt]
    zone(s, spine, bottom + TRACK // 2, low, down, local=[("ta", "tb")])
    top = max(left_top, rout.top, aout.top) + 300
    end = zone(s, spine, top + TRACK // 2, high, up, local=[("ta", "tb")])
    for net in xt:
        riser(s, xt[net], bottom + TRACK // 2 + low.index(net) * TRACK_PITCH, top + TRACK // 2 + high.index(net) * TRACK_PITCH)
    return end


def draw_tails(s, spine, bottom):
    """Three rows of pfet_01v8 fingers of 22.22/2 in one nwell (VDD), each with a dummy finger at each end:
    24 units of two fingers a row (drain strips A B C D D C B A x 3; A = XMT1a, B = XMT1b, C = XMT2a,
    D = XMT2b), and XMPB's 3 fingers at the end of the middle row. Each row's sources run up into the tap
    bar above it, its drains and gate down into the zone under it (tap bars above and below every row:
    LU.3). R_d to the right: 4 segments of w 2 each, A B B A A B B A between dummies, its ends into the
    lowest zone."""
    order = ["s1a", "s2a", "vbp", "s2b", "s1b"]
    units = ["s1a", "s1b", "s2a", "s2b", "s2b", "s2a", "s1b", "s1a"] * 3
    y = bottom + NW_ENC + RING + 300                 # the lowest zone's bottom edge
    rows, zones = [], []
    for k in range(3):
        zones.append(y + TRACK // 2)
        ym = y + depth(order) + 300 + 520
        nf = 51 if k == 1 else 48
        m = mos(s, X0, ym, "pfet_01v8", 22220, 2000, nf, gate="bottom", gate_at=1, dummies=True)
        rows.append(m)
        y = m.box.top + 300 + RING + 300
    inner = db.Box(X0 - 300, bottom + NW_ENC + RING, rows[1].box.right + 300, rows[2].box.top + 300)
    outer = ring(s, inner, "n", m1_sides="tl", well=True)
    strap_to_spine(s, spine, "VDD", outer)
    for k, m in enumerate(rows):
        y_bar = m.box.top + 300
        if k < 2:
            bar(s, inner.left, inner.right, y_bar, "n")
        stubs = [(m.strips[2 + 2 * j], net, m.y0) for j, net in enumerate(units)] + [(m.strips[1], "vbp", m.gate_y)]
        for j in list(range(1, 50, 2)) + ([51] if k == 1 else []):
            m1(s, m.strips[j], m.y1, y_bar + RING)
        if k == 1:                                   # XMPB: strips 49 VDD, 50 vbp, 51 VDD, 52 vbp
            stubs += [(m.strips[50], "vbp", m.y0), (m.strips[52], "vbp", m.y0)]
        if k == 0:
            low_stubs = stubs
        else:
            zone(s, spine, zones[k], order, stubs)
    # R_d: its ring above the lowest zone, beside the tails' nwell
    xr = outer.right + NW_ENC + GAP + 600
    y_in = zones[0] + depth(order) + 300
    yb = y_in + RING + 500 + RES_HEAD + 200
    ends, dummies, box = resistors(s, xr, yb, 2000, {"A": 19775, "B": 19775}, "dABBAABBAd", {"A": 0, "B": 1})
    inner = db.Box(box.left - 600, y_in + RING, box.right + 600, box.top + 700)
    s.box(PSDM, inner.left, inner.bottom, inner.right, inner.top)
    rout = ring(s, inner, "p")
    for head in dummies:
        tie_head(s, head, rout, yb)
    for net, head in zip(("s1a", "s1b", "s2a", "s2b"), ends["A"] + ends["B"]):
        low_stubs.append((head.center().x, net, head.bottom + 100))
    # R_d's ring to VSS through the lowest zone
    low_stubs.append(ring_stub(s, rout, "VSS", rout.right - RING // 2))
    zone(s, spine, zones[0], order + ["VSS"], low_stubs)


def main():
    name, path = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    {"cfia": draw_cfia}[name](Sheet(layout, name))
    layout.write(path)


if __name__ == "__main__":
    main()
