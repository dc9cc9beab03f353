"""fibsar_core layout: the four drawn blocks placed around fib_dac and the straight routes between
them (layout/README.md, section fibsar_core). Reads the blocks from DIR and writes DIR/fibsar_core.gds."""
import math
import os
import re
import sys

import gdstk

from primitives import box, hline, label, rect, snap, via34, via45, vline

# logic outline, planned flat under the right part of fib_dac (Floorplan)
LOGIC_WIDTH, LOGIC_HEIGHT = 195.04, 55.08
LOGIC_LEFT = 121.0

# the logic's pins sit on its met2 routing tracks, 0.46 um apart from 0.23 um
TRACK_OFFSET, TRACK_PITCH = 0.23, 0.46

GAP = 2.0
HOPS = 2
BIT_ORDER = (1, 0, 5, 4, 7, 6, 3, 2)
PITCH = 0.8
WIRE = 0.4
PIN_PITCH = 0.92

# logic pins that face the channel under fib_dac, from the left end of the logic's top edge
CHANNEL_PINS = ["pd", "pre", "doze", "clkc", "clkc_shield", "cmp",
                "dn1", "up1", "dn3", "up3", "dn5", "up5", "dn7", "up7", "dn9", "up9"]
STRAIGHT = ["dn10", "up10", "dn8", "up8", "dn6", "up6", "dn4", "up4", "dn2", "up2", "dn0", "up0", "rst", "trk"]
SIDE = ["vss_inner", "clkc", "vss_middle", "cmp", "vss_outer", "pd", "pre", "doze"]
SHIELD_TRACKS = {"vss_inner": "clkc_shield_top", "vss_middle": "clkc_shield", "vss_outer": "cmp_shield"}
SUPPLY = ["vss", "vdd", "vref"]
SUPPLY_WIDTH, SUPPLY_PITCH = 2.0, 3.6


# orientations: the gdstk rotation and reflection, and the same map on a point
ORIENT = {
    "R0": (0.0, False, lambda x, y: (x, y)),
    "MY": (math.pi, True, lambda x, y: (-x, y)),
    "MXR90": (-math.pi / 2, True, lambda x, y: (-y, -x)),
}


class Block:
    def __init__(self, lib, core, folder, name, origin, orient="R0"):
        source = gdstk.read_gds(os.path.join(folder, name + ".gds"))
        cell = source.top_level()[0]
        for each in source.cells:
            lib.add(each)
        rotation, reflection, self.turn = ORIENT[orient]
        (x0, y0), (x1, y1) = cell.bounding_box()
        corners = [self.turn(x, y) for x in (x0, x1) for y in (y0, y1)]
        left, bottom = min(c[0] for c in corners), min(c[1] for c in corners)
        right, top = max(c[0] for c in corners), max(c[1] for c in corners)

        # the origin given is where the block's lower-left corner goes
        self.dx, self.dy = origin[0] - left, origin[1] - bottom
        core.add(gdstk.Reference(cell, (self.dx, self.dy), rotation=rotation, x_reflection=reflection))
        self.box = (origin[0], origin[1], origin[0] + right - left, origin[1] + top - bottom)
        self.ports = {}
        for text in cell.labels:
            self.ports.setdefault(text.text, []).append(self.at(*text.origin))
        self.shapes = {}
        for polygon in cell.polygons:
            (a, b), (c, d) = polygon.bounding_box()
            (x0, y0), (x1, y1) = self.at(a, b), self.at(c, d)
            self.shapes.setdefault(polygon.layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def at(self, x, y):
        x, y = self.turn(x, y)
        return (x + self.dx, y + self.dy)

    def port(self, name):
        return self.ports[name][0]

    def shape(self, layer, point):
        """The largest shape of the block on a layer under a point, as (x0, y0, x1, y1)."""
        x, y = point
        found = [s for s in self.shapes[layer] if s[0] - 1e-3 <= x <= s[2] + 1e-3 and s[1] - 1e-3 <= y <= s[3] + 1e-3]
        return max(found, key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))


