#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

OUT = Path(__file__).resolve().parent.parent / "build" / "gds"
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# rules and pitches, um
CUT = 0.17
CUT_SPACE = 0.17
MCON_SPACE = 0.19
SD = 0.29
ENDCAP = 0.13
GATE_CONTACT = 0.34
TAP = 0.41
TAP_GAP = 0.4
TAP_GAP_NEAR = 0.7
WELL_OVERLAP = 0.33
HVI_ENCLOSURE = 0.18    # diff/tap.22: thick-oxide marker past any diff or tap
STRIP_GAP = 0.6
STUB = 0.23
TRACK = 0.5
TRACK_PITCH = 0.8


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


# contacts and vias

def cut_positions(start, stop, size=CUT, space=CUT_SPACE):
    count = int((stop - start + space) / (size + space) + 1e-6)
    if count < 1:
        raise ValueError(f"no room for a cut between {start} and {stop}")
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]


def licon_column(canvas, x, y0, y1):
    for y in cut_positions(y0, y1):
        canvas.box("licon", x, y, CUT, CUT)


def licon_row(canvas, y, x0, x1):
    for x in cut_positions(x0, x1):
        canvas.box("licon", x, y, CUT, CUT)


def mcon_column(canvas, x, y0, y1):
    for y in cut_positions(y0, y1, space=MCON_SPACE):
        canvas.box("mcon", x, y, CUT, CUT)


def mcon_row(canvas, y, x0, x1):
    for x in cut_positions(x0, x1, space=MCON_SPACE):
        canvas.box("mcon", x, y, CUT, CUT)


def via1(canvas, x, y):
    canvas.box("via", x, y, 0.15, 0.15)
    canvas.box("met1", x, y, 0.26, 0.32)
    canvas.box("met2", x, y, 0.32, 0.26)


def drop(canvas, x, y_from, y_to, via=True):
    canvas.rect("met1", x - STUB / 2, y_from, x + STUB / 2, y_to)
    if via:
        via1(canvas, x, y_to)


def track(canvas, y, x0, x1):
    canvas.rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)


# transistors

