"""cm_gen layout: the vcm divider, its precharge divider, their switches and control, and the MIM
decoupler (layout/README.md, section cm_gen). Writes DIR/cm_gen.gds (`make layout`)."""
import os
import sys

import gdstk

from primitives import (box, hline, inverter, label, mim, place_row, rect, res_high_po, res_implants,
                        via12, vline)

# sizes as in circuits/cm_gen.sp, which LVS checks
MAIN_SEGMENTS = 8
MAIN_WIDTH = 0.35
MAIN_LENGTH = 125.0
PRE_WIDTH = 1.41
PRE_UPPER = 12.0
PRE_LOWER = 12.05
HEADER = (0.42, 0.3)
FOOT = (0.42, 0.47)
PRE_TOP = (60.0, 0.3, 12)
PRE_FOOT = (40.0, 0.15, 10)
DECOUPLER_UNITS = 40

MAIN_PITCH = 0.83
PRE_PITCH = 2.5
UNIT = 8.0
UNIT_PITCH = 9.5
UNIT_COLUMNS = 4
TRACK = 0.6
SPINE = 0.8
SPACE = 0.75
PLATE_CLEARANCE = 1.6


def chain(first, last, tag):
    nets = [first] + ["main_%s%d" % (tag, index) for index in range(1, MAIN_SEGMENTS)] + [last]
    return list(zip(nets, nets[1:]))


def main_segments():
    """(bottom net, top net) of every main segment from left to right.

    Upper and lower segments alternate, and each one turns back on its neighbour of the same leg, so
    every link of a leg spans one segment of the other leg. The dummies at both ends are tied to vss."""
    upper, lower = chain("main_top", "vcm", "u"), chain("vcm", "main_bottom", "l")
    order = [("vss", "vss")]
    for index, (up, down) in enumerate(zip(upper, lower)):
        if index % 2:
            up, down = up[::-1], down[::-1]
        order += [up, down]
    return order + [("vss", "vss")]


def pack(spans):
    """Track levels for (net, x0, x1) spans: a level is shared wherever its spans are far enough apart."""
    levels, ends = {}, []
    for net, x0, x1 in sorted(spans, key=lambda span: span[1]):
        for index, end in enumerate(ends):
            if x0 - end > SPACE:
                ends[index] = x1
                levels[net] = index
                break
        else:
            levels[net] = len(ends)
            ends.append(x1)
    return levels, len(ends)


def spans(terminals, spine):
    found = {}
    for (x, _), net in terminals:
        low, high = found.get(net, (x, x))
        found[net] = (min(low, x), max(high, x))
    return [(net, low, spine.get(net, high)) for net, (low, high) in found.items()]


def route(cell, terminals, spine, base, step):
    """Joins terminals of one net by a met2 track at base + step * level, reached on met1, and carries
    the nets that leave the group to their met3 spine line."""
    levels, count = pack(spans(terminals, spine))
    places = {net: base + step * (level + 0.5) for net, level in levels.items()}
    for (x, y), net in terminals:
        rect(cell, "met1", x - 0.13, min(y, places[net]) - 0.16, x + 0.13, max(y, places[net]) + 0.16)
        via12(cell, x, places[net])
    for net, x0, x1 in spans(terminals, spine):
        hline(cell, "met2", places[net], x0 - 0.1, x1 + 0.1, 0.3)
        if net in spine:
            box(cell, "via2", spine[net], places[net], 0.2, 0.2)
    return places, count


def resistors(cell, y, spine):
    """Main and precharge segments with their dummies; returns the band's top edge."""
    segments = main_segments()
    pre = [("vss", "vss", PRE_UPPER), ("vcm", "pre_top", PRE_UPPER), ("vcm", "pre_bottom", PRE_LOWER),
           ("vss", "vss", PRE_UPPER)]
    bottom_nets = {bottom for bottom, _ in segments} | {bottom for bottom, _, _ in pre}
    # room for one track a net below the heads, more than the packed tracks take
    _, count = pack([(net, 0, 0) for net in bottom_nets])
    y0 = y + count * TRACK + 0.6 + 2.1

    below, above = [], []
    x = 1.0
    for bottom, top in segments:
        pins = res_high_po(cell, x, y0, MAIN_WIDTH, MAIN_LENGTH)
        below.append((pins["bottom"], bottom))
        above.append((pins["top"], top))
        x += MAIN_PITCH
    res_implants(cell, 1.0 - MAIN_WIDTH / 2, x - MAIN_PITCH + MAIN_WIDTH / 2, y0, MAIN_LENGTH)

    # The lower precharge segment is drawn 0.05 um longer than the upper one on purpose, which
    # matches the precharge level to the main one; the dummies take the upper length.
    x += 3.0
    first = x
    for bottom, top, length in pre:
        pins = res_high_po(cell, x, y0, PRE_WIDTH, length)
        below.append((pins["bottom"], bottom))
        above.append((pins["top"], top))
        x += PRE_PITCH
    res_implants(cell, first - PRE_WIDTH / 2, x - PRE_PITCH + PRE_WIDTH / 2, y0, max(PRE_UPPER, PRE_LOWER))

    route(cell, below, spine, y + 0.3, TRACK)
    top = y0 + MAIN_LENGTH + 2.1 + 0.6
    _, count = route(cell, above, spine, top, TRACK)
    return top + count * TRACK + 0.6, x