def on_track(x):
    steps = round((x - LOGIC_LEFT - TRACK_OFFSET) / TRACK_PITCH)
    return round(LOGIC_LEFT + TRACK_OFFSET + steps * TRACK_PITCH, 3)


def stack(cell, x, y):
    """met2 up to met4 at a port, with met3 and met4 pads large enough to stand alone."""
    box(cell, "via2", x, y, 0.2, 0.2)
    box(cell, "via3", x, y, 0.2, 0.2)
    box(cell, "met3", x, y, 0.5, 0.5)
    box(cell, "met4", x, y, 0.5, 0.5)


class Core:
    def __init__(self, folder):
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell("fibsar_core")
        self.lengths = {}
        self.segments = {}
        self.logic_pins = {}
        self.folder = folder

    def wire(self, net, points, horizontal="met3"):
        """A route of straight segments, vertical on met4 and horizontal on met3 unless told."""
        cell = self.cell
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) < 1e-6:
                vline(cell, "met4", xa, ya, yb, WIRE)
            else:
                hline(cell, horizontal, ya, xa, xb, WIRE)
            self.segments.setdefault(net, []).append((min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)))
            self.lengths[net] = self.lengths.get(net, 0.0) + abs(xa - xb) + abs(ya - yb)
        if horizontal == "met3":
            for point in points[1:-1]:
                via34(cell, *point)

    def place(self):
        cell, folder = self.cell, self.folder
        self.dac = Block(self.lib, cell, folder, "fib_dac", (0.0, 0.0))
        top = self.dac.box[3]
        topp, topn = self.dac.port("topp"), self.dac.port("topn")
        middle = (topp[0] + topn[0]) / 2

        # the comparator is mirrored, so that its inn (topp) lies left of inp (topn) as at fib_dac
        probe = Block(gdstk.Library(), gdstk.Cell("probe"), folder, "comparator", (0.0, 0.0), orient="MY")
        axis = (probe.port("inp")[0] + probe.port("inn")[0]) / 2 - probe.box[0]
        self.comparator = Block(self.lib, cell, folder, "comparator", (middle - axis, top + GAP), orient="MY")

        # cm_gen lies on its side right of the comparator, with vcm and vss at its lower right and pd,
        # pre, doze and vdd at its lower left
        self.cm_gen = Block(self.lib, cell, folder, "cm_gen", (self.comparator.box[2] + 4.5, top + GAP),
                            orient="MXR90")

        # channel tracks under fib_dac, then the sampler and the logic
        self.tracks = {}
        y = -PITCH
        pairs = []
        for index, bit in enumerate(BIT_ORDER):
            pairs += ["bp_shield%d" % index, "bpp%d" % bit, "bpn%d" % bit]
        for net in (["up9", "dn9", "up7", "dn7", "up5", "dn5", "up3", "dn3", "up1", "dn1"]
                    + ["clkc_shield_top", None, "clkc", None, "clkc_shield", None, "cmp", None, "cmp_shield"]
                    + ["pd", "pre", "doze", "trk_branch"]
                    + pairs + ["bp_shield%d" % len(BIT_ORDER)]
                    + ["hop%d" % index for index in range(HOPS)]):
            if net:
                self.tracks[net] = y
            y -= PITCH
        self.logic_top = y - GAP / 2
        probe = Block(gdstk.Library(), gdstk.Cell("probe"), folder, "sampler", (0.0, 0.0))
        height = probe.box[3] - probe.box[1]
        sampler_width = probe.box[2] - probe.box[0]
        self.sampler = Block(self.lib, cell, folder, "sampler",
                             (LOGIC_LEFT - GAP - sampler_width, self.logic_top - height))
        self.logic = (LOGIC_LEFT, self.logic_top - LOGIC_HEIGHT, LOGIC_LEFT + LOGIC_WIDTH, self.logic_top)

    def logic_pin(self, net):
        if net in CHANNEL_PINS:
            return on_track(LOGIC_LEFT + 0.5 + CHANNEL_PINS.index(net) * PIN_PITCH)
        return on_track(self.dac.port(net)[0])

    def pin(self, net, x):
        """A core pin on met2 at the logic's top edge, opposite the logic's own pin."""
        self.logic_pins[net] = x
        y = self.logic_top
        stack(self.cell, x, y + 0.5)
        rect(self.cell, "met2", x - 0.2, y, x + 0.2, y + 0.75)
        label(self.cell, "met2", net, x, y + 0.2)

    def cm_gen_exit(self, net):
        """A point on the met3 line of a port at cm_gen's left edge, staggered so that the lines
        leave upward on met4 side by side."""
        line = self.cm_gen.shape(70, self.cm_gen.port(net))
        order = ["doze", "pre", "pd", "vdd"].index(net)
        return (line[0] + 0.6 + order * PITCH, (line[1] + line[3]) / 2)

    def summing_nodes(self):
        """topp and topn up to the comparator's inputs, mirrored, between vss shields on met4."""
        cell = self.cell
        dac, comparator = self.dac, self.comparator
        turn = dac.box[3] - 0.8
        inputs = {"topp": comparator.port("inn"), "topn": comparator.port("inp")}
        entry = comparator.box[1] + 0.5
        for net in ("topp", "topn"):
            start = dac.port(net)[0]
            end = inputs[net][0]
            via34(cell, start, turn)
            self.wire(net, [(start, turn), (end, turn), (end, entry)], horizontal="met4")
            via34(cell, end, entry)
            label(cell, "met4", net, end, (turn + entry) / 2)
        middle = (dac.port("topp")[0] + dac.port("topn")[0]) / 2
        left, right = inputs["topp"][0] - PITCH, inputs["topn"][0] + PITCH
        bar = turn - 2 * PITCH

        # shields: a bar under the turns, the outer verticals, the middle one and a cap over each turn
        # the comparator has a vss spine at each edge, one the mirror of the other
        edge = comparator.shape(70, comparator.port("vss"))
        x_one = (edge[0] + edge[2]) / 2
        x_left, x_right = sorted((x_one, comparator.box[0] + comparator.box[2] - x_one))
        joint = edge[1] + 0.4
        rect(cell, "met4", x_left - 0.2, bar - 0.2, x_right + 0.2, bar + 0.2)
        for x in (x_left, x_right):
            vline(cell, "met4", x, bar, joint, WIRE)
            via34(cell, x, joint)
        for x in (left, middle, right):
            vline(cell, "met4", x, bar, entry, WIRE)
        cap = turn + PITCH
        hline(cell, "met4", cap, inputs["topp"][0] + PITCH, middle, WIRE)
        hline(cell, "met4", cap, middle, inputs["topn"][0] - PITCH, WIRE)
        label(cell, "met4", "vss", middle, bar)

    def common_mode(self):
        """vcm from cm_gen down to fib_dac's vcm spine, between vss shields on met4."""
        cell = self.cell
        spine = self.dac.shape(70, self.dac.port("vcm"))
        x = (spine[0] + spine[2]) / 2
        low = spine[3] - 0.3
        high = self.cm_gen.port("vcm")[1]
        via34(cell, x, low)
        via34(cell, x, high)
        self.wire("vcm", [(x, low), (x, high)])
        label(cell, "met4", "vcm", x, (low + high) / 2)
        bar = low - 2 * PITCH
        for side in (-1, 1):
            vline(cell, "met4", x + side * PITCH, bar, self.cm_gen.box[1] - 0.3, WIRE)
        ground = self.dac.shape(70, self.dac.port("vss"))
        ground = (ground[0] + ground[2]) / 2
        hline(cell, "met4", bar, ground, x + PITCH, WIRE)
        via34(cell, ground, bar)

    def bottom_plates(self):
        """Each bottom-plate pair from the sampler to fib_dac, the partners equal in length."""
        cell = self.cell
        sampler, dac = self.sampler, self.dac
        top = sampler.box[3]
        used = []
        self.hops = 0
        for bit in range(8):
            routes = {}
            for side in "pn":
                net = "bp%s%d" % (side, bit)
                stub = sampler.shape(69, sampler.port(net))
                line = dac.shape(70, dac.port(net))
                routes[side] = (net, stub, line)

            # both partners climb their fib_dac lines and slide along their sampler stubs until their
            # lengths agree, at the shortest length that allows it
            options = {}
            for side in "pn":
                net, stub, line = routes[side]
                ys, xf = (stub[1] + stub[3]) / 2, (line[0] + line[2]) / 2
                low, high = line[1] + 0.4, line[3] - 0.4
                options[side] = []
                x = stub[0] + 0.3
                while x <= stub[2] - 0.3:
                    if self.free(x, used):
                        run = abs(xf - x) - ys
                        options[side].append((x, run + low, run + high, ys, xf, low))
                    x += 0.2
            best = None
            for p in options["p"]:
                for n in options["n"]:
                    if abs(p[0] - n[0]) < PITCH:
                        continue
                    length = max(p[1], n[1])
                    shortfall = max(0.0, length - min(p[2], n[2]))
                    if best is None or (shortfall, length) < best[:2]:
                        best = (shortfall, length, p, n)
            shortfall, length, p, n = best
            plan = {}
            for side, option in (("p", p), ("n", n)):
                x, _, high, ys, xf, low = option
                net = routes[side][0]
                plan[side] = [net, x, ys, xf, min(low + length - option[1], low + high - option[1]), None]
                if length > high * 1.01 and self.hops == HOPS:
                    raise SystemExit("%s: no hop track left for a route %.1f um short" % (net, length - high))
                used.append(x)

                # a partner that can't climb far enough takes a hop away from fib_dac on a track of
                # its own under the channel
                if length > high * 1.01:
                    hop = (length - high) / 2
                    away = x - hop if xf > x else x + hop
                    track = self.tracks["hop%d" % self.hops]
                    self.hops += 1
                    stack(cell, x, ys)
                    self.wire(net, [(x, ys), (x, track), (away, track)])
                    via34(cell, away, track)
                    used.append(away)
                    plan[side][1:3] = [away, track]
                    plan[side].append(True)
            for side in "pn":
                net, xs, ys, xf, yf = plan[side][:5]
                track = self.tracks[net]
                if len(plan[side]) == 6:
                    stack(cell, xs, ys)
                self.wire(net, [(xs, ys), (xs, track), (xf, track), (xf, yf)])
                via34(cell, xf, yf)
                label(cell, "met4", net, xf, track + 0.5)

        # vss tracks between the pairs, tied at the left and, from the lowest, to the supply bus
        right = max(self.dac.shape(70, self.dac.port(net))[2] for net in self.dac.ports if net.startswith("bp")) + 1.0
        names = ["bp_shield%d" % index for index in range(len(BIT_ORDER) + 1)]
        for net in names:
            hline(cell, "met3", self.tracks[net], -0.8, right, WIRE)
            via34(cell, -0.8, self.tracks[net])
        vline(cell, "met4", -0.8, self.tracks[names[0]], self.tracks[names[-1]], WIRE)
        self.bp_ground = self.tracks[names[-1]]

    def free(self, x, used):
        return all(abs(x - other) >= PITCH for other in used + self.fixed_x)

    def controls(self):
        """up, dn, trk and rst from the logic's pins to fib_dac, straight where the pin faces the port."""
        cell, dac = self.cell, self.dac
        # a port off the logic's tracks steps over to its pin on met3 at fib_dac's edge
        for net in STRAIGHT:
            x, y = dac.port(net)
            pin = self.logic_pin(net)
            hline(cell, "met3", y + 0.3, x, pin, WIRE)
            via34(cell, pin, y + 0.3)
            self.wire(net, [(pin, y + 0.3), (pin, self.logic_top + 0.5)])
            self.pin(net, pin)
        for net in CHANNEL_PINS:
            if not net.startswith(("up", "dn")):
                continue
            x, y = dac.port(net)
            pin = self.logic_pin(net)
            track = self.tracks[net]
            via34(cell, x, y + 0.3)
            self.wire(net, [(x, y + 0.3), (x, track), (pin, track), (pin, self.logic_top + 0.5)])
            self.pin(net, pin)

        # trk also drives the sampler, at its lower left
        x = dac.port("trk")[0]
        target = self.sampler.port("trk")
        stub = self.sampler.shape(69, target)
        xs = stub[2] - 0.3
        track = self.tracks["trk_branch"]
        stack(cell, xs, target[1])
        self.wire("trk_branch", [(xs, target[1]), (xs, track), (x, track)])
        via34(cell, x, track)

    def side_channel(self):
        """clkc and cmp round the left of fib_dac, nested between vss shields, and pd, pre and doze
        outside them."""
        cell = self.cell
        comparator, cm_gen = self.comparator, self.cm_gen
        # the clock and the decision keep two pitches from their shields
        xs, x = {}, -1.6
        for net in SIDE:
            xs[net] = x
            x -= 2 * PITCH if net in SIDE[:4] else PITCH
        self.side_left = min(xs.values())
        self.side = xs
        self.shields = [xs[net] for net in SIDE if net.startswith("vss")]

        # each side line turns right over the comparator and into its channel track
        row = comparator.box[3] + 1.2
        for net in SIDE[:5]:
            x = xs[net]
            track = self.tracks[net if not net.startswith("vss") else SHIELD_TRACKS[net]]
            if net.startswith("vss"):
                right = comparator.box[2] + 2.0
                end = self.logic_pin("clkc_shield") if net == "vss_middle" else self.logic_pin("cmp") + PITCH
                vline(cell, "met4", x, track, row, WIRE)
                hline(cell, "met3", row, x, right, WIRE)
                hline(cell, "met3", track, x, end, WIRE)
                via34(cell, x, row)
                via34(cell, x, track)
                if net == "vss_middle":
                    vline(cell, "met4", end, track, self.logic_top + 0.5, WIRE)
                    via34(cell, end, track)
            else:
                port = comparator.port("clkc" if net == "clkc" else "outp")
                pin = self.logic_pin(net)
                via34(cell, port[0], port[1] - 0.3)
                self.wire(net, [(port[0], port[1] - 0.3), (port[0], row), (x, row), (x, track),
                                (pin, track), (pin, self.logic_top + 0.5)])
                self.pin(net, pin)
            row += PITCH
        label(cell, "met3", "cmpb", *comparator.port("outn"))

        # pd, pre and doze from cm_gen's top edge
        row = max(row, cm_gen.box[3] + 1.2)
        for net in ("pd", "pre", "doze"):
            port = self.cm_gen_exit(net)
            pin = self.logic_pin(net)
            via34(cell, *port)
            self.wire(net, [port, (port[0], row), (xs[net], row), (xs[net], self.tracks[net]),
                            (pin, self.tracks[net]), (pin, self.logic_top + 0.5)])
            self.pin(net, pin)
            row += PITCH
        self.top = row

    def supplies(self):
        """vss, vdd and vref on met4 at the left edge, with met5 straps to each block."""
        cell = self.cell
        bottom = self.logic[1]
        x = self.side_left - 2.0
        bus = {}
        for net in SUPPLY:
            bus[net] = x
            rect(cell, "met4", x - SUPPLY_WIDTH / 2, bottom, x + SUPPLY_WIDTH / 2, self.top + 3.0)
            label(cell, "met4", net, x, bottom + 1.0)
            x -= SUPPLY_PITCH
        self.left = x
        self.bus = bus

        def strap(net, y, targets, down=True):
            y = snap(y)
            right = max(t[0] for t in targets)
            rect(cell, "met5", bus[net] - 0.8, y - 0.8, right + 0.8, y + 0.8)
            via45(cell, bus[net], y)
            for target in targets:
                via45(cell, snap(target[0]), y)
                if down:
                    via34(cell, snap(target[0]), y)

        hline(cell, "met3", self.bp_ground, bus["vss"], -0.8, WIRE)
        via34(cell, bus["vss"], self.bp_ground)

        # the side channel's shields
        y = 150.0
        hline(cell, "met3", y, bus["vss"], max(self.shields), WIRE)
        for x in self.shields + [bus["vss"]]:
            via34(cell, x, y)

        # fib_dac's spine over its switch rows, the sampler over its own rows
        spine = {net: self.dac.shape(70, self.dac.port(net)) for net in SUPPLY}
        for index, net in enumerate(SUPPLY):
            line = spine[net]
            strap(net, 20.0 + index * 3.2, [((line[0] + line[2]) / 2, 0)])
        for index, net in enumerate(("vss", "vdd")):
            line = self.sampler.shape(70, self.sampler.port(net))
            strap(net, line[1] + 1.0 + index * 3.2 if net == "vss" else line[3] - 1.0,
                  [((line[0] + line[2]) / 2, 0)])

        # the comparator's supplies at its edges, cm_gen's at its top and bottom
        line = self.comparator.shape(70, self.comparator.port("vdd"))
        strap("vdd", (line[1] + line[3]) / 2, [((line[0] + line[2]) / 2, 0)])
        line = self.comparator.shape(70, self.comparator.port("vss"))
        strap("vss", (line[1] + line[3]) / 2 - 6.0, [((line[0] + line[2]) / 2, 0)])
        vdd = self.cm_gen_exit("vdd")
        vline(cell, "met4", vdd[0], vdd[1], self.top + 1.0, WIRE)
        via34(cell, *vdd)
        strap("vdd", self.top + 1.0, [(vdd[0], 0)], down=False)
        line = self.cm_gen.shape(70, self.cm_gen.port("vss"))
        vss = (line[0] + 6.0, (line[1] + line[3]) / 2)
        vline(cell, "met4", vss[0], vss[1], vss[1] + 4.0, WIRE)
        via34(cell, *vss)
        strap("vss", vss[1] + 4.0, [(vss[0], 0)], down=False)

    def draw(self):
        self.place()
        self.fixed_x = [self.dac.port(net)[0] for net in STRAIGHT] + [self.logic_pin(n) for n in CHANNEL_PINS]
        self.fixed_x += [self.dac.port("bp%s%d" % (side, bit))[0] for side in "pn" for bit in range(8)]
        self.fixed_x += [self.sampler.shape(69, self.sampler.port("trk"))[2] - 0.3]
        self.summing_nodes()
        self.common_mode()
        self.bottom_plates()
        self.controls()
        self.side_channel()
        self.supplies()

        # inputs at the sampler's left edge
        for net in ("vinp", "vinn"):
            x, y = self.sampler.port(net)
            label(self.cell, "met2", net, x, y)


