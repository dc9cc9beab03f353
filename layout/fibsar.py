"""fibsar macro layout: the drawn core and the logic's routed GDS from the flow, abutted at the
logic's top edge, with the macro's pins on its boundary (layout/README.md, section fibsar).
Writes DIR/fibsar.gds from the blocks in DIR and the flow's GDS."""
import os
import re
import sys

import gdstk

from fibsar_core import LOGIC_LEFT, Core
from primitives import hline, label, rect, via34, via45

# pins of the logic that reach the macro's boundary at the logic's bottom edge
BOTTOM = re.compile(r"^(clk|start|idle|valid|data\[\d+\]|raw\[\d+\])$")


def stripe(logic, net):
    """The met5 supply stripe of the logic under the flow's label of a net, as (x0, y0, x1, y1)."""
    labels = [text.origin for text in logic.labels if text.text == net and text.layer == 72]
    if len(labels) != 1:
        raise SystemExit(f"the logic has {len(labels)} met5 labels {net}, not 1")
    x, y = labels[0]
    for polygon in logic.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        if polygon.layer == 72 and a <= x <= c and b <= y <= d:
            return a, b, c, d
    raise SystemExit(f"no met5 stripe under the logic's {net} label")


def macro(folder, logic_gds):
    core = Core(folder)
    core.draw()
    lib = core.lib
    source = gdstk.read_gds(logic_gds)
    logic = [cell for cell in source.top_level() if cell.name == "sar_ctrl"]
    if not logic:
        raise SystemExit(f"{logic_gds} holds no sar_ctrl cell")
    for cell in source.cells:
        lib.add(cell)
    cell = lib.new_cell("fibsar")
    x0, y0 = core.logic[0], core.logic[1]
    cell.add(gdstk.Reference(core.cell, (0, 0)))
    cell.add(gdstk.Reference(logic[0], (x0, y0)))

    # the core's outline with the logic's sets the boundary
    (left, bottom), (right, top) = core.cell.bounding_box()
    left, bottom, right = min(left, x0), min(bottom, y0), max(right, core.logic[2])

    # The flow draws the logic's pins on the pin purpose only, which the extraction does not take
    # as metal, so each pin is drawn again as metal in place.
    for polygon in logic[0].polygons:
        if polygon.datatype == 16:
            (a, b), (c, d) = polygon.bounding_box()
            cell.add(gdstk.rectangle((x0 + a, y0 + b), (x0 + c, y0 + d), layer=polygon.layer, datatype=20))

    # pins of the logic at the bottom edge, named where they are
    for text in logic[0].labels:
        if BOTTOM.match(text.text):
            label(cell, "met2", text.text, x0 + text.origin[0], y0 + text.origin[1])

    # analog supplies at the foot of the core's bus
    for net, name in (("vdd", "vdda"), ("vss", "vss"), ("vref", "vref")):
        label(cell, "met4", name, core.bus[net], bottom + 0.5)

    # the logic's supply: vccd from its vdd stripe to the right edge, and its ground stripe to the
    # core's vss bus over the sampler
    a, b, c, d = stripe(logic[0], "VDD")
    y = y0 + (b + d) / 2
    rect(cell, "met5", x0 + c - 1.0, y - 0.8, right, y + 0.8)
    label(cell, "met5", "vccd", right - 0.8, y)
    a, b, c, d = stripe(logic[0], "VSS")
    y = y0 + (b + d) / 2
    rect(cell, "met5", core.bus["vss"] - 0.8, y - 0.8, x0 + a + 1.0, y + 0.8)
    via45(cell, core.bus["vss"], y)

    # pd reaches the logic through the core's route round fib_dac, which passes the left edge
    y = 100.0
    hline(cell, "met3", y, left, core.side["pd"], 0.4)
    via34(cell, core.side["pd"], y)
    label(cell, "met3", "pd", left + 0.3, y)

    # the inputs leave the sampler's left edge side by side on met2
    for net in ("vinp", "vinn"):
        x, y = core.sampler.port(net)
        line = core.sampler.shape(69, (x, y))
        hline(cell, "met2", (line[1] + line[3]) / 2, left, line[0] + 0.5, line[3] - line[1])
        label(cell, "met2", net, left + 0.3, (line[1] + line[3]) / 2)
    return lib, cell, (left, bottom, right, top)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    logic_gds = sys.argv[2] if len(sys.argv) > 2 else "build/macro_flow/results/sky130hd/sar_ctrl/base/6_final.gds"
    lib, cell, (left, bottom, right, top) = macro(folder, logic_gds)
    lib.write_gds(os.path.join(folder, "fibsar.gds"))
    print("fibsar %.1f x %.1f um (%.4f mm2)" % (right - left, top - bottom, (right - left) * (top - bottom) / 1e6))


if __name__ == "__main__":
    main()
