# ============================================================================
# lt_core.py   drawn core cells for sky130A
# ============================================================================
import sys

import klayout.db as kdb

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# Source/drain regions and gates alternate on a 0.45 um pitch, so every
# region centre sits on a multiple of PITCH and every net crossing a channel
# runs on its own column.
GATE_L   = 0.15
REGION   = 0.30
PITCH    = GATE_L + REGION
BAR_GAP  = 0.20          # diffusion to a gate bar, keeps li of both apart
BAR      = 0.37          # gate bar and contact pad
STUB     = 0.26          # met1 column
TRACK    = 0.26          # met2 track
TAP      = 0.41
RAIL     = 0.48


def col(k):
    return k * PITCH


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(kdb.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, layer, x, y, name, width=0.2, height=0.2):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(kdb.DText(name, x, y))
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(
            kdb.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------
def spread(y0, y1, size, space):
    count = max(1, int((y1 - y0 + space) // (size + space)))
    span = count * size + (count - 1) * space
    start = (y0 + y1) / 2 - span / 2
    return [start + i * (size + space) + size / 2 for i in range(count)]


def region_contacts(c, x, y0, y1):
    """licon column on a diffusion region, li over it, and met1 over mcons"""
    licons = spread(y0 + 0.06, y1 - 0.06, 0.17, 0.17)
    for y in licons:
        c.centred("licon", x, y, 0.17, 0.17)
    li0, li1 = licons[0] - 0.165, licons[-1] + 0.165
    c.box("li", x - 0.085, li0, x + 0.085, li1)
    mcons = spread(li0, li1, 0.17, 0.19)
    for y in mcons:
        c.centred("mcon", x, y, 0.17, 0.17)
    m0, m1 = mcons[0] - 0.145, mcons[-1] + 0.145
    c.box("met1", x - STUB / 2, m0, x + STUB / 2, m1)


def poly_contact(c, x, y):
    """poly pad with licon, npc, li and a met1 pad that takes a via"""
    c.centred("poly", x, y, BAR, BAR)
    c.centred("npc", x, y, BAR, BAR)
    c.centred("licon", x, y, 0.17, 0.17)
    c.centred("li", x, y, 0.33, 0.33)
    c.centred("mcon", x, y, 0.17, 0.17)
    c.centred("met1", x, y, 0.32, 0.32)


def via1(c, x, y):
    c.centred("via1", x, y, 0.15, 0.15)
    c.centred("met1", x, y, STUB, 0.32)
    c.centred("met2", x, y, 0.32, TRACK)


def via2(c, x, y):
    """met2 track up to met3"""
    c.centred("via2", x, y, 0.20, 0.20)
    c.centred("met2", x, y, 0.37, 0.28)
    c.centred("met3", x, y, 0.40, 0.40)


def via_stack(c, x, y, top):
    """met1 up to met2, met3 or met4 at one point, each top pad of legal area"""
    via1(c, x, y)
    if top >= 3:
        via2(c, x, y)
        c.centred("met3", x, y, 0.5, 0.5)
    if top >= 4:
        c.centred("via3", x, y, 0.20, 0.20)
        c.centred("met4", x, y, 0.5, 0.5)


def stub(c, x, ya, yb):
    c.box("met1", x - STUB / 2, ya, x + STUB / 2, yb)


def track(c, y, xa, xb):
    c.box("met2", xa, y - TRACK / 2, xb, y + TRACK / 2)


def join(c, y, ends, reach=()):
    """met2 track at y, met1 columns from each (x, y_end) and a via on each"""
    xs = [x for x, _ in ends] + list(reach)
    track(c, y, min(xs) - 0.16, max(xs) + 0.16)
    for x, y_end in ends:
        stub(c, x, y_end, y)
        via1(c, x, y)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
class Mos:
    """one diffusion strip from column k0; each gate is given as the poly it
    needs beyond the diffusion, (above, below); regions in bare get no contact"""

    def __init__(self, c, kind, k0, y, w, gates, lvt=False, bare=()):
        self.y0, self.y1 = y, y + w
        count = len(gates)
        x0 = col(k0) - REGION / 2
        x1 = x0 + (count + 1) * REGION + count * GATE_L
        c.box("diff", x0, y, x1, y + w)
        c.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
        if lvt:
            c.box("lvtn", x0 - 0.18, y - 0.18, x1 + 0.18, y + w + 0.18)
        for j in range(count):
            xg = col(k0 + j + 0.5)
            above, below = gates[j]
            c.box("poly", xg - GATE_L / 2, y - below, xg + GATE_L / 2, y + w + above)
        for i in range(count + 1):
            if k0 + i not in bare:
                region_contacts(c, col(k0 + i), y, y + w)


def gate_pad(c, x, y):
    """narrow poly contact on li only, so met1 columns may pass over it"""
    c.centred("poly", x, y, 0.27, 0.33)
    c.centred("licon", x, y, 0.17, 0.17)
    c.centred("li", x, y, 0.17, 0.33)


def li_band(c, y, xa, xb):
    c.box("li", min(xa, xb) - 0.085, y - 0.085, max(xa, xb) + 0.085, y + 0.085)


def li_up(c, x, y):
    c.centred("mcon", x, y, 0.17, 0.17)
    c.centred("met1", x, y, STUB, 0.32)


def gate_bar(c, ka, kb, y, kc=None):
    """poly bar across the gates between columns ka and kb, contact at kc"""
    c.box("poly", col(ka) - GATE_L / 2, y - BAR / 2, col(kb) + GATE_L / 2, y + BAR / 2)
    poly_contact(c, col(kc if kc is not None else (ka + kb) / 2), y)


def tap_row(c, kind, x0, x1, y):
    """substrate or n-well tap strip under a met1 rail"""
    c.box("tap", x0, y, x1, y + TAP)
    if kind == "n":
        c.box("nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
    else:
        c.box("psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
    yc = y + TAP / 2
    for x in spread(x0 + 0.12, x1 - 0.12, 0.17, 0.17):
        c.centred("licon", x, yc, 0.17, 0.17)
    c.box("li", x0, y, x1, y + TAP)
    for x in spread(x0 + 0.06, x1 - 0.06, 0.17, 0.19):
        c.centred("mcon", x, yc, 0.17, 0.17)
    c.box("met1", x0, yc - RAIL / 2, x1, yc + RAIL / 2)


def mim_unit(c, x, y, side):
    """cap_mim_m3_1 of side x side um: top plate on met4 through via3, bottom on met3"""
    c.centred("met3", x, y, side + 0.28, side + 0.28)
    c.centred("capm", x, y, side, side)
    for vx in spread(x - side / 2 + 0.14, x + side / 2 - 0.14, 0.2, 0.2):
        for vy in spread(y - side / 2 + 0.14, y + side / 2 - 0.14, 0.2, 0.2):
            c.centred("via3", vx, vy, 0.2, 0.2)
    c.centred("met4", x, y, side, side)


# ----------------------------------------------------------------------------
# lt_comparator
# ----------------------------------------------------------------------------
# Columns are counted from the centre line. Rows from the bottom: tail,
# input pair, latch NMOS, PMOS. Between rows run met2 tracks, and every
# terminal reaches its track on a met1 column of its own.
#
# A 1 mV decision needs the two halves loaded alike to a few tenths of a
# percent, so the routing is balanced as well as the devices: clkc runs up
# both edges, intp and intn lie between two tail tracks, outn and outp
# between two clkc tracks, and each of these pairs spans mirrored columns.
def lt_comparator(layout):
    c = Cell(layout, "lt_comparator")
    half = col(7) + REGION / 2
    edge = half + 0.75
    x_clk = half + 0.45

    # substrate tap and tail
    tap_row(c, "p", -edge, edge, 0)
    y_rail_vss = TAP / 2
    y_clk_tail = 0.8
    y_bar_tail = y_clk_tail + 0.45
    y_tail = y_bar_tail + BAR / 2 + BAR_GAP
    tail = Mos(c, "n", -1, y_tail, 2, [(0.13, BAR_GAP + BAR / 2)] * 2)
    gate_bar(c, -0.5, 0.5, y_bar_tail, 0)
    for k in (-1, 1):
        stub(c, col(k), y_rail_vss, y_tail + 0.2)

    # input pair, AABBBBAA with a dummy at each end, all gates reached below
    y_inn = tail.y1 + 0.35
    y_inp = y_inn + 0.45
    y_node = y_inp + 0.45
    y_bar = y_node + 0.45
    y_in = y_bar + BAR / 2 + BAR_GAP
    y_dummy = tail.y1 - 0.3
    down = (0.13, BAR_GAP + BAR / 2)
    dummy = (0.13, y_in - y_dummy + BAR / 2)
    pair = Mos(c, "n", -5, y_in, 1, [dummy] + [down] * 8 + [dummy], lvt=True)
    for k in (-3, -1, 1, 3):
        gate_bar(c, k - 0.5, k + 0.5, y_bar)

    # Each dummy has its gate on the tail, like its source and drain, so it
    # carries no current and LVS drops it as a shorted device.
    for k in (-4.5, 4.5):
        poly_contact(c, col(k), y_dummy)
        stub(c, col(k), y_dummy, y_node)

    join(c, y_node, [(col(k), y_in + 0.2) for k in (-5, -4, -2, 0, 2, 4, 5)] + [(0, tail.y1 - 0.2)])
    join(c, y_inp, [(col(-3), y_bar), (col(3), y_bar)], reach=[-edge + 0.16, edge - 0.16])
    join(c, y_inn, [(col(-1), y_bar), (col(1), y_bar)], reach=[-edge + 0.16, edge - 0.16])
    c.pin("met2", -edge + 0.2, y_inp, "inp")
    c.pin("met2", edge - 0.2, y_inn, "inn")

    # internal nodes between two tail tracks
    y_shield_low = pair.y1 + 0.35
    y_lower = y_shield_low + 0.45
    y_upper = y_lower + 0.45
    y_shield_high = y_upper + 0.45
    y_nl = y_shield_high + 0.35

    # latch NMOS, mirrored
    y_gate = y_nl + 2 + 0.45
    y_clk_low = y_gate + 0.45
    y_outn = y_clk_low + 0.45
    y_outp = y_outn + 0.45
    y_clk_high = y_outp + 0.45
    y_bar_pre = y_clk_high + 0.45
    y_p = y_bar_pre + BAR / 2 + BAR_GAP
    shared = (y_p - y_nl - 2, 0.13)
    Mos(c, "n", -3, y_nl, 2, [shared])
    Mos(c, "n", 2, y_nl, 2, [shared])

    # gate pads of the cross-coupled pairs, jogged off the drain columns
    for k in (-2, 2):
        xg = col(k - 0.5 if k < 0 else k + 0.5)
        c.box("poly", min(xg, col(k)) - GATE_L / 2, y_gate - 0.1, max(xg, col(k)) + GATE_L / 2, y_gate + 0.1)
        poly_contact(c, col(k), y_gate)

    # PMOS: precharge at each end, cross-coupled pair in the middle
    pre = (0.13, BAR_GAP + BAR / 2)
    Mos(c, "p", -7, y_p, 1, [pre, pre])
    Mos(c, "p", 5, y_p, 1, [pre, pre])
    Mos(c, "p", -3, y_p, 3, [(0.13, y_p - y_nl - 2)])
    Mos(c, "p", 2, y_p, 3, [(0.13, y_p - y_nl - 2)])
    c.box("psdm", -half - 0.125, y_p - 0.125, half + 0.125, y_p + 1.125)
    gate_bar(c, -6.5, -5.5, y_bar_pre)
    gate_bar(c, 5.5, 6.5, y_bar_pre)

    # drain links between the latch rows
    for k in (-3, 3):
        stub(c, col(k), y_nl + 1.8, y_p + 0.2)

    # tail shields and the internal nodes
    # The intp track runs next to the upper shield and the NMOS latch, so the
    # intn track is drawn 0.2 um longer than its last via, which brings both
    # nodes to the same extracted capacitance.
    shield = [-col(7) - 0.16, col(7) + 0.16]
    trim = 0.2
    join(c, y_shield_low, [(col(k), pair.y1 - 0.2) for k in (-5, -4, 0, 4, 5)], reach=shield)
    join(c, y_shield_high, [(col(k), y_shield_low) for k in (-5, 5)], reach=shield)
    join(c, y_lower, [(col(-1), pair.y1 - 0.2), (col(1), pair.y1 - 0.2), (col(2), y_nl + 0.2), (col(7), y_p + 0.2)],
         reach=[col(-3) - trim])
    join(c, y_upper, [(col(-3), pair.y1 - 0.2), (col(3), pair.y1 - 0.2), (col(-2), y_nl + 0.2), (col(-7), y_p + 0.2)])

    # cross-coupling between two clock tracks; outn leaves on the left, outp on the right
    join(c, y_outn, [(col(-5), y_p + 0.2), (col(-3), y_outn), (col(2), y_gate)], reach=[-edge + 0.16])
    join(c, y_outp, [(col(5), y_p + 0.2), (col(3), y_outp), (col(-2), y_gate)], reach=[edge - 0.16])
    c.pin("met2", -edge + 0.2, y_outn, "outn")
    c.pin("met2", edge - 0.2, y_outp, "outp")

    # clock up both edges: tail bar, both clock tracks, precharge bars
    join(c, y_clk_high, [(col(-6), y_bar_pre), (col(6), y_bar_pre), (-x_clk, y_clk_high), (x_clk, y_clk_high)])
    join(c, y_clk_low, [(-x_clk, y_clk_low), (x_clk, y_clk_low)])
    join(c, y_clk_tail, [(0, y_bar_tail), (-x_clk, y_clk_tail), (x_clk, y_clk_tail)])
    for x in (-x_clk, x_clk):
        stub(c, x, y_clk_tail, y_clk_high)
    c.pin("met1", -x_clk, (y_clk_high + y_clk_tail) / 2, "clkc")

    # n-well and its tap
    y_ntap = y_p + 3 + 0.4
    tap_row(c, "n", -edge, edge, y_ntap)
    c.box("nwell", -edge - 0.18, y_p - 0.18 - 0.15, edge + 0.18, y_ntap + TAP + 0.18)
    for k in (-6, -2, 2, 6):
        stub(c, col(k), y_p + 0.2, y_ntap + TAP / 2)

    c.pin("met1", 0, y_rail_vss, "vss")
    c.pin("met1", 0, y_ntap + TAP / 2, "vdd")
    return c


# ----------------------------------------------------------------------------
# lt_valid
# ----------------------------------------------------------------------------
# Two row pairs share one n-well. The lower pair holds the NAND for valid, its
# dummy and the buffers, mirrored about column 0 with outp and outn
# exchanged, so each comparator output sees the same gates and wiring. The
# upper pair, flipped, holds the decision latch, so dec and decb stay short
# and away from the comparator outputs. Gates of the lower pair are reached
# on li1 at two levels.
def lt_valid(layout):
    c = Cell(layout, "lt_valid")
    edge = col(8) + REGION / 2 + 0.6
    x_vss = edge - 0.2

    # lower pair: NMOS, channel, PMOS
    y_n = TAP + 0.4 + 1.1
    y_out = y_n + 0.45
    y_valid = y_out + 0.45
    y_li = [y_n + 1.89, y_n + 1.35]
    y_p = y_n + 2.34
    up = y_p - y_n

    # upper pair: PMOS, channel, NMOS
    y_ntap = y_p + 2 + 0.4
    y_pb = y_ntap + TAP + 0.4 + 2
    y_drive = y_pb + 0.45
    y_decb = y_drive + 0.45
    y_dec = y_decb + 0.45
    y_keep = y_dec + 0.45
    y_nb = y_keep + 0.45
    y_ptap = y_nb + 1.5 + 0.4

    # NAND for valid and its mirror image, the dummy, sharing rails
    Mos(c, "p", -2, y_p, 2, [(0.13, 0.13)] * 4)
    Mos(c, "n", -2, y_n - 1, 1, [(up, 0.13)] * 4, bare=(-1, 1))
    for k, level in ((-1.5, 0), (-0.5, 1), (0.5, 0), (1.5, 1)):
        gate_pad(c, col(k), y_li[level])
    li_band(c, y_li[0], col(-4.5), col(0.5))
    li_band(c, y_li[1], col(-0.5), col(4.5))

    for side in (1, -1):
        def place(kind, k0, w, gates, y, bare=()):
            count = len(gates)
            first = k0 if side > 0 else -(k0 + count)
            ordered = gates if side > 0 else gates[::-1]
            return Mos(c, kind, first, y, w, ordered, bare=[side * k for k in bare])

        level = 0 if side > 0 else 1
        other = 1 - level

        # first and second buffer; one met1 column joins each output
        place("p", 4, 1.5, [(0.13, 0.13)], y_p)
        place("n", 4, 0.42, [(up, 0.13)], y_n - 0.42)
        place("p", 7, 0.5, [(0.13, 0.13)], y_p)
        place("n", 7, 1, [(up, 0.13)], y_n - 1)
        for k in (5, 8):
            stub(c, side * col(k), y_n - 0.2, y_p + 0.2)
        gate_pad(c, side * col(4.5), y_li[other])
        gate_pad(c, side * col(7.5), y_li[level])
        li_band(c, y_li[level], side * col(5), side * col(7.5))
        li_up(c, side * col(5), y_li[level])
        for k in (4, 7):
            stub(c, side * col(k), TAP / 2, y_n - 0.2)
            stub(c, side * col(k), y_p + 0.2, y_ntap + TAP / 2)

        # latch NAND: series NMOS, driven PMOS, keeper PMOS with a jogged gate
        drive = (y_drive - y_pb + 0.1, 0.13)
        place("n", 3, 1.5, [(0.13, y_nb - y_keep + 0.075), (0.13, y_nb - y_pb)], y_nb, bare=[4])
        place("p", 4, 2, [drive], y_pb - 2)
        place("p", 1, 0.42, [(y_keep - y_pb + 0.075, 0.13)], y_pb - 0.42)
        c.box("poly", side * col(1.5), y_keep - 0.075, side * col(3.5), y_keep + 0.075)
        gate_pad(c, side * col(2.5), y_keep)
        li_band(c, y_keep, side * col(1), side * col(2.5))
        li_up(c, side * col(1), y_keep)
        c.box("poly", min(side * col(4.5), side * col(5)) - GATE_L / 2, y_drive - 0.1,
              max(side * col(4.5), side * col(5)) + GATE_L / 2, y_drive + 0.1)
        poly_contact(c, side * col(5), y_drive)
        for k in (1, 5):
            stub(c, side * col(k), y_ntap + TAP / 2, y_pb - 0.2)
        stub(c, side * col(5), y_nb + 0.2, y_ptap + TAP / 2)

        # second buffer output up to the latch on met2, over the n-well tap
        via1(c, side * col(8), y_p + 0.25)
        c.box("met2", side * col(8) - 0.13, y_p + 0.25, side * col(8) + 0.13, y_drive)
        join(c, y_drive, [(side * col(5), y_drive)], reach=[side * col(8)])

    stub(c, 0, TAP / 2, y_n - 0.2)
    for k in (-2, 0, 2):
        stub(c, col(k), y_p + 0.2, y_ntap + TAP / 2)

    # outp and outn, each column as long as its mirror image
    li_up(c, col(-3), y_li[0])
    li_up(c, col(3), y_li[1])
    join(c, y_out, [(col(-3), y_li[0])], reach=[-edge + 0.16])
    join(c, y_out, [(col(3), y_li[1])], reach=[edge - 0.16])
    stub(c, col(3), y_li[1], y_li[0] + 0.16)

    # valid and its dummy
    join(c, y_valid, [(col(-1), y_p + 0.2), (col(-2), y_n - 0.2)], reach=[-edge + 0.16])
    join(c, y_valid, [(col(1), y_p + 0.2), (col(2), y_n - 0.2)], reach=[edge - 0.16])

    # dec and decb, each from its own half to the keeper gate of the other
    join(c, y_dec, [(col(2), y_pb - 0.2), (col(4), y_pb - 0.2), (col(3), y_nb + 0.2), (col(-1), y_keep)],
         reach=[edge - 0.16])
    join(c, y_decb, [(col(-2), y_pb - 0.2), (col(-4), y_pb - 0.2), (col(-3), y_nb + 0.2), (col(1), y_keep)],
         reach=[-edge + 0.16])

    # npc over every li-only gate contact
    c.box("npc", -col(8), y_li[1] - 0.25, col(8), y_li[0] + 0.25)
    c.box("npc", -col(3), y_keep - 0.25, col(3), y_keep + 0.25)

    # taps, rails and wells; the two substrate rails meet at the cell edges
    tap_row(c, "p", -edge, edge, 0)
    tap_row(c, "n", -edge + 0.6, edge - 0.6, y_ntap)
    tap_row(c, "p", -edge, edge, y_ptap)
    for x in (-x_vss, x_vss):
        stub(c, x, TAP / 2, y_ptap + TAP / 2)
    c.box("psdm", -col(8) - 0.275, y_p - 0.125, col(8) + 0.275, y_p + 2.125)
    c.box("nsdm", -col(8) - 0.275, y_n - 1.125, col(8) + 0.275, y_n + 0.125)
    c.box("psdm", -col(5) - 0.275, y_pb - 2.125, col(5) + 0.275, y_pb + 0.125)
    c.box("nwell", -edge + 0.2, y_p - 0.4, edge - 0.2, y_pb + 0.4)

    c.pin("met1", 0, TAP / 2, "vss")
    c.pin("met1", 0, y_ntap + TAP / 2, "vdd")
    c.pin("met2", -edge + 0.2, y_out, "outp")
    c.pin("met2", edge - 0.2, y_out, "outn")
    c.pin("met2", -edge + 0.2, y_valid, "valid")
    c.pin("met2", edge - 0.2, y_dec, "dec")
    c.pin("met2", -edge + 0.2, y_decb, "decb")
    return c


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
CELLS = {"lt_comparator": lt_comparator, "lt_valid": lt_valid}


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/gds"
    for name, draw in CELLS.items():
        layout = kdb.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(f"{folder}/{name}.gds")


if __name__ == "__main__":
    main(sys.argv)