def pin_placement(core):
    """place_pin commands for the flow, which put each of the logic's pins facing the core under
    the core's own pin."""
    lines = ["# generated by layout/fibsar_core.py from the drawn core; the flow reads it as IO_CONSTRAINTS"]
    for net, x in sorted(core.logic_pins.items(), key=lambda item: item[1]):
        name = re.sub(r"^(up|dn)(\d+)$", r"\1[\2]", net)
        lines.append("place_pin -pin_name %s -layer met2 -location {%.3f %.3f} -force_to_die_boundary"
                     % (name, x - LOGIC_LEFT, LOGIC_HEIGHT - 0.242))
    return "\n".join(lines) + "\n"


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    core = Core(folder)
    core.draw()
    core.lib.write_gds(os.path.join(folder, "fibsar_core.gds"))
    with open(os.path.join(folder, "logic_pins.tcl"), "w") as out:
        out.write(pin_placement(core))
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print("fibsar_core %.1f x %.1f um" % (x1 - x0, y1 - y0))
    for bit in range(8):
        p, n = core.lengths["bpp%d" % bit], core.lengths["bpn%d" % bit]
        print("bpp%d %.1f um, bpn%d %.1f um, %+.2f %%" % (bit, p, bit, n, 100 * (p - n) / n))
    p, n = core.lengths["topp"], core.lengths["topn"]
    print("topp %.1f um, topn %.1f um, %+.2f %%" % (p, n, 100 * (p - n) / n))


if __name__ == "__main__":
    main()
