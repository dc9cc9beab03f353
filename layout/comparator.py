"""comparator layout: the StrongARM stage, its SR latch and clock buffer (layout/README.md, section
comparator). Writes DIR/comparator.gds (`make layout`)."""
import os
import sys

import gdstk

from primitives import RING, box, guard_ring, hline, label, mos_fingers, place_row, rect, row_span, snap, tap, via12, via23, vline

# sizes as in circuits/comparator.sp: finger width and length, four fingers for each input
# device and two for the tail; inverter nmos and pmos widths
INPUT = (10.0, 1.33)
TAIL = (8.0, 0.5)
RESET = (1.0, 0.5)
LATCH_N = (8.0, 0.4)
LATCH_P = (2.0, 0.3)
NAND_N = (1.26, 0.15)
NAND_P = (1.5, 0.2)
CLOCK_INV = (0.42, 1.0)
CLOCK_BUF = (1.5, 3.0)

ISLAND_GAP = 0.6
LEVEL = 0.6
TRACK = 0.8
ROW_GAP = 0.8

# spines from the axis outwards on the left, no two partners side by side; the right side holds
# the partners
SPINES = ["latch_p", "drain_p", "latch_n", "drain_n", "outp", "inp", "outn", "inn", "vdd", "vss"]

# clearance of the substrate guard ring to the outermost drawn shape
RING_SPACE = 0.6


def partner(net):
    if net in ("inp", "inn"):
        return "inn" if net == "inp" else "inp"
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    if net in ("outp", "outn"):
        return "outn" if net == "outp" else "outp"
    return None


