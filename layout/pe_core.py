import math
import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"

# every drawn transistor: schematic instance path -> (model, W, L, fingers), W in total;
# the gain stages and the bias replica are drawn as `fingers` copies of their chains
SIZES = {
    "xsink": (NFET, 1.32, 2, 1),
    "xbias.xbe": (PFET, 1, 0.15, 2),
    "xbias.xbs": (PLVT, 8, 1, 2),
    "xbias.xbc": (PLVT, 8, 1, 2),
    "xbias.xbn": (NFET, 5.28, 2, 4),
    "xbias.xbnc": (NFET, 1.32, 2, 1),
    "xbias.xccn": (NFET, 5, 4, 1),
    "xk1low": (NFET, 0.42, 0.15, 1),
    "xscrst.xn": (NLVT, 1.26, 0.3, 1),
}
for pixel in ("xpix1", "xpix2", "xpix3", "xpix4"):
    SIZES[pixel + ".xreset"] = (PFET, 0.42, 1, 1)
    SIZES[pixel + ".xfollow"] = (NLVT, 1, 0.5, 1)
    SIZES[pixel + ".xselect"] = (PFET, 0.42, 0.15, 1)
for amplifier, scale, load_l, (input_w, input_l), (n_copies, p_copies) in (
        ("xa", 1, 1, (6, 0.6), (2, 2)), ("xk1", 2, 0.5, (4, 0.3), (1, 2)), ("xk2", 1, 1, (2, 0.3), (1, 2))):
    SIZES[amplifier + ".xpe"] = (PFET, 1 * scale, 0.15, p_copies)
    SIZES[amplifier + ".xps"] = (PLVT, 8, load_l, p_copies)
    SIZES[amplifier + ".xpc"] = (PLVT, 8, load_l, p_copies)
    SIZES[amplifier + ".xne"] = (NFET, 1 * scale, 0.15, n_copies)
    SIZES[amplifier + ".xni"] = (NFET, input_w, input_l, n_copies)
    SIZES[amplifier + ".xnc"] = (NFET, 1, 0.5, n_copies)
for switch in ("xsx", "xsaz", "xsref", "xsx1", "xsx2", "xsx3", "xsx4", "xsxc1", "xsxc2",
               "xsxc3", "xsxc4", "xsyc1", "xsyc2", "xsyc3", "xsyc4"):
    SIZES[switch + ".xn"] = (NFET, 0.42, 0.15, 1)
for switch in ("xsacq", "xsrd", "xsys", "xsy1", "xsy2", "xsy3", "xsy4"):
    SIZES[switch + ".xn"] = (NLVT, 0.42, 0.15, 1)
    SIZES[switch + ".xp"] = (PLVT, 0.42, 0.35, 1)
SIZES["xsconv.xn"] = (NLVT, 2, 0.15, 2)
SIZES["xsconv.xp"] = (PLVT, 2, 0.35, 2)

# MIM capacitors other than the array's units: instance path -> side of the square capm
MIMS = {"xbias.xcbp": 7.0, "xbias.xccp": 7.0}


