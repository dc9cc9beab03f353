"""sampler layout: the trk drivers and the 16 transmission gates (layout/README.md, section
sampler). Writes DIR/sampler.gds (`make layout`)."""
import os
import sys

import gdstk

from primitives import RING, box, guard_ring, hline, inverter, label, place_row, rect, snap, via12, vline

# sampler sizes as in its schematic: gate width, length and fingers, inverter nmos and pmos widths
SAMPLER_NMOS = (8.0, 0.15, 2)
SAMPLER_PMOS = (20.0, 0.35, 4)
SAMPLER_INPUT = (1.0, 2.0)
SAMPLER_DRIVER_N = (2.0, 4.0)
SAMPLER_DRIVER_P = (4.0, 8.0)

# pitch of the met3 spine at the right
TRACK = 0.8

# clearance of the substrate guard ring to the outermost drawn shape
RING_SPACE = 0.6


def sampler(lib):
    cell = lib.new_cell("sampler")

    # Each inverter and each gate is a chunk of its own, with its taps, so that no diffusion lies
    # more than 15 um from a tap.
    rows = [[inverter("trk", "trkb", *SAMPLER_INPUT),
             inverter("trkb", "gate_n_p", *SAMPLER_DRIVER_N), inverter("gate_n_p", "gate_p_p", *SAMPLER_DRIVER_P),
             inverter("trkb", "gate_n_n", *SAMPLER_DRIVER_N), inverter("gate_n_n", "gate_p_n", *SAMPLER_DRIVER_P)]]
    for side, source in (("p", "vinp"), ("n", "vinn")):
        chunks = []
        for bit in range(7, -1, -1):
            out = "bp%s%d" % (side, bit)
            gate = []
            for kind, (width, length, fingers), drive in (("nl", SAMPLER_NMOS, "gate_n_"), ("pl", SAMPLER_PMOS, "gate_p_")):
                gate += [(kind, width / fingers, length, out, drive + side, source)] * fingers
            chunks.append(gate)
        rows.append(chunks)

    placed = []
    y = 0.0
    for chunks in rows:
        terminals, x, height = [], 0.5, 0.0
        for devices in chunks:
            chunk_terminals, chunk_width, chunk_height = place_row(cell, devices, x, y + 0.4)
            terminals += chunk_terminals
            x += chunk_width + 2.0
            height = max(height, chunk_height)
        width = x - 2.0
        nets = []
        for _, net in terminals:
            if net not in nets:
                nets.append(net)
        bus = y + 0.4 + height + 0.45
        placed.append((terminals, {net: bus + 0.15 + i * 0.6 for i, net in enumerate(nets)}, width))
        y = bus + len(nets) * 0.6 + 0.4

    # nets shared between rows run on met3 at the right
    right = max(width for _, _, width in placed) + 1.5
    shared = []
    for terminals, levels, _ in placed:
        for net in levels:
            if net not in shared and sum(net in other for _, other, _ in placed) > 1:
                shared.append(net)
    spine = {net: right + i * TRACK for i, net in enumerate(shared)}

    for terminals, levels, _ in placed:
        for (x, level), net in terminals:
            rect(cell, "met1", x - 0.13, level - 0.145, x + 0.13, levels[net] + 0.16)
            via12(cell, x, levels[net])
        for net, level in levels.items():
            xs = [x for (x, _), n in terminals if n == net]
            if net in spine:
                xs.append(spine[net])
                box(cell, "via2", spine[net], level, 0.2, 0.2)
            hline(cell, "met2", level, min(xs) - 0.1, max(xs) + 0.1, 0.3)
            if net in ("trk", "vinp", "vinn") or net.startswith("bp"):
                label(cell, "met2", net, xs[0], level)
    for net, x in spine.items():
        levels = [lv[net] for _, lv, _ in placed if net in lv]
        vline(cell, "met3", x, min(levels), max(levels))
        if net in ("vdd", "vss"):
            label(cell, "met3", net, x, min(levels))

    # The ring stays on tap, li and met1, so every port can still be reached over it on met2 and
    # above. It joins the vss spine on met1 at each vss bus.
    (left, bottom), (right, top) = cell.bounding_box()
    left, bottom = snap(left - RING_SPACE), snap(bottom - RING_SPACE)
    right, top = snap(right + RING_SPACE), snap(top + RING_SPACE)
    guard_ring(cell, left, bottom, right, top)
    for _, levels, _ in placed:
        via12(cell, spine["vss"], levels["vss"])
        hline(cell, "met1", levels["vss"], spine["vss"], right + RING / 2, 0.37)

    # lower left corner to the origin
    edge = RING + 0.125
    for polygon in cell.polygons:
        polygon.translate(edge - left, edge - bottom)
    for text in cell.labels:
        text.origin = (text.origin[0] + edge - left, text.origin[1] + edge - bottom)
    return right - left + 2 * edge, top - bottom + 2 * edge

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    width, height = sampler(lib)
    lib.write_gds(os.path.join(out, "sampler.gds"))
    print("sampler %.1f x %.1f um" % (width, height))


if __name__ == "__main__":
    main()