class Comparator:
    def __init__(self, lib):
        self.cell = lib.new_cell("comparator")
        self.rows = []
        self.y = 0.0

    # a half drawn once by place_row, then placed left of the axis and mirrored to the right
    def mirrored_row(self, devices, order):
        half = gdstk.Cell("half")
        terminals, width, height = place_row(half, devices, 0, 0)
        shift = -(width - 0.095)
        y0 = self.y
        for polygon in half.polygons:
            left = polygon.copy()
            left.translate(shift, y0)
            right = left.copy()
            right.mirror((0, 0), (0, 1))
            self.cell.add(left, right)

        # the vdd taps at the axis sit in one implant
        rect(self.cell, "nsdm", -0.3, y0 - 0.125, 0.3, y0 + 0.675)

        placed = []
        for (x, y), net in terminals:
            placed.append((x + shift, y + y0, net))
            placed.append((-(x + shift), y + y0, partner(net) or net))
        self.route(placed, order, y0 + height)

    def centred_row(self, devices, order):
        width, _ = row_span(devices)
        terminals, width, height = place_row(self.cell, devices, -width / 2, self.y)
        self.route([(x, y, net) for (x, y), net in terminals], order, self.y + height)

    def input_row(self, order):
        cell, y0 = self.cell, self.y
        dummy = ("dummy", 1, INPUT, ["vss", "vss"], ["vss"])
        outer = ("pair", 2, INPUT, ["drain_p", "tail", "drain_n"], ["inp", "inn"])
        inner = ("pair", 2, INPUT, ["drain_n", "tail", "drain_p"], ["inn", "inp"])
        tail = ("tail", 2, TAIL, ["vss", "tail", "vss"], ["clock", "clock"])

        # The gates run ABBA left of the tail and BAAB right of it, so both devices share the
        # centroid, and the right half is the mirror of the left with P and N exchanged, which
        # gives the two drains equal wiring.
        islands = [dummy, outer, inner, tail, inner, outer, dummy]

        def span(island):
            _, count, (_, length), _, _ = island
            return count * (length + 0.5) + 0.29

        total = sum(span(island) for island in islands) + ISLAND_GAP * (len(islands) - 1)
        x = -total / 2
        placed = []
        for island in islands:
            _, count, (width, length), columns, gates = island
            contacts, pads = mos_fingers(cell, x + 0.145, y0, width, length, count)
            placed += [(cx, cy, net) for (cx, cy), net in zip(contacts, columns)]
            placed += [(gx, gy, net) for (gx, gy), net in zip(pads, gates)]
            x += span(island) + ISLAND_GAP
        height = max(INPUT[0], TAIL[0])
        rect(cell, "nsdm", -total / 2 - 0.125, y0 - 0.125, total / 2 + 0.125, y0 + height + 0.125)

        # substrate taps in one strip below the fingers
        bottom = y0 - 1.2
        rect(cell, "tap", -total / 2, bottom, total / 2, bottom + 0.55)
        rect(cell, "psdm", -total / 2 - 0.125, bottom - 0.125, total / 2 + 0.125, bottom + 0.675)
        centre = bottom + 0.275
        count = int((total - 0.3) / 0.51)
        start = -(count - 1) * 0.51 / 2
        for index in range(count):
            box(cell, "licon", start + index * 0.51, centre, 0.17, 0.17)
            box(cell, "mcon", start + index * 0.51, centre, 0.17, 0.17)
        rect(cell, "li", start - 0.165, centre - 0.165, -start + 0.165, centre + 0.165)
        self.strip = (centre, start - 0.2, -start + 0.2)
        self.route(placed, order, y0 + height + 0.45 + 0.185)
        self.bottom = bottom - 1.0

    # the reset PMOS on either side of the axis, in one well with three taps
    def reset_row(self, order):
        cell, y0 = self.cell, self.y
        width, length = RESET
        placed = []
        inner = 0.75 + 0.145
        outer = inner + 2 * (length + 0.5)
        for side, nets in ((-1, ["drain_p", "vdd", "latch_p"]), (1, ["drain_n", "vdd", "latch_n"])):
            x0 = -outer if side < 0 else inner
            contacts, pads = mos_fingers(cell, x0, y0, width, length, 2)
            ordered = nets if side < 0 else nets[::-1]
            placed += [(cx, cy, net) for (cx, cy), net in zip(contacts, ordered)]
            placed += [(gx, gy, "clock") for gx, gy in pads]
            rect(cell, "psdm", x0 - 0.145 - 0.125, y0 - 0.125, x0 + outer - inner + 0.145 + 0.125, y0 + width + 0.125)
        edge = outer + 0.75
        for x in (-edge, 0.0, edge):
            placed.append((*tap(cell, x, y0), "vdd"))
            rect(cell, "nsdm", x - 0.27, y0 - 0.125, x + 0.27, y0 + 0.675)
        rect(cell, "nwell", -edge - 0.325, y0 - 0.18, edge + 0.325, y0 + width + 0.18)
        self.route(placed, order, y0 + width + 0.45 + 0.185)

    # straps up to the buses above the row; a level of a P/N net holds that net left of the axis
    # and its partner right of it
    def route(self, placed, order, top):
        bus = top + 0.45
        levels = [(net, bus + 0.15 + index * LEVEL) for index, net in enumerate(order)]
        for x, y, net in placed:
            own = net if partner(net) is None or x < 0 else partner(net)
            level = next(level for name, level in levels if name == own)
            rect(self.cell, "met1", x - 0.13, y - 0.145, x + 0.13, level + 0.16)
            via12(self.cell, x, level)
        self.rows.append((placed, levels))
        self.y = levels[-1][1] + 0.15 + ROW_GAP

    # Every P/N net has a spine on each side, and the spine of a net mirrors that of its partner,
    # so both halves see the same wiring. A joiner across the axis ties the two spines of a net.
    # They run close to the axis to keep the joiners and the latch nodes short.
    def spines(self):
        places = {("clock", 0): 0.0, ("clkc", 0): 0.0}
        for index, net in enumerate(SPINES[:-2]):
            x = 0.9 + index * TRACK
            places[(net, -1)] = -x
            places[(partner(net), 1)] = x
        reach = max(abs(x) for placed, _ in self.rows for x, _, _ in placed) + 1.5
        for index, net in enumerate(SPINES[-2:]):
            places[(net, -1)] = -(reach + index * TRACK)
            places[(net, 1)] = reach + index * TRACK
        return places

    def wire(self):
        cell = self.cell
        spines = self.spines()
        top = self.y + 0.5
        reached = {key: [] for key in spines}

        def bus(level, xs, keys):
            keys = [key for key in keys if key in spines]
            xs = xs + [spines[key] for key in keys]
            if not xs:
                return
            hline(cell, "met2", level, min(xs) - 0.1, max(xs) + 0.1, 0.3)
            for key in keys:
                box(cell, "via2", spines[key], level, 0.2, 0.2)
                reached[key].append(level)

        for placed, levels in self.rows:
            for name, level in levels:
                if name.startswith("join:"):
                    net = name[5:]
                    bus(level, [], [(net, -1), (net, 1)])
                elif partner(name) is None:
                    # symmetric about the axis, so a bus crosses the P and N spines alike
                    xs = [x for x, _, net in placed if net == name]
                    outer = max(abs(x) for x in xs)
                    bus(level, xs + [-outer, outer], [(name, -1), (name, 0), (name, 1)])
                else:
                    for side, net in ((-1, name), (1, partner(name))):
                        xs = [x for x, _, other in placed if other == net and x * side > 0]
                        if xs:
                            bus(level, xs, [(net, side)])

        # vss reaches the tap strip below the input row
        centre, left, right = self.strip
        for side in (-1, 1):
            x = spines[("vss", side)]
            hline(cell, "met1", centre, min(left, x), max(right, x), 0.37)
            via12(cell, x, centre)
            box(cell, "met2", x, centre, 0.4, 0.4)
            via23(cell, x, centre)
            reached[("vss", side)].append(centre)
        ports = {("inp", -1): self.bottom, ("inn", 1): self.bottom,
                 ("outp", -1): top, ("outn", 1): top, ("clkc", 0): top}
        for key, y in ports.items():
            reached[key].append(y)

        for (net, side), x in spines.items():
            mirror = (partner(net) or net, -side)
            span = reached[(net, side)] + reached[mirror]
            vline(cell, "met3", x, min(span), max(span))
        for net in ("vdd", "vss"):
            label(cell, "met3", net, spines[(net, -1)], min(reached[(net, -1)]))
        return spines, ports

    # The ring is symmetric about the axis and stays on tap, li and met1, so the port spines
    # cross it on met3. It joins vss through the met1 of the tap strip on both sides.
    def guard_ring(self, spines, ports):
        cell = self.cell
        (left, bottom), (right, top) = cell.bounding_box()
        half = snap(max(-left, right) + RING_SPACE)
        bottom, top = snap(bottom - RING_SPACE), snap(top + RING_SPACE)
        guard_ring(cell, -half, bottom, half, top)

        centre = self.strip[0]
        for side in (-1, 1):
            hline(cell, "met1", centre, spines[("vss", side)], side * (half + RING / 2), 0.37)

        # port spines run out until their 0.4 um ends meet the outer edge, and are labelled there
        edge = RING + 0.125 - 0.2
        for (net, side), y in ports.items():
            x = spines[(net, side)]
            end = bottom - edge if y < (bottom + top) / 2 else top + edge
            vline(cell, "met3", x, y, end)
            label(cell, "met3", net, x, end)
        return -half - RING - 0.125, bottom - RING - 0.125, half + RING + 0.125, top + RING + 0.125