# wire widths
WIDTH = {"li": 0.17, "met1": 0.2, "met2": 0.2, "met3": 0.34, "met4": 0.34}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.named = set()

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.box(layer, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))
        self.cell.shapes(self.layout.layer(*TEXTS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror=False):
        trans = db.DCplxTrans(1, 0, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def contacts(start, stop, size, space, margin):
    """Centres of as many cuts as fit between start and stop, centred."""
    room = stop - start - 2 * margin
    count = max(1, int((room - size) / (size + space) + 1e-9) + 1)
    first = math.floor((start + (stop - start - (count - 1) * (size + space)) / 2) / GRID + 1e-6) * GRID
    return [snap(first + i * (size + space)) for i in range(count)]


# cuts and their landing pads

def mcon(d, x, y):
    d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via_stack(d, x, y, bottom, top):
    """Cuts at (x, y) from bottom to top, each with its landing pads."""
    order = ["li", "met1", "met2", "met3", "met4"]
    if order.index(bottom) < 3 < order.index(top):
        d.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for lower in order[order.index(bottom):order.index(top)]:
        if lower == "li":
            d.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
            mcon(d, x, y)
            d.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        elif lower == "met1":
            d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            d.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        elif lower == "met2":
            d.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
            d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            d.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        elif lower == "met3":
            d.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            d.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


METALS = ["li", "met1", "met2", "met3", "met4"]


def path(d, net, *points, width=None):
    """Wire of net through (layer, x, y) points. Consecutive points on one layer are joined
    by a straight segment; a change of layer at one place is a via stack. The net is
    labelled where it is first drawn."""
    if net not in d.named:
        d.named.add(net)
        layer, x, y = points[0]
        d.cell.shapes(d.layout.layer(*TEXTS[layer])).insert(db.DText(net, snap(x), snap(y)))
    for (layer1, x1, y1), (layer2, x2, y2) in zip(points, points[1:]):
        if layer1 == layer2:
            half = (width or WIDTH[layer1]) / 2
            d.box(layer1, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        else:
            assert (x1, y1) == (x2, y2), (points, "via off its point")
            low, high = sorted((layer1, layer2), key=METALS.index)
            via_stack(d, x1, y1, low, high)


# devices

SD = 0.29      # contacted source or drain: licon and 0.06 to the gate and to the diffusion edge
ENDCAP = 0.13
GATE_CONTACT = 0.235   # diffusion edge to the gate licon


def contact_column(d, x, bottom, upper, metal=True):
    """A source/drain column at x over the diffusion from bottom to upper: licons on li, and
    with metal, mcons and a met1 strap over the same height."""
    rows = contacts(bottom, upper, 0.17, 0.17, 0.06)
    for cy in rows:
        d.box("licon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
    d.box("li", x - 0.085, min(rows) - 0.165, x + 0.085, max(rows) + 0.165)
    if not metal:
        return
    for cy in contacts(min(rows) - 0.085, max(rows) + 0.085, 0.17, 0.19, 0):
        mcon(d, x, cy)
    d.box("met1", x - 0.13, bottom, x + 0.13, upper)


def gate_bar(d, cuts, centre, middle):
    """A gate contact bar at height centre: licons on the poly at cuts, li over them, and
    mcons with a met1 bar that reaches at least to the via place at middle."""
    for cx in cuts:
        d.box("licon", cx - 0.085, centre - 0.085, cx + 0.085, centre + 0.085)
    d.box("li", cuts[0] - 0.165, centre - 0.085, cuts[-1] + 0.165, centre + 0.085)
    pads = contacts(cuts[0] - 0.165, cuts[-1] + 0.165, 0.17, 0.19, 0)
    for cx in pads:
        mcon(d, cx, centre)
    d.box("met1", min(pads[0] - 0.145, middle - 0.16), centre - 0.145,
          max(pads[-1] + 0.145, middle + 0.16), centre + 0.145)


def mosfet(d, x, y, model, w, l, fingers=1, gates=None, sd=SD, bare=(), reach=0):
    """Gates side by side on one diffusion whose lower left corner is (x, y).
    gates gives each gate's contact side, t or b; neighbours with the same letter share
    one contact bar, so "tt" is a two-finger device and "tb" two devices in series. The
    columns k in bare are left on li, and reach moves each bar's contact sideways along
    its poly. Returns the source/drain column centres and the centre of each contact
    bar."""
    gates = gates or "t" * fingers
    count = len(gates)
    length = sd + count * (l + sd)
    d.box("diff", x, y, x + length, y + w)
    pfet = "pfet" in model
    d.box("psdm" if pfet else "nsdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if pfet:
        d.box("nwell", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    if model.endswith("_lvt"):
        d.box("lvtn", x + sd - 0.18, y - 0.18, x + length - sd + 0.18, y + w + 0.18)

    columns = [snap(x + sd / 2 + i * (l + sd)) for i in range(count + 1)]
    for k, cx in enumerate(columns):
        contact_column(d, cx, y, y + w, k not in bare)

    starts = [x + sd + i * (l + sd) for i in range(count)]
    centres = []
    first = 0
    for i in range(1, count + 1):
        if i < count and gates[i] == gates[first]:
            continue
        up = gates[first] == "t"
        edge = y + w if up else y
        centre = snap(edge + (1 if up else -1) * (GATE_CONTACT + 0.085))
        left, right = starts[first], starts[i - 1] + l
        middle = snap((left + right) / 2 + reach)
        left, right = min(left, middle - 0.135), max(right, middle + 0.135)
        d.box("poly", left, centre - 0.165, right, centre + 0.165)
        cuts = contacts(left, right, 0.17, 0.17, 0.05) if not reach else [middle]
        d.box("npc", cuts[0] - 0.185, centre - 0.185, cuts[-1] + 0.185, centre + 0.185)
        gate_bar(d, cuts, centre, middle)
        for start in starts[first:i]:
            d.box("poly", start, y - ENDCAP if up else y + w + ENDCAP, start + l, centre)
        centres.append((middle, centre))
        first = i
    return columns, centres


def device(d, x, y, name, gates=None, sd=SD, **options):
    """The transistor `name` of SIZES with its lower left diffusion corner at (x, y)."""
    model, w, l, fingers = SIZES[name]
    return mosfet(d, x, y, model, w / fingers, l, fingers, gates, sd, **options)


def stack(d, x, y, names, gates):
    """Transistors of equal W, L and model in series on one diffusion."""
    model, w, l, fingers = SIZES[names[0]]
    assert all(SIZES[name] == (model, w, l, 1) for name in names), names
    return mosfet(d, x, y, model, w, l, len(names), gates)


STEP = 0.36    # a shared column where W changes: 0.25 of diffusion beyond the wider gate
MIXED = 0.6    # a shared column between an lvt and a standard gate, 0.415 or more apart


def chain_spaces(names, wide=None):
    """Widths of a chain's source/drain columns; column k lies between gate k - 1 and gate k.
    wide gives some columns a larger width, {k: width}."""
    sizes = [SIZES[name] for name in names]
    widths = [size[1] / size[3] for size in sizes]
    lvt = [size[0].endswith("_lvt") for size in sizes]
    spaces = [SD] + [MIXED if lvt[k - 1] != lvt[k] else SD if widths[k - 1] == widths[k] else STEP
                     for k in range(1, len(sizes))] + [SD]
    for k, width in (wide or {}).items():
        assert width >= spaces[k], (names, k)
        spaces[k] = width
    return spaces


def chain_columns(names, wide=None):
    """Offsets of a chain's column centres from its left end."""
    spaces, x, centres = chain_spaces(names, wide), 0.0, []
    for k, name in enumerate(names):
        centres.append(x + spaces[k] / 2 if k else SD / 2)
        x += spaces[k] + SIZES[name][2]
    return centres + [x + SD / 2]


def chain(d, x, y, names, top=False, wide=None, far=(), bare=()):
    """Transistors of SIZES in series on one diffusion, each one finger of its own W and L;
    neighbours share a source/drain column, where the diffusion steps. The diffusions line
    up at y along their bottom, or their top, and every gate is contacted on that flat
    side, clear of the steps, except the gates k in far, contacted beyond their own
    diffusion, which no neighbour may overtop. The columns k in bare are left on li.
    Returns the column centres and each gate contact's centre."""
    sizes = [SIZES[name] for name in names]
    pfet = "pfet" in sizes[0][0]
    assert all(("pfet" in size[0]) == pfet for size in sizes), names
    widths = [size[1] / size[3] for size in sizes]
    lvt = [size[0].endswith("_lvt") for size in sizes]
    count = len(sizes)

    def span(w):
        return (y - w, y) if top else (y, y + w)

    spaces = chain_spaces(names, wide)
    gates, edge = [], x
    for k, (model, w, l, fingers) in enumerate(sizes):
        edge += spaces[k]
        gates.append(edge)
        edge += l
    end = edge + SD
    columns = [snap(x + SD / 2)] + [snap(gates[k] - spaces[k] / 2) for k in range(1, count)] + [snap(end - SD / 2)]

    # diffusion of each device reaches into its columns: all the way at the ends and where
    # W is equal, 0.25 beyond the gate where the neighbour is narrower
    for k, (model, l) in enumerate((size[0], size[2]) for size in sizes):
        w = widths[k]
        left = x if k == 0 else (gates[k] - 0.25 if widths[k - 1] < w else gates[k - 1] + sizes[k - 1][2])
        right = end if k == count - 1 else (gates[k] + l + 0.25 if widths[k + 1] < w else gates[k + 1])
        d.box("diff", left, *span(w)[:1], right, span(w)[1])

    bars, near_cuts = [], []
    near = snap(y + (1 if top else -1) * (GATE_CONTACT + 0.085))
    for k, (model, l) in enumerate((size[0], size[2]) for size in sizes):
        bottom, upper = span(widths[k])
        middle = snap(gates[k] + l / 2)
        pad_left, pad_right = min(gates[k], middle - 0.135), max(gates[k] + l, middle + 0.135)
        centre = near
        if k in far:
            assert all(widths[j] <= widths[k] for j in (k - 1, k + 1) if 0 <= j < count), names
            centre = snap(bottom - GATE_CONTACT - 0.085 if top else upper + GATE_CONTACT + 0.085)
            d.box("npc", pad_left - 0.1, centre - 0.185, pad_right + 0.1, centre + 0.185)
        d.box("poly", pad_left, centre - 0.165, pad_right, centre + 0.165)
        stem = (bottom - ENDCAP) if top != (k in far) else (upper + ENDCAP)
        d.box("poly", gates[k], stem, gates[k] + l, centre)
        cuts = contacts(pad_left, pad_right, 0.17, 0.17, 0.05)
        gate_bar(d, cuts, centre, middle)
        bars.append((middle, centre))
        if k not in far:
            near_cuts += cuts
    # one npc along the near bars, 0.1 beyond each gate and each licon (licon.15): the pad
    # of a gate under 0.27 long is wider than its poly
    if near_cuts:
        d.box("npc", min(gates[0] - 0.1, near_cuts[0] - 0.185), near - 0.185,
              max(gates[-1] + sizes[-1][2] + 0.1, near_cuts[-1] + 0.185), near + 0.185)

    for k, cx in enumerate(columns):
        bottom, upper = span(min(widths[max(k - 1, 0)], widths[min(k, count - 1)]))
        contact_column(d, cx, bottom, upper, k not in bare)

    bottom, upper = span(max(widths))
    d.box("psdm" if pfet else "nsdm", x - 0.125, bottom - 0.125, end + 0.125, upper + 0.125)
    if pfet:
        d.box("nwell", x - 0.18, bottom - 0.18, end + 0.18, upper + 0.18)
    if any(lvt):
        first, last = lvt.index(True), count - 1 - lvt[::-1].index(True)
        assert all(lvt[first:last + 1]), names
        low, high = span(max(widths[first:last + 1]))
        d.box("lvtn", gates[first] - 0.18, low - 0.18, gates[last] + sizes[last][2] + 0.18, high + 0.18)
    return columns, bars


def tap(d, x1, y1, x2, y2, kind):
    """A contacted substrate (ptap) or well (ntap) tap with li and met1 over it."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "ptap" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "ntap":
        d.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    xs = contacts(x1, x2, 0.17, 0.17, 0.12 if x2 - x1 > y2 - y1 else 0.06)
    ys = contacts(y1, y2, 0.17, 0.17, 0.12 if y2 - y1 >= x2 - x1 else 0.06)
    for cx in xs:
        for cy in ys:
            d.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    d.box("li", x1, y1, x2, y2)
    for cx in contacts(x1, x2, 0.17, 0.19, 0.03):
        for cy in contacts(y1, y2, 0.17, 0.19, 0.03):
            mcon(d, cx, cy)
    d.box("met1", x1, y1, x2, y2)


MIM = 9.85
MIM_PLATE = 0.45   # met3 beyond capm, room for a via2 row in the bottom plate
PLATE_VIA = 0.25   # capm edge to the centre of a bottom-plate via2


def mim_unit(d, x, y, side=MIM):
    """One square cap_mim_m3_1 with its capm at (x, y). Top plate on met4."""
    d.box("capm", x, y, x + side, y + side)
    d.box("met3", x - MIM_PLATE, y - MIM_PLATE, x + side + MIM_PLATE, y + side + MIM_PLATE)
    cuts = contacts(x, x + side, 0.2, 0.2, 0.14)
    for cx in cuts:
        for cy in contacts(y, y + side, 0.2, 0.2, 0.14):
            d.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    d.box("met4", x + 0.075, y + 0.075, x + side - 0.075, y + side - 0.075)


RES_WIDTH = 0.35
RES_PITCH = 0.83
RES_HEAD = 2.08    # slotted contact end of a precision poly resistor


def poly_resistor(d, x, y, segments, length):
    """res_high_po of width RES_WIDTH in straight segments of body length `length`, their
    lower body ends at y, the first at x. Adjacent segments are joined on li, alternately at
    the top and bottom, so the segments are in series. Returns the centres of the two ends."""
    top = y + length
    for i in range(segments):
        left = x + i * RES_PITCH
        centre = left + RES_WIDTH / 2
        d.box("poly", left, y - RES_HEAD, left + RES_WIDTH, top + RES_HEAD)
        d.box("polyres", left, y, left + RES_WIDTH, top)
        for start, stop in ((top, top + 2.0), (y - 2.0, y)):
            d.box("licon", centre - 0.095, start, centre + 0.095, stop)
            d.box("li", left, start - 0.08, left + RES_WIDTH, stop + 0.08)
            for cy in contacts(start, stop, 0.17, 0.19, 0.0):
                mcon(d, centre, cy)
            d.box("met1", centre - 0.125, start - 0.055, centre + 0.125, stop + 0.05)
    right = x + (segments - 1) * RES_PITCH + RES_WIDTH
    d.box("psdm", x - 0.11, y - RES_HEAD - 0.11, right + 0.11, top + RES_HEAD + 0.11)
    d.box("npc", x - 0.095, y - RES_HEAD - 0.095, right + 0.095, top + RES_HEAD + 0.095)
    d.box("rpm", x - 0.46, y - RES_HEAD - 0.2, right + 0.46, top + RES_HEAD + 0.2)
    for i in range(segments - 1):
        left = x + i * RES_PITCH
        row = top + 1.0 if i % 2 == 0 else y - 1.0
        d.box("li", left, row - 0.3, left + RES_PITCH + RES_WIDTH, row + 0.3)
    first = (x + RES_WIDTH / 2, y - 1.0)
    last = (right - RES_WIDTH / 2, top + 1.0 if segments % 2 else y - 1.0)
    return first, last


# capacitor array

CAP_GAP = 2.6
CAP_PITCH = MIM + CAP_GAP
RING = 1.0         # met3 frame on VSS around the array
RING_GAP = CAP_GAP - MIM_PLATE   # capm to the frame, as capm to a neighbour's bottom plate
CAP_ORIGIN = RING + RING_GAP
ARRAY = 2 * CAP_ORIGIN + 3 * MIM + 2 * CAP_GAP


def capm_origin(row, column):
    return CAP_ORIGIN + column * CAP_PITCH, CAP_ORIGIN + row * CAP_PITCH


def capacitors(d):
    """The 3 x 3 array: C in the centre, C_S1 above it, C_S2 right, C_S3 below, C_S4 left,
    dummies in the corners. Every unit sees a neighbour's bottom plate or the frame at
    the same distance on all four sides. Returns where each plate's wire leaves the
    array's top edge: {net: (layer, x)}."""
    for x1, y1, x2, y2 in ((0, 0, ARRAY, RING), (0, ARRAY - RING, ARRAY, ARRAY),
                           (0, 0, RING, ARRAY), (ARRAY - RING, 0, ARRAY, ARRAY)):
        d.box("met3", x1, y1, x2, y2)
    for row in range(3):
        for column in range(3):
            mim_unit(d, *capm_origin(row, column))

    # dummies: both plates on the frame
    for row, column in ((0, 0), (0, 2), (2, 0), (2, 2)):
        x, y = capm_origin(row, column)
        outer_x = 0 if column == 0 else ARRAY
        side = -1 if column == 0 else 1
        edge = x - MIM_PLATE if column == 0 else x + MIM + MIM_PLATE
        d.box("met3", outer_x, y + 1, edge, y + 3)
        tab = x + 0.075 if column == 0 else x + MIM - 0.075
        d.box("met4", tab, y + 6, outer_x - side * RING / 2 + 0.3 * side, y + 8)
        for cy in (y + 6.5, y + 7.5):
            d.box("via3", outer_x - side * RING / 2 - 0.1, cy - 0.1, outer_x - side * RING / 2 + 0.1, cy + 0.1)

    # Every plate that holds a level (X1..X4) is kept away from the nets that move while it
    # holds (Z, plate, RAMP): a coupling of 0.6 fF to such a net moves that pixel's level by
    # about 1 mV. C_S1 goes straight up. C_S2, C_S3 and C_S4 leave through the outer gaps,
    # next only to dummies, the frame and their own plates: B(i) on met2 in the gap, X(i) on
    # met4 over the frame to a via outside it, where met3 is far enough from every capm.
    exits = {}
    top = ARRAY + 0.5

    # C_S1 straight up
    x, y = capm_origin(2, 1)
    exits["X1"] = ("met4", x + 3.0)
    exits["B1"] = ("met2", x + 6.0)
    path(d, "X1", ("met4", x + 3.0, y + MIM - 1), ("met4", x + 3.0, top), width=0.4)
    path(d, "B1", ("met3", x + 6.0, y + MIM + PLATE_VIA), ("met2", x + 6.0, y + MIM + PLATE_VIA), ("met2", x + 6.0, top))

    # left: B4 in the outer gap, X3 and X4 outside the frame
    gap = RING + RING_GAP / 2 - MIM_PLATE / 2
    lanes = {"B4": gap + 0.35, "X3": -1.05, "X4": -0.6}
    x, y = capm_origin(1, 0)
    path(d, "X4", ("met4", x + 1, y + 7), ("met4", lanes["X4"], y + 7), ("met2", lanes["X4"], y + 7),
         ("met2", lanes["X4"], top))
    path(d, "B4", ("met3", x - PLATE_VIA, y + 6), ("met2", x - PLATE_VIA, y + 6),
         ("met2", lanes["B4"], y + 6), ("met2", lanes["B4"], top))
    # C_S3 out of its lower edge and along the bottom gap
    x, y = capm_origin(0, 1)
    path(d, "X3", ("met4", x + 1.5, y + 1), ("met4", x + 1.5, gap), ("met4", lanes["X3"], gap),
         ("met2", lanes["X3"], gap), ("met2", lanes["X3"], top))
    # B3 the other way, under the frame and up the right outer gap, clear of X3
    lanes["B3"] = ARRAY - gap + 0.5
    path(d, "B3", ("met3", x + 2.5, y - PLATE_VIA), ("met2", x + 2.5, y - PLATE_VIA), ("met2", x + 2.5, RING / 2),
         ("met2", lanes["B3"], RING / 2), ("met2", lanes["B3"], top))

    # right: C_S2 out of its right edge, B2 (and B3) in the outer gap, X2 outside the frame
    lanes.update({"B2": ARRAY - gap, "X2": ARRAY + 0.55})
    x, y = capm_origin(1, 2)
    path(d, "X2", ("met4", x + MIM - 1, y + 7), ("met4", lanes["X2"], y + 7), ("met4", lanes["X2"], y + 9.9),
         ("met2", lanes["X2"], y + 9.9), ("met2", lanes["X2"], top))
    path(d, "B2", ("met3", x + MIM + PLATE_VIA, y + 6), ("met2", x + MIM + PLATE_VIA, y + 6),
         ("met2", lanes["B2"], y + 6), ("met2", lanes["B2"], top))
    for net in ("B2", "X2", "B3", "X3", "B4", "X4"):
        exits[net] = ("met2", lanes[net])
    # met2 under each side of the frame between the B lanes inside and the X lanes outside,
    # so that no pair couples more than its own unit does
    for shield_x in (RING / 2, ARRAY - RING / 2):
        path(d, "VSS", ("met2", shield_x, 2.0), ("met2", shield_x, ARRAY - RING / 2), ("met3", shield_x, ARRAY - RING / 2))

    # C up the gap on its right, shielded from C_S1 above it and from C_S2 beside it
    right_gap = CAP_ORIGIN + CAP_PITCH + MIM
    lane = right_gap + 1.3
    x, y = capm_origin(1, 1)
    path(d, "Z", ("met4", x + MIM - 1, y + 7), ("met4", lane, y + 7), ("met4", lane, top), width=0.4)
    path(d, "plate", ("met3", x + MIM + PLATE_VIA, y + 6), ("met2", x + MIM + PLATE_VIA, y + 6),
         ("met2", lane, y + 6), ("met2", lane, top))
    exits["Z"] = ("met4", lane)
    exits["plate"] = ("met2", lane)
    frame = ARRAY - RING / 2
    for shield_x, start in ((right_gap + 0.55, capm_origin(2, 1)[1] - 0.5), (right_gap + 2.05, y - 0.5)):
        path(d, "VSS", ("met4", shield_x, start), ("met4", shield_x, frame), ("met3", shield_x, frame), width=0.4)
    return exits


# switch row: heights above the centre of its VSS rail

N_BOTTOM = 0.9
NWELL_BOTTOM = 2.24
P_TOP = 3.42
VDD_RAIL = 4.4


class Pins:
    """Points where nets leave the devices: drops go down on met2, lines go up on met2."""

    def __init__(self):
        self.drops = {}
        self.lines = {}

    def drop(self, net, x, y):
        self.drops.setdefault(net, []).append((snap(x), snap(y)))

    def column(self, d, net, x, y):
        """A source/drain column's via to met2, whose line goes down."""
        via_stack(d, x, y, "met1", "met2")
        self.drop(net, x, y)

    def line(self, net, x, y):
        self.lines.setdefault(net, []).append((snap(x), snap(y)))


def switch_row(d, x1, x2, y0):
    """Rails, taps, well and implants of the switch row from x1 to x2: the VSS rail on its
    substrate tap at y0, the VDD rail on its well tap at y0 + VDD_RAIL."""
    tap(d, x1, y0 - 0.145, x2, y0 + 0.145, "ptap")
    d.box("met1", x1, y0 - 0.24, x2, y0 + 0.24)
    tap(d, x1, y0 + VDD_RAIL - 0.145, x2, y0 + VDD_RAIL + 0.145, "ntap")
    d.box("met1", x1, y0 + VDD_RAIL - 0.24, x2, y0 + VDD_RAIL + 0.24)
    d.box("nwell", x1 - 0.18, y0 + NWELL_BOTTOM, x2 + 0.18, y0 + VDD_RAIL + 0.325)
    d.box("nsdm", x1, y0 + N_BOTTOM - 0.125, x2, y0 + NWELL_BOTTOM - 0.2)
    d.box("psdm", x1, y0 + NWELL_BOTTOM + 0.05, x2, y0 + P_TOP + 0.125)


def lane(d, pins, net, bar, x):
    """Take a gate contact bar out sideways on met1 to a line that leaves upwards at x."""
    bx, by = bar
    d.box("met1", min(bx, x) - 0.1, by - 0.145, max(bx, x) + 0.1, by + 0.145)
    via_stack(d, x, by, "met1", "met2")
    pins.line(net, x, by)


def tgate(d, pins, x, y0, name, a, b, g, gb, places):
    """Transmission gate: nlvt below with its gate contact underneath, plvt above with its
    gate contact on top, each taken to the place of its line in places. The nfet's wider
    source/drain columns put its columns over the pfet's, so each pair is joined straight.
    Returns the right edge."""
    nmodel, nw, nl, fingers = SIZES[name + ".xn"]
    pmodel, pw, pl, pfingers = SIZES[name + ".xp"]
    nsd = pl + SD - nl
    ncols, nbars = device(d, x, y0 + N_BOTTOM, name + ".xn", "b" * fingers, sd=nsd)
    offset = (nsd - SD) / 2
    ptop = y0 + P_TOP
    pcols, pbars = device(d, x + offset, ptop - pw / pfingers, name + ".xp", "t" * pfingers)
    ntop = y0 + N_BOTTOM + nw / fingers
    for nx, px in zip(ncols, pcols):
        assert abs(nx - px) < 1e-6
        d.box("met1", nx - 0.13, ntop - 0.1, nx + 0.13, ptop - pw / pfingers + 0.1)
        pins.column(d, a if ncols.index(nx) % 2 == 0 else b, nx, y0 + N_BOTTOM + nw / fingers / 2)
    d.box("lvtn", min(x + nsd, pcols[0] + SD / 2) - 0.18, y0 + N_BOTTOM - 0.18,
          max(ncols[-1] - nsd / 2, pcols[-1] - SD / 2) + 0.18, ptop + 0.18)
    right = ncols[-1] + nsd / 2
    lane(d, pins, g, nbars[0], places[g])
    lane(d, pins, gb, pbars[0], places[gb])
    return right


def state_switches(d, pins, x, y0, i, places):
    """The four switches of C_S(i) from x. xsx(i), xsxc(i) and xsyc(i) share one diffusion
    (X | wx | X(i) | clear | VREF | clear | B(i)); the tgate xsy(i) follows."""
    cols, bars = stack(d, x, y0 + N_BOTTOM, [f"xsx{i}.xn", f"xsxc{i}.xn", f"xsyc{i}.xn"], "tbb")
    middle = y0 + N_BOTTOM + 0.21
    for net, cx in zip(("X", f"X{i}", "VREF"), cols):
        pins.column(d, net, cx, middle)
    lane(d, pins, f"wx{i}", bars[0], places[f"wx{i}"])
    lane(d, pins, f"clear{i}", bars[1], places[f"clear{i}"])
    gate_x = cols[-1] + 0.145 + 0.27
    tgate(d, pins, gate_x, y0, f"xsy{i}", f"B{i}", "YS", f"wy{i}", f"wyb{i}", places)
    first = gate_x + (SIZES[f"xsy{i}.xp"][2] + SD - SIZES[f"xsy{i}.xn"][2]) / 2
    d.box("met1", cols[-1], middle - 0.1, first, middle + 0.1)


def plate_switches(d, pins, x, y0, places):
    """xsacq, xsrd and xsconv, C's bottom plate to COL, Y and RAMP, each from its x."""
    tgate(d, pins, x[0], y0, "xsacq", "plate", "COL", "acqon", "acqoff", places)
    tgate(d, pins, x[1], y0, "xsrd", "plate", "Y", "rdon", "rdoff", places)
    tgate(d, pins, x[2], y0, "xsconv", "plate", "RAMP", "convon", "convoff", places)


def sampling_switches(d, pins, x, y0, places):
    """xsx and xsaz share X: Z | acqon | X | azon | Y."""
    cols, bars = stack(d, x, y0 + N_BOTTOM, ["xsx.xn", "xsaz.xn"], "tb")
    for net, cx in zip(("Z", "X", "Y"), cols):
        pins.column(d, net, cx, y0 + N_BOTTOM + 0.21)
    lane(d, pins, "acqon", bars[0], bars[0][0])
    lane(d, pins, "azon", bars[1], places["azon"])


def reference_switches(d, pins, x, y0, places):
    """xsref (YS to VREF) from x[0] and the tgate xsys (YS to Y) from x[1]."""
    cols, bars = device(d, x[0], y0 + N_BOTTOM, "xsref.xn", "t")
    pins.column(d, "VREF", cols[0], y0 + N_BOTTOM + 0.21)
    pins.column(d, "YS", cols[1], y0 + N_BOTTOM + 0.21)
    lane(d, pins, "refon", bars[0], places["refon"])
    tgate(d, pins, x[1], y0, "xsys", "YS", "Y", "yson", "ysoff", places)


# amplifier row: heights above the centre of its VSS rail

AMP_N = 0.9
AMP_P = 9.8
AMP_VDD = 10.7
PAIR_GAP = 0.6     # between mirrored pairs on one side of a stage


def spot(low, high, taken):
    """The place on a contact bar from low to high farthest from the lines at x in taken."""
    marks = sorted(taken)
    candidates = [low, high] + [min(max((a + b) / 2, low), high) for a, b in zip(marks, marks[1:])]
    return snap(max(candidates, key=lambda x: min([abs(x - t) for t in taken] + [9])))


def copies(d, x, y, names, top=False, bare=()):
    """The chain `names` drawn as many times as its devices have fingers, from x: once, or
    in pairs mirrored about their last column, the pairs PAIR_GAP apart. The pairs' inner
    nodes are strapped on met1 on the side away from the gate contacts, the outer node
    (column 1) in one strap over every pair and the inner one (column 2) in one strap a
    pair, joined from pair to pair on li under the outer node's met1. The columns k in
    bare are left on li. Returns each drawn chain's column centres and gate contact
    centres."""
    count = SIZES[names[0]][3]
    assert all(SIZES[name][3] == count for name in names), names
    if count == 1:
        cols, bars = chain(d, x, y, names, top, bare=bare)
        return [cols], [bars]
    assert count % 2 == 0, names
    pair = names + names[::-1]
    length = chain_columns(pair)[-1] + SD / 2
    pieces, gate_bars = [], []
    for k in range(count // 2):
        cols, bars = chain(d, x + k * (length + PAIR_GAP), y, pair, top, bare=bare)
        pieces.append(cols)
        gate_bars.append(bars)

    height = max(SIZES[name][1] / count for name in names)
    away = -1 if top else 1
    edge = y + away * height
    outer, inner = edge + away * 0.75, edge + away * 0.35
    for cols in pieces:
        for k, level in ((1, outer), (5, outer), (2, inner), (4, inner)):
            d.box("met1", cols[k] - 0.13, y, cols[k] + 0.13, level + away * 0.1)
        d.box("met1", cols[2] - 0.13, inner - 0.1, cols[4] + 0.13, inner + 0.1)
    d.box("met1", pieces[0][1] - 0.13, outer - 0.1, pieces[-1][5] + 0.13, outer + 0.1)
    for left, right in zip(pieces, pieces[1:]):
        d.box("li", left[4] - 0.165, inner - 0.085, right[2] + 0.165, inner + 0.085)
        for cx in (left[4], right[2]):
            mcon(d, cx, inner)
            d.box("met1", cx - 0.145, inner - 0.145, cx + 0.145, inner + 0.145)
    return pieces, gate_bars


def supply_ends(d, pieces, count, level, rail):
    """Each drawn chain's supply columns (its first, and its last where pairs are mirrored)
    out on met1 at level and round the end gate contacts to the rail."""
    for cols in pieces:
        ends = [(cols[0], cols[0] - SD / 2 - 0.3)]
        if count > 1:
            ends.append((cols[-1], cols[-1] + SD / 2 + 0.3))
        for cx, side in ends:
            d.box("met1", min(side, cx) - 0.1, level - 0.1, max(side, cx) + 0.1, level + 0.1)
            d.box("met1", side - 0.1, min(level, rail), side + 0.1, max(level, rail))


def drop_spot(d, bars, cells, k, taken):
    """Where the line from gate contact k of a chain goes down: anywhere on the gate, or
    on met1 out towards a short neighbour, whose contact takes no more than its own via."""
    bx, by = bars[k]
    l = SIZES[cells[k]][2]
    low, high = bx - l / 2 + 0.13, bx + l / 2 - 0.13
    if k > 0 and SIZES[cells[k - 1]][2] < 0.27:
        low = bars[k - 1][0] + 0.45
    if k + 1 < len(bars) and SIZES[cells[k + 1]][2] < 0.27:
        high = bars[k + 1][0] - 0.45
    vx = spot(low, high, taken)
    assert min(abs(vx - t) for t in taken) > 0.37, (cells[k], vx)
    d.box("met1", min(bx, vx) - 0.13, by - 0.145, max(bx, vx) + 0.13, by + 0.145)
    return vx


def load_lines(d, pins, bars, cells, nets, taken):
    """The enable lines up and the bias lines down from the gate contacts of a stage's
    pfet chains, the bias lines clear of the lines at x in taken."""
    for k, ((bx, by), cell) in enumerate(zip(bars, cells)):
        pin = {"xpe": "ENB", "xps": "VBP", "xpc": "VCP"}[cell.split(".")[-1]]
        if pin == "ENB":
            via_stack(d, bx, by, "met1", "met2")
            pins.line(nets[pin], bx, by)
            continue
        vx = drop_spot(d, bars, cells, k, taken)
        via_stack(d, vx, by, "met1", "met2")
        pins.drop(nets[pin], vx, by)
        taken.append(vx)


def dcinv(d, pins, x, y0, name, nets, avoid=()):
    """Double-cascode inverter `name` (dcinv) with its left edge at x: the nfet chain
    VSS | ne | ni | nc | OUT on the row's n side and VDD | pe | ps | pc | OUT on its p side,
    each drawn as mirrored pairs of SIZES' fingers, placed so that the OUT columns line up.
    Pins leave on met2: the enables, the input and the output upwards, the bias lines
    downwards, clear of the lines at x in avoid. Returns the right edge."""
    n_names = [name + ".xne", name + ".xni", name + ".xnc"]
    p_names = [name + ".xpe", name + ".xps", name + ".xpc"]
    n_count, p_count = SIZES[n_names[0]][3], SIZES[p_names[0]][3]
    assert n_count == p_count == 2, name
    n_cells, p_cells = n_names + n_names[::-1], p_names + p_names[::-1]

    out_index = 3
    n_cols = chain_columns(n_cells)
    p_cols = chain_columns(p_cells)
    px = x + 0.6 + max(0, n_cols[out_index] - p_cols[out_index])
    nx = px + p_cols[out_index] - n_cols[out_index]
    n_pieces, n_bars = copies(d, nx, y0 + AMP_N, n_names)
    p_pieces, p_bars = copies(d, px, y0 + AMP_P, p_names, top=True)
    out = n_pieces[0][out_index]
    assert abs(out - p_pieces[0][out_index]) < 1e-6
    supply_ends(d, n_pieces, n_count, y0 + AMP_N + 0.21, y0)
    supply_ends(d, p_pieces, p_count, y0 + AMP_P - 0.21, y0 + AMP_VDD)

    # output: both OUT columns on one met2 line
    n_out = y0 + AMP_N + min(SIZES[name][1] / n_count for name in n_names[1:]) / 2
    p_out = y0 + AMP_P - min(SIZES[name][1] / p_count for name in p_names[1:]) / 2
    via_stack(d, out, n_out, "met1", "met2")
    via_stack(d, out, p_out, "met1", "met2")
    d.box("met2", out - 0.1, n_out, out + 0.1, p_out)
    pins.line(nets["OUT"], out, p_out)

    # gate lines
    for (bx, by), cell in zip(n_bars[0], n_cells):
        pin = {"xne": "EN", "xni": "IN", "xnc": "VCN"}[cell.split(".")[-1]]
        via_stack(d, bx, by, "met1", "met2")
        (pins.drop if pin == "VCN" else pins.line)(nets[pin], bx, by)
    taken = [bx for bx, _ in n_bars[0]] + [out] + list(avoid)
    load_lines(d, pins, p_bars[0], p_cells, nets, taken)
    return max(n_pieces[-1][-1], p_pieces[-1][-1]) + SD / 2 + 0.9


# comparator: offsets from the k1out column, heights above the row's VSS rail

# wider n1 and n2 columns put the Z and k2out lines clear of the loads' contacts, and the
# shared VSS column gets room for its li to the rail between two gate contacts
K1_SPACES = {1: 0.655, 2: 0.79, 4: 0.7}
SWITCH_Y = 2.45      # xscrst over K1's output column
K2_OUT_RUN = 2.4     # k2out over to K2's loads
BELOW = -0.7         # enkoff and COMP under the VSS rail
VBP_RUN = 9.4        # VBP under VCP over K1's loads
LEFT = {"VBP": -3.1, "crston": -3.55, "enkoff": -4.0}
RIGHT = {"VCP": 3.25, "COMP": 3.75, "loads": 4.3}


def comparator(d, pins, x, y0, avoid):
    """K1, xk1low, xscrst and K2 from x, arranged to keep k1out short and alone. One nfet
    diffusion carries VSS | K1 | k1out | xk1low | VSS | K2 | k2out, K1's loads sit over
    its output column, and xscrst (Z | crston | k1out) sits on that column between them,
    so that k1out is one li line up the column with one li branch to K2's input,
    contacted above it. No other line runs along k1out: K1's gate lines rise left of the
    column with VDD nearest, the load bias lines leave over the top, and the enkoff, COMP
    and crston lines go round through the gaps beside the stage. K2's loads follow right
    of the gap. Returns the right edge."""
    out = snap(x - LEFT["enkoff"] + 0.3)
    cells = ["xk1.xne", "xk1.xni", "xk1.xnc", "xk1low", "xk2.xne", "xk2.xni", "xk2.xnc"]
    nx = out - chain_columns(cells, K1_SPACES)[3]
    cols, bars = chain(d, nx, y0 + AMP_N, cells, wide=K1_SPACES, far=(5,), bare=(3,))
    assert abs(cols[3] - out) < 1e-6
    supply_ends(d, [cols], 1, y0 + AMP_N + 0.21, y0)
    d.box("li", cols[4] - 0.085, y0, cols[4] + 0.085, y0 + AMP_N + 0.2)   # shared VSS column
    for (bx, by), cell in zip(bars, cells):
        if cell not in ("xk1.xnc", "xk2.xni"):
            via_stack(d, bx, by, "met1", "met2")
    (ne, _), (ni, _), (nc, low), (xk1low, _), (k2_ne, _), (k2_ni, run), (k2_nc, _) = bars

    # K1's gate lines, the cascode's VDD nearest the output column
    pins.line("k2out", ne, low)
    pins.line("Z", ni, low)
    vdd = nc - 0.12
    d.box("met1", vdd - 0.13, low - 0.145, nc, low + 0.145)
    via_stack(d, vdd, low, "met1", "met2")
    pins.line("VDD", vdd, low)

    # xk1low's enkoff and K2's COMP under the rail to the gaps
    for net, bx, side in (("enkoff", xk1low, out + LEFT["enkoff"]), ("COMP", k2_ne, out + RIGHT["COMP"])):
        path(d, net, ("met2", bx, low), ("met2", bx, y0 + BELOW), ("met3", bx, y0 + BELOW),
             ("met3", side, y0 + BELOW), ("met2", side, y0 + BELOW))
        pins.line(net, side, y0 + BELOW)
    pins.drop("VCN", k2_nc, low)

    # xscrst on the output column: Z left to K1's input line, crston left to the gap, its
    # contact moved off the column
    (z, column), ((gate, top),) = device(d, out - SD / 2 - SD - SIZES["xscrst.xn"][2], y0 + SWITCH_Y, "xscrst.xn", "t",
                                         bare=(1,), reach=-0.255)
    assert abs(column - out) < 1e-6
    middle = y0 + SWITCH_Y + SIZES["xscrst.xn"][1] / 2
    path(d, "Z", ("met1", z, middle), ("met1", ni, middle), ("met2", ni, middle))
    lane(d, pins, "crston", (gate, top), out + LEFT["crston"])

    # k1out on li alone, which couples less than metal; its few hundred ohms are nothing
    # beside K1's output resistance
    p_low = y0 + AMP_P - SIZES["xk1.xpc"][1] / SIZES["xk1.xpc"][3] + 0.2
    d.box("li", out - 0.085, y0 + AMP_N, out + 0.085, p_low)
    d.box("li", out, run - 0.085, k2_ni, run + 0.085)

    # K1's loads over the column
    names = ["xk1.xpe", "xk1.xps", "xk1.xpc"]
    pair = names + names[::-1]
    pieces, load_bars = copies(d, out - chain_columns(pair)[3], y0 + AMP_P, names, top=True, bare=(3,))
    assert abs(pieces[0][3] - out) < 1e-6
    supply_ends(d, pieces, 2, y0 + AMP_P - 0.21, y0 + AMP_VDD)

    # load bias over the top: VCP on met3 to the right gap, VBP on met3 below it to the left
    (pe, by), (ps, _), (pc, _), (pc2, _), (ps2, _), (pe2, _) = load_bars[0]
    for bx in (pe, pe2):
        via_stack(d, bx, by, "met1", "met2")
        pins.line("enkoff", bx, by)
    d.box("met1", pc, by - 0.145, pc2, by + 0.145)
    path(d, "VCP", ("met1", pc2, by), ("met3", pc2, by), ("met3", out + RIGHT["VCP"], by),
         ("met2", out + RIGHT["VCP"], by))
    pins.drop("VCP", out + RIGHT["VCP"], by)
    for bx in (ps, ps2):
        path(d, "VBP", ("met1", bx, by), ("met2", bx, by), ("met2", bx, y0 + VBP_RUN), ("met3", bx, y0 + VBP_RUN))
    path(d, "VBP", ("met3", ps2, y0 + VBP_RUN), ("met3", out + LEFT["VBP"], y0 + VBP_RUN),
         ("met2", out + LEFT["VBP"], y0 + VBP_RUN))
    pins.drop("VBP", out + LEFT["VBP"], y0 + VBP_RUN)

    # K2's loads right of the gap, k2out over to them below K2's input run
    names = ["xk2.xpe", "xk2.xps", "xk2.xpc"]
    pair = names + names[::-1]
    pieces, load_bars = copies(d, out + RIGHT["loads"], y0 + AMP_P, names, top=True)
    supply_ends(d, pieces, 2, y0 + AMP_P - 0.21, y0 + AMP_VDD)
    k2 = pieces[0][3]
    p_out = y0 + AMP_P - SIZES["xk2.xpc"][1] / SIZES["xk2.xpc"][3] / 2
    k2out = cols[-1]
    d.box("met1", k2out - 0.13, y0 + AMP_N + SIZES["xk2.xnc"][1], k2out + 0.13, y0 + K2_OUT_RUN + 0.1)
    path(d, "k2out", ("met1", k2out, y0 + K2_OUT_RUN), ("met1", k2, y0 + K2_OUT_RUN), ("met2", k2, y0 + K2_OUT_RUN),
         ("met2", k2, p_out), ("met1", k2, p_out))
    pins.line("k2out", k2, p_out)
    load_lines(d, pins, load_bars[0], pair, dict(ENB="latched", VBP="VBP", VCP="VCP"), [k2] + list(avoid))
    return pieces[-1][-1] + SD / 2 + 0.9


def amplifier_row(d, pins, x, y0, avoid):
    """A, the comparator and the load bias replica, on one pair of rails. The bias lines
    down from the row keep clear of the lines that rise past them at x in avoid. Returns
    the right edge, and the x from which no line leaves the row upwards."""
    start = x
    x = dcinv(d, pins, x, y0, "xa", dict(IN="X", OUT="Y", EN="enaon", ENB="enaoff",
                                         VBP="VBP", VCP="VCP", VCN="VCN"), avoid=avoid)
    x = comparator(d, pins, x, y0, avoid)

    quiet = x

    # load bias replica: VDD | xbe | bp1 | xbs | bp2 | xbc | VBP, mirrored
    names = ["xbias.xbe", "xbias.xbs", "xbias.xbc"]
    pieces, bars = copies(d, x + 0.6, y0 + AMP_P, names, top=True)
    supply_ends(d, pieces, SIZES[names[0]][3], y0 + AMP_P - 0.21, y0 + AMP_VDD)
    vbp = pieces[0][3]
    level = y0 + AMP_P - SIZES["xbias.xbc"][1] / SIZES["xbias.xbc"][3] / 2
    via_stack(d, vbp, level, "met1", "met2")
    pins.drop("VBP", vbp, level)
    cells = names + names[::-1]
    taken = [vbp, bars[0][0][0], bars[0][-1][0]] + list(avoid)
    for k, ((bx, by), cell) in enumerate(zip(bars[0], cells)):
        if cell == "xbias.xbe":
            # xbe's gate straight down to the VSS rail
            via_stack(d, bx, by, "met1", "met2")
            d.box("met2", bx - 0.1, y0, bx + 0.1, by)
            via_stack(d, bx, y0, "met1", "met2")
            continue
        vx = drop_spot(d, bars[0], cells, k, taken)
        via_stack(d, vx, by, "met1", "met2")
        pins.drop("VBP" if cell == "xbias.xbs" else "VCP", vx, by)
        taken.append(vx)
    right = pieces[-1][-1] + SD / 2 + 0.9

    n_side = ["xk1low", "xscrst.xn"] + [a + n for a in ("xa", "xk1", "xk2") for n in (".xne", ".xni", ".xnc")]
    n_top = AMP_N + max(SIZES[name][1] / SIZES[name][3] for name in n_side)
    d.box("nsdm", start, y0 + AMP_N - 0.125, right, y0 + n_top + 0.125)
    d.box("psdm", start, y0 + n_top + 0.34, right, y0 + AMP_P + 0.125)
    d.box("nwell", start - 0.18, y0 + n_top + 0.34, right + 0.18, y0 + AMP_VDD + 0.325)
    tap(d, start, y0 - 0.145, right, y0 + 0.145, "ptap")
    d.box("met1", start, y0 - 0.24, right, y0 + 0.24)
    tap(d, start, y0 + AMP_VDD - 0.145, right, y0 + AMP_VDD + 0.145, "ntap")
    d.box("met1", start, y0 + AMP_VDD - 0.24, right, y0 + AMP_VDD + 0.24)
    return right, quiet


# pixels

PIXEL_PITCH = 2.7


def pixels(d, pins, x, y):
    """Four 3T pixels from (x, y), the lower left corner of the deep n-well. The followers
    share the isolated p-well in the ring's hole, tied to COL by its own tap; each pixel's
    reset and select pfets sit in the ring above its follower. Returns the deep n-well's
    upper right corner."""
    hole_x1, hole_y1 = x + 1.05, y + 1.05
    tap_y = hole_y1 + 0.3
    follower_y = tap_y + 0.145 + 0.55
    follow_w = SIZES["xpix1.xfollow"][1]
    hole_y2 = follower_y + follow_w + GATE_CONTACT + 0.17 + 0.35
    pfet_y = hole_y2 + 0.6
    hole_x2 = hole_x1 + 4 * PIXEL_PITCH + 0.2
    for i in range(4):
        name = f"xpix{i + 1}"
        pd = f"PD{i + 1}"
        left = hole_x1 + 0.35 + i * PIXEL_PITCH

        # follower: COL | PD | drain, its source down to the well tap
        cols, bars = device(d, left, follower_y, name + ".xfollow", "t", sd=0.4)
        d.box("met1", cols[0] - 0.13, tap_y, cols[0] + 0.13, follower_y + 0.1)
        via_stack(d, *bars[0], "met1", "met2")
        via_stack(d, cols[1], follower_y + follow_w / 2, "met1", "met2")

        # reset and select: PD | reset | VDD | select | drain
        pcols, pbars = chain(d, left, pfet_y, [name + ".xreset", name + ".xselect"])
        via_stack(d, pcols[0], pfet_y + 0.21, "met1", "met2")
        via_stack(d, pcols[2], pfet_y + 0.21, "met1", "met2")
        d.box("met2", bars[0][0] - 0.1, bars[0][1], pcols[0] + 0.1, bars[0][1] + 0.2)
        d.box("met2", pcols[0] - 0.1, bars[0][1], pcols[0] + 0.1, pfet_y + 0.21)
        d.box("met2", cols[1] - 0.1, follower_y + follow_w / 2, cols[1] + 0.1, bars[0][1] + 0.55)
        d.box("met2", cols[1] - 0.1, bars[0][1] + 0.35, pcols[2] + 0.1, bars[0][1] + 0.55)
        d.box("met2", pcols[2] - 0.1, bars[0][1] + 0.35, pcols[2] + 0.1, pfet_y + 0.21)
        d.label("met2", pd, pcols[0], pfet_y + 0.21)

        # VDD column up to the well tap
        d.box("met1", pcols[1] - 0.13, pfet_y, pcols[1] + 0.13, pfet_y + 0.42 + 1.5)
        rx, ry = pbars[0]
        l = SIZES[name + ".xreset"][2]
        vx = spot(rx - l / 2 + 0.13, rx + l / 2 - 0.13, [pcols[0], cols[1]])
        via_stack(d, vx, ry, "met1", "met2")
        pins.line(f"RSTN{i + 1}", vx, ry)
        lane(d, pins, f"SELN{i + 1}", pbars[1], pcols[2] + 0.45)

    # isolated p-well tap on COL, the ring and its deep n-well
    tap(d, hole_x1 + 0.25, tap_y - 0.145, hole_x2 - 0.25, tap_y + 0.145, "ptap")
    d.box("lvtn", hole_x1 + 0.1, follower_y - 0.18, hole_x2 - 0.1, follower_y + follow_w + 0.18)
    d.box("nsdm", hole_x1 + 0.2, follower_y - 0.125, hole_x2 - 0.2, follower_y + follow_w + 0.125)
    pins.drop("COL", hole_x2 - 0.5, tap_y)
    via_stack(d, hole_x2 - 0.5, tap_y, "met1", "met2")
    ring_top = pfet_y + 0.42 + 1.5
    well_x2, well_y2 = hole_x2 + 1.05, ring_top + 0.45
    d.box("dnwell", x, y, well_x2, well_y2)
    for x1, y1, x2, y2 in ((x - 0.4, y - 0.4, well_x2 + 0.4, hole_y1), (x - 0.4, hole_y2, well_x2 + 0.4, well_y2 + 0.4),
                           (x - 0.4, y - 0.4, hole_x1, well_y2 + 0.4), (hole_x2, y - 0.4, well_x2 + 0.4, well_y2 + 0.4)):
        d.box("nwell", x1, y1, x2, y2)
    d.box("psdm", hole_x1 + 0.1, pfet_y - 0.125, hole_x2 - 0.1, pfet_y + 0.42 + 0.125)
    tap(d, x + 0.3, ring_top - 0.145, well_x2 - 0.3, ring_top + 0.145, "ntap")
    tap(d, x + 0.3, y + 0.2, well_x2 - 0.3, y + 0.49, "ntap")
    return well_x2, well_y2


# standard cells

KIT_CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
ROW = 2.72
TAP = "tapvpwrvgnd_1"
FILL = "fill_1"
CELL_WIDTH = {"inv_1": 1.38, "nand2_1": 1.38, "nor2_1": 1.38, "clkdlybuf4s50_1": 3.68, TAP: 0.46, FILL: 0.46}

# pin access points, on each pin's li1 in the cell's own coordinates
CELL_PINS = {
    "inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.53)},
    "nand2_1": {"B": (0.225, 1.19), "Y": (0.685, 1.19), "A": (1.145, 1.19)},
    "nor2_1": {"B": (0.23, 1.19), "Y": (0.69, 1.19), "A": (1.15, 1.19)},
    "clkdlybuf4s50_1": {"A": (0.235, 1.19), "X": (3.465, 1.19)},
}


def kit_cell(d, name):
    """The kit's cell `name` (without prefix), copied into this layout once."""
    full = "sky130_fd_sc_hd__" + name
    if not d.layout.has_cell(full):
        if not hasattr(d, "kit"):
            d.kit = db.Layout()
            d.kit.read(KIT_CELLS)
        d.layout.create_cell(full).copy_tree(d.kit.cell(full))
    return d.layout.cell(full)


def cell_row(d, pins, x, y, cells, flip=False):
    """Kit cells abutted in a row from x: [(kind, {pin: net})], taps and fills listed among
    them. A flipped row has VPWR at y, otherwise VGND. Every pin gets a via to met2,
    recorded in pins as a line. Returns each output's place, {net: (x, y)}."""
    outputs = {}
    for kind, nets in cells:
        d.place(kit_cell(d, kind), x, y + ROW if flip else y, mirror=flip)
        for pin, net in nets.items():
            px, py = CELL_PINS[kind][pin]
            py = snap(y + (ROW - py if flip else py))
            mcon(d, x + px, py)
            via_stack(d, x + px, py, "met1", "met2")
            pins.line(net, x + px, py)
            if pin in ("X", "Y"):
                outputs[net] = (snap(x + px), py)
        x += CELL_WIDTH[kind]
    return outputs


def bias_parts(d, pins, x, y):
    """xbnc and xbn's four copies, xccn on its substrate tap and the replica's resistor, in a
    row from x, their tops at y. Gates and drains leave upwards, xbnc's drain downwards to
    the VCP plate's line, the resistor's ends to the bypass plates' lines. Returns the tap's
    centre."""
    y -= 5.0

    # xbnc, then xbn: drain | VBN | VSS, in pairs that face one shared gate contact
    model, w, l, copies = SIZES["xbias.xbn"]
    w /= copies
    cells = ["xbias.xbnc"] + ["xbias.xbn"] * copies
    assert SIZES["xbias.xbnc"] == (model, w, l, 1)
    height = len(cells) * w + 2 * (GATE_CONTACT + 0.085) * (len(cells) // 2) + 0.5 * ((len(cells) - 1) // 2)
    rows, level = [], y + 4.8 - height
    for k in range(len(cells)):
        rows.append((level, "t" if k % 2 == 0 else "b"))
        level += w + (2 * (GATE_CONTACT + 0.085) if k % 2 == 0 else 0.5)
    ends = {}
    for (level, side), cell in zip(rows, cells):
        cols, bars = mosfet(d, x, level, model, w, l, 1, side)
        drain = "VCP" if cell == "xbias.xbnc" else "VBP"
        for net, cx in zip((drain, "VSS"), cols):
            via_stack(d, cx, level + w / 2, "met1", "met2")
            ends.setdefault(net, []).append((cx, level + w / 2))
        via_stack(d, *bars[0], "met1", "met2")
        ends.setdefault("VBN", []).append(bars[0])
    d.box("nsdm", x - 0.125, rows[0][0] - 0.125, cols[-1] + SD / 2 + 0.125, rows[-1][0] + w + 0.125)
    for net, points in ends.items():
        (cx, low), (_, high) = points[0], points[-1]
        if high > low:
            d.box("met2", cx - 0.1, low, cx + 0.1, high)
        if net == "VBN":
            pins.line(net, cx, high)

    # VBP rises a little right of its column, because the VBP track would otherwise reach
    # the line that rises past the row's left end
    (cx, high) = ends["VBP"][-1]
    path(d, "VBP", ("met2", cx, high), ("met2", cx + 0.6, high))
    pins.line("VBP", cx + 0.6, high)

    # xbnc's drain under the row, clear of the resistor's lower end, to the VCP plate's line
    (cx, cy), = ends["VCP"]
    (plate_x, _), = pins.lines["VCP_plate"]
    below = rows[0][0] - 0.4
    path(d, "VCP", ("met2", cx, cy), ("met2", cx, below), ("met2", plate_x, below), ("met4", plate_x, below))

    x = cols[-1] + SD / 2 + 0.7
    vss_x = ends["VSS"][0][0]
    d.box("met2", vss_x - 0.1, y + 2.4, x + 0.145, y + 2.6)
    via_stack(d, x + 0.145, y + 2.5, "met1", "met2")

    tap(d, x, y, x + 0.29, y + 5.0, "ptap")
    cols, bars = device(d, x + 0.8, y, "xbias.xccn", "t")
    d.box("met1", x, y + 2.4, cols[-1], y + 2.6)
    via_stack(d, *bars[0], "met1", "met2")
    pins.line("VCN", *bars[0])

    first, last = poly_resistor(d, cols[-1] + SD / 2 + 2.0, y + 5.0 - 7.0 - RES_HEAD - 0.3, 35, 7.0)
    # the resistor's ends over to the bypass plates' lines on met3, so that no line rises
    # from them through the bias lines coming down from the amplifier row
    for (cx, cy), net in ((first, "VBP"), (last, "VCP")):
        (plate_x, _), = pins.lines[net + "_plate"]
        path(d, net, ("met1", cx, cy), ("met3", cx, cy), ("met3", plate_x, cy), ("met4", plate_x, cy))
    return x + 0.145, y + 2.5


def bypass(d, pins, x, y):
    """xcbp and xccp, MIM units on one bottom plate (VSS) from (x, y). Their top plates
    leave upwards on met4. Returns the bottom plate's right edge."""
    start = x
    for name, net in (("xbias.xcbp", "VBP"), ("xbias.xccp", "VCP")):
        side = MIMS[name]
        mim_unit(d, x, y, side)
        pins.line(net + "_plate", x + side / 2, y + side)
        x += side + 1.0
    d.box("met3", start - MIM_PLATE, y - MIM_PLATE, x - 1.0 + MIM_PLATE, y + side + MIM_PLATE)
    return x - 1.0 + MIM_PLATE


def trunk(d, net, y, points, layer="met3", reach=()):
    """A horizontal wire of net at y on `layer`, with a met2 branch up or down to it from
    each (x, y) point, and out to each x of reach. Branches closer than a via pitch share
    one via."""
    xs = [x for x, _ in points] + list(reach)
    short = max(0, 0.8 - (max(xs) - min(xs))) / 2
    path(d, net, (layer, min(xs) - short, y), (layer, max(xs) + short, y))
    vias = []
    for x, py in sorted(points):
        near = [v for v in vias if abs(v - x) < 0.45]
        if abs(py - y) > 1e-6:
            path(d, net, ("met2", x, py), ("met2", x, y))
        if near:
            path(d, net, ("met2", x, y), ("met2", near[0], y), width=0.37)
        else:
            path(d, net, ("met2", x, y), (layer, x, y))
            vias.append(x)


# supply straps down the left side: VSS inside, next to the plates' lanes
LEFT_VSS = -1.6
LEFT_VDD = -2.2

# tracks of the channel between the array and the switch row, from the bottom; the B(i)
# and X(i) runs share tracks, and each plate's exit rises to a track below every switch
# drop that it passes. Z runs between a grounded track and VREF, because Y and RAMP
# move while Z holds K1's auto-zeroed level.
CHANNEL = {net: ARRAY + 0.75 + 0.7 * k for k, net in enumerate(
    ["Bfan", "X3", "B3", "Xfan", "guard", "RAMP", "plate", "COL", "shield", "Z", "VREF", "X", "screen", "Y", "YS"])}


def channel(d, pins, exits, right):
    """Plates to their switches, and the switch row's own nets, in the channel."""
    for net in ("B1", "B2", "B3", "B4"):
        layer, x = exits[net]
        trunk(d, net, CHANNEL["B3" if net == "B3" else "Bfan"], pins.drops.pop(net) + [(x, ARRAY)])
    reach = max([exits[net][1] for net in ("X1", "X2", "X3", "X4")]
                + [x for net in ("X1", "X2", "X3", "X4") for x, _ in pins.drops[net]]) + 0.8
    for net in ("X1", "X2", "X3", "X4"):
        layer, x = exits[net]
        y = CHANNEL["X3" if net == "X3" else "Xfan"]
        if layer == "met4":
            path(d, net, ("met4", x, ARRAY), ("met4", x, y), ("met3", x, y))
            trunk(d, net, y, pins.drops.pop(net), reach=[x])
        else:
            trunk(d, net, y, pins.drops.pop(net) + [(x, ARRAY)])
    layer, x = exits["plate"]
    trunk(d, "plate", CHANNEL["plate"], pins.drops.pop("plate") + [(x, ARRAY)])
    layer, x = exits["Z"]
    path(d, "Z", ("met4", x, ARRAY), ("met4", x, CHANNEL["Z"]), ("met3", x, CHANNEL["Z"]))
    points = pins.drops.pop("Z") + pins.lines.pop("Z")
    trunk(d, "Z", CHANNEL["Z"], points, reach=[x])
    path(d, "VSS", ("met3", LEFT_VSS, CHANNEL["shield"]), ("met3", max(p[0] for p in points) + 0.8, CHANNEL["shield"]))
    via_stack(d, LEFT_VSS, CHANNEL["shield"], "met2", "met3")
    # the plates' tracks below, RAMP and plate above
    path(d, "VSS", ("met3", LEFT_VSS, CHANNEL["guard"]), ("met3", reach, CHANNEL["guard"]))
    via_stack(d, LEFT_VSS, CHANNEL["guard"], "met2", "met3")
    # grounded met2 between A's input lines and its output line, from above the bias drops
    # that already sit between them up to the screen
    (out, start), = pins.lines["Y"]
    for x_in, _ in pins.lines["X"]:
        x = snap((x_in + out) / 2)
        near = [py for points in pins.drops.values() for px, py in points if abs(px - x) < 0.45]
        assert all(py < CHANNEL["Bfan"] for py in near), ("drop across the screen line", x)
        path(d, "VSS", ("met2", x, max(near + [start]) + 0.5), ("met2", x, CHANNEL["screen"]),
             ("met3", x, CHANNEL["screen"]))

    spans = {}
    for net in ("YS", "Y", "X", "COL"):
        points = pins.drops.pop(net) + pins.lines.pop(net, [])
        trunk(d, net, CHANNEL[net], points)
        spans[net] = max(x for x, _ in points)
    # X between VREF and a grounded track, because a run beside Y or YS would sit across C_S
    path(d, "VSS", ("met3", LEFT_VSS, CHANNEL["screen"]), ("met3", spans["X"] + 0.8, CHANNEL["screen"]))
    via_stack(d, LEFT_VSS, CHANNEL["screen"], "met2", "met3")
    trunk(d, "VREF", CHANNEL["VREF"], pins.drops.pop("VREF"), reach=[-2.5])
    d.label("met3", "VREF", -2.3, CHANNEL["VREF"])
    trunk(d, "RAMP", CHANNEL["RAMP"], pins.drops.pop("RAMP"), reach=[right])
    d.label("met3", "RAMP", right - 0.2, CHANNEL["RAMP"])


def amplifier_wiring(d, pins, amp_y, right):
    """Below the amplifier row: the bias lines to the capacitors and the resistor. Above
    it: the enables to their drivers and the comparator's ports."""
    below = {"VBP": amp_y - 2.25, "VCP": amp_y - 2.95, "VCN": amp_y - 3.65, "VBN": amp_y - 4.35}
    for net in ("VBP", "VCP"):
        (x, y), = pins.lines.pop(net + "_plate")
        path(d, net, ("met4", x, y - 1.0), ("met4", x, below[net]), ("met3", x, below[net]), width=0.6)
        trunk(d, net, below[net], pins.drops.pop(net) + pins.lines.pop(net, []), reach=[x])
    trunk(d, "VCN", below["VCN"], pins.drops.pop("VCN") + pins.lines.pop("VCN"), reach=[right])
    d.label("met3", "VCN", right - 0.2, below["VCN"])
    trunk(d, "VBN", below["VBN"], pins.lines.pop("VBN"), reach=[right + 0.6])
    d.label("met3", "VBN", right - 0.2, below["VBN"])

    # K1's nfet cascode gates on VDD
    for x, y in pins.lines.pop("VDD"):
        path(d, "VDD", ("met2", x, y), ("met2", x, amp_y + AMP_VDD), ("met1", x, amp_y + AMP_VDD))

    above = {"enaoff": 0.65, "ENK": 0.65, "enaon": 1.35, "CRST": 1.35, "enkoff": 2.05,
             "xdcrst_crstoff": 2.05, "crossed": 2.05, "EOC": 2.05, "k2out": 2.75, "eocraw": 2.75,
             "crston": 4.45, "eocn": 4.45, "latched": 5.15, "COMP": 5.85, "ENA": 3.6}
    for net, rise in above.items():
        y = amp_y + AMP_VDD + rise
        points = pins.lines.pop(net)
        if net.isupper():
            trunk(d, net, y, points, reach=[right])
            d.label("met3", net, right - 0.2, y)
        else:
            trunk(d, net, y, points)


# tracks over the driver rows, from the base of the first: A under it, B between rows 1
# and 2, C between rows 2 and 3, D above row 3
BAND_A = 1.05
BAND_B = (2.05, 2.75, 3.4, 4.1)
BAND_C = (4.75, 5.45, 6.14)
BAND_D = (7.5, 8.2, 8.9, 9.6)
TOP_EDGE = 10.4


def hop(d, net, a, b):
    """Two neighbouring pins of one row joined on met2, along a's height."""
    path(d, net, ("met2", a[0], a[1]), ("met2", b[0], a[1]), ("met2", b[0], b[1]), width=0.26)


def port_up(d, net, x, y, top):
    path(d, net, ("met2", x, y), ("met2", x, top))
    d.label("met2", net, x, top - 0.2)


def driver_wiring(d, pins, starts, logic_y, places):
    """Gate lines straight up to their drivers, then the driver rows' own nets and ports."""
    lines = pins.lines
    gates = [f"{kind}{i}" for i in (1, 2, 3, 4) for kind in ("clear", "wx", "wyb", "wy")]
    gates += ["azon", "refon", "yson", "ysoff", "acqoff", "acqon", "rdoff", "rdon", "convoff", "convon"]
    def y_of(net, x):
        return max(py for px, py in lines[net] if abs(px - x) < 1e-6)

    for net in gates:
        out = places[net]
        for x, y in [p for p in lines[net] if p[1] < logic_y]:
            if abs(x - out) < 1e-6:
                path(d, net, ("met2", x, y), ("met2", x, y_of(net, out)))
    top = logic_y + TOP_EDGE

    # C_S(i) groups: WR up to the top edge, the delays over bands B and C, RSTN to band D
    for k, i in enumerate((4, 3, 1, 2)):
        c = starts[i]
        wr = f"WR{i}"
        port_up(d, wr, c + 0.69, y_of(wr, c + 0.69), top)
        trunk(d, wr, logic_y + BAND_C[0], [(c + 0.69, logic_y + BAND_C[0]), (c + 4.585, y_of(wr, c + 4.585))])
        wrb = f"xdwr{i}_wrb"
        trunk(d, wrb, logic_y + BAND_B[0], [(c + 2.285, y_of(wrb, c + 2.285)), (c + 5.045, y_of(wrb, c + 5.045))])
        wrm = f"xdwr{i}_wrm"
        trunk(d, wrm, logic_y + BAND_C[1], [(c + 3.925, y_of(wrm, c + 3.925)), (c + 1.155, y_of(wrm, c + 1.155))])
        wrd = f"xdwr{i}_wrd"
        trunk(d, wrd, logic_y + BAND_C[2], [(c + 4.385, y_of(wrd, c + 4.385)), (c + 2.9, logic_y + BAND_B[1])])
        trunk(d, wrd, logic_y + BAND_B[1], [(c + 2.9, logic_y + BAND_B[1]), (c + 3.665, y_of(wrd, c + 3.665))])
        wyb = f"wyb{i}"
        hop(d, wyb, (c + 4.125, y_of(wyb, c + 4.125)), (c + 5.045, y_of(wyb, c + 5.045)))
        rstn = f"RSTN{i}"
        (x, y), pixel = sorted(lines[rstn], key=lambda p: -p[1])
        trunk(d, rstn, logic_y + BAND_D[k], [(x, y), pixel])
        d.label("met3", rstn, pixel[0], logic_y + BAND_D[k])

    # tgate drivers: each first inverter's output also feeds the second
    c = starts["plate"]
    for net, (a, b) in (("acqoff", (1.365, 2.285)), ("rdoff", (4.125, 5.045)), ("convoff", (7.345, 8.265))):
        hop(d, net, (c + a, y_of(net, c + a)), (c + b, y_of(net, c + b)))
    for net, x in (("ACQ", 0.905), ("RD", 3.665), ("CONV", 6.885)):
        port_up(d, net, c + x, y_of(net, c + x), top)

    # az: its first inverter in row 2
    c = starts["Z"]
    trunk(d, "xdaz_azoff", logic_y + BAND_B[1], [(c + 0.905, y_of("xdaz_azoff", c + 0.905)),
                                                 (c + 1.365, y_of("xdaz_azoff", c + 1.365))])
    port_up(d, "AZ", c + 0.905, y_of("AZ", c + 0.905), top)

    # ref: the lag and gates beside the YS switches' drivers
    c = starts["YS"]
    hop(d, "xdref_refm", (c + 8.525, y_of("xdref_refm", c + 8.525)), (c + 8.975, y_of("xdref_refm", c + 8.975)))
    hop(d, "xdref_refd", (c + 12.205, y_of("xdref_refd", c + 12.205)), (c + 12.645, y_of("xdref_refd", c + 12.645)))
    trunk(d, "yson", logic_y + BAND_B[0], [(c + 2.53, y_of("yson", c + 2.53)), (c + 3.665, y_of("yson", c + 3.665))])
    trunk(d, "xdref_refd", logic_y + BAND_B[1], [(c + 2.07, y_of("xdref_refd", c + 2.07)),
                                                 (c + 12.205, y_of("xdref_refd", c + 12.205))])
    trunk(d, "xdref_both", logic_y + BAND_B[2], [(c + 0.905, y_of("xdref_both", c + 0.905)),
                                                 (c + 13.105, y_of("xdref_both", c + 13.105))])
    trunk(d, "REF", logic_y + BAND_B[3], [(x, y) for x, y in lines["REF"]])
    port_up(d, "REF", c + 5.295, logic_y + BAND_B[3], top)

    # acqon's second switch, xsx in the Z group
    z = [p for p in lines["acqon"] if abs(p[0] - places["acqon"]) > 1e-6][0]
    trunk(d, "acqon", logic_y - BAND_A, [z, (places["acqon"], logic_y - BAND_A)])


def power(d, right, top, rails, supplies, amp_y):
    """VSS and VDD straps on met2 down both sides, every row's rails out to them, and the
    array's frame, xccn's tap and the bypass MIMs' bottom plate on met3. rails: [(net, y,
    x on the rail, side)]."""
    sides = {"VSS": (LEFT_VSS, right + 1.4), "VDD": (LEFT_VDD, right + 2.0)}
    for net, xs in sides.items():
        for x in xs:
            path(d, net, ("met2", x, 0.5), ("met2", x, top), width=0.4)
        d.label("met2", net, xs[0], top - 0.3)
    for net, y, x, side in rails:
        strap = sides[net][side == "right"]
        path(d, net, ("met1", x, y), ("met1", strap, y), width=0.48)
        via_stack(d, strap, y, "met1", "met2")

    # frame at both straps
    path(d, "VSS", ("met3", 0.5, 20.0), ("met3", sides["VSS"][0], 20.0), ("met2", sides["VSS"][0], 20.0))
    path(d, "VSS", ("met3", ARRAY - 0.5, 0.5), ("met3", sides["VSS"][1], 0.5), ("met2", sides["VSS"][1], 0.5))

    # xccn's tap, under the resistor; the bypass plate
    x, y = supplies["VSS"]
    track = amp_y - 13.2
    path(d, "VSS", ("met1", x, y), ("met3", x, y), ("met3", x, track), ("met3", sides["VSS"][1], track),
         ("met2", sides["VSS"][1], track))
    path(d, "VSS", ("met3", supplies["plate"] - 0.5, 6.0), ("met3", sides["VSS"][1], 6.0),
         ("met2", sides["VSS"][1], 6.0), width=1.0)


def tgdrive(source, on, off):
    return [("inv_1", {"A": source, "Y": off}), ("inv_1", {"A": off, "Y": on})]


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pe_core")
    d = Drawing(layout, top)
    pins = Pins()

    # capacitor array at the origin
    exits = capacitors(d)

    # driver rows, one block of cells over each switch group, in the order of the array's
    # exits so that plates reach their switches over short runs
    row_y = ARRAY + 10.4
    logic_y = row_y + VDD_RAIL + 2.1
    logic_x = 4.5
    tapcell, fill = (TAP, {}), (FILL, {})
    order = [4, 3, 1, "plate", "Z", 2, "YS"]
    blocks = {}
    first, second, third = [], [], []
    for group in order:
        if group == "plate":
            blocks[group] = [tapcell] + tgdrive("ACQ", "acqon", "acqoff") + tgdrive("RD", "rdon", "rdoff")
            blocks[group] += [tapcell] + tgdrive("CONV", "convon", "convoff")
            second += [fill] * 20
            third += [fill] * 20
        elif group == "Z":
            blocks[group] = [tapcell, ("inv_1", {"A": "xdaz_azoff", "Y": "azon"})]
            second += [tapcell, ("inv_1", {"A": "AZ", "Y": "xdaz_azoff"})]
            third += [fill] * 4
        elif group == "YS":
            blocks[group] = [tapcell, ("inv_1", {"A": "xdref_both", "Y": "refon"}),
                             ("nor2_1", {"A": "REF", "B": "xdref_refd", "Y": "yson"}),
                             ("inv_1", {"A": "yson", "Y": "ysoff"})]
        else:
            i = group
            blocks[group] = [tapcell, ("nor2_1", {"A": f"RSTN{i}", "B": f"WR{i}", "Y": f"clear{i}"}),
                             ("inv_1", {"A": f"xdwr{i}_wrb", "Y": f"wx{i}"}),
                             ("inv_1", {"A": f"xdwr{i}_wrd", "Y": f"wyb{i}"}),
                             ("inv_1", {"A": f"wyb{i}", "Y": f"wy{i}"})]
            second += [tapcell, ("clkdlybuf4s50_1", {"A": f"WR{i}", "X": f"xdwr{i}_wrm"}),
                       ("inv_1", {"A": f"WR{i}", "Y": f"xdwr{i}_wrb"}), fill]
            third += [tapcell, fill, ("clkdlybuf4s50_1", {"A": f"xdwr{i}_wrm", "X": f"xdwr{i}_wrd"})] + [fill] * 3
        first += blocks[group]
    # the reference lag beside its gates, where rows 2 and 3 do not reach
    first += [tapcell, ("clkdlybuf4s50_1", {"A": "REF", "X": "xdref_refm"}),
              ("clkdlybuf4s50_1", {"A": "xdref_refm", "X": "xdref_refd"}),
              ("nand2_1", {"A": "REF", "B": "xdref_refd", "Y": "xdref_both"}), tapcell]
    places = {net: x for net, (x, y) in cell_row(d, pins, logic_x, logic_y, first).items()}
    cell_row(d, pins, logic_x, logic_y + ROW, second + [tapcell], flip=True)
    cell_row(d, pins, logic_x, logic_y + 2 * ROW, third + [tapcell])
    logic_end = logic_x + sum(CELL_WIDTH[kind] for kind, _ in first)
    upper_end = logic_x + sum(CELL_WIDTH[kind] for kind, _ in third) + CELL_WIDTH[TAP]

    # switch row: each group under its block, every gate line straight up to its driver
    starts, x = {}, logic_x
    for group in order:
        starts[group] = x
        if group == "plate":
            pair = x + CELL_WIDTH[TAP]
            plate_switches(d, pins, [pair + 0.4, pair + 2.76 + 0.4, pair + 5.98 + 0.3], row_y, places)
        elif group == "Z":
            sampling_switches(d, pins, x - 0.04, row_y, places)
        elif group == "YS":
            reference_switches(d, pins, [x + 0.9, x + 2.7], row_y, places)
        else:
            state_switches(d, pins, x + 1.385, row_y, group, places)
        x += sum(CELL_WIDTH[kind] for kind, _ in blocks[group])
    switch_row(d, -1.0, x + 0.3, row_y)

    # amplifiers beside the array, close to X, Y and Z in the channel; the bias resistor
    # and xccn below them, the bypass MIMs in the corner
    amp_y = ARRAY - AMP_VDD - 3.0
    amp_x = ARRAY + 2.0
    supplies = {"plate": bypass(d, pins, amp_x + 1.5, 2.5)}
    supplies["VSS"] = bias_parts(d, pins, amp_x - 1.3, amp_y - 5.5)
    rising = [x for net in ("VBP", "VCP") for x, _ in pins.lines.get(net, [])]
    amp_end, quiet = amplifier_row(d, pins, amp_x, amp_y, rising)

    # drivers of A and the comparator, and the end-of-conversion gates, right of the
    # amplifiers' lines so that these rise clear of the cells' pins
    comparator = [tapcell] + tgdrive("ENA", "enaon", "enaoff") + tgdrive("ENK", "xdenk_enkon", "enkoff")
    comparator += tgdrive("CRST", "crston", "xdcrst_crstoff")
    comparator += [("inv_1", {"A": "k2out", "Y": "crossed"}),
                   ("nand2_1", {"A": "COMP", "B": "crossed", "Y": "eocraw"}),
                   ("inv_1", {"A": "eocraw", "Y": "latched"}),
                   ("inv_1", {"A": "eocraw", "Y": "eocn"}),
                   ("inv_1", {"A": "eocn", "Y": "EOC"}), tapcell]
    comparator_x, comparator_y = quiet + 0.5, amp_y + AMP_VDD + 2.4
    cell_row(d, pins, comparator_x, comparator_y, comparator)
    right = comparator_x + sum(CELL_WIDTH[kind] for kind, _ in comparator) + 0.7

    # pixels at the top right, 4.5 um from every other well, near xsacq; the sink beside
    well_x, well_y = pixels(d, pins, ARRAY + 17.0, row_y - 1.0)
    sink_x, sink_y = well_x + 1.4, row_y + 1.2
    cols, bars = device(d, sink_x, sink_y, "xsink", "t")
    middle = sink_y + SIZES["xsink"][1] / 2
    pins.column(d, "COL", cols[0], middle)
    tap(d, cols[1] + 0.6, sink_y - 0.3, cols[1] + 0.89, sink_y + 0.8, "ptap")
    d.box("met1", cols[1], middle - 0.1, right + 1.6, middle + 0.1)
    via_stack(d, right + 1.4, middle, "met1", "met2")
    via_stack(d, *bars[0], "met1", "met2")
    path(d, "VBN", ("met2", *bars[0]), ("met2", right + 0.6, bars[0][1]), ("met2", right + 0.6, amp_y - 4.35),
         ("met3", right + 0.6, amp_y - 4.35))

    # wiring
    channel(d, pins, exits, right)
    amplifier_wiring(d, pins, amp_y, right)
    driver_wiring(d, pins, starts, logic_y, places)
    for i in (1, 2, 3, 4):
        (x, y), = pins.lines.pop(f"SELN{i}")
        port_up(d, f"SELN{i}", x, y, logic_y + TOP_EDGE)
    top_rail = logic_y + 3 * ROW
    rails = [("VSS", row_y, -1.0, "left"), ("VDD", row_y + VDD_RAIL, -1.0, "left")]
    rails += [("VDD" if k % 2 else "VSS", logic_y + k * ROW, logic_x, "left") for k in range(4)]
    rails += [("VSS", amp_y, amp_end - 1.0, "right"), ("VDD", amp_y + AMP_VDD, amp_end - 1.0, "right"),
              ("VSS", comparator_y, comparator_x + 1.0, "right"), ("VDD", comparator_y + ROW, comparator_x + 1.0, "right"),
              ("VDD", row_y - 1.0 + 0.345, well_x - 1.0, "right"), ("VDD", well_y - 0.45, well_x - 1.0, "right"),
              ("VDD", top_rail, upper_end - 1.0, "right")]
    power(d, right, top_rail, rails, supplies, amp_y)
    d.box("boundary", -2.6, 0, right + 2.4, logic_y + TOP_EDGE)
    return layout


if __name__ == "__main__":
    layout = build()
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pe_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)

