#!/usr/bin/env python3
"""integ2 drawn whole: its OTA, common-mode feedback, switches and capacitor array."""

import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "capm": (89, 44), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


# cut size, cut space, enclosure below, enclosure above
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.2, 0.2, 0.09, 0.065),
    ("met4", "met5"): ("via4", 0.8, 0.8, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]


def cuts(cell, cut, size, space, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred."""
    count_x = max(1, int((x1 - x0 - size) // (size + space) + 1))
    count_y = max(1, int((y1 - y0 - size) // (size + space) + 1))
    start_x = snap((x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2)
    start_y = snap((y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)


def vias(cell, bottom, top, x0, y0, x1, y1):
    """Cuts from bottom to top metal over the box, with every metal between drawn to cover them."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, below, above = CUTS[lower, upper]
        margin = max(below, above)
        inner = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        if inner[2] - inner[0] < size - 1e-6 or inner[3] - inner[1] < size - 1e-6:
            raise ValueError(f"{lower}-{upper} box too small at ({x0}, {y0})")
        cuts(cell, cut, size, space, *inner)
    for metal in levels:
        rect(cell, metal, x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    number, kind = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


SD = 0.29  # contacted source/drain length, as the schematics' ad/as assume


def mos(cell, x0, y0, model, w, l, strips, gates, head="top", bar=True, metal=True):
    """Fingers side by side: vertical gates over a horizontal diffusion from (x0, y0), w tall.
    strips holds the source/drain nets left to right, gates the gate nets. Returns the centres of the
    strips and gates and the metal1 box of each gate contact."""
    count = len(gates)
    assert len(strips) == count + 1
    pitch = SD + l
    x1 = x0 + (count + 1) * SD + count * l
    rect(cell, "diff", x0, y0, x1, y0 + w)
    pmos = model.startswith("p")
    rect(cell, "psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if "lvt" in model:
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

    # source and drain contacts
    centres = [x0 + SD / 2 + n * pitch for n in range(count + 1)]
    for x in centres:
        cuts(cell, "licon", 0.17, 0.17, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06)
        rect(cell, "li", x - 0.085, y0 - 0.03, x + 0.085, y0 + w + 0.03)
        if metal:
            cuts(cell, "mcon", 0.17, 0.19, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06)
            rect(cell, "met1", x - 0.13, y0, x + 0.13, y0 + w)

    # gates, contacted on one side: a shared poly bar, or a head on each finger
    gate_x = [x0 + SD + n * pitch + l / 2 for n in range(count)]
    sign = 1 if head == "top" else -1
    edge = y0 + w if head == "top" else y0
    near, far = edge + sign * 0.3, edge + sign * 0.62
    mid = (near + far) / 2
    # npc reaches 0.1 um past the poly licons toward the gate (licon.15), which leaves it 0.275 um
    # from the diffusion, clear of the 0.09 um that npc.4 asks
    npc_near, npc_far = mid - sign * (0.085 + 0.1), far + sign * 0.1
    heads = []
    for x in gate_x:
        rect(cell, "poly", x - l / 2, y0 - 0.13 if head == "top" else y0 + w + 0.13, x + l / 2, near)
    if bar:
        left, right = gate_x[0] - max(l, 0.4) / 2, gate_x[-1] + max(l, 0.4) / 2
        rect(cell, "poly", left, near, right, far)
        rect(cell, "npc", left - 0.1, npc_near, right + 0.1, npc_far)
        cuts(cell, "licon", 0.17, 0.17, left + 0.08, mid - 0.085, right - 0.08, mid + 0.085)
        rect(cell, "li", left, mid - 0.085, right, mid + 0.085)
        cuts(cell, "mcon", 0.17, 0.19, left + 0.08, mid - 0.085, right - 0.08, mid + 0.085)
        box = (left, mid - 0.145, right, mid + 0.145)
        rect(cell, "met1", *box)
        heads = [box]
    else:
        for x in gate_x:
            half = max(l, 0.4) / 2
            rect(cell, "poly", x - half, near, x + half, far)
            cuts(cell, "licon", 0.17, 0.17, x - 0.085, mid - 0.085, x + 0.085, mid + 0.085)
            rect(cell, "li", x - max(half, 0.165), mid - 0.085, x + max(half, 0.165), mid + 0.085)
            cuts(cell, "mcon", 0.17, 0.19, x - 0.085, mid - 0.085, x + 0.085, mid + 0.085)
            box = (x - max(half, 0.145), mid - 0.145, x + max(half, 0.145), mid + 0.145)
            rect(cell, "met1", *box)
            heads.append(box)
        rect(cell, "npc", gate_x[0] - max(l, 0.4) / 2 - 0.1, npc_near, gate_x[-1] + max(l, 0.4) / 2 + 0.1, npc_far)
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y0 + w, "strips": list(zip(centres, strips)), "gates": gate_x, "heads": heads}


def tap_ring(cell, x0, y0, x1, y1, kind):
    """A ring of tap 0.29 wide whose outer edge is the box, contacted all round on li and metal1.
    kind is 'p' (substrate) or 'n' (well; the caller draws the well)."""
    t = SD
    for box in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        rect(cell, "tap", *box)
        rect(cell, "li", *box)
        rect(cell, "met1", *box)
        bx0, by0, bx1, by1 = box
        if bx1 - bx0 > by1 - by0:
            cuts(cell, "licon", 0.17, 0.17, bx0 + t + 0.2, by0 + 0.06, bx1 - t - 0.2, by1 - 0.06)
            cuts(cell, "mcon", 0.17, 0.19, bx0 + t + 0.2, by0 + 0.03, bx1 - t - 0.2, by1 - 0.03)
        else:
            cuts(cell, "licon", 0.17, 0.17, bx0 + 0.06, by0 + 0.12, bx1 - 0.06, by1 - 0.12)
            cuts(cell, "mcon", 0.17, 0.19, bx0 + 0.03, by0 + 0.06, bx1 - 0.03, by1 - 0.06)
    implant = "psdm" if kind == "p" else "nsdm"
    for box in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        bx0, by0, bx1, by1 = box
        rect(cell, implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)


def strip_metal(cell, x, y0, y1):
    """Metal1 over part of a source/drain strip, with its mcon."""
    cuts(cell, "mcon", 0.17, 0.19, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
    rect(cell, "met1", x - 0.13, y0, x + 0.13, y1)


def tg(cell, x, y, gap, wn, wp, flip=False):
    """Transmission gate: the NMOS at y with its gate below, the PMOS gap above it with its gate on top.
    Terminal a is the left strip of each and leaves to the left, b the right strip and leaves to the
    right, and each strip carries metal1 on one half only, so the two terminals face each other on
    li alone (3.1 fF between them for the reset size when both ran the full height side by side)."""
    if flip:
        # drawn as usual into a scratch cell, then mirrored about its own centre line
        scratch = gdstk.Cell("scratch")
        made = tg(scratch, x, y, gap, wn, wp)
        axis = x + TG_CENTRE
        for polygon in scratch.polygons:
            cell.add(polygon.copy().mirror((axis, 0), (axis, 1)))
        flipped = lambda value: 2 * axis - value
        box = lambda b: (flipped(b[2]), b[1], flipped(b[0]), b[3])
        return dict(made, a=flipped(made["a"]), b=flipped(made["b"]), ck=box(made["ck"]), ck_b=box(made["ck_b"]),
                    x0=flipped(made["x1"]), x1=flipped(made["x0"]))
    n = mos(cell, x, y, "nfet_01v8_lvt", wn, 0.15, ["a", "b"], ["ck"], head="bottom", metal=False)
    yp = y + wn + gap
    p = mos(cell, x, yp, "pfet_01v8_lvt", wp, 0.35, ["a", "b"], ["ck_b"], head="top", metal=False)
    xa, xbn, xbp = n["strips"][0][0], n["strips"][1][0], p["strips"][1][0]
    xl, xr = xa - 0.75, xbp + 0.7
    stub = 0.32

    # a: upper half of the NMOS strip and lower half of the PMOS strip, joined in the gap on the left
    strip_metal(cell, xa, y + wn / 2, y + wn)
    rect(cell, "met1", xl - 0.16, y + wn - stub, xa + 0.13, y + wn)
    strip_metal(cell, xa, yp, yp + wp / 2)
    rect(cell, "met1", xl - 0.16, yp, xa + 0.13, yp + stub)
    for yv in (y + wn - stub / 2, yp + stub / 2):
        cuts(cell, "via", 0.15, 0.17, xl - 0.075, yv - 0.075, xl + 0.075, yv + 0.075)
    rect(cell, "met2", xl - 0.16, y + wn - stub, xl + 0.16, yp + stub)

    # b: lower half of the NMOS strip and upper half of the PMOS strip, joined on the right
    strip_metal(cell, xbn, y, y + wn / 2)
    rect(cell, "met1", xbn - 0.13, y, xr + 0.16, y + stub)
    strip_metal(cell, xbp, yp + wp / 2, yp + wp)
    rect(cell, "met1", xbp - 0.13, yp + wp - stub, xr + 0.16, yp + wp)
    for yv in (y + stub / 2, yp + wp - stub / 2):
        cuts(cell, "via", 0.15, 0.17, xr - 0.075, yv - 0.075, xr + 0.075, yv + 0.075)
    rect(cell, "met2", xr - 0.16, y, xr + 0.16, yp + wp)
    return {"a": xl, "b": xr, "ck": n["heads"][0], "ck_b": p["heads"][0], "y0": y, "y1": yp + wp, "x1": xr + 0.16, "x0": xl - 0.16}


TG_CENTRE = 0.44  # a gate drawn at x spans x - 0.765 to x + 1.645


RIM = 0.2  # metal3 beyond the capm, over the 0.14 that the kit asks
PAD = 1.2  # a metal4 pad that takes a via4
SMALL = 0.5  # a metal4 pad over one via3


def mim(cell, x, y, w, pads=(), tab=None, tab_at=None, short=False):
    """MIM capacitor with its capm from (x, y), w square.

    The top plate is reached only through small metal4 pads, because Magic counts metal4 over the
    bottom plate as a second capacitor beside the device (42 fF for a unit covered whole). pads holds
    (side, shift along the side from its middle, size). tab names the side of a metal3 tongue, centred
    at tab_at along that side, with via2 down to a metal2 landing; short joins the top plate to the
    tongue for a dummy.
    """
    rect(cell, "capm", x, y, x + w, y + w)
    rect(cell, "met3", x - RIM, y - RIM, x + w + RIM, y + w + RIM)
    inset = 0.2
    pads = list(pads) + ([(tab, 0.0, PAD)] if short else [])
    pads_at = {}
    for side, shift, size in pads:
        cx, cy = {"n": (x + w / 2 + shift, y + w - inset - size / 2), "s": (x + w / 2 + shift, y + inset + size / 2),
                  "e": (x + w - inset - size / 2, y + w / 2 + shift), "w": (x + inset + size / 2, y + w / 2 + shift)}[side]
        box = (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        inner = box
        if size == PAD and not short:
            # Magic loses a via4 stacked on the via3 of a capm contact, so the via3 sit further in
            dx, dy = {"n": (0, -PAD), "s": (0, PAD), "e": (-PAD, 0), "w": (PAD, 0)}[side]
            inner = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
        cuts(cell, "via3", 0.2, 0.2, inner[0] + 0.15, inner[1] + 0.15, inner[2] - 0.15, inner[3] - 0.15)
        rect(cell, "met4", min(box[0], inner[0]), min(box[1], inner[1]), max(box[2], inner[2]), max(box[3], inner[3]))
        pads_at[side] = box
    landing = None
    if tab:
        along = tab_at if tab_at is not None else (x + w / 2 if tab in "ns" else y + w / 2)
        length = 3.2 if short else 1.8
        out = {"n": (0, 1), "s": (0, -1), "e": (1, 0), "w": (-1, 0)}[tab]

        def box_at(near, far, half):
            """Box from near to far beyond the plate edge, half wide about the tongue's axis."""
            if tab in "ns":
                edge = y + w + RIM if tab == "n" else y - RIM
                return (along - half, min(edge + out[1] * near, edge + out[1] * far), along + half, max(edge + out[1] * near, edge + out[1] * far))
            edge = x + w + RIM if tab == "e" else x - RIM
            return (min(edge + out[0] * near, edge + out[0] * far), along - half, max(edge + out[0] * near, edge + out[0] * far), along + half)

        rect(cell, "met3", *box_at(0, length, 1.0))
        landing = box_at(length - 1.3, length, 1.0)
        if short:
            shorted = box_at(0.4, 1.6, PAD / 2)
            cuts(cell, "via3", 0.2, 0.2, shorted[0] + 0.3, shorted[1] + 0.3, shorted[2] - 0.3, shorted[3] - 0.3)
            pad = pads_at[tab]
            rect(cell, "met4", min(pad[0], shorted[0]), min(pad[1], shorted[1]), max(pad[2], shorted[2]), max(pad[3], shorted[3]))
        else:
            vias(cell, "met2", "met3", *landing)
    return {"pads": pads_at, "landing": landing}


# Capacitor array

UNIT = 22.21  # cells/integ2.spice's 22.2107 um, on the 5 nm grid
FRACTION = 4.625  # its 4.6249 um
GAP = 6.0  # capm to capm, for two metal5 tracks in a channel
PITCH = UNIT + GAP
CORNER = -(5 * PITCH + UNIT) / 2  # lower left capm corner of the 6 x 6 array, centred on the origin

# CI2 as two quads that cross at the centre, the branch units about them; each side's centroid is
# the centre, and the n side is the p side mirrored about x = 0
ROLES = {
    (1, 4): "A", (2, 4): "A", (3, 4): "B", (4, 4): "B",
    (1, 3): "A", (2, 3): "a1", (3, 3): "b1", (4, 3): "B",
    (1, 2): "B", (2, 2): "b3", (3, 2): "a3", (4, 2): "A",
    (1, 1): "B", (2, 1): "B", (3, 1): "A", (4, 1): "A",
}
# top plate pads of the left half (side, shift, size); the right half mirrors them. The two pads that
# jump over the other summing node are shifted apart so that their metal5 jumpers do not meet.
JUMP = 2.5
TOP_PADS = {
    (1, 4): [("e", 0, SMALL), ("s", 0, SMALL)], (2, 4): [("w", 0, SMALL), ("e", 0, SMALL)],
    (1, 3): [("n", 0, SMALL)], (2, 3): [("s", 0, SMALL)],
    (1, 2): [("s", 0, SMALL)], (2, 2): [("n", 0, SMALL)],
    (1, 1): [("e", 0, SMALL), ("n", 0, SMALL)], (2, 1): [("w", 0, SMALL), ("e", JUMP, PAD)],
}


def corner(i, j):
    return CORNER + i * PITCH, CORNER + j * PITCH


def mirrored(i):
    return 5 - i


def tab_x(i):
    """Tongues sit 4 um in from the outer side of each half, so the halves mirror."""
    x, _ = corner(i, 0)
    return x + 4 if i <= 2 else x + UNIT - 4


def line(cell, layer, points, width):
    """A Manhattan path of rectangles through the points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def array(cell):
    """The 6 x 6 array and its wiring. Top plates are wired on metal4 (vertical) and metal5 (horizontal),
    bottom plates on metal2 (vertical) and metal1 (horizontal) under the plates, which shield them."""
    pads, landings = {}, {}
    for i in range(6):
        for j in range(6):
            x, y = corner(i, j)
            if (i, j) in ROLES:
                sides = TOP_PADS.get((i, j)) or [({"e": "w", "w": "e"}.get(side, side), -shift if size == PAD else shift, size)
                                                  for side, shift, size in TOP_PADS[mirrored(i), j]]
                made = mim(cell, x, y, UNIT, pads=sides, tab="s", tab_at=tab_x(i))
                pads[i, j], landings[i, j] = made["pads"], made["landing"]
            else:
                side = "w" if i == 0 else "e" if i == 5 else "s" if j == 0 else "n"
                mim(cell, x, y, UNIT, tab=side, short=True)

    # dummy ring on vss, in metal3 beyond the dummies' tongues
    outer = -CORNER + RIM + 3.2
    ring = 2.0
    for box in ((-outer - ring, -outer - ring, outer + ring, -outer), (-outer - ring, outer, outer + ring, outer + ring),
                (-outer - ring, -outer, -outer, outer), (outer, -outer, outer + ring, outer)):
        rect(cell, "met3", *box)

    # top plates: straps between neighbours of a quad
    def strap(a, side_a, b, side_b):
        pa, pb = pads[a][side_a], pads[b][side_b]
        rect(cell, "met4", min(pa[0], pb[0]), min(pa[1], pb[1]), max(pa[2], pb[2]), max(pa[3], pb[3]))

    for i in (1, 4):
        left = i == 1
        strap((1, 4) if left else (3, 4), "e", (2, 4) if left else (4, 4), "w")
        strap((1, 1) if left else (3, 1), "e", (2, 1) if left else (4, 1), "w")
        strap((i, 4), "s", (i, 3), "n")
        strap((i, 1), "n", (i, 2), "s")

    # summing nodes down the centre channel, sp on the left and sn on the right; the lower quads jump
    # over the other line on metal5, so each line runs beside one unit of its own and one of the other
    s, top = 1.2, -CORNER + 12.0
    thin = 0.6
    y_mid = corner(0, 1)[1] + UNIT / 2
    for sign, (i, j_side) in ((-1, ((2, 4), "e")), (1, ((3, 4), "w"))):
        rect(cell, "met4", sign * s - thin / 2, y_mid - JUMP - 0.6, sign * s + thin / 2, top)
        p = pads[i][j_side]
        rect(cell, "met4", min(p[0], sign * s), p[1] + (p[3] - p[1] - thin) / 2, max(p[2], sign * s), p[3] - (p[3] - p[1] - thin) / 2)
    for i, side, sign in ((2, "e", 1), (3, "w", -1)):
        p = pads[i, 1][side]
        cy = (p[1] + p[3]) / 2
        cx = (p[0] + p[2]) / 2
        cuts(cell, "via4", 0.8, 0.8, cx - 0.4, cy - 0.4, cx + 0.4, cy + 0.4)
        vias(cell, "met4", "met5", sign * s - 0.8, cy - 0.8, sign * s + 0.8, cy + 0.8)
        rect(cell, "met5", min(cx, sign * s) - 0.8, cy - 0.8, max(cx, sign * s) + 0.8, cy + 0.8)

    # branch top plates: metal5 tracks along the middle channel to the outer channels, then up
    track = 1.6
    x_out, x_in = -PITCH * 2 - 1.2, -PITCH * 2 + 1.2
    for sign in (1, -1):
        for (i, j), side, y_track, x_turn in (((2, 3), "s", track, x_out), ((2, 2), "n", -track, x_in)):
            i = i if sign == 1 else mirrored(i)
            x_turn = sign * x_turn
            p = pads[i, j]["s" if j == 3 else "n"]
            cx = (p[0] + p[2]) / 2
            rect(cell, "met4", p[0], min(p[1], y_track - 0.6), p[2], max(p[3], y_track + 0.6))
            vias(cell, "met4", "met5", cx - 0.8, y_track - 0.8, cx + 0.8, y_track + 0.8)
            rect(cell, "met5", min(cx, x_turn) - 0.8, y_track - 0.8, max(cx, x_turn) + 0.8, y_track + 0.8)
            vias(cell, "met4", "met5", x_turn - 0.8, y_track - 0.8, x_turn + 0.8, y_track + 0.8)
            rect(cell, "met4", x_turn - thin / 2, y_track - 0.8, x_turn + thin / 2, top)

    # bottom plates, left half; the right half is its mirror with p and n swapped
    wide = 0.8
    for sign in (1, -1):
        def at(i, j):
            box = landings[i if sign == 1 else mirrored(i), j]
            return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

        def x_of(i, offset):
            x, _ = corner(i if sign == 1 else mirrored(i), 0)
            return x + offset if sign == 1 else x + UNIT - offset

        bottom = CORNER - 12.0
        own, other = (bottom - 2, bottom - 4) if sign == 1 else (bottom - 4, bottom - 2)
        # v2p (v2n mirrored): the upper quad, and a trunk up to the OTA and down past the lower quad
        line(cell, "met2", [at(2, 4), at(1, 4)], wide)
        line(cell, "met2", [(at(1, 4)[0], top), at(1, 4), at(1, 3), (x_of(1, 1.0), at(1, 3)[1]), (x_of(1, 1.0), own)], wide)
        # v2n (v2p mirrored): the lower quad, each unit straight down to the metal1 join
        line(cell, "met2", [at(1, 2), at(1, 1), (at(1, 1)[0], other)], wide)
        line(cell, "met2", [at(2, 1), (at(2, 1)[0], other)], wide)
        # branch bottom plates, moved clear of the tongues below them
        line(cell, "met2", [at(2, 3), (x_of(2, 1.0), at(2, 3)[1]), (x_of(2, 1.0), bottom - 10)], wide)
        line(cell, "met2", [at(2, 2), (x_of(2, 7.0), at(2, 2)[1]), (x_of(2, 7.0), bottom - 8 - (0 if sign == 1 else 2))], wide)

    # the quads of each output meet on metal1 under the bottom row
    x1, x2 = corner(1, 0)[0], corner(2, 0)[0]
    for y, start, stops in ((bottom - 2, x1 + 1, [-(x1 + 4), -(x2 + 4)]), (bottom - 4, x1 + 4, [x2 + 4, -(x1 + 1)])):
        line(cell, "met1", [(start, y), (max(stops), y)], wide)
        for x in [start] + stops:
            vias(cell, "met1", "met2", x - 0.4, y - 0.4, x + 0.4, y + 0.4)

    return {"top": top, "bottom": bottom}


# Switch banks

BANK_GAP = 6.0  # NMOS top to PMOS bottom: the tap rings and the metal3 tracks of a bank


def bank(cell, x_list, y0, sizes, gap=BANK_GAP, flips=None):
    """Transmission gates in a row, NMOS at y0 in one p-tap ring, PMOS above in one n-well with its
    n-tap ring. Returns the gates' terminals and the height of the gap's metal3 tracks."""
    tall_n = max(wn for wn, _ in sizes)
    tall_p = max(wp for _, wp in sizes)
    yp = y0 + tall_n + gap
    gates = []
    flips = flips or [False] * len(x_list)
    for x, (wn, wp), flip in zip(x_list, sizes, flips):
        # every PMOS starts at the same height, so a gate of narrower devices leaves more gap
        gates.append(tg(cell, x, y0, yp - y0 - wn, wn, wp, flip))
    left, right = min(g["x0"] for g in gates) - 1.6, max(g["x1"] for g in gates) + 1.6
    tap_ring(cell, left, y0 - 1.5, right, y0 + tall_n + 1.0, "p")
    well = (left - 0.4, yp - 1.7, right + 0.4, yp + tall_p + 1.9)
    rect(cell, "nwell", *well)
    tap_ring(cell, left, yp - 1.3, right, yp + tall_p + 1.5, "n")
    return {"gates": gates, "tracks": (y0 + tall_n + 1.3, yp - 0.6), "bottom": y0 - 1.5, "top": well[3], "left": left, "right": right}


def tg_pin(cell, gate, terminal, y):
    """Via2 from a gate's a or b line up to a metal3 track at y, above the jog of b."""
    x = gate[terminal]
    rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cuts(cell, "via2", 0.2, 0.2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    return x


def gate_drop(cell, gate, which, y_bus):
    """Via1 on a gate's metal1 bar and metal2 down (NMOS) or up (PMOS) to a metal3 bus line at y_bus."""
    box = gate[which]
    x = (box[0] + box[2]) / 2
    y = (box[1] + box[3]) / 2
    cuts(cell, "via", 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met2", x - 0.16, min(y - 0.16, y_bus - 0.3), x + 0.16, max(y + 0.16, y_bus + 0.3))
    cuts(cell, "via2", 0.2, 0.2, x - 0.1, y_bus - 0.1, x + 0.1, y_bus + 0.1)
    return x


# OTA

def riser(cell, x, y_from, y_to, y_bus=None):
    """Via1 on a source/drain strip at y_from and metal2 to y_to, with via2 up to a metal3 bus there."""
    cuts(cell, "via", 0.15, 0.17, x - 0.075, y_from - 0.075, x + 0.075, y_from + 0.075)
    rect(cell, "met2", x - 0.185, min(y_from, y_to) - 0.185, x + 0.185, max(y_from, y_to) + 0.185)
    if y_bus is not None:
        cuts(cell, "via2", 0.2, 0.2, x - 0.1, y_bus - 0.1, x + 0.1, y_bus + 0.1)


def bus(cell, y, x0, x1, layer="met3", width=0.5):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def head_drop(cell, box, y_to, layer="met3"):
    """Via1 on a gate's metal1 contact and metal2 to y_to, with via2 to a metal3 line there."""
    x = (box[0] + box[2]) / 2
    y = (box[1] + box[3]) / 2
    cuts(cell, "via", 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met2", x - 0.185, min(y, y_to) - 0.185, x + 0.185, max(y, y_to) + 0.185)
    if layer == "met3":
        cuts(cell, "via2", 0.2, 0.2, x - 0.1, y_to - 0.1, x + 0.1, y_to + 0.1)
    return x


ROOT = Path(__file__).resolve().parent.parent
RES_HEAD = 11.0  # the generator's heads sit this far from the resistor's centre
_generated = {}


def generated(name):
    """A cell that Magic's device generator wrote into build/magic (layout/devices.tcl)."""
    if name not in _generated:
        path = ROOT / "build" / "magic" / f"{name}.gds"
        if not path.exists():
            sys.exit(f"{path} is missing: make runs layout/devices.tcl first")
        cell = gdstk.read_gds(str(path)).cells[0]
        _generated[name] = cell
    return _generated[name]


def resistor(cell, x, y_centre, y_top, pad, sign):
    """The nulling resistor, vertical at x: its top head to the metal3 bus at y_top, its bottom head on
    metal4 around the outside of the Miller capacitor's plate to the capacitor's top-plate pad."""
    cell.add(gdstk.Reference(generated("res_high_po_0p69"), (x, y_centre)))
    vias(cell, "met1", "met3", x - 0.295, y_top - 0.4, x + 0.295, y_top + 0.4)
    y_low = y_centre - RES_HEAD
    vias(cell, "met1", "met4", x - 0.295, y_low - 0.5, x + 0.295, y_low + 0.5)
    x_out = pad[0] - 1.5 if sign > 0 else pad[2] + 1.5
    x_edge = (pad[0] + pad[2]) / 2
    y_pad = (pad[1] + pad[3]) / 2
    line(cell, "met4", [(x, y_low), (x_out, y_low), (x_out, y_pad), (x_edge, y_pad)], SMALL)


# NMOS row of the OTA, left to right: (name, model, finger width, length, strips, gates); the second
# half mirrors the first. Every finger is 7 um or more, so each device stays in the width bin of its
# schematic and its ratios hold at ss and ff. The input pair is a common centroid of two islands, each
# with tp at one end and tn at the other, between dummies; the loads and the pg diode have a dummy on
# each side, since a split below 7 um would move them to another bin.
NMOS_ROW = [
    ("sink_p", "nfet_01v8", 9.5, 2, ["outp", "vss", "outp", "vss", "outp"], ["cmfb"] * 4),
    ("cmx_a", "nfet_01v8", 8, 2, ["vss", "vbcm"], ["vbcm"]),
    ("bias", "nfet_01v8", 7, 2, ["vss", "ibias"], ["ibias"]),
    ("tail_a", "nfet_01v8", 9.335, 2, ["vss", "tail"], ["ibias"]),
    ("dummy_a", "nfet_01v8", 12, 2, ["vss", "vss"], ["vss"]),
    ("pair_a", "nfet_01v8", 12, 2, ["tp", "tail", "tn"], ["sn", "sp"]),
    ("dummy_m", "nfet_01v8", 12, 2, ["vss", "vss"], ["vss"]),
    ("pair_b", "nfet_01v8", 12, 2, ["tn", "tail", "tp"], ["sp", "sn"]),
    ("dummy_b", "nfet_01v8", 12, 2, ["vss", "vss"], ["vss"]),
    ("tail_b", "nfet_01v8", 9.335, 2, ["tail", "vss"], ["ibias"]),
    ("cmi", "nfet_01v8", 8, 2, ["pg", "vss"], ["vbcm"]),
    ("cmx_b", "nfet_01v8", 8, 2, ["vbcm", "vss"], ["vbcm"]),
    ("sink_n", "nfet_01v8", 9.5, 2, ["outn", "vss", "outn", "vss", "outn"], ["cmfb"] * 4),
]
PMOS_ROW = [
    ("drv_p", "pfet_01v8_lvt", 10, 1, ["outp", "vdd", "outp", "vdd", "outp", "vdd"], ["tp"] * 5),
    ("cms_p", "pfet_01v8_lvt", 10, 1, ["vdd", "vbcm"], ["tp"]),
    ("dummy_c", "pfet_01v8", 12, 4, ["vdd", "vdd"], ["vdd"]),
    ("load_p", "pfet_01v8", 12, 4, ["vdd", "tp"], ["pg"]),
    ("dummy_e", "pfet_01v8", 12, 4, ["vdd", "vdd"], ["vdd"]),
    ("pg", "pfet_01v8", 12, 4, ["vdd", "pg"], ["pg"]),
    ("dummy_f", "pfet_01v8", 12, 4, ["vdd", "vdd"], ["vdd"]),
    ("load_n", "pfet_01v8", 12, 4, ["tn", "vdd"], ["pg"]),
    ("dummy_d", "pfet_01v8", 12, 4, ["vdd", "vdd"], ["vdd"]),
    ("cms_n", "pfet_01v8_lvt", 10, 1, ["vbcm", "vdd"], ["tn"]),
    ("drv_n", "pfet_01v8_lvt", 10, 1, ["vdd", "outn", "vdd", "outn", "vdd", "outn"], ["tn"] * 5),
]


def device_width(count, l):
    return (count + 1) * SD + count * l


def row(cell, specs, y0, head, space=1.2):
    """Devices of a row centred on x = 0, bottom-aligned at y0. Returns {name: mos()}."""
    widths = [device_width(len(gates), l) for _, _, _, l, _, gates in specs]
    x = -(sum(widths) + space * (len(specs) - 1)) / 2
    placed = {}
    for (name, model, w, l, strips, gates), width in zip(specs, widths):
        placed[name] = mos(cell, x, y0, model, w, l, strips, gates, head=head, bar=not name.startswith("pair"))
        x += width + space
    return placed


def ota(cell, y0):
    """The OTA above y0: gate lines, the NMOS row, the buses between the rows, the PMOS row with the gate
    lines above it, and the Miller capacitors and resistors on either side."""
    lines = {"cmfb": y0 + 0.5, "vbcm": y0 + 1.5, "ibias": y0 + 2.5, "sn": y0 + 4.5}
    yn = y0 + 8.0
    nmos = row(cell, NMOS_ROW, yn, "bottom")
    tall_n = max(w for _, _, w, *_ in NMOS_ROW)
    left_n = min(d["x0"] for d in nmos.values()) - 2.0
    right_n = max(d["x1"] for d in nmos.values()) + 2.0
    ring_n = (left_n, yn - 2.5, right_n, yn + tall_n + 1.0)
    tap_ring(cell, *ring_n, "p")

    buses = {name: ring_n[3] + 1.0 + k for k, name in enumerate(["outp", "tp", "tail", "tn", "outn", "vbcm", "pg"])}
    yp = ring_n[3] + 1.0 + len(buses) + 2.6
    pmos = row(cell, PMOS_ROW, yp, "top")
    tall_p = max(w for _, _, w, *_ in PMOS_ROW)
    left_p = min(d["x0"] for d in pmos.values()) - 2.0
    right_p = max(d["x1"] for d in pmos.values()) + 2.0
    ring_p = (left_p, yp - 1.3, right_p, yp + tall_p + 3.0)
    rect(cell, "nwell", ring_p[0] - 0.4, ring_p[1] - 0.4, ring_p[2] + 0.4, ring_p[3] + 0.4)
    tap_ring(cell, *ring_p, "n")
    above = {"tp": yp + tall_p + 1.2, "pg": yp + tall_p + 2.0, "tn": yp + tall_p + 1.2}

    # sources to the rings, drains up (NMOS) or down (PMOS) to the buses
    for device in nmos.values():
        for x, net in device["strips"]:
            if net == "vss":
                rect(cell, "met1", x - 0.13, device["y1"], x + 0.13, ring_n[3])
            elif net in buses:
                riser(cell, x, device["y1"] - 0.3, buses[net], buses[net])
    for device in pmos.values():
        for x, net in device["strips"]:
            if net == "vdd":
                rect(cell, "met1", x - 0.13, ring_p[1], x + 0.13, device["y0"])
            elif net in buses:
                riser(cell, x, device["y0"] + 0.3, buses[net], buses[net])
    # NMOS gates down to their lines; the dummies to the ring
    for name, device in nmos.items():
        net = dict((n, g) for n, _, _, _, _, g in NMOS_ROW)[name][0]
        if net == "vss":
            box = device["heads"][0]
            rect(cell, "met1", box[0], ring_n[1], box[2], box[3])
        elif not name.startswith("pair"):
            head_drop(cell, device["heads"][0], lines[net])
    # diodes: their drains down to their gate lines too
    for name, net in (("bias", "ibias"), ("cmx_a", "vbcm"), ("cmx_b", "vbcm")):
        x = next(x for x, n in nmos[name]["strips"] if n == net)
        riser(cell, x, yn + 0.3, lines[net], lines[net])
    # input pair: the inner fingers (sp) joined on metal2 over the middle dummy, the outer ones (sn)
    # dropped to their line
    sp_heads = [nmos["pair_a"]["heads"][1], nmos["pair_b"]["heads"][0]]
    sn_heads = [nmos["pair_a"]["heads"][0], nmos["pair_b"]["heads"][1]]
    y_head = (sp_heads[0][1] + sp_heads[0][3]) / 2
    for box in sp_heads:
        x = (box[0] + box[2]) / 2
        cuts(cell, "via", 0.15, 0.17, x - 0.075, y_head - 0.075, x + 0.075, y_head + 0.075)
    x_a, x_b = [(box[0] + box[2]) / 2 for box in sp_heads]
    rect(cell, "met2", x_a - 0.185, y_head - 0.185, x_b + 0.185, y_head + 0.185)
    sp_x, sn_x = -1.2, 1.2
    vias(cell, "met2", "met4", sp_x - 0.3, y_head - 0.3, sp_x + 0.3, y_head + 0.3)
    for box in sn_heads:
        head_drop(cell, box, lines["sn"])
    vias(cell, "met3", "met4", sn_x - 0.3, lines["sn"] - 0.3, sn_x + 0.3, lines["sn"] + 0.3)
    heads = sn_heads[:1] + sp_heads + sn_heads[1:]

    # PMOS gates up to their lines, the dummies to the ring
    for name, device in pmos.items():
        net = dict((n, g) for n, _, _, _, _, g in PMOS_ROW)[name][0]
        box = device["heads"][0]
        if net == "vdd":
            rect(cell, "met1", box[0], box[1], box[2], ring_p[3])
        else:
            head_drop(cell, box, above[net])
    # gate lines above the PMOS row meet their buses through metal4 between the devices
    jumpers = {"tp": (pmos["drv_p"]["x1"] + pmos["cms_p"]["x0"]) / 2, "tn": (pmos["cms_n"]["x1"] + pmos["drv_n"]["x0"]) / 2,
               "pg": (pmos["dummy_e"]["x1"] + pmos["pg"]["x0"]) / 2}
    for net, x in jumpers.items():
        vias(cell, "met3", "met4", x - 0.3, buses[net] - 0.3, x + 0.3, buses[net] + 0.3)
        vias(cell, "met3", "met4", x - 0.3, above[net] - 0.3, x + 0.3, above[net] + 0.3)
        rect(cell, "met4", x - 0.3, buses[net], x + 0.3, above[net])

    # Miller capacitors and nulling resistors, mirrored
    cap = 52.4
    extent = {}
    for sign, p, n in ((-1, "p", "tp"), (1, "n", "tn")):
        x_res = sign * (right_n + 5.5)
        x_cap = x_res - 4.0 - cap if sign < 0 else x_res + 4.0
        y_cap = y0 - 3.0
        made = mim(cell, x_cap, y_cap, cap, pads=[("e" if sign < 0 else "w", 0.0, SMALL)])
        extent[p] = (x_cap - RIM, y_cap - RIM, x_cap + cap + RIM, y_cap + cap + RIM)
        resistor(cell, x_res, buses[n] - RES_HEAD, buses[n], made["pads"]["e" if sign < 0 else "w"], sign)
        # outputs: the bus runs out to the capacitor's bottom plate
        out = buses["out" + p]
        xs = [x for d in list(nmos.values()) + list(pmos.values()) for x, net in d["strips"] if net == "out" + p]
        bus(cell, out, min(xs + [extent[p][2] - 1]) - 0.3, max(xs + [extent[p][0] + 1]) + 0.3)

    for net, y in buses.items():
        xs = [x for d in list(nmos.values()) + list(pmos.values()) for x, n in d["strips"] if n == net]
        xs += [jumpers[net]] if net in jumpers else []
        if net in ("tp", "tn"):
            xs += [-right_n - 5.5 if net == "tp" else right_n + 5.5]
        if not net.startswith("out"):
            bus(cell, y, min(xs) - 0.3, max(xs) + 0.3)
    line_ends = {}
    for net, y in list(lines.items()):
        xs = [(d["heads"][0][0] + d["heads"][0][2]) / 2 for name, d in nmos.items() if name != "pair"
              and dict((k, g) for k, _, _, _, _, g in NMOS_ROW)[name][0] == net]
        xs += [x for name in ("bias", "cmx_a", "cmx_b") for x, n in nmos[name]["strips"] if n == net]
        if net == "sn":
            xs = [(heads[0][0] + heads[0][2]) / 2, (heads[3][0] + heads[3][2]) / 2]
        bus(cell, y, min(xs) - 0.3, max(xs) + 0.3)
        line_ends[net] = [(x, y) for x in xs]
    for net, y in above.items():
        xs = [(d["heads"][0][0] + d["heads"][0][2]) / 2 for name, d in pmos.items()
              if dict((k, g) for k, _, _, _, _, g in PMOS_ROW)[name][0] == net] + [jumpers[net]]
        bus(cell, y, min(xs) - 0.3, max(xs) + 0.3)
    return {"nmos": nmos, "pmos": pmos, "buses": buses, "lines": lines, "above": above, "ring_n": ring_n, "ring_p": ring_p,
            "caps": extent, "sp": (sp_x, y_head), "sn": (sn_x, lines["sn"]), "line_ends": line_ends}


# Floorplan: the array at the centre, the summing-node switches and the OTA above it, the branch
# switches and the CMFB below it on the driven side, and the phase, bias and supply lines at the sides

Y_FRACTION = 89.0
Y_JOIN = {"top_p": 97.0, "top_n": 100.2}
TOP_BUS_N = {"p1e": 103.0, "rst": 104.0, "p2e": 105.0}
Y_TOP_BANK = 108.0
TOP_TRACKS = {"s": 115.5, "top": 116.5, "v2": 117.5, "vcm": 118.5}
# rst_b holds still while the filter runs, so it is the bus beside the CMFB's lines above
TOP_BUS_P = {"p1e_b": 135.5, "p2e_b": 136.5, "rst_b": 137.5}
Y_CM_OUT = {"cmfb": 139.5, "vbcm": 138.5}
Y_OTA = 145.0
BOTTOM_BUS_P = {"p1_b": -105.5, "p2_b": -106.5}
Y_BOTTOM_BANK = -135.9
BOTTOM_GAP = 8.0
BOTTOM_TRACKS = {"vcm": -128.5, "b1": -127.5, "b3": -126.5, "v1": -125.5, "v3": -124.5, "cmfb": -123.5, "vbcm": -122.5}
BOTTOM_BUS_N = {"p1": -139.0, "p2": -140.0}
Y_CMFB_CAP = -154.0
Y_EDGE = {"p1e": -160.0, "rst": -161.0, "p2e": -162.0, "p1e_b": -163.0, "rst_b": -164.0, "p2e_b": -165.0}
# The CMFB's lines go down inside vcm, away from the phase columns. Beside p2e_b they picked up 16 fF
# (cmfb) and 11 fF (vbcm), and the charge that it pumps each period moved the output common mode by 66 mV.
X_EDGE = {"vcm": 97.0, "p1e": 99.0, "rst": 100.0, "p2e": 101.0, "p1e_b": 102.0, "rst_b": 103.0, "p2e_b": 104.0,
          "cmfb": 93.0, "vbcm": 94.0}
X_VDD = 110.0
Y_VDD = 197.0
SIDE = {-1: "p", 1: "n"}
TG_MIRROR = 2 * TG_CENTRE  # a gate at x mirrors to one at -x - TG_MIRROR


def via_at(cell, bottom, top, x, y, size=0.6):
    vias(cell, bottom, top, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, layer, points, width=0.5):
    line(cell, layer, points, width)


def integ2(cell):
    lab = lambda layer, text, x, y: label(cell, layer, text, x, y)
    ends = array(cell)
    x1, x2 = corner(1, 0)[0], corner(2, 0)[0]
    trunk = {-1: tab_x(1), 1: -tab_x(1)}                   # v2p, v2n trunks under the outer columns
    tops = {"top_p": (-PITCH * 2 - 1.2, PITCH * 2 - 1.2), "top_n": (-PITCH * 2 + 1.2, PITCH * 2 + 1.2)}

    # fractions of CI2, either side of the summing nodes above the array
    for sign in (-1, 1):
        x = -9.0 if sign < 0 else 9.0 - FRACTION
        made = mim(cell, x, Y_FRACTION, FRACTION, pads=[("e" if sign < 0 else "w", 0.0, SMALL)], tab="n", tab_at=x + FRACTION / 2)
        pad = made["pads"]["e" if sign < 0 else "w"]
        rect(cell, "met4", min(pad[0], sign * 1.2), pad[1], max(pad[2], sign * 1.2), pad[3])
        landing = made["landing"]
        cx, cy = (landing[0] + landing[2]) / 2, (landing[1] + landing[3]) / 2
        via_at(cell, "met1", "met2", cx, cy)
        via_at(cell, "met1", "met2", trunk[sign], cy)
        wire(cell, "met1", [(cx, cy), (trunk[sign], cy)], 0.6)

    # branch top plates: each side's two verticals meet on metal5 above the array
    for net, (x_left, x_right) in tops.items():
        y = Y_JOIN[net]
        for x in (x_left, x_right):
            rect(cell, "met4", x - 0.3, ends["top"] - 1, x + 0.3, y + 0.8)
            vias(cell, "met4", "met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        rect(cell, "met5", x_left - 0.8, y - 0.8, x_right + 0.8, y + 0.8)

    # summing-node switches above the array, the n side mirroring the p side
    top_banks = {}
    for sign in (-1, 1):
        side = SIDE[sign]
        xs = [-20.0, -14.0, -8.0]
        if sign > 0:
            xs = sorted(-x - TG_MIRROR for x in xs)
        sizes = [(6, 12), (4, 8), (6, 12)] if sign < 0 else [(6, 12), (4, 8), (6, 12)][::-1]
        made = bank(cell, xs, Y_TOP_BANK, sizes, flips=[sign > 0] * 3)
        gates = made["gates"] if sign < 0 else made["gates"][::-1]
        xtc, xrst, xtg = gates                              # outer to inner
        top_banks[sign] = made
        tracks = TOP_TRACKS
        inner, outer = "b", "a"
        pins = {"s": [tg_pin(cell, xtg, inner, tracks["s"]), tg_pin(cell, xrst, inner, tracks["s"])],
                "top": [tg_pin(cell, xtg, outer, tracks["top"]), tg_pin(cell, xtc, inner, tracks["top"])],
                "v2": [tg_pin(cell, xrst, outer, tracks["v2"])],
                "vcm": [tg_pin(cell, xtc, outer, tracks["vcm"])]}
        x_top = tops["top_p"][0] if sign < 0 else tops["top_n"][1]
        reach = {"s": [sign * 1.2], "top": [x_top], "v2": [trunk[sign]], "vcm": [sign * X_EDGE["vcm"]]}
        for net, y in tracks.items():
            xs_net = pins[net] + reach[net]
            wire(cell, "met3", [(min(xs_net), y), (max(xs_net), y)])
        via_at(cell, "met3", "met4", sign * 1.2, tracks["s"])
        via_at(cell, "met3", "met4", x_top, tracks["top"])
        rect(cell, "met4", x_top - 0.3, Y_JOIN["top_p" if sign < 0 else "top_n"], x_top + 0.3, tracks["top"] + 0.3)
        via_at(cell, "met2", "met3", trunk[sign], tracks["v2"])
        via_at(cell, "met2", "met3", sign * X_EDGE["vcm"], tracks["vcm"])
        for gate, ck, ck_b in ((xtc, "p1e", "p1e_b"), (xrst, "rst", "rst_b"), (xtg, "p2e", "p2e_b")):
            x = gate_drop(cell, gate, "ck", TOP_BUS_N[ck])
            wire(cell, "met3", [(x, TOP_BUS_N[ck]), (sign * X_EDGE[ck], TOP_BUS_N[ck])])
            via_at(cell, "met2", "met3", sign * X_EDGE[ck], TOP_BUS_N[ck])
            x = gate_drop(cell, gate, "ck_b", TOP_BUS_P[ck_b])
            wire(cell, "met3", [(x, TOP_BUS_P[ck_b]), (sign * X_EDGE[ck_b], TOP_BUS_P[ck_b])])
            via_at(cell, "met2", "met3", sign * X_EDGE[ck_b], TOP_BUS_P[ck_b])

    # v2p and v2n trunks up from the array to the Miller capacitors' bottom plates
    amp = ota(cell, Y_OTA)
    for sign in (-1, 1):
        plate = amp["caps"][SIDE[sign]]
        x = trunk[sign]
        rect(cell, "met3", x - 1.0, plate[1] - 1.4, x + 1.0, plate[1] + 0.1)
        vias(cell, "met2", "met3", x - 1.0, plate[1] - 1.4, x + 1.0, plate[1] - 0.4)
        rect(cell, "met2", x - 0.4, ends["top"] - 1, x + 0.4, plate[1] - 1.0)
        lab("met2", "v2" + SIDE[sign], x, Y_JOIN["top_n"] + 2.0)

    # summing nodes up the centre to the OTA's inputs
    rect(cell, "met4", -1.5, ends["top"] - 1, -0.9, amp["sp"][1])
    rect(cell, "met4", 0.9, ends["top"] - 1, 1.5, amp["sn"][1])

    # branch switches and the CMFB below the array: one bank, the n half mirroring the p half
    left = [("xv1sp", -46.0, (6, 12), ("b1", "v1"), ("p2", "p2_b")), ("xv1zp", -41.0, (6, 12), ("b1", "vcm"), ("p1", "p1_b")),
            ("xv3sp", -36.0, (6, 12), ("b3", "v3"), ("p2", "p2_b")), ("xv3zp", -31.0, (6, 12), ("b3", "vcm"), ("p1", "p1_b")),
            ("xs1p", -19.0, (1, 2), ("b1", "vcm"), ("p2", "p2_b")), ("xs3p", -14.0, (1, 2), ("b1", "v3"), ("p1", "p1_b")),
            ("xs2p", -9.0, (1, 2), ("b3", "vbcm"), ("p2", "p2_b")), ("xs4p", -4.0, (1, 2), ("b3", "cmfb"), ("p1", "p1_b"))]
    specs = left + [(name[:-1] + "n", -x - TG_MIRROR, size, pins, phases) for name, x, size, pins, phases in reversed(left)]
    made = bank(cell, [x for _, x, _, _, _ in specs], Y_BOTTOM_BANK, [size for _, _, size, _, _ in specs], BOTTOM_GAP,
                [x > 0 for _, x, _, _, _ in specs])
    gates = dict(zip([name for name, *_ in specs], made["gates"]))
    pins = {}
    for name, x, size, (first, second), (ck, ck_b) in specs:
        gate = gates[name]
        near, far = "a", "b"
        # each half's track names: b1 is bv1 or rb, b3 is bv3 or rt, v1 and v3 the inputs, v3 also the output
        half = "p" if x < 0 else "n"
        region = "branch" if abs(x) > 25 else "cmfb"
        for terminal, key in ((near, first), (far, second)):
            pins.setdefault((half, region, key), []).append(tg_pin(cell, gate, terminal, BOTTOM_TRACKS[key]))
        xd = gate_drop(cell, gate, "ck", BOTTOM_BUS_N[ck])
        xu = gate_drop(cell, gate, "ck_b", BOTTOM_BUS_P[ck_b])
    for bus_net, y in list(BOTTOM_BUS_N.items()) + list(BOTTOM_BUS_P.items()):
        wire(cell, "met3", [(made["left"], y), (made["right"], y)])
        lab("met3", bus_net, made["left"] + 0.5, y)

    # tracks of the bottom bank, with the lines that reach them from above, below and the sides
    feeds = {}
    for sign in (-1, 1):
        half = SIDE[sign]
        other = SIDE[-sign]
        x = lambda value: -sign * value
        feeds[half, "branch", "b1"] = [x(-24.21)]                    # bv1 straight down from the array
        feeds[half, "branch", "b3"] = [x(-27.0)]                     # bv3 from the other half of the array
        feeds[half, "branch", "v1"] = [x(-50.0)]                     # inputs from the bottom edge
        feeds[half, "branch", "v3"] = [x(-38.5)]
        feeds[half, "cmfb", "b1"] = [x(-16.0)]                       # rb down to its capacitor
        feeds[half, "cmfb", "b3"] = [x(-11.0)]                       # rt down to its capacitor
        feeds[half, "cmfb", "v3"] = [x(-6.0)]                        # v2 from above, down to its capacitor
        feeds[half, "cmfb", "cmfb"] = [0.0]
    for (half, region, key), xs in pins.items():
        if key in ("vcm", "cmfb", "vbcm"):
            continue
        xs = xs + feeds[half, region, key]
        wire(cell, "met3", [(min(xs), BOTTOM_TRACKS[key]), (max(xs), BOTTOM_TRACKS[key])])
        for xf in feeds[half, region, key]:
            via_at(cell, "met2", "met3", xf, BOTTOM_TRACKS[key])
    for key, xs in (("vcm", [-X_EDGE["vcm"], X_EDGE["vcm"]]), ("cmfb", [-X_EDGE["cmfb"], X_EDGE["cmfb"]]),
                    ("vbcm", [-X_EDGE["vbcm"], X_EDGE["vbcm"]])):
        xs = xs + [x for (h, r, k), found in pins.items() if k == key for x in found]
        wire(cell, "met3", [(min(xs), BOTTOM_TRACKS[key]), (max(xs), BOTTOM_TRACKS[key])])
    for x in (-X_EDGE["vcm"], X_EDGE["vcm"]):
        via_at(cell, "met2", "met3", x, BOTTOM_TRACKS["vcm"])
    via_at(cell, "met2", "met3", 0.0, BOTTOM_TRACKS["cmfb"])

    bottom = ends["bottom"]
    for sign in (-1, 1):
        x = lambda value: -sign * value
        # bv1 continues down; bv3 of this half comes across from the other half's column on metal1
        rect(cell, "met2", x(-24.21) - 0.4, bottom - 10.4, x(-24.21) + 0.4, BOTTOM_TRACKS["b1"])
        y_cross = bottom - 8 if sign > 0 else bottom - 10
        wire(cell, "met1", [(x(18.21), y_cross), (x(-27.0), y_cross)], 0.8)
        via_at(cell, "met1", "met2", x(18.21), y_cross, 0.8)
        via_at(cell, "met1", "met2", x(-27.0), y_cross, 0.8)
        rect(cell, "met2", x(-27.0) - 0.4, y_cross, x(-27.0) + 0.4, BOTTOM_TRACKS["b3"])
        # the output from its metal1 join down to the CMFB
        y_join = bottom - 2 if sign < 0 else bottom - 4
        via_at(cell, "met1", "met2", x(-6.0), y_join, 0.8)
        rect(cell, "met2", x(-6.0) - 0.3, Y_CMFB_CAP + 10.2, x(-6.0) + 0.3, y_join)
        # inputs from the bottom edge
        for key, name in (("v1", "v1"), ("v3", "v3")):
            xf = feeds[SIDE[sign], "branch", key][0]
            net = {("v1", -1): "v1n", ("v1", 1): "v1p", ("v3", -1): "v3p", ("v3", 1): "v3n"}[key, sign]
            rect(cell, "met2", xf - 0.3, Y_EDGE["p1e"] + 1.5, xf + 0.3, BOTTOM_TRACKS[key])
            lab("met2", net, xf, Y_EDGE["p1e"] + 2.0)

    # CMFB capacitors under the bank: the sense capacitors either side of the axis, the refresh ones outside
    y_stack = BOTTOM_BUS_N["p2"] - 1.5
    via_at(cell, "met2", "met4", 0.0, y_stack)
    rect(cell, "met2", -0.3, y_stack, 0.3, BOTTOM_TRACKS["cmfb"])
    for sign in (-1, 1):
        x = lambda value: -sign * value
        x_sense = -12.0 if sign < 0 else 2.0
        sense = mim(cell, x_sense, Y_CMFB_CAP, 10.0, pads=[("n", x(3.5), SMALL)], tab="n", tab_at=x(-6.0))
        pad = sense["pads"]["n"]
        wire(cell, "met4", [(0.0, y_stack), ((pad[0] + pad[2]) / 2, y_stack), ((pad[0] + pad[2]) / 2, pad[1])], SMALL)
        x_refresh = -24.0 if sign < 0 else 14.0
        refresh = mim(cell, x_refresh, Y_CMFB_CAP, 10.0, pads=[("n", x(-18.0) - (x_refresh + 5.0), SMALL)], tab="n", tab_at=x(-16.0))
        pad = refresh["pads"]["n"]
        rect(cell, "met2", x(-16.0) - 0.3, Y_CMFB_CAP + 10.2, x(-16.0) + 0.3, BOTTOM_TRACKS["b1"])
        rect(cell, "met2", x(-11.0) - 0.3, y_stack, x(-11.0) + 0.3, BOTTOM_TRACKS["b3"])
        via_at(cell, "met2", "met4", x(-11.0), y_stack)
        wire(cell, "met4", [(x(-11.0), y_stack), (x(-18.0), y_stack), (x(-18.0), pad[1])], SMALL)


    # side columns: vcm, the summing-node switches' phases from the bottom edge, and the CMFB's two lines
    amp_lines = amp["lines"]
    for sign in (-1, 1):
        x = lambda value: sign * value
        rect(cell, "met2", x(X_EDGE["vcm"]) - 0.3, BOTTOM_TRACKS["vcm"] - 0.3, x(X_EDGE["vcm"]) + 0.3, TOP_TRACKS["vcm"] + 0.3)
        for net, y_edge in Y_EDGE.items():
            y_bus = TOP_BUS_N.get(net, TOP_BUS_P.get(net))
            rect(cell, "met2", x(X_EDGE[net]) - 0.25, y_edge - 0.25, x(X_EDGE[net]) + 0.25, y_bus + 0.3)
            via_at(cell, "met2", "met3", x(X_EDGE[net]), y_edge)
    lab("met2", "vcm", -X_EDGE["vcm"], 0.0)
    for net, y_edge in Y_EDGE.items():
        wire(cell, "met3", [(-X_EDGE[net], y_edge), (X_EDGE[net], y_edge)])
        lab("met3", net, 0.0, y_edge)
    # the CMFB's two lines leave the OTA on both sides, so that each sees both outputs alike
    for net, offset in (("cmfb", 2.3), ("vbcm", 3.3)):
        for sign in (-1, 1):
            x_out = sign * (amp["ring_n"][2] + offset)
            heads = [x for x, n in amp["line_ends"][net]]
            wire(cell, "met3", [(max(heads) if sign > 0 else min(heads), amp_lines[net]), (x_out, amp_lines[net])])
            via_at(cell, "met2", "met3", x_out, amp_lines[net])
            rect(cell, "met2", x_out - 0.3, Y_CM_OUT[net], x_out + 0.3, amp_lines[net])
            via_at(cell, "met2", "met3", x_out, Y_CM_OUT[net])
            wire(cell, "met3", [(x_out, Y_CM_OUT[net]), (sign * X_EDGE[net], Y_CM_OUT[net])])
            via_at(cell, "met2", "met3", sign * X_EDGE[net], Y_CM_OUT[net])
            rect(cell, "met2", sign * X_EDGE[net] - 0.3, BOTTOM_TRACKS[net], sign * X_EDGE[net] + 0.3, Y_CM_OUT[net])
            via_at(cell, "met2", "met3", sign * X_EDGE[net], BOTTOM_TRACKS[net])
    lab("met3", "ib", (amp["nmos"]["bias"]["heads"][0][0] + amp["nmos"]["bias"]["heads"][0][2]) / 2, amp_lines["ibias"])

    # vss: the array's dummy ring ties the rings of the banks and the OTA
    ring = -CORNER + RIM + 3.2
    lab("met3", "vss", 0.0, ring + 1.0)
    for sign in (-1, 1):
        x = lambda value: sign * value
        xr = x(-31.5)
        via_at(cell, "met1", "met2", xr, amp["ring_n"][1] + 0.145, 0.4)
        rect(cell, "met2", xr - 0.3, ring + 1.0, xr + 0.3, amp["ring_n"][1] + 0.3)
        via_at(cell, "met2", "met3", xr, ring + 1.0)
        tb = top_banks[sign]
        xb = tb["left"] + 0.145 if sign < 0 else tb["right"] - 0.145
        via_at(cell, "met1", "met2", xb, tb["bottom"] + 0.145, 0.4)
        rect(cell, "met2", xb - 0.3, ring + 1.0, xb + 0.3, tb["bottom"] + 0.3)
        via_at(cell, "met2", "met3", xb, ring + 1.0)
        bb = made
        xb = bb["left"] + 0.145 if sign < 0 else bb["right"] - 0.145
        y_ring = Y_BOTTOM_BANK + 3.0
        via_at(cell, "met1", "met2", xb, y_ring, 0.4)
        rect(cell, "met2", xb - 0.3, y_ring, xb + 0.3, -ring - 1.0)
        via_at(cell, "met2", "met3", xb, -ring - 1.0)

    # vdd: metal4 rails at the sides and over the top, tied to every n-tap ring
    for sign in (-1, 1):
        rect(cell, "met4", sign * X_VDD - 1.0, BOTTOM_BUS_P["p2_b"] - 6.0, sign * X_VDD + 1.0, Y_VDD + 1.0)
        tb = top_banks[sign]
        xb = tb["left"] + 0.145 if sign < 0 else tb["right"] - 0.145
        y = 126.0
        via_at(cell, "met1", "met3", xb, y, 0.5)
        wire(cell, "met3", [(xb, y), (sign * X_VDD, y)])
        via_at(cell, "met3", "met4", sign * X_VDD, y)
        bb = made
        xb = bb["left"] + 0.145 if sign < 0 else bb["right"] - 0.145
        # on the n-tap ring's top edge, clear of the vss strap up its side
        xb += -sign * 0.86
        y = bb["top"] - 0.4 - 0.145
        via_at(cell, "met1", "met3", xb, y, 0.5)
        wire(cell, "met3", [(xb, y), (sign * X_VDD, y)])
        via_at(cell, "met3", "met4", sign * X_VDD, y)
    rect(cell, "met4", -X_VDD - 1.0, Y_VDD - 1.0, X_VDD + 1.0, Y_VDD + 1.0)
    top_edge = amp["ring_p"][3] - 0.145
    via_at(cell, "met1", "met4", 0.0, top_edge, 0.5)
    rect(cell, "met4", -0.3, top_edge, 0.3, Y_VDD)
    lab("met4", "vdd", -X_VDD, 0.0)

    return {"amp": amp, "top_banks": top_banks, "ends": ends, "bottom_bank": made}


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "integ2.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("integ2")
    integ2(cell)
    for made in _generated.values():
        library.add(made)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    main()