def transistors(cell, y, spine):
    """Precharge switches, then the control gates and the main switches, one row each."""
    top_width, top_length, top_fingers = PRE_TOP
    foot_width, foot_length, foot_fingers = PRE_FOOT
    top_finger = ("p", top_width / top_fingers, top_length, "vdd", "pre_b", "pre_top")
    foot_finger = ("n", foot_width / foot_fingers, foot_length, "vss", "pre_buf", "pre_bottom")
    rows = [
        [[foot_finger] * (foot_fingers // 2)] * 2 + [[top_finger] * (top_fingers // 2)] * 2,
        [[("n", 0.42, 0.15, "vss", "pd", "sleep_b"), ("n", 0.42, 0.15, "vss", "doze", "sleep_b"),
          ("p", 2.0, 0.2, "vdd", "pd", "stack"), ("p", 2.0, 0.2, "stack", "doze", "sleep_b")],
         inverter("sleep_b", "sleep", 0.42, 1.0),
         inverter("doze", "doze_b", 0.42, 1.0),
         inverter("pre", "pre_a", 2.0, 4.0),
         inverter("pre_a", "pre_buf", 1.0, 2.0),
         [("n", 1.0, 0.15, "pre_a", "vdd", "pre_b"), ("p", 1.0, 0.2, "pre_a", "vss", "pre_b")],
         [("n", FOOT[0], FOOT[1], "vss", "doze_b", "main_bottom")],
         [("p", HEADER[0], HEADER[1], "vdd", "sleep", "header_mid"),
          ("p", HEADER[0], HEADER[1], "header_mid", "sleep", "main_top")]],
    ]
    right = 0.0
    for chunks in rows:
        terminals, x, height = [], 1.0, 0.0
        for devices in chunks:
            found, width, tall = place_row(cell, devices, x, y + 0.4)
            # a well drawn around 0.42 um devices alone is too narrow and too short for its tap
            if all(kind == "p" and size < 0.55 for kind, size, *_ in devices):
                rect(cell, "nwell", x - 0.325, y + 0.22, x + width - 0.42 + 0.325, y + 1.25)
            terminals += found
            x += width + 2.0
            height = max(height, tall)
        right = max(right, x)
        bus = y + 0.4 + height + 0.45
        _, count = route(cell, terminals, spine, bus, TRACK)
        y = bus + count * TRACK + 0.6
    return y, right


def decoupler(cell, x1, y0):
    """Whole MIM units on one met3 sheet (vss) that ends at x1, their top plates joined on met4 (vcm)."""
    rows = -(-DECOUPLER_UNITS // UNIT_COLUMNS)
    x0 = x1 - UNIT_COLUMNS * UNIT_PITCH - 0.5
    sheet = (x0, y0, x1, y0 + rows * UNIT_PITCH + 0.5)
    rect(cell, "met3", *sheet)
    for index in range(DECOUPLER_UNITS):
        column, row = index % UNIT_COLUMNS, index // UNIT_COLUMNS
        mim(cell, x0 + 0.25 + column * UNIT_PITCH, y0 + 0.25 + row * UNIT_PITCH, UNIT, UNIT)
    # met4 straps between the top plates, and a bar along the bottom for the vcm spine
    for column in range(UNIT_COLUMNS):
        middle = x0 + 0.25 + column * UNIT_PITCH + 0.14 + UNIT / 2
        rect(cell, "met4", middle - 1.0, y0 + 0.39, middle + 1.0, y0 + 0.39 + (rows - 1) * UNIT_PITCH + UNIT)
    rect(cell, "met4", x0 + 0.39, y0, x1 - 0.39, y0 + 1.0)
    return sheet


def cm_gen(lib):
    cell = lib.new_cell("cm_gen")
    nets = ["vcm", "main_top", "main_bottom", "pre_top", "pre_bottom", "pre_b", "pre_buf", "vdd", "pd", "pre", "doze"]

    # a first pass finds the width of the rows, so that the spine can stand at their right
    probe = gdstk.Cell("probe")
    _, resistor_right = resistors(probe, 0.0, {})
    _, row_right = transistors(probe, 0.0, {})
    left = max(resistor_right, row_right) + 1.5
    # vss joins the decoupler's bottom plate, so it stands clear of the other met3 lines
    spine = {net: left + PLATE_CLEARANCE + index * SPINE for index, net in enumerate(nets, 1)}
    spine["vss"] = left

    top, _ = resistors(cell, 0.0, spine)
    height, _ = transistors(cell, top, spine)
    for net, x in spine.items():
        vline(cell, "met3", x, 0.3, height - 0.3)
    for net in ("pd", "pre", "doze", "vdd"):
        label(cell, "met3", net, spine[net], height - 0.5)
    # vcm and vss leave from the bottom edge, which faces fib_dac's reset row
    label(cell, "met3", "vcm", spine["vcm"], 0.5)
    label(cell, "met3", "vss", spine["vss"], 0.5)

    # The decoupler lies over the resistor band, left of the spine, where only poly, met1 and met2
    # run. Its met3 sheet touches the vss spine line, and its met4 bar crosses that line to vcm.
    sheet = decoupler(cell, spine["vss"] - 0.2, 0.3)
    rect(cell, "met4", sheet[2] - 0.39 - 2.0, 0.3, spine["vcm"] + 0.2, 1.3)
    box(cell, "via3", spine["vcm"], 0.8, 0.2, 0.2)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    width, height = cm_gen(lib)
    lib.write_gds(os.path.join(out, "cm_gen.gds"))
    print("cm_gen %.1f x %.1f um" % (width, height))


if __name__ == "__main__":
    main()
