"""Writes doc/floorplan.md from the drawn blocks in build/gds (make layout) and the placement below.

python3 doc/floorplan.py [GDS_DIR] [OUTPUT]
"""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# routed sar_ctrl of the flow bench (6_final.def, DIEAREA 103.61 um square)
LOGIC_SIDE = 103.61

# met2 of 0.4 um over field, nominal corner of the kit's Magic extraction rules
# (17.5 aF/um2 area, 37.76 aF/um perimeter)
WIRE_AF_PER_UM = 0.4 * 17.5 + 2 * 37.76

GAP = 5.0

# lower-left corner of each block, fib_dac at the origin
# The comparator sits on the summing-node ports at fib_dac's top edge and cm_gen beside it over the
# vcm spine, the sampler left of the bottom-plate ports and the logic under the control ports.
def placement(sizes):
    dac_width, dac_height = sizes["fib_dac"]
    comparator_width, _ = sizes["comparator"]
    sampler_width, sampler_height = sizes["sampler"]
    return {
        "fib_dac": (0.0, 0.0),
        "comparator": (142.2 - comparator_width / 2, dac_height + GAP),
        "cm_gen": (dac_width - sizes["cm_gen"][0] + 50.0, dac_height + GAP),
        "sampler": (0.0, -sampler_height - GAP),
        "logic": (sampler_width + GAP, -LOGIC_SIDE - GAP),
    }


# nets between blocks: (net in fibsar_core, [(block, port label), ...])
BITS = [f"{kind}{bit}" for bit in range(10, -1, -1) for kind in ("up", "dn")]
NETS = ([("topp", [("fib_dac", "topp"), ("comparator", "inn")]),
         ("topn", [("fib_dac", "topn"), ("comparator", "inp")]),
         ("vcm", [("fib_dac", "vcm"), ("cm_gen", "vcm")])]
        + [(f"bp{side}{bit}", [("fib_dac", f"bp{side}{bit}"), ("sampler", f"bp{side}{bit}")])
           for side in "pn" for bit in range(7, -1, -1)]
        + [("trk", [("logic", None), ("fib_dac", "trk"), ("sampler", "trk")]),
           ("rst", [("logic", None), ("fib_dac", "rst")]),
           ("clkc", [("logic", None), ("comparator", "clkc")]),
           ("cmp", [("comparator", "outp"), ("logic", None)]),
           ("pd", [("logic", None), ("cm_gen", "pd")]),
           ("pre", [("logic", None), ("cm_gen", "pre")]),
           ("doze", [("logic", None), ("cm_gen", "doze")])]
        + [(bit, [("logic", None), ("fib_dac", bit)]) for bit in BITS])


# fib_dac labels vcm at the foot of its met3 spine, which runs up to the reset row, where cm_gen joins it
JOIN_AT_TOP = {("fib_dac", "vcm")}
MET3 = (70, 20)


def read_block(name, path):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    ports = {}
    for label in cell.labels:
        if label.text in ports:
            continue
        x, y = label.origin
        if (name, label.text) in JOIN_AT_TOP:
            spines = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == MET3
                      and polygon.contain(label.origin)]
            if not spines:
                raise ValueError(f"{name}: no met3 under the {label.text} label")
            y = max(polygon.bounding_box()[1][1] for polygon in spines)
        ports[label.text] = (x - x0, y - y0)
    return (x1 - x0, y1 - y0), ports


def nearest_on_logic(origin, point):
    x0, y0 = origin
    return (min(max(point[0], x0), x0 + LOGIC_SIDE), min(max(point[1], y0), y0 + LOGIC_SIDE))


def net_length(pins):
    """Manhattan length of a chain from the first pin through the rest, nearest first."""
    fixed = [point for point in pins if point is not None]
    if not fixed:
        raise ValueError("a net with no drawn port")
    total, here, rest = 0.0, fixed[0], fixed[1:]
    while rest:
        step = min(rest, key=lambda point: abs(point[0] - here[0]) + abs(point[1] - here[1]))
        total += abs(step[0] - here[0]) + abs(step[1] - here[1])
        rest.remove(step)
        here = step
    return total


def nets(blocks, origins):
    rows = []
    for net, members in NETS:
        pins, logic = [], False
        for block, port in members:
            if block == "logic":
                logic = True
                continue
            size, ports = blocks[block]
            if port not in ports:
                raise KeyError(f"{block} has no port label {port}")
            x, y = ports[port]
            pins.append((origins[block][0] + x, origins[block][1] + y))
        if logic:
            candidates = []
            for pin in pins:
                edge = nearest_on_logic(origins["logic"], pin)
                candidates.append((abs(edge[0] - pin[0]) + abs(edge[1] - pin[1]), edge))
            pins.insert(0, min(candidates)[1])
        length = net_length(pins)
        rows.append((net, [block for block, _ in members], length, length * WIRE_AF_PER_UM / 1000))
    return rows


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "floorplan.md"
    blocks = {name: read_block(name, gds / f"{name}.gds") for name in ("fib_dac", "sampler", "comparator", "cm_gen")}
    sizes = {name: size for name, (size, _) in blocks.items()}
    origins = placement(sizes)
    sizes["logic"] = (LOGIC_SIDE, LOGIC_SIDE)

    lines = ["# Floorplan", "",
             "This file is generated by doc/floorplan.py from the drawn blocks of `make layout` and is rewritten on every run.", "",
             "fib_dac sits in the middle with its summing-node ports at the top edge, where the comparator is placed, "
             "and its vcm spine at the right, under cm_gen. The sampler sits under the left part of fib_dac, below its "
             "bottom-plate drive ports, and the routed sar_ctrl macro beside it under the control ports at fib_dac's bottom edge. Coordinates are in um, with "
             "the lower-left corner of fib_dac at the origin.", "",
             "| Block | Lower left | Width | Height |", "|---|---|---|---|"]
    for name in ("fib_dac", "comparator", "cm_gen", "sampler", "logic"):
        (x, y), (width, height) = origins[name], sizes[name]
        lines.append(f"| {name} | ({x:.1f}, {y:.1f}) | {width:.1f} | {height:.1f} |")
    left = min(x for x, _ in origins.values())
    right = max(origins[name][0] + sizes[name][0] for name in origins)
    bottom = min(y for _, y in origins.values())
    top = max(origins[name][1] + sizes[name][1] for name in origins)
    lines += ["", f"The outline is {right - left:.0f} um by {top - bottom:.0f} um.", "",
              "## Nets", "",
              "Each length is the Manhattan length of a chain through the net's ports, from the port labels of the "
              "drawn blocks. The logic's pins are taken at the point of its outline nearest to the other ports, because "
              "the flow places them itself. The load is that of 0.4 um of met2 over field at the nominal corner of the "
              f"kit's extraction rules, {WIRE_AF_PER_UM / 1000:.4f} fF/um, to ground only. circuits/fibsar_core.sp "
              "carries these loads, and no other wire load.", "",
              "| Net | Blocks | Length | Load |", "|---|---|---|---|"]
    for net, members, length, load in nets(blocks, origins):
        lines.append(f"| {net} | {', '.join(members)} | {length:.0f} um | {load:.1f} fF |")
    output.write_text("\n".join(lines) + "\n")
    print("wrote", output)


if __name__ == "__main__":
    main()