class Strip:
    """Fingers of thick-oxide devices on one diffusion.

    sd names the net of every source or drain region, left to right, and gates
    the net of every finger between them; None leaves a region uncontacted (the
    inner node of a stack). A finger whose gate, source and drain are one net
    is a dummy. Neighbouring gates of one net are joined in poly and share one
    met1 pin. y is the diffusion edge on the rail side, and face is +1 when
    the gate contacts lie above the diffusion, -1 when below. sd_width widens
    the source and drain regions, which keeps neighbouring drops apart.
    """

    def __init__(self, y, w, l, sd, gates, face=+1, sd_width=SD):
        if len(sd) != len(gates) + 1:
            raise ValueError("a strip needs one more source or drain than gates")
        if l < 0.5:
            raise ValueError("thick-oxide gates are at least 0.5 um long")
        self.w, self.l, self.sd_width = w, l, sd_width
        self.sd, self.gates, self.face = sd, gates, face
        self.length = len(gates) * l + len(sd) * sd_width
        self.far = y
        self.near = y + face * w
        self.contact = self.near + face * GATE_CONTACT
        self.pins = []
        self.place(0.0)

    def place(self, x):
        self.x = x
        pitch = self.l + self.sd_width
        self.sd_x = [x + self.sd_width / 2 + k * pitch for k in range(len(self.sd))]
        self.gate_x = [x + self.sd_width + self.l / 2 + k * pitch for k in range(len(self.gates))]

    def span(self):
        return self.x, self.x + self.length

    def y_range(self):
        return sorted((self.far, self.near))

    def draw(self, canvas, rail, far_rail_y, near_rail_y):
        """Rail regions are strapped in li1 to the far guard row and rail gates
        to the near one; every other terminal is left in self.pins as
        (net, x, y) for a met1 drop."""
        face = self.face
        lo, hi = self.y_range()
        canvas.rect("diff", self.x, lo, self.x + self.length, hi)

        # gates, joined in runs of one net
        pad_end = self.contact + face * (CUT / 2 + 0.08)
        runs = []
        for k, net in enumerate(self.gates):
            if runs and net != rail and self.gates[runs[-1][-1]] == net:
                runs[-1].append(k)
            else:
                runs.append([k])
        for run in runs:
            net = self.gates[run[0]]
            for k in run:
                x = self.gate_x[k]
                canvas.rect("poly", x - self.l / 2, self.far - face * ENDCAP, x + self.l / 2, pad_end)
                canvas.box("licon", x, self.contact, CUT, CUT)
                if net == rail:
                    canvas.rect("li", x - CUT / 2, self.contact - face * 0.185, x + CUT / 2, near_rail_y)
                else:
                    canvas.box("li", x, self.contact, CUT, 0.37)
            if net == rail:
                continue
            if len(run) > 1:
                canvas.rect("poly", self.gate_x[run[0]], self.contact - 0.165,
                            self.gate_x[run[-1]], self.contact + 0.165)
            x = self.gate_x[run[len(run) // 2]]
            canvas.box("mcon", x, self.contact, CUT, CUT)
            canvas.box("met1", x, self.contact, STUB, 0.29)
            self.pins.append((net, x, self.contact))
        canvas.rect("npc", self.gate_x[0] - 0.185, self.contact - 0.185,
                    self.gate_x[-1] + 0.185, self.contact + 0.185)

        # sources and drains
        for x, net in zip(self.sd_x, self.sd):
            if net is None:
                continue
            licon_column(canvas, x, lo + 0.06, hi - 0.06)
            if net == rail:
                canvas.rect("li", x - CUT / 2, far_rail_y, x + CUT / 2, self.near + face * 0.02)
                continue
            canvas.rect("li", x - CUT / 2, lo - 0.02, x + CUT / 2, hi + 0.02)
            mcon_column(canvas, x, lo + 0.08, hi - 0.08)
            canvas.rect("met1", x - STUB / 2, lo + 0.02, x + STUB / 2, hi - 0.02)
            self.pins.append((net, x, self.far))


def place(strips, x):
    """Strips side by side from x; returns the right end."""
    for strip in strips:
        strip.place(x)
        x += strip.length + STRIP_GAP
    return x - STRIP_GAP


def guard_ring(canvas, tap_kind, x0, y0, x1, y1, rail_side):
    """Tap ring inside the outer corners, li1 all round, and a met1 rail along
    the bottom or top; returns the li1 centre lines of bottom and top."""
    implant = "psdm" if tap_kind == "p" else "nsdm"
    half = TAP / 2
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
                               (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        canvas.rect("tap", bx0, by0, bx1, by1)
        canvas.rect(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        canvas.rect("li", bx0 + 0.04, by0 + 0.04, bx1 - 0.04, by1 - 0.04)
    licon_row(canvas, y0 + half, x0 + 0.12, x1 - 0.12)
    licon_row(canvas, y1 - half, x0 + 0.12, x1 - 0.12)
    licon_column(canvas, x0 + half, y0 + TAP + CUT_SPACE, y1 - TAP - CUT_SPACE)
    licon_column(canvas, x1 - half, y0 + TAP + CUT_SPACE, y1 - TAP - CUT_SPACE)
    rail_y = y0 + half if rail_side == "bottom" else y1 - half
    canvas.rect("met1", x0, rail_y - 0.25, x1, rail_y + 0.25)
    mcon_row(canvas, rail_y, x0 + 0.12, x1 - 0.12)
    return y0 + half, y1 - half


def row(canvas, kind, strips, rail, rail_side):
    """One row of placed strips of one kind facing one way: guard ring (and
    n-well for pfets), devices, select implant and, for nfets, hvntm.
    Returns the ring's outer box."""
    face = strips[0].face
    x0 = min(s.span()[0] for s in strips) - TAP_GAP - TAP
    x1 = max(s.span()[1] for s in strips) + TAP_GAP + TAP
    lo = min(s.y_range()[0] for s in strips)
    hi = max(s.y_range()[1] for s in strips)
    below, above = (TAP_GAP, TAP_GAP_NEAR) if face > 0 else (TAP_GAP_NEAR, TAP_GAP)
    y0, y1 = lo - below - TAP, hi + above + TAP

    bottom_li, top_li = guard_ring(canvas, "p" if kind == "n" else "n", x0, y0, x1, y1, rail_side)
    far_li, near_li = (bottom_li, top_li) if face > 0 else (top_li, bottom_li)
    for strip in strips:
        strip.draw(canvas, rail, far_li, near_li)

    dx0 = min(s.span()[0] for s in strips)
    dx1 = max(s.span()[1] for s in strips)
    if kind == "n":
        canvas.rect("nsdm", dx0 - 0.125, lo - 0.125, dx1 + 0.125, hi + 0.125)
        canvas.rect("hvntm", dx0 - 0.185, lo - 0.185, dx1 + 0.185, hi + 0.185)
    else:
        canvas.rect("psdm", dx0 - 0.125, lo - 0.125, dx1 + 0.125, hi + 0.125)
        canvas.rect("nwell", x0 - WELL_OVERLAP, y0 - WELL_OVERLAP, x1 + WELL_OVERLAP, y1 + WELL_OVERLAP)
    return x0, y0, x1, y1


def route(canvas, strips, tracks):
    """Drops every pin onto its net's met2 track and runs each track across
    its drops; returns each net's x extent."""
    ends, vias = {}, {}
    for strip in strips:
        for net, x, y in strip.pins:
            # a drop that lands next to a via of its own net joins it in met1
            near = [v for v in vias.get(net, []) if abs(v - x) < 0.5]
            drop(canvas, x, y, tracks[net], via=not near)
            if not near:
                vias.setdefault(net, []).append(x)
            elif near[0] != x:
                canvas.rect("met1", x, tracks[net] - 0.16, near[0], tracks[net] + 0.16)
            lo, hi = ends.get(net, (x, x))
            ends[net] = (min(lo, x), max(hi, x))
    for net, (x0, x1) in ends.items():
        track(canvas, tracks[net], x0 - 0.16, x1 + 0.16)
    return ends


def finish(canvas):
    """Thick-oxide marker over the whole cell, at least HVI_ENCLOSURE past
    every diff and tap (a tap ring's outer edge carries only its implant's
    0.125 um, which is short of the rule)."""
    x0, y0, x1, y1 = canvas.bounds()
    marked = {LAYER["diff"], LAYER["tap"]}
    for polygon in canvas.cell.polygons:
        if (polygon.layer, polygon.datatype) in marked:
            (px0, py0), (px1, py1) = polygon.bounding_box()
            x0, y0 = min(x0, px0 - HVI_ENCLOSURE), min(y0, py0 - HVI_ENCLOSURE)
            x1, y1 = max(x1, px1 + HVI_ENCLOSURE), max(y1, py1 + HVI_ENCLOSURE)
    canvas.rect("hvi", x0, y0, x1, y1)


# cells

def pwm_comparator():
    canvas = Canvas("pwm_comparator")

    # nmos row: bias mirror, input pair, pull-down mirror, output inverters
    y = TAP + TAP_GAP
    bias = Strip(y, 4, 2,
                 ["ibias", "ibias", "avss", "tail", "avss", "tail", "avss", "tail", "tail"],
                 ["ibias"] * 7 + ["tail"])
    pair = Strip(y, 2.5, 1,
                 ["tail", "tail", "db", "tail", "da", "tail", "da", "tail", "db", "tail", "tail"],
                 ["tail", "inn", "inn", "inp", "inp", "inp", "inp", "inn", "inn", "tail"])
    mirror = Strip(y, 3, 1,
                   ["dc", "dc", "avss", "oa", "avss", "dc", "dc"],
                   ["dc"] * 6)
    inverters_n = Strip(y, 1, 0.5,
                        ["ob", "avss", "out", "avss", "out"],
                        ["oa", "ob", "ob", "ob"], sd_width=0.6)
    nmos = [bias, pair, mirror, inverters_n]
    place(nmos, TAP + TAP_GAP)
    n_ring = row(canvas, "n", nmos, "avss", "bottom")

    # met2 tracks between the rows, bottom up
    order = [["ibias", "inp", "ob"], ["tail"], ["inn", "out"], ["da"], ["db"], ["dc"], ["oa"]]
    first = n_ring[3] + 0.5
    tracks = {net: first + k * TRACK_PITCH for k, nets in enumerate(order) for net in nets}
    top_track = first + (len(order) - 1) * TRACK_PITCH

    # pmos row: loads mirrored 1:3, common centroid over 16 fingers
    drains = ["oa", "dc", "oa", "da", "db", "dc", "oa", "dc"]
    gate_of = {"oa": "da", "da": "da", "dc": "db", "db": "db"}
    sd, gates = ["avdd", "avdd"], ["avdd"]
    for drain in drains:
        sd += [drain, "avdd"]
        gates += [gate_of[drain]] * 2
    sd += ["avdd"]
    gates += ["avdd"]
    y = top_track + 0.5 + TAP + TAP_GAP_NEAR + 2.5
    loads = Strip(y, 2.5, 1, sd, gates, face=-1)
    inverters_p = Strip(y, 2.5, 0.5,
                        ["ob", "avdd", "out", "avdd", "out"],
                        ["oa", "ob", "ob", "ob"], face=-1, sd_width=0.6)

    # loads over the pair, so that only their da and db drops share heights with
    # nmos drops; inverters straight over the nmos ones, so that each column is one net
    loads.place(pair.span()[1] - loads.length)
    inverters_p.place(inverters_n.x)
    pmos = [loads, inverters_p]
    p_ring = row(canvas, "p", pmos, "avdd", "top")

    ends = route(canvas, nmos + pmos, tracks)
    finish(canvas)

    # ports
    canvas.label("met1", "avss", n_ring[0] + 1.0, n_ring[1] + TAP / 2)
    canvas.label("met1", "avdd", p_ring[0] + 1.0, p_ring[3] - TAP / 2)
    for net in ("inp", "inn", "ibias", "out"):
        canvas.label("met2", net, sum(ends[net]) / 2, tracks[net])
    return canvas


def nonoverlap():
    def rail_strap(canvas, strip, rail_y):
        # the raised inverter's source reaches its rail in met1 as well as li1
        x = strip.sd_x[0]
        lo, hi = strip.y_range()
        mcon_column(canvas, x, lo + 0.08, hi - 0.08)
        canvas.rect("met1", x - STUB / 2, rail_y, x + STUB / 2, strip.near - strip.face * 0.02)

    def logic(canvas, nmos, pmos, base, tracks):
        """Rows of strips that end at the first stage, routed on met2 tracks
        between them; returns both rings and each net's x extent."""
        for strips in (nmos, pmos):
            x = -TAP - TAP_GAP - sum(s.length for s in strips) - STRIP_GAP * (len(strips) - 1)
            place(strips, x)
        n_box = row(canvas, "n", nmos, "avss", "bottom")
        p_box = row(canvas, "p", pmos, "avdd", "top")
        ends = route(canvas, nmos + pmos, {net: base + y for net, y in tracks.items()})
        return n_box, p_box, ends

    # delay stage: weak inverter beside its load, both at the band
    stage = Canvas("nonoverlap_delay")
    side = 6.15
    y = TAP + TAP_GAP
    load_n = Strip(y, side, side, ["avss", "avss"], ["out"])
    inverter_n = Strip(y + side - 1, 1, 0.5, ["avss", "out"], ["in"])
    place([inverter_n, load_n], TAP + TAP_GAP)
    n_ring = row(stage, "n", [inverter_n, load_n], "avss", "bottom")

    band = n_ring[3] + 0.5
    y = n_ring[3] + 1.33 + TAP + TAP_GAP_NEAR + side
    load_p = Strip(y, side, side, ["avdd", "avdd"], ["out"], face=-1)
    inverter_p = Strip(y - side + 2.5, 2.5, 0.5, ["avdd", "out"], ["in"], face=-1)
    place([inverter_p, load_p], TAP + TAP_GAP)
    p_ring = row(stage, "p", [inverter_p, load_p], "avdd", "top")
    rail_strap(stage, inverter_n, n_ring[1] + TAP / 2)
    rail_strap(stage, inverter_p, p_ring[3] - TAP / 2)

    # input straight between the gate contacts, output along the band
    gate = inverter_n.gate_x[0]
    stage.rect("met1", gate - STUB / 2, inverter_n.contact, gate + STUB / 2, inverter_p.contact)
    stage.rect("met1", n_ring[0], band - TRACK / 2, gate, band + TRACK / 2)
    drain = inverter_n.sd_x[1]
    stage.rect("met1", drain - STUB / 2, inverter_n.far + 0.02, drain + STUB / 2, inverter_p.far - 0.02)
    load = load_n.gate_x[0]
    stage.rect("met1", load - STUB / 2, load_n.contact, load + STUB / 2, load_p.contact)
    stage.rect("met1", drain, band - TRACK / 2, n_ring[2], band + TRACK / 2)
    finish(stage)

    # two identical delay lines, x above y
    canvas = Canvas("nonoverlap")
    pitch = n_ring[2] - n_ring[0]
    line_y = p_ring[3] + 3.6
    for base in (0.0, line_y):
        for k in range(4):
            canvas.cell.add(gdstk.Reference(stage.cell, (k * pitch, base)))
    right = 4 * pitch

    # x line's logic: input inverter, set half of the latch, lo output
    y = line_y + TAP + TAP_GAP
    top = line_y + p_ring[3] - TAP - TAP_GAP
    nmos = [Strip(y, 1, 0.5, ["avss", "in_b"], ["in"]),
            Strip(y, 2, 0.5, ["x", None, "avss"], ["in", "y_late"]),
            Strip(y, 3, 0.5, ["avss", "lo"], ["y_late"])]
    pmos = [Strip(top, 2.5, 0.5, ["in_b", "avdd", "x", "avdd"], ["in", "in", "y_late"], face=-1),
            Strip(top, 2.5, 0.5, ["lo", "avdd", "lo", "avdd"], ["y_late"] * 3, face=-1)]
    tracks_x = {"y_late": band - 2.4, "in_b": band - 1.6, "in": band - 0.8, "x": band, "lo": band + 3.2}
    n_x, p_x, ends_x = logic(canvas, nmos, pmos, line_y, tracks_x)

    # y line's logic: reset half of the latch, hi output
    y = TAP + TAP_GAP
    top = p_ring[3] - TAP - TAP_GAP
    nmos = [Strip(y, 2, 0.5, ["y", None, "avss"], ["in_b", "x_late"]),
            Strip(y, 3, 0.5, ["avss", "hi"], ["x_late"])]
    pmos = [Strip(top, 2.5, 0.5, ["avdd", "y", "avdd"], ["in_b", "x_late"], face=-1),
            Strip(top, 2.5, 0.5, ["hi", "avdd", "hi", "avdd"], ["x_late"] * 3, face=-1)]
    tracks_y = {"in_b": band - 3.2, "x_late": band - 2.4, "y": band, "hi": band + 3.2}
    n_y, p_y, ends_y = logic(canvas, nmos, pmos, 0.0, tracks_y)

    # abutted guard rings: close the gap between their li1
    seams = []
    for base in (0.0, line_y):
        for k in range(4):
            seams += [(k * pitch, base + n_ring[1], base + n_ring[3]),
                      (k * pitch, base + p_ring[1], base + p_ring[3])]
    seams = [s for s in seams if s[0] > 0] + [(0.0, n_x[1], n_x[3]), (0.0, p_x[1], p_x[3]),
                                              (0.0, n_y[1], n_y[3]), (0.0, p_y[1], p_y[3])]
    for x, y0, y1 in seams:
        canvas.rect("li", x - TAP + 0.04, y0 + 0.04, x + TAP - 0.04, y1 - 0.04)

    # x and y into the first stages
    for net, base, ends in (("x", line_y, ends_x), ("y", 0.0, ends_y)):
        y = base + band
        via1(canvas, -0.25, y)
        track(canvas, y, ends[net][0] - 0.16, -0.25)
        canvas.rect("met1", -0.38, y - TRACK / 2, 0.2, y + TRACK / 2)

    # late phases back between the lines, clear of the rails; x_late dips
    # into met1 where y_late rises across it
    low = p_ring[3] + 1.15
    high = line_y - 1.15
    x_late_turn, y_late_turn = right + 1.3, right + 0.5
    for turn, y0, y1 in ((x_late_turn, line_y + band, low), (y_late_turn, band, high)):
        canvas.rect("met1", right - 0.2, y0 - TRACK / 2, turn + 0.13, y0 + TRACK / 2)
        via1(canvas, turn, y0)
        canvas.rect("met2", turn - TRACK / 2, min(y0, y1), turn + TRACK / 2, max(y0, y1))
    for x in (y_late_turn - 0.6, y_late_turn + 0.6):
        via1(canvas, x, low)
    canvas.rect("met1", y_late_turn - 0.73, low - TRACK / 2, y_late_turn + 0.73, low + TRACK / 2)

    # left channel: in_b, y_late and x_late up or down into the logic
    x0 = min(n_x[0], p_x[0], n_y[0], p_y[0])
    in_b_column, y_late_column, x_late_column = x0 - 2.2, x0 - 1.4, x0 - 0.6
    track(canvas, low, x_late_column - TRACK / 2, y_late_turn - 0.6)
    track(canvas, low, y_late_turn + 0.6, x_late_turn + TRACK / 2)
    track(canvas, high, y_late_column - TRACK / 2, y_late_turn + TRACK / 2)
    joins = [(x_late_column, low, tracks_y["x_late"]),
             (y_late_column, high, line_y + tracks_x["y_late"]),
             (in_b_column, tracks_y["in_b"], line_y + tracks_x["in_b"])]
    for x, y0, y1 in joins:
        canvas.rect("met2", x - TRACK / 2, min(y0, y1) - TRACK / 2, x + TRACK / 2, max(y0, y1) + TRACK / 2)
    track(canvas, tracks_y["x_late"], x_late_column, ends_y["x_late"][0])
    track(canvas, line_y + tracks_x["y_late"], y_late_column, ends_x["y_late"][0])
    track(canvas, tracks_y["in_b"], in_b_column, ends_y["in_b"][0])
    track(canvas, line_y + tracks_x["in_b"], in_b_column, ends_x["in_b"][0])

    # rails of both lines joined at the right end
    rail_low = TAP / 2
    rail_high = p_ring[3] - TAP / 2
    for x, y0, y1 in ((right + 2.3, rail_low, line_y + rail_low), (right + 3.2, rail_high, line_y + rail_high)):
        canvas.rect("met2", x - TRACK / 2, y0 - 0.25, x + TRACK / 2, y1 + 0.25)
        for y in (y0, y1):
            canvas.rect("met1", right - 0.2, y - 0.25, x + TRACK / 2, y + 0.25)
            via1(canvas, x, y)
    finish(canvas)

    # ports
    canvas.label("met1", "avss", n_y[0] + 1.0, n_y[1] + TAP / 2)
    canvas.label("met1", "avdd", p_x[0] + 1.0, p_x[3] - TAP / 2)
    canvas.label("met2", "in", sum(ends_x["in"]) / 2, line_y + tracks_x["in"])
    canvas.label("met2", "lo", sum(ends_x["lo"]) / 2, line_y + tracks_x["lo"])
    canvas.label("met2", "hi", sum(ends_y["hi"]) / 2, tracks_y["hi"])
    return canvas


def seg_driver():
    canvas = Canvas("seg_driver")
    rail_width = 2.0
    bus_width = 1.6

    # stages left to right, nmos then pmos: low-side chain, enable, high-side chain
    # Finger widths are multiples of 0.01 um: over an odd multiple of 0.005 the
    # contact columns fall off grid and their cuts snap to 0.165 um.
    stages = [
        (["pvss", "gn", "pvss", "gn", "pvss", "gn", "pvss"], ["n1"] * 6, 5.33,
         ["pvdd", "gn", "pvdd", "gn", "pvdd", "gn", "pvdd"], ["n1"] * 6, 13.33),
        (["pvss", "n1", "pvss"], ["n0"] * 2, 4,
         ["pvdd", "n1", "pvdd"], ["n0"] * 2, 10),
        (["n0", "pvss", "n0"], ["lo_b", "en_b"], 2.5,
         ["n0", None, "pvdd"], ["lo_b", "en_b"], 6),
        (["lo_b", "pvss"], ["lo"], 1,
         ["lo_b", "pvdd"], ["lo"], 2.5),
        (["pvss", "en_b"], ["en"], 1,
         ["pvdd", "en_b"], ["en"], 2.5),
        (["p0", None, "pvss"], ["hi", "en"], 2,
         ["p0", "pvdd", "p0"], ["hi", "en"], 2.5),
        (["pvss", "p1"], ["p0"], 1.5,
         ["pvdd", "p1"], ["p0"], 4),
        (["pvss", "p2", "pvss"], ["p1"] * 2, 3,
         ["pvdd", "p2", "pvdd"], ["p1"] * 2, 7.5),
        (["pvss", "p3", "pvss", "p3", "pvss"], ["p2"] * 4, 5.5,
         ["pvdd", "p3", "pvdd", "p3", "pvdd"], ["p2"] * 4, 14),
    ]
    # last high-side stage in four strips to keep each poly gate run short
    for _ in range(4):
        stages.append((["pvss", "gp", "pvss", "gp", "pvss"], ["p3"] * 4, 5.5,
                       ["pvdd", "gp", "pvdd", "gp", "pvdd"], ["p3"] * 4, 14))

    # nmos row
    y = TAP + TAP_GAP
    nmos = [Strip(y, wn, 0.5, sd, gates) for sd, gates, wn, *_ in stages]
    place(nmos, TAP + TAP_GAP)
    n_ring = row(canvas, "n", nmos, "pvss", "bottom")

    # met2 levels between the rows; the outputs get a wide bus of their own
    extent = {}
    for strip in nmos:
        for net, x in list(zip(strip.sd, strip.sd_x)) + list(zip(strip.gates, strip.gate_x)):
            if net in (None, "pvss"):
                continue
            lo, hi = extent.get(net, (x, x))
            extent[net] = (min(lo, x), max(hi, x))
    levels = []
    for net in sorted((n for n in extent if n not in ("gp", "gn")), key=lambda n: extent[n][0]):
        for level in levels:
            if extent[level[-1]][1] + 0.9 < extent[net][0]:
                level.append(net)
                break
        else:
            levels.append([net])
    wide = len(levels) // 2
    levels.insert(wide, ["gn", "gp"])
    tracks, y = {}, n_ring[3] + 0.25
    for k, nets in enumerate(levels):
        height = bus_width if k == wide else 0.5
        y += height / 2 + (TRACK_PITCH - 0.5) / 2
        for net in nets:
            tracks[net] = y
        y += height / 2 + (TRACK_PITCH - 0.5) / 2
    top = y + 0.25

    # pmos row, column for column over the nmos one
    y = top + TAP + TAP_GAP_NEAR + max(stage[5] for stage in stages)
    pmos = []
    for strip, (_, _, _, sd, gates, wp) in zip(nmos, stages):
        pmos.append(Strip(y, wp, 0.5, sd, gates, face=-1))
        pmos[-1].place(strip.x)
    p_ring = row(canvas, "p", pmos, "pvdd", "top")

    # rail sources strapped in met1 to the ring's rail
    for strips, rail, rail_y in ((nmos, "pvss", n_ring[1] + TAP / 2), (pmos, "pvdd", p_ring[3] - TAP / 2)):
        for strip in strips:
            lo, hi = strip.y_range()
            for x, net in zip(strip.sd_x, strip.sd):
                if net == rail:
                    mcon_column(canvas, x, lo + 0.08, hi - 0.08)
                    canvas.rect("met1", x - 0.115, min(lo + 0.02, rail_y), x + 0.115, max(hi - 0.02, rail_y))

    # wide rails outside the rings
    canvas.rect("met1", n_ring[0], n_ring[1] + TAP / 2 + 0.25, n_ring[2], n_ring[1] + TAP / 2 + 0.25 - rail_width)
    canvas.rect("met1", p_ring[0], p_ring[3] - TAP / 2 - 0.25, p_ring[2], p_ring[3] - TAP / 2 - 0.25 + rail_width)

    ends = route(canvas, nmos + pmos, tracks)

    # output buses: wide met2 with a via stack on every drain column
    for net in ("gp", "gn"):
        x0, x1 = ends[net]
        y = tracks[net]
        canvas.rect("met2", x0 - 0.16, y - bus_width / 2, x1 + 0.16, y + bus_width / 2)
        columns = sorted({x for strip in nmos + pmos for pin, x, _ in strip.pins if pin == net})
        for x in columns:
            canvas.rect("met1", x - 0.13, y - bus_width / 2 + 0.03, x + 0.13, y + bus_width / 2 - 0.03)
            for dy in (-0.48, 0.48):
                canvas.box("via", x, y + dy, 0.15, 0.15)

    finish(canvas)

    # ports
    canvas.label("met1", "pvss", n_ring[0] + 1.0, n_ring[1] - 0.5)
    canvas.label("met1", "pvdd", p_ring[0] + 1.0, p_ring[3] + 0.5)
    for net in ("hi", "lo", "en", "gp", "gn"):
        canvas.label("met2", net, sum(ends[net]) / 2, tracks[net])
    return canvas


CELLS = {"pwm_comparator": pwm_comparator, "nonoverlap": nonoverlap, "seg_driver": seg_driver}


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        if name not in CELLS:
            sys.exit(f"core.py: unknown cell {name}; known: {' '.join(CELLS)}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = CELLS[name]().cell
        library.add(cell, *cell.dependencies(True))
        library.write_gds(OUT / f"{name}.gds")
        print(f"wrote build/gds/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