def comparator(lib):
    block = Comparator(lib)

    # a shield separates the partner buses of the drains and of the latch nodes, whose coupling
    # slowed the latch at ss_cold.
    block.input_row(["drain_p", "vss", "drain_n", "vss", "inp", "inn", "vss", "tail", "clock", "vss",
                     "join:drain_p", "vss", "join:drain_n", "vss", "join:inp", "join:inn", "vss"])
    block.mirrored_row([("n", *LATCH_N, "drain_p", "latch_n", "latch_p"), ("p", *LATCH_P, "vdd", "latch_n", "latch_p")],
                       ["drain_p", "latch_p", "vss", "latch_n", "vdd"])
    block.reset_row(["drain_p", "latch_p", "vdd", "clock", "vdd", "join:latch_p", "vdd", "join:latch_n", "vdd"])
    block.mirrored_row([("n", *NAND_N, "vss", "latch_p", "stack_p"), ("n", *NAND_N, "stack_p", "outn", "outp"),
                        ("p", *NAND_P, "vdd", "latch_p", "outp"), ("p", *NAND_P, "vdd", "outn", "outp")],
                       ["latch_p", "outp", "outn", "stack_p", "vss", "vdd", "join:outp", "join:outn", "vdd"])
    block.centred_row([("n", CLOCK_INV[0], 0.15, "vss", "clkc", "clock_b"), ("n", CLOCK_BUF[0], 0.15, "vss", "clock_b", "clock"),
                       ("p", CLOCK_INV[1], 0.2, "vdd", "clkc", "clock_b"), ("p", CLOCK_BUF[1], 0.2, "vdd", "clock_b", "clock")],
                      ["vss", "clock", "clock_b", "vdd", "clkc"])
    spines, ports = block.wire()
    left, bottom, right, top = block.guard_ring(spines, ports)

    # lower left corner to the origin
    for polygon in block.cell.polygons:
        polygon.translate(-left, -bottom)
    for text in block.cell.labels:
        text.origin = (text.origin[0] - left, text.origin[1] - bottom)
    return right - left, top - bottom


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    width, height = comparator(lib)
    lib.write_gds(os.path.join(out, "comparator.gds"))
    print("comparator %.1f x %.1f um" % (width, height))


if __name__ == "__main__":
    main()
