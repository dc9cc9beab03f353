"""fib_dac layout: the P and N Fibonacci C-C ladders, their reference switches and resets
(layout/README.md, section fib_dac). Writes DIR/fib_dac.gds (`make layout`)."""
import os
import sys

import gdstk

from primitives import box, hline, inverter, label, mim, place_row, rect, row_span, via12, via23, via34, vline

# Compensation pieces are met1 and met2 finger capacitors, so that they follow the wiring
# parasitic p that they cancel over every corner, where a MIM piece would move with the MIM.
# The finger lengths are retuned from the extracted node parasitic.
FINGERS = 24
FINGER_LENGTH = 7.4
FINGER_ODD_LENGTH = 3.8
FINGER_PITCH = 0.28
BUS = 0.5
UNIT = 8.0
PLATE = UNIT + 0.28
ROW_GAP = 1.72
TRACK = 0.8
NODE_PITCH = 1.6
CHANNEL_INSET = 1.8
CHANNEL = 2 * CHANNEL_INSET + 4 * NODE_PITCH + 4 * TRACK
END_GAP = 2.0

GLOBALS = ["vss", "vdd", "vref", "vcm", "trk_inv", "trk_buf", "rst_buf"]

BITS = {"e1": 10, "o1": 9, "e2": 8, "o2": 7, "e3": 6, "o3": 5,
        "e4": 4, "o4": 3, "e5": 2, "o5": 1, "e6": 0, "o6": None}

# bottom plates of the sampled halves are ports
SAMPLED = {"e1": (7, 6), "o1": (5, 4), "e3": (3, 2), "o5": (1, 0)}
def switch(a, y):
    return [("pr", 5.0, 0.2, "vref", a, y), ("n", 0.5, 0.15, "vss", a, y)]


def nand_half(state, tag):
    pullup, stack = "pullup_" + tag, "stack_" + tag
    return [("p", 1.0, 0.2, "vdd", "trk_inv", pullup), ("p", 1.0, 0.2, "vdd", state, pullup),
            ("n", 0.84, 0.15, stack, "trk_inv", pullup), ("n", 0.84, 0.15, "vss", state, stack)]


def nor_half(state, out, tag):
    pullup, pulldown, upper = "pullup_" + tag, "pulldown_" + tag, "upper_" + tag
    return [("p", 2.0, 0.2, "vdd", "trk_buf", upper), ("p", 2.0, 0.2, upper, state, pulldown),
            ("n", 0.42, 0.15, "vss", "trk_buf", pulldown), ("n", 0.42, 0.15, "vss", state, pulldown),
            ("pr", 5.0, 0.2, "vref", pullup, out), ("n", 0.5, 0.15, "vss", pulldown, out)]


def reset(node):
    return [("nl", 2.0, 0.15, "vcm", "rst_buf", node)]

# unit capacitors

def finger_height(length):
    return length + 1.6

