#!/usr/bin/env python3
import math
from pathlib import Path

import gdstk

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# cut size, space, enclosure by the metals on either side
CUT = {
    "licon": (0.17, 0.17, 0.08), "mcon": (0.17, 0.19, 0.06),
    "via": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

STRIP = 0.29          # contacted source or drain strip between gates
STRIP_METAL = 0.32    # met1 over a strip, wide enough for one via column
GATE_CONTACT = 0.19   # poly licon row above or below the diffusion edge
SD_MARGIN = 0.2       # strip contacts kept off the diffusion ends


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    layer_number, datatype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    pitch = size + space

    def spread(low, high):
        count = max(1, math.floor((high - low - size) / pitch + 1e-6) + 1)
        start = low + math.floor(((high - low) - (count - 1) * pitch - size) / 2 / 0.005 + 1e-6) * 0.005
        return [start + k * pitch for k in range(count)]

    for x in spread(x0, x1):
        for y in spread(y0, y1):
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, area, bottom, top):
    """Metal of every level from bottom to top over area, with the cuts between."""
    x0, y0, x1, y1 = area
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for level in levels:
        box(cell, level, x0, y0, x1, y1)
    for level in levels[:-1]:
        cut = VIA_ABOVE[level]
        size, space, enclosure = CUT[cut]
        cuts(cell, cut, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, size, space)
    return area


def pad(x, y, width=0.6, height=0.6):
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# devices

def ptap(cell, x0, y0, x1, y1, metal=True):
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    box(cell, "li", x0, y0, x1, y1)
    if metal:
        cuts(cell, "mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.19)
        box(cell, "met1", x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def guard_ring(cell, x0, y0, x1, y1, width=0.41):
    """Ptap ring whose outer edge is the given box; the sides carry li only, so met1 may cross them."""
    ptap(cell, x0, y0, x1, y0 + width)
    ptap(cell, x0, y1 - width, x1, y1)
    ptap(cell, x0, y0 + width, x0 + width, y1 - width, metal=False)
    ptap(cell, x1 - width, y0 + width, x1, y1 - width, metal=False)


class FingerRow:
    """One diffusion with len(gates) fingers of width w and length l, every strip contacted to met1.

    gates holds "top" or "bottom" for the side of each finger's poly contact.
    """

    def __init__(self, cell, x, y, w, l, gates, lvt=False):
        self.cell, self.x, self.y, self.w, self.l = cell, x, y, w, l
        self.pitch = l + STRIP
        self.gates = gates
        self.width = len(gates) * self.pitch + STRIP
        self.top = y + w
        box(cell, "diff", x, y, x + self.width, self.top)
        box(cell, "nsdm", x - 0.125, y - 0.125, x + self.width + 0.125, self.top + 0.125)
        if lvt:
            box(cell, "lvtn", x - 0.18, y - 0.18, x + self.width + 0.18, self.top + 0.18)

        for index, side in enumerate(gates):
            gx0, gx1 = self.gate_x(index)
            low = y - 0.13 if side == "top" else y - GATE_CONTACT - 0.25
            high = self.top + GATE_CONTACT + 0.25 if side == "top" else self.top + 0.13
            box(cell, "poly", gx0, low, gx1, high)
            cy0, cy1 = self.contact_y(side)
            cuts(cell, "licon", gx0 + 0.05, cy0, gx1 - 0.05, cy1, 0.17, 0.17)
        for side in ("top", "bottom"):
            if side in gates:
                cy0, cy1 = self.contact_y(side)
                box(cell, "npc", x, cy0 - 0.1, x + self.width, cy1 + 0.1)

        for index in range(len(gates) + 1):
            sx0 = x + index * self.pitch
            cx0, cx1 = sx0 + 0.06, sx0 + STRIP - 0.06
            cy0, cy1 = y + SD_MARGIN, self.top - SD_MARGIN
            cuts(cell, "licon", cx0, cy0, cx1, cy1, 0.17, 0.17)
            box(cell, "li", cx0, cy0 - 0.08, cx1, cy1 + 0.08)
            cuts(cell, "mcon", cx0, cy0, cx1, cy1, 0.17, 0.19)
            mid = self.strip_x(index)
            box(cell, "met1", mid - STRIP_METAL / 2, y + 0.1, mid + STRIP_METAL / 2, self.top - 0.1)

    def gate_x(self, index):
        x0 = self.x + STRIP + index * self.pitch
        return x0, x0 + self.l

    def strip_x(self, index):
        return self.x + index * self.pitch + STRIP / 2

    def contact_y(self, side):
        if side == "top":
            return self.top + GATE_CONTACT, self.top + GATE_CONTACT + 0.17
        return self.y - GATE_CONTACT - 0.17, self.y - GATE_CONTACT

    def gate_bus(self, indices, side, height=0.6):
        """li and met1 over the poly contacts of the listed fingers; returns the met1 box."""
        cy0, cy1 = self.contact_y(side)
        first, last = self.gate_x(min(indices)), self.gate_x(max(indices))
        box(self.cell, "li", first[0] + 0.05, cy0 - 0.08, last[1] - 0.05, cy1 + 0.08)
        for index in indices:
            gx0, gx1 = self.gate_x(index)
            cuts(self.cell, "mcon", gx0 + 0.05, cy0, gx1 - 0.05, cy1, 0.17, 0.19)
        if side == "top":
            return box(self.cell, "met1", first[0], cy0 - 0.06, last[1], cy0 - 0.06 + height)
        return box(self.cell, "met1", first[0], cy1 + 0.06 - height, last[1], cy1 + 0.06)

    def gate_pad(self, index, side, reach):
        """li from one finger's poly contact out to y = reach, such as a ptap's li."""
        cy0, cy1 = self.contact_y(side)
        gx0, gx1 = self.gate_x(index)
        if side == "top":
            return box(self.cell, "li", gx0 + 0.05, cy0 - 0.08, gx1 - 0.05, reach)
        return box(self.cell, "li", gx0 + 0.05, reach, gx1 - 0.05, cy1 + 0.08)

    def strap(self, indices, y0, y1):
        """via1 from the listed strips up to a met2 bus between y0 and y1 that spans them."""
        for index in indices:
            mid = self.strip_x(index)
            cuts(self.cell, "via", mid - 0.075, y0 + 0.085, mid + 0.075, y1 - 0.085, 0.15, 0.17)
        return box(self.cell, "met2", self.strip_x(min(indices)) - 0.2, y0,
                   self.strip_x(max(indices)) + 0.2, y1)

    def extend_strips(self, indices, reach):
        """met1 of the listed strips carried on to y = reach (a ptap's met1, say)."""
        for index in indices:
            mid = self.strip_x(index)
            box(self.cell, "met1", mid - STRIP_METAL / 2, reach, mid + STRIP_METAL / 2,
                self.y + 0.1 if reach < self.y else self.top - 0.1)


RESISTOR_HEAD = 2.08   # poly past the body at each end, slot 0.08 from the poly end
MCON_COLUMNS = {0.35: 1, 0.69: 2, 1.41: 4}


def resistor(cell, x, y, w, l):
    """Vertical res_high_po body of width w and length l with its two heads; returns the head met1 boxes."""
    box(cell, "poly", x, y, x + w, y + l + 2 * RESISTOR_HEAD)
    box(cell, "polyres", x, y + RESISTOR_HEAD, x + w, y + RESISTOR_HEAD + l)
    slots = [x + 0.255, x + 0.965] if w > 1 else [x + (w - 0.19) / 2]
    columns = MCON_COLUMNS[w]
    span = (columns - 1) * 0.36 + 0.17
    heads = []
    for base in (y, y + l + RESISTOR_HEAD - 0.08):
        for slot in slots:
            box(cell, "licon", slot, base + 0.08, slot + 0.19, base + 2.08)
        box(cell, "li", x, base, x + w, base + 2.16)
        left = x + (w - span) / 2
        for column in range(columns):
            for row in range(6):
                mx, my = left + column * 0.36, base + 0.095 + row * 0.36
                box(cell, "mcon", mx, my, mx + 0.17, my + 0.17)
        metal_half = span / 2 + (0.04 if columns == 1 else 0.03)
        heads.append(box(cell, "met1", x + w / 2 - metal_half, base + 0.03,
                         x + w / 2 + metal_half, base + 2.13))
    return heads


def resistor_pair(cell, x, y, w, l, count, pitch, track=0.4, gap=0.3):
    """Two resistors of count equal segments each, interleaved ABBA ABBA, each a serpentine.

    Returns the bottom head boxes (a_start, a_end, b_start, b_end). Jumpers that skip two
    segments ride a track of met1 outside the heads; adjacent ones join the heads directly.
    Note that the kit's model adds a head resistance for every extracted segment, so a
    resistor of 20 segments reads about 1% above the same length drawn in one piece.
    """
    heads = [resistor(cell, x + k * pitch, y, w, l) for k in range(2 * count)]
    a_side = [k for k in range(2 * count) if k % 4 in (0, 3)]
    b_side = [k for k in range(2 * count) if k % 4 in (1, 2)]
    for chain in (a_side, b_side):
        for step in range(count - 1):
            first, second = chain[step], chain[step + 1]
            end = 1 if step % 2 == 0 else 0
            h0, h1 = heads[first][end], heads[second][end]
            if second - first == 1:
                box(cell, "met1", h0[0], h0[1], h1[2], h1[3])
            elif end == 1:
                y0 = h0[3] + gap
                box(cell, "met1", h0[0], h0[1], h0[2], y0 + track)
                box(cell, "met1", h1[0], h1[1], h1[2], y0 + track)
                box(cell, "met1", h0[0], y0, h1[2], y0 + track)
            else:
                y1 = h0[1] - gap
                box(cell, "met1", h0[0], y1 - track, h0[2], h0[3])
                box(cell, "met1", h1[0], y1 - track, h1[2], h1[3])
                box(cell, "met1", h0[0], y1 - track, h1[2], y1)
    x1 = x + (2 * count - 1) * pitch + w
    y1 = y + l + 2 * RESISTOR_HEAD
    box(cell, "rpm", x - 0.2, y - 0.2, x1 + 0.2, y1 + 0.2)
    box(cell, "psdm", x - 0.11, y - 0.11, x1 + 0.11, y1 + 0.11)
    box(cell, "npc", x - 0.095, y - 0.095, x1 + 0.095, y1 + 0.095)
    bottom = [head[0] for head in heads]
    return bottom[a_side[0]], bottom[a_side[-1]], bottom[b_side[0]], bottom[b_side[-1]]


def mim(cell, x, y, size):
    """cap_mim_m3_1 of size x size; returns the met3 (bottom plate) and met4 (top plate) boxes."""
    box(cell, "capm", x, y, x + size, y + size)
    bottom = box(cell, "met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3, 0.2, 0.2)
    top = box(cell, "met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    return bottom, top


def lna():
    cell = gdstk.Cell("lna")

    # input quad, ABBA over BAAB, a dummy finger at each end of both rows
    group = 10
    rows_pattern = ["ABBA", "BAAB"]
    side = {"A": "top", "B": "bottom", "D": "top"}
    rows = []
    for number, pattern in enumerate(rows_pattern):
        letters = ["D"] + [letter for letter in pattern for _ in range(group)] + ["D"]
        row = FingerRow(cell, 0, number * 27.21, 25, 1, [side[g] for g in letters], lvt=True)
        row.letters = letters
        rows.append(row)
    quad_width = rows[0].width
    fingers = len(rows[0].letters)

    # guard ring and the strip between the rows
    ring = (-1.31, -1.31, quad_width + 1.31, rows[1].top + 1.31)
    guard_ring(cell, *ring)
    ptap(cell, -0.9, rows[0].top + 0.9, quad_width + 0.9, rows[0].top + 1.31)

    # gate buses, inp on top and inn below every row
    inp_x, inn_x = -3.0, -4.6
    for row in rows:
        a_gates = [i for i, g in enumerate(row.letters) if g == "A"]
        b_gates = [i for i, g in enumerate(row.letters) if g == "B"]
        for gates, where, reach in ((a_gates, "top", inp_x), (b_gates, "bottom", inn_x)):
            bus = row.gate_bus(gates, where)
            box(cell, "met1", reach - 0.4, bus[1], bus[2], bus[3])
            stack(cell, (reach - 0.4, bus[1], reach + 0.4, bus[3]), "met1", "met3")
        for index in (0, fingers - 1):
            row.gate_pad(index, "top", row.top + 0.95)

    # drains and sources on met2, outp and outn out to the right
    tail_x = rows[0].strip_x(fingers // 2)
    outp_x, outn_x = quad_width + 3.0, quad_width + 5.0
    buses = {0: {"outp": 3.5, "tail": 11.5, "outn": 19.5}, 1: {"outn": 3.5, "tail": 11.5, "outp": 19.5}}
    drain_net = {"A": "outn", "B": "outp"}
    for number, row in enumerate(rows):
        strips = {"tail": [], "outn": [], "outp": []}
        for index in range(fingers + 1):
            if index % 2 or index in (0, fingers):
                strips["tail"].append(index)
            else:
                strips[drain_net[row.letters[index]]].append(index)
        for net, offset in buses[number].items():
            y0, y1 = row.y + offset, row.y + offset + 2.0
            bus = row.strap(strips[net], y0, y1)
            if net == "tail":
                stack(cell, (tail_x - 0.4, y0, tail_x + 0.4, y1), "met2", "met3")
            else:
                reach = outp_x if net == "outp" else outn_x
                box(cell, "met2", bus[2], y0, reach + 0.4, y1)
                stack(cell, (reach - 0.4, y0, reach + 0.4, y1), "met2", "met3")

    # tail, 5 rows of 11 fingers below the quad
    tail_rows = []
    tail_fingers = 11
    tail_width = tail_fingers * 8.29 + STRIP
    tail_x0 = snap(tail_x - tail_width / 2)
    for number in range(5):
        top = -2.21 - 3.0 * number
        row = FingerRow(cell, tail_x0, top - 1.0, 1, 8, ["top"] * tail_fingers)
        base = top - 2.0
        ptap(cell, tail_x0 - 0.59, base, tail_x0 + tail_width, base + 0.41)
        row.extend_strips(range(0, tail_fingers + 1, 2), base + 0.2)
        drain = row.strap(range(1, tail_fingers + 1, 2), row.y + 0.25, row.y + 0.75)
        stack(cell, (tail_x - 0.4, drain[1], tail_x + 0.4, drain[3]), "met2", "met3")
        gate = row.gate_bus(range(tail_fingers), "top")
        nb_x = tail_x0 + tail_width + 1.1
        box(cell, "met1", gate[2], gate[1], nb_x + 0.3, gate[3])
        stack(cell, (nb_x - 0.3, gate[1], nb_x + 0.3, gate[3]), "met1", "met2")
        tail_rows.append((row, base, gate))
    lowest = tail_rows[-1]
    box(cell, "met2", nb_x - 0.3, lowest[2][1], nb_x + 0.3, tail_rows[0][2][3])
    box(cell, "met3", tail_x - 0.4, lowest[0].y + 0.25, tail_x + 0.4, rows[1].y + 13.5)
    ptap(cell, tail_x0 - 1.0, lowest[1], tail_x0 - 0.59, ring[1] + 0.41)
    ptap(cell, tail_x0 - 0.59, ring[1], ring[0], ring[1] + 0.41)
    label(cell, "met1", "nb", tail_rows[0][2][0] + 1.0, (tail_rows[0][2][1] + tail_rows[0][2][3]) / 2)
    label(cell, "met1", "vss", ring[0] + 5.0, ring[1] + 0.2)

    # loads, 8 segments a side of 88.75 um
    load_pitch = 2.0
    load_x0 = outp_x - 14 * load_pitch - 0.705
    load_y = ring[3] + 3.0
    a_start, a_end, b_start, b_end = resistor_pair(cell, load_x0, load_y, 1.41, 88.75, 8, load_pitch)
    box(cell, "met1", a_start[0], a_start[1], b_start[2], a_start[3])
    label(cell, "met1", "vdd", a_start[2] + 0.3, a_start[1] + 1.0)
    for head, reach, net in ((b_end, outp_x, "outp"), (a_end, outn_x, "outn")):
        box(cell, "met1", head[0], load_y - 1.6, head[2], head[3])
        stack(cell, (reach - 0.4, load_y - 1.6, reach + 0.4, load_y - 1.0), "met1", "met3")
        box(cell, "met3", reach - 0.4, rows[0].y + 3.5, reach + 0.4, load_y - 1.0)
        label(cell, "met1", net, reach, load_y + 0.5)

    # gate bias, 30 segments a side of 197.435 um
    bias_pitch = 1.0
    bias_x0 = tail_x0 - 3.5 - 59 * bias_pitch - 0.35
    bias_y = -16.0
    a_start, a_end, b_start, b_end = resistor_pair(cell, bias_x0, bias_y, 0.35, 197.435, 30, bias_pitch)
    box(cell, "met1", a_start[0], a_start[1], b_start[2], a_start[3])
    label(cell, "met1", "vcm_in", (a_start[0] + b_start[2]) / 2, a_start[1] + 1.0)
    for head, reach, height, net in ((a_end, inp_x, -18.0, "inp"), (b_end, inn_x, -19.5, "inn")):
        mid = (head[0] + head[2]) / 2
        box(cell, "met1", head[0], height - 0.3, head[2], head[3])
        stack(cell, (mid - 0.3, height - 0.3, mid + 0.3, height + 0.3), "met1", "met2")
        box(cell, "met2", mid - 0.3, height - 0.3, reach + 0.4, height + 0.3)
        stack(cell, (reach - 0.4, height - 0.3, reach + 0.4, height + 0.3), "met2", "met3")
        top = rows[1].top + 0.73 if net == "inp" else rows[1].y - 0.13
        box(cell, "met3", reach - 0.4, height - 0.3, reach + 0.4, top)
        label(cell, "met1", net, mid, head[1] + 1.0)
    return cell


def cbamp():
    cell = gdstk.Cell("cbamp")

    # input pair, ABBA over BAAB, one finger a group, dummies shorted to the drains
    side = {"A": "top", "B": "bottom", "D": "top"}
    rows = []
    for number, pattern in enumerate(["ABBA", "BAAB"]):
        letters = ["D"] + list(pattern) + ["D"]
        row = FingerRow(cell, 0, number * 17.21, 15, 4, [side[g] for g in letters])
        row.letters = letters
        rows.append(row)
    pair_width = rows[0].width
    ring = (-1.31, -1.31, pair_width + 1.31, rows[1].top + 1.31)
    guard_ring(cell, *ring)
    ptap(cell, -0.9, rows[0].top + 0.9, pair_width + 0.9, rows[0].top + 1.31)

    # gate buses out to the right
    inp_x, inn_x = pair_width + 3.0, pair_width + 4.6
    for row in rows:
        a_gates = [i for i, g in enumerate(row.letters) if g == "A"]
        b_gates = [i for i, g in enumerate(row.letters) if g == "B"]
        for gates, where, reach in ((a_gates, "top", inp_x), (b_gates, "bottom", inn_x)):
            bus = row.gate_bus(gates, where)
            box(cell, "met1", bus[0], bus[1], reach + 0.4, bus[3])
            stack(cell, (reach - 0.4, bus[1], reach + 0.4, bus[3]), "met1", "met3")
        for index in (0, len(row.letters) - 1):
            row.gate_pad(index, "top", row.top + 0.95)
    for reach, net in ((inp_x, "inp"), (inn_x, "inn")):
        top = rows[1].top + 0.73 if net == "inp" else rows[1].y - 0.13
        stack(cell, (reach - 0.4, -4.6, reach + 0.4, -4.0), "met1", "met3")
        box(cell, "met3", reach - 0.4, -4.6, reach + 0.4, top)
        label(cell, "met1", net, reach, -4.3)

    # drains out to the left, tail to the middle
    dp_x, dn_x = -3.0, -4.4
    tail_x = pair_width / 2
    strips = [{"dn": [0, 1, 5, 6], "tail": [2, 4], "dp": [3]},
              {"dp": [0, 1, 5, 6], "tail": [2, 4], "dn": [3]}]
    buses = [{"dn": 1.5, "tail": 6.5, "dp": 11.5}, {"dp": 1.5, "tail": 6.5, "dn": 11.5}]
    for row, nets, offsets in zip(rows, strips, buses):
        for net, offset in offsets.items():
            y0, y1 = row.y + offset, row.y + offset + 2.0
            bus = row.strap(nets[net], y0, y1)
            if net == "tail":
                stack(cell, (tail_x - 0.4, y0, tail_x + 0.4, y1), "met2", "met3")
            else:
                reach = dp_x if net == "dp" else dn_x
                box(cell, "met2", reach - 0.4, y0, bus[0], y1)
                stack(cell, (reach - 0.4, y0, reach + 0.4, y1), "met2", "met3")

    # tail (four rows) and follower sinks (one row each) below the pair
    unit_width = 2 * 8.29 + STRIP
    unit_x0 = snap(tail_x - unit_width / 2)
    nb_x = unit_x0 + unit_width + 1.1
    units = []
    for number, net in enumerate(["tail"] * 4 + ["outp", "outn"]):
        top = -2.21 - 3.0 * number
        row = FingerRow(cell, unit_x0, top - 1.0, 1, 8, ["top", "top"])
        base = top - 2.0
        ptap(cell, unit_x0 - 0.59, base, unit_x0 + unit_width, base + 0.41)
        row.extend_strips([0, 2], base + 0.2)
        drain = row.strap([1], row.y + 0.25, row.y + 0.75)
        gate = row.gate_bus([0, 1], "top")
        box(cell, "met1", gate[2], gate[1], nb_x + 0.3, gate[3])
        stack(cell, (nb_x - 0.3, gate[1], nb_x + 0.3, gate[3]), "met1", "met2")
        units.append((row, base, gate, drain, net))
    box(cell, "met2", nb_x - 0.3, units[-1][2][1], nb_x + 0.3, units[0][2][3])
    for row, base, gate, drain, net in units[:4]:
        stack(cell, (tail_x - 0.4, drain[1], tail_x + 0.4, drain[3]), "met2", "met3")
    box(cell, "met3", tail_x - 0.4, units[3][3][1], tail_x + 0.4, rows[1].y + 8.5)
    ptap(cell, unit_x0 - 1.0, units[-1][1], unit_x0 - 0.59, ring[1])
    label(cell, "met1", "nb", units[0][2][0] + 1.0, (units[0][2][1] + units[0][2][3]) / 2)
    label(cell, "met1", "vss", ring[0] + 3.0, ring[1] + 0.2)

    # source followers, drains shared on vdd
    follower = FingerRow(cell, -11.0, 12.0, 10, 1, ["top", "top"])
    ptap(cell, follower.x - 1.31, follower.y, follower.x - 0.9, follower.top, metal=False)
    dp_gate = follower.gate_bus([0], "top")
    stack(cell, dp_gate, "met1", "met2")
    box(cell, "met2", dp_gate[0], dp_gate[1], dp_x + 0.4, dp_gate[3])
    stack(cell, (dp_x - 0.4, dp_gate[1], dp_x + 0.4, dp_gate[3]), "met2", "met3")
    dn_gate = follower.gate_bus([1], "top")
    dn_y = dn_gate[3] + 0.67
    box(cell, "met1", dn_gate[0], dn_gate[1], dn_gate[2], dn_y + 0.6)
    stack(cell, (dn_gate[0], dn_y, dn_gate[2], dn_y + 0.6), "met1", "met2")
    box(cell, "met2", dn_gate[0], dn_y, dn_x + 0.4, dn_y + 0.6)
    stack(cell, (dn_x - 0.4, dn_y, dn_x + 0.4, dn_y + 0.6), "met2", "met3")
    follower.extend_strips([0, 2], follower.y - 3.6)
    follower.extend_strips([1], follower.y - 2.0)
    for index, (row, base, gate, drain, net) in zip((0, 2), units[4:]):
        x = follower.strip_x(index)
        stack(cell, pad(x, follower.y - 3.3), "met1", "met3")
        box(cell, "met3", x - 0.3, drain[1], x + 0.3, follower.y - 3.0)
        box(cell, "met2", x - 0.3, drain[1], drain[0], drain[3])
        stack(cell, (x - 0.3, drain[1], x + 0.3, drain[3]), "met2", "met3")
        label(cell, "met1", net, x, follower.y - 1.0)
    vdd_x = follower.strip_x(1)
    stack(cell, pad(vdd_x, follower.y - 1.7), "met1", "met3")

    # loads, 20 segments a side of 72.2 um, dn and dp at the left end
    load_pitch = 1.4
    load_x0 = dn_x - 0.345
    load_y = ring[3] + 4.0
    a_start, a_end, b_start, b_end = resistor_pair(cell, load_x0, load_y, 0.69, 72.2, 20, load_pitch)
    for head, reach in ((a_start, dn_x), (b_start, dp_x)):
        box(cell, "met1", head[0], load_y - 1.5, head[2], head[3])
        stack(cell, (reach - 0.4, load_y - 1.5, reach + 0.4, load_y - 0.9), "met1", "met3")
        box(cell, "met3", reach - 0.4, rows[0].y + 1.5, reach + 0.4, load_y - 0.9)

    # vdd, from the far end of the loads to the follower drains
    vdd_y = load_y - 2.9
    box(cell, "met1", b_end[0], b_end[1], a_end[2], b_end[3])
    box(cell, "met1", a_end[0], vdd_y, a_end[2], a_end[3])
    stack(cell, (a_end[0] - 0.05, vdd_y, a_end[2] + 0.05, vdd_y + 0.6), "met1", "met2")
    box(cell, "met2", vdd_x - 0.3, vdd_y, a_end[2] + 0.05, vdd_y + 0.6)
    stack(cell, (vdd_x - 0.3, vdd_y, vdd_x + 0.3, vdd_y + 0.6), "met2", "met3")
    box(cell, "met3", vdd_x - 0.3, follower.y - 2.0, vdd_x + 0.3, vdd_y + 0.6)
    label(cell, "met1", "vdd", (b_end[0] + a_end[2]) / 2, b_end[1] + 1.0)

    # band-limiting capacitor, top plate on dp
    size = 19.0
    cap_x, cap_y = -36.0, 10.0
    bottom, top = mim(cell, cap_x, cap_y, size)
    dn_line, dp_line = 25.5, 27.5
    box(cell, "met3", bottom[2], dn_line, bottom[2] + 0.8, dn_line + 0.6)
    stack(cell, (bottom[2], dn_line, bottom[2] + 0.8, dn_line + 0.6), "met2", "met3")
    box(cell, "met2", bottom[2], dn_line, dn_x + 0.4, dn_line + 0.6)
    stack(cell, (dn_x - 0.4, dn_line, dn_x + 0.4, dn_line + 0.6), "met2", "met3")
    box(cell, "met4", top[2] - 0.5, dp_line, cap_x + size + 2.1, dp_line + 0.6)
    stack(cell, (cap_x + size + 1.5, dp_line, cap_x + size + 2.1, dp_line + 0.6), "met2", "met4")
    box(cell, "met2", cap_x + size + 1.5, dp_line, dp_x + 0.4, dp_line + 0.6)
    stack(cell, (dp_x - 0.4, dp_line, dp_x + 0.4, dp_line + 0.6), "met2", "met3")
    return cell


def main():
    out = Path("build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for build in (lna, cbamp):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(build())
        library.write_gds(out / f"{library.cells[0].name}.gds")


if __name__ == "__main__":
    main()