class Fibdac:
    def __init__(self, lib):
        self.cell = lib.new_cell("fib_dac")
        self.columns = ["o6", "o5", "o4", "o3", "o2", "o1", "e1", "e2", "e3", "e4", "e5", "e6", "end"]
        self.place_columns()

    # slices left to right, the odd ones mirrored about the centre channel
    def place_columns(self):
        x = PLATE + 0.0
        self.column_x = {}
        self.channel_x = {}
        self.slice_x = {}
        for name in self.columns:
            if name.startswith("o"):
                self.channel_x[name] = x
                self.column_x[name] = x + CHANNEL
                self.slice_x[name] = (x, x + CHANNEL + PLATE)
                x += CHANNEL + PLATE
                if name == "o1":
                    self.channel_x["centre"] = x
                    self.slice_x["centre"] = (x, x + CHANNEL)
                    x += CHANNEL
            elif name.startswith("e"):
                self.column_x[name] = x
                self.channel_x[name] = x + PLATE
                self.slice_x[name] = (x, x + PLATE + CHANNEL)
                x += PLATE + CHANNEL
            else:
                self.column_x[name] = x
                self.slice_x[name] = (x, x + PLATE + END_GAP)
                x += PLATE + END_GAP
        self.ring_right = x
        self.width = x + PLATE

    def track_x(self, channel, index):
        x0 = self.channel_x[channel]
        if channel.startswith("o"):
            return x0 + CHANNEL - CHANNEL_INSET - index * TRACK
        return x0 + CHANNEL_INSET + index * TRACK

    def channel_nets(self, name):
        if name == "centre":
            nets = ["vss_0", "vss_1", "topp", "vss_2", "topn", "vss_3", "vss_4"]
            return {net: self.track_x(name, index + 1) for index, net in enumerate(nets)}
        # Every node track runs between two vss shields. Next to each other, the P and N tracks
        # of a node differed by 3 fF, which is a differential weight error.
        # The shields stand NODE_PITCH apart, since the node's coupling to them is the parasitic p.
        nets = ["vss_0", name + "p", "vss_1", name + "n", "vss_2"]
        places = {net: self.track_x(name, index * NODE_PITCH / TRACK) for index, net in enumerate(nets)}
        for index, net in enumerate(self.drives(name)):
            places[net] = self.track_x(name, (4 * NODE_PITCH + (index + 1) * TRACK) / TRACK)
        return places

    def drives(self, name):
        if name in SAMPLED:
            a, b = SAMPLED[name]
            return ["bpp%d" % a, "bpp%d" % b, "bpn%d" % a, "bpn%d" % b]
        return [name + "p_a", name + "p_b", name + "n_a", name + "n_b"]

    def previous(self, name, side):
        if name == "end":
            return "e6" + side
        index = int(name[1])
        if index == 1:
            return "top" + side
        return name[0] + str(index - 1) + side

    def previous_channel(self, name):
        if name == "end":
            return "e6"
        index = int(name[1])
        return "centre" if index == 1 else name[0] + str(index - 1)

    # rows run p n n p in the shunt band and n p p n in the group band, so P and N share a centroid
    def array_rows(self, y):
        rows = {}
        for name in ["ring_bottom", "p_sb", "n_sb", "n_sa", "p_sa"]:
            rows[name] = (y, PLATE)
            y += PLATE + ROW_GAP
        extra = finger_height(FINGER_LENGTH)
        for name in ["x_n", "x_p"]:
            rows[name] = (y, extra)
            y += extra + ROW_GAP
        for name in ["n_g2", "p_g2", "p_g1", "n_g1", "ring_top"]:
            rows[name] = (y, PLATE)
            y += PLATE + ROW_GAP
        return rows, y - ROW_GAP

    def tab_levels(self, row):
        y0, height = self.rows[row]
        if height < PLATE or row.startswith("x_"):
            return y0 + 0.45, y0 + height - 0.45
        return y0 + 0.85, y0 + height - 0.85

    def bottom_tab(self, x_plate, width, row, x_target, via=True):
        level = self.tab_levels(row)[0]
        edge = x_plate + width if x_target > x_plate else x_plate
        hline(self.cell, "met3", level, edge, x_target, 0.5)
        if via:
            box(self.cell, "via2", x_target, level, 0.2, 0.2)
            box(self.cell, "met2", x_target, level, 0.4, 0.5)

    def top_tab(self, x_plate, width, row, x_target, via=True):
        level = self.tab_levels(row)[1]
        edge = x_plate + width - 0.14 if x_target > x_plate else x_plate + 0.14
        hline(self.cell, "met4", level, edge, x_target, 0.5)
        if via:
            box(self.cell, "via3", x_target, level, 0.2, 0.2)
            box(self.cell, "met3", x_target, level, 0.5, 0.5)
            box(self.cell, "via2", x_target, level, 0.2, 0.2)
            box(self.cell, "met2", x_target, level, 0.4, 0.5)

    def draw_array(self, y):
        cell = self.cell
        self.rows, top = self.array_rows(y)
        self.array_bottom, self.array_top = y, top

        # dummy ring tied to vss
        for row in ("ring_bottom", "ring_top"):
            y0 = self.rows[row][0]
            rect(cell, "met3", 0, y0, self.width, y0 + PLATE)
            rect(cell, "met4", 0.14, y0 + 0.14, self.width - 0.14, y0 + PLATE - 0.14)
            for x0 in [0, self.ring_right] + [self.column_x[c] for c in self.columns]:
                mim(cell, x0, y0, UNIT, UNIT)
            for x in self.ring_ties():
                box(cell, "via3", x, y0 + PLATE / 2 + 1.0, 0.2, 0.2)
        for x0 in (0, self.ring_right):
            rect(cell, "met3", x0, y, x0 + PLATE, top)
            rect(cell, "met4", x0 + 0.14, y + 0.14, x0 + PLATE - 0.14, top - 0.14)
            for row, (y0, height) in self.rows.items():
                if height == PLATE and not row.startswith("ring"):
                    mim(cell, x0, y0, UNIT, UNIT)

        for name in self.columns:
            self.draw_column(name)

        # channel tracks
        lowest = self.tab_levels("p_sb")[1]
        for channel in self.channel_x:
            for net, x in self.channel_nets(channel).items():
                if net.startswith("vss"):
                    y_low, y_high = self.rows["ring_bottom"][0] + PLATE / 2, self.rows["ring_top"][0] + PLATE / 2
                    for level in (y_low, y_high):
                        via23(cell, x, level)
                elif net.startswith("top"):
                    y_low, y_high = self.tab_levels("x_n")[1], self.top_exit
                elif net in self.drives(channel):
                    row = {0: "p_sa", 1: "p_sb", 2: "n_sa", 3: "n_sb"}[self.drives(channel).index(net)]
                    y_low, y_high = self.bottom_exit, self.tab_levels(row)[0]
                else:
                    y_low, y_high = lowest, self.top_exit
                vline(cell, "met2", x, y_low, y_high, 0.2)

        # o6 has no column beyond it, so it gets the stubs that a next column's top tabs would give
        for side in "pn":
            for row in ("%s_g1" % side, "%s_g2" % side, "x_" + side):
                self.top_tab(PLATE + 0.7, 0, row, self.channel_nets("o6")["o6" + side])

    def ring_ties(self):
        xs = []
        for name in self.channel_x:
            x0 = self.channel_x[name]
            xs.append(x0 + CHANNEL / 2)
        return xs

    def draw_column(self, name):
        cell = self.cell
        x0 = self.column_x[name]
        if name == "end":
            own_x = self.ring_right + 0.5
            prev_tracks = self.channel_nets("e6")
            for side in "pn":
                for row in ("%s_g1" % side, "%s_g2" % side):
                    mim(cell, x0, self.rows[row][0], UNIT, UNIT)
                    self.bottom_tab(x0, PLATE, row, own_x, via=False)
                    self.top_tab(x0, PLATE, row, prev_tracks["e6" + side])
                self.piece(x0, "x_" + side, FINGER_LENGTH, own_x, prev_tracks["e6" + side], via=False)
                for row in ("%s_sa" % side, "%s_sb" % side):
                    mim(cell, x0, self.rows[row][0], UNIT, UNIT)
                    self.bottom_tab(x0, PLATE, row, own_x, via=False)
                    self.top_tab(x0, PLATE, row, own_x, via=False)
            return

        own = self.channel_nets(name)
        prev = self.channel_nets(self.previous_channel(name))
        drives = self.drives(name)
        for side in "pn":
            node = name + side
            top_net = self.previous(name, side)
            for index, row in enumerate(("%s_g1" % side, "%s_g2" % side)):
                # the odd coupling is one unit, so o1 gets a bare plate in place of the second
                if name == "o1" and index == 1:
                    rect(cell, "met3", x0, self.rows[row][0], x0 + PLATE, self.rows[row][0] + PLATE)
                    self.bottom_tab(x0, PLATE, row, own[node])
                    continue
                mim(cell, x0, self.rows[row][0], UNIT, UNIT)
                self.bottom_tab(x0, PLATE, row, own[node])
                self.top_tab(x0, PLATE, row, prev[top_net])
            length = FINGER_ODD_LENGTH if name == "o1" else FINGER_LENGTH
            self.piece(x0, "x_" + side, length, own[node], prev[top_net])
            for half, row in enumerate(("%s_sa" % side, "%s_sb" % side)):
                mim(cell, x0, self.rows[row][0], UNIT, UNIT)
                self.top_tab(x0, PLATE, row, own[node])
                self.bottom_tab(x0, PLATE, row, own[drives[(0 if side == "p" else 2) + half]])

    # The fingers of the node below fill the row, those of the node above hang from the upper bus
    # by the piece's length, so every node carries the same fingers whatever the piece.
    def piece(self, x0, row, length, own_x, top_x, via=True):
        cell = self.cell
        y0, height = self.rows[row]
        lower, upper = self.tab_levels(row)
        width = (FINGERS - 1) * FINGER_PITCH + 0.14
        left = x0 + (PLATE - width) / 2
        right = left + width
        for layer in ("met1", "met2"):
            hline(cell, layer, lower, left - 0.6, right + 0.6, BUS)
            hline(cell, layer, upper, left - 0.6, right + 0.6, BUS)
        for index in range(FINGERS):
            x = left + 0.07 + index * FINGER_PITCH
            if index % 2:
                y_from, y_to = upper - BUS / 2, max(upper - BUS / 2 - length, lower + BUS / 2 + 0.2)
            else:
                y_from, y_to = lower + BUS / 2, upper - BUS / 2 - 0.2
            for layer in ("met1", "met2"):
                rect(cell, layer, x - 0.07, y_from, x + 0.07, y_to)
        for x in (left - 0.4, right + 0.4):
            for y in (lower, upper):
                via12(cell, x, y)
        own_edge = right + 0.4 if own_x > x0 + PLATE / 2 else left - 0.4
        top_edge = right + 0.4 if top_x > x0 + PLATE / 2 else left - 0.4
        via23(cell, own_edge, lower)
        via23(cell, top_edge, upper)
        via34(cell, top_edge, upper)
        box(cell, "met3", top_edge, upper, 0.6, 0.6)
        self.bottom_tab(own_edge, 0, row, own_x, via=via)
        self.top_tab(top_edge + 0.14, -0.28, row, top_x)

    # switch slices

    def slice_rows(self, name):
        if name == "centre":
            return {"r": reset("topp") + reset("topn")}
        if name == "end":
            return {"a_pa": inverter("trk", "trk_inv", 1, 2), "a_pb": inverter("trk_inv", "trk_buf", 1, 2),
                    "a_na": inverter("rst", "rst_inv", 0.42, 1), "a_nb": inverter("rst_inv", "rst_buf", 2, 4)}
        pa, pb, na, nb = self.drives(name)
        rows = {"r": reset(name + "p") + reset(name + "n")}
        bit = BITS[name]
        if bit is None:
            rows.update({"b_pa": switch("vss", pa), "b_pb": switch("vdd", pb),
                         "b_na": switch("vss", na), "b_nb": switch("vdd", nb)})
            return rows
        up, dn = "up%d" % bit, "dn%d" % bit
        rows.update({"a_pa": inverter(dn, dn + "_inv"), "a_pb": inverter(dn + "_inv", dn + "_buf"),
                     "a_na": inverter(up, up + "_inv"), "a_nb": inverter(up + "_inv", up + "_buf")})
        if name in SAMPLED:
            states = {"pa": dn + "_inv", "pb": up + "_buf", "na": up + "_inv", "nb": dn + "_buf"}
            for tag, out in zip(("pa", "pb", "na", "nb"), (pa, pb, na, nb)):
                unique = name + "_" + tag
                rows["a_" + tag] = rows["a_" + tag] + nand_half(states[tag], unique)
                rows["b_" + tag] = nor_half(states[tag], out, unique)
        else:
            rows.update({"b_pa": switch(dn + "_buf", pa), "b_pb": switch(up + "_inv", pb),
                         "b_na": switch(up + "_buf", na), "b_nb": switch(dn + "_inv", nb)})
        return rows

    def slices(self):
        return self.columns[:6] + ["centre"] + self.columns[6:]

    def plan_rows(self, order, y):
        plan = {}
        for row in order:
            globals_used, locals_max, height = set(), 0, 0.0
            for name in self.slices():
                devices = self.slice_rows(name).get(row)
                if not devices:
                    continue
                width, device_height = row_span(devices)
                x0, x1 = self.slice_x[name]
                if width > x1 - x0 - 1.0:
                    raise SystemExit("row %s of slice %s is %.2f um wide" % (row, name, width))
                nets = {d[i] for d in devices for i in (3, 4, 5)} | {"vss"}
                globals_used |= nets & set(GLOBALS)
                locals_max = max(locals_max, len(nets - set(GLOBALS)))
                height = max(height, device_height)
            order_globals = [g for g in GLOBALS if g in globals_used]
            # In the reset row rst_buf runs lowest, so that it lies no nearer the P node stub than
            # the N one. Next to the P stub it put 0.7 fF more on every P node, an offset of 1 LSB.
            if row == "r":
                order_globals = ["rst_buf"] + [g for g in order_globals if g != "rst_buf"]
            bus = y + 0.4 + height + 0.45
            tracks = len(order_globals) + locals_max
            plan[row] = {"base": y, "bus": bus, "globals": order_globals}
            y = bus + tracks * 0.6 + 0.4
        return plan, y

    def draw_rows(self, plan):
        cell = self.cell
        for row, info in plan.items():
            track_y = lambda index: info["bus"] + 0.15 + index * 0.6
            for index, net in enumerate(info["globals"]):
                self.global_tracks.setdefault(net, []).append(track_y(index))
                hline(cell, "met2", track_y(index), PLATE, self.spine_x(GLOBALS[-1]) + 0.3, 0.3)
            for name in self.slices():
                devices = self.slice_rows(name).get(row)
                if not devices:
                    continue
                x0 = self.slice_x[name][0] + 0.5
                terminals, _, _ = place_row(cell, devices, x0, info["base"] + 0.4)
                local = []
                for _, net in terminals:
                    if net not in GLOBALS and net not in local:
                        local.append(net)
                levels = {net: track_y(i) for i, net in enumerate(info["globals"])}
                levels.update({net: track_y(len(info["globals"]) + i) for i, net in enumerate(local)})
                for (x, y), net in terminals:
                    rect(cell, "met1", x - 0.13, y - 0.145, x + 0.13, levels[net] + 0.16)
                    via12(cell, x, levels[net])
                for net in local:
                    xs = [x for (x, _), n in terminals if n == net]
                    vertical = self.verticals[name].get(net)
                    if vertical is not None:
                        xs.append(vertical[0])
                        vertical[1].append(levels[net])
                    hline(cell, "met2", levels[net], min(xs) - 0.1, max(xs) + 0.1, 0.3)
                    if vertical is not None:
                        box(cell, "via2", vertical[0], levels[net], 0.2, 0.2)

    def plan_verticals(self):
        self.verticals = {}
        for name in self.slices():
            rows = self.slice_rows(name)
            count = {}
            for devices in rows.values():
                for net in {d[i] for d in devices for i in (3, 4, 5)} - set(GLOBALS):
                    count[net] = count.get(net, 0) + 1
            fixed = {}
            if name in self.channel_x:
                for net, x in self.channel_nets(name).items():
                    if net in count:
                        fixed[net] = x
            x0, x1 = self.slice_x[name]
            free = []
            x = x0 + 0.7
            while x < x1 - 0.6:
                if all(abs(x - other) >= TRACK - 1e-6 for other in fixed.values()):
                    free.append(x)
                x += TRACK
            chosen = {}
            for net in sorted(count):
                if net in fixed:
                    chosen[net] = (fixed[net], [])
                elif count[net] > 1 or net.startswith(("up", "dn")) and "_" not in net or net in ("trk", "rst"):
                    chosen[net] = (free.pop(0), [])
            self.verticals[name] = chosen

    def spine_x(self, net):
        return self.width + 2.0 + GLOBALS.index(net) * TRACK

    def draw(self):
        cell = self.cell
        self.global_tracks = {}
        self.plan_verticals()

        switch_order = ["a_nb", "a_na", "a_pb", "a_pa", "b_nb", "b_na", "b_pb", "b_pa"]
        plan, y = self.plan_rows(switch_order, 0.0)
        self.bottom_exit = y + 0.6
        top = self.array_rows(self.bottom_exit + 1.6)[1]
        self.top_exit = top + 1.6
        reset_plan, self.height = self.plan_rows(["r"], self.top_exit + 0.6)

        self.draw_array(self.bottom_exit + 1.6)
        self.draw_rows(plan)
        self.draw_rows(reset_plan)

        # verticals between rows, to the array and to the ports
        for name, chosen in self.verticals.items():
            for net, (x, levels) in chosen.items():
                if not levels:
                    continue
                low, high = min(levels), max(levels)
                if name not in ("centre", "end") and net in self.drives(name):
                    high = self.bottom_exit
                    via23(cell, x, high)
                    if net.startswith("bp"):
                        label(cell, "met3", net, x, (low + high) / 2)
                elif name in self.channel_x and net in self.channel_nets(name):
                    low = self.top_exit
                    via23(cell, x, low)
                    if net.startswith("top"):
                        label(cell, "met3", net, x, high)
                elif net.startswith(("up", "dn", "trk", "rst")) and "_" not in net:
                    low = 0.2
                    label(cell, "met3", net, x, low)
                vline(cell, "met3", x, low, high)

        # supply and control spine on the right, vss also to the ring
        for net, levels in self.global_tracks.items():
            x = self.spine_x(net)
            vline(cell, "met3", x, 0.2, max(levels))
            for level in levels:
                box(cell, "via2", x, level, 0.2, 0.2)
            if net in ("vdd", "vss", "vref", "vcm"):
                label(cell, "met3", net, x, 0.2)
        jumper = self.rows["x_n"][0] + 1.0
        hline(cell, "met3", jumper, self.width - 0.5, self.spine_x("vss"), 0.5)

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    dac = Fibdac(lib)
    dac.draw()
    lib.write_gds(os.path.join(out, "fib_dac.gds"))
    print("fib_dac %.1f x %.1f um" % (dac.width, dac.height))


if __name__ == "__main__":
    main()
