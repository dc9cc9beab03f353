"""Kit primitives shared by the layout scripts: sky130 layers, shapes, vias, one MOS device with its
contacts, a device of several gates on one diffusion, a tap, a row of devices with their taps and
implants, and a MIM unit. Each drawn block has its own script, which places and wires these."""
import gdstk

# gate-to-gate slot of a device row: a contacted source or drain between two gates
SLOT = 0.42

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "polyres": (66, 13), "rpm": (86, 20),
}
TEXT = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    number, datatype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def via12(cell, x, y):
    box(cell, "via", x, y, 0.15, 0.15)


def via23(cell, x, y):
    box(cell, "via2", x, y, 0.2, 0.2)
    box(cell, "met2", x, y, 0.4, 0.4)
    box(cell, "met3", x, y, 0.4, 0.4)


def via34(cell, x, y):
    box(cell, "via3", x, y, 0.2, 0.2)
    box(cell, "met3", x, y, 0.4, 0.4)
    box(cell, "met4", x, y, 0.4, 0.4)


def via45(cell, x, y):
    box(cell, "via4", x, y, 0.8, 0.8)
    box(cell, "met4", x, y, 1.4, 1.4)
    box(cell, "met5", x, y, 1.6, 1.6)


def vline(cell, layer, x, y0, y1, width=0.4):
    rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def hline(cell, layer, y, x0, x1, width=0.4):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

# devices

def gate_contact(cell, xg, pad):
    box(cell, "poly", xg, pad, 0.37, 0.37)
    box(cell, "licon", xg, pad, 0.17, 0.17)
    box(cell, "npc", xg, pad, 0.37, 0.37)
    box(cell, "li", xg, pad, 0.23, 0.41)
    box(cell, "mcon", xg, pad, 0.17, 0.17)


# a column of diffusion contacts over the width, strapped in li, with its mcon at the top
def diffusion_contacts(cell, x, y0, w):
    count = max(1, int((w - 0.25) / 0.34 + 1e-6) + 1)
    first = y0 + w / 2 - (count - 1) * 0.17
    last = first + (count - 1) * 0.34
    for index in range(count):
        box(cell, "licon", x, first + index * 0.34, 0.17, 0.17)
    rect(cell, "li", x - 0.115, first - 0.165, x + 0.115, last + 0.165)
    box(cell, "mcon", x, last, 0.17, 0.17)
    return last


def mos(cell, xg, y0, w, l):
    xs, xd = xg - SLOT, xg + SLOT
    rect(cell, "diff", xs - 0.145, y0, xd + 0.145, y0 + w)

    pad = y0 + w + 0.45
    rect(cell, "poly", xg - l / 2, y0 - 0.13, xg + l / 2, pad)
    gate_contact(cell, xg, pad)

    for x in (xs, xd):
        last = diffusion_contacts(cell, x, y0, w)
    return {"s": (xs, last), "g": (xg, pad), "d": (xd, last)}


def tap(cell, x, y0):
    rect(cell, "tap", x - 0.145, y0, x + 0.145, y0 + 0.55)
    centre = y0 + 0.275
    box(cell, "licon", x, centre, 0.17, 0.17)
    box(cell, "li", x, centre, 0.23, 0.41)
    box(cell, "mcon", x, centre, 0.17, 0.17)
    return (x, centre)

def inverter(a, y, wn=0.42, wp=1.0):
    return [("n", wn, 0.15, "vss", a, y), ("p", wp, 0.2, "vdd", a, y)]


# one row of a slice, devices in order n, p, pr with their taps

def place_row(cell, devices, x0, y0):
    groups = {kind: [d for d in devices if d[0] in kinds]
              for kind, kinds in (("n", ("n", "nl")), ("p", ("p", "pl")), ("pr", ("pr",)))}
    terminals = []
    slot = 0
    last_kind = None
    for kind in ("n", "p", "pr"):
        members = groups[kind]
        if not members:
            continue
        if last_kind == "n":
            slot += 1
        elif last_kind is not None:
            slot += 4
        start = slot
        if kind == "n":
            terminals.append((tap(cell, x0 + slot * SLOT, y0), "vss"))
            slot += 2
        gates = []
        for device in members:
            kind_name, w, l, source, gate, drain = device
            xg = x0 + (slot + 1) * SLOT
            pins = mos(cell, xg, y0, w, l)
            terminals += [(pins["s"], source), (pins["g"], gate), (pins["d"], drain)]
            gates.append((xg, w, kind_name))
            slot += 4
        if kind != "n":
            terminals.append((tap(cell, x0 + slot * SLOT, y0), "vdd" if kind == "p" else "vref"))
            slot += 1
        left = x0 + start * SLOT
        right = x0 + (slot - 2) * SLOT
        top = y0 + max(w for _, w, _, _, _, _ in members)
        if kind == "n":
            rect(cell, "psdm", left - 0.27, y0 - 0.125, left + 0.27, y0 + 0.675)
            rect(cell, "nsdm", left + 2 * SLOT - 0.27, y0 - 0.125, right + 0.27, top + 0.125)
            lvt = [g for g in gates if g[2] == "nl"]
            if lvt:
                rect(cell, "lvtn", lvt[0][0] - 0.745, y0 - 0.31, lvt[-1][0] + 0.745,
                     y0 + max(g[1] for g in lvt) + 0.31)
        else:
            well_right = x0 + (slot - 1) * SLOT
            rect(cell, "psdm", left - 0.27, y0 - 0.125, well_right - 2 * SLOT + 0.27, top + 0.125)
            rect(cell, "nsdm", well_right - 0.27, y0 - 0.125, well_right + 0.27, y0 + 0.675)
            rect(cell, "nwell", left - 0.325, y0 - 0.18, well_right + 0.325, top + 0.18)
            lvt = [g for g in gates if g[2] == "pl"]
            if lvt:
                rect(cell, "lvtn", lvt[0][0] - 0.745, y0 - 0.31, lvt[-1][0] + 0.745,
                     y0 + max(g[1] for g in lvt) + 0.31)
        last_kind = kind
    width = slot * SLOT
    height = max(d[1] for d in devices) + 0.45 + 0.185
    return terminals, width, height


def row_span(devices):
    probe = gdstk.Cell("probe")
    return place_row(probe, devices, 0, 0)[1:]

def mim(cell, x0, y0, width, length):
    rect(cell, "met3", x0, y0, x0 + width + 0.28, y0 + length + 0.28)
    rect(cell, "capm", x0 + 0.14, y0 + 0.14, x0 + 0.14 + width, y0 + 0.14 + length)
    rect(cell, "met4", x0 + 0.14, y0 + 0.14, x0 + 0.14 + width, y0 + 0.14 + length)
    nx = max(1, int(width / 2))
    ny = max(1, int(length / 2))
    for i in range(nx):
        for j in range(ny):
            box(cell, "via3", x0 + 0.14 + width * (i + 0.5) / nx,
                y0 + 0.14 + length * (j + 0.5) / ny, 0.2, 0.2)


# res_high_po, as the kit's own generator draws it: 2.08 um poly heads, each with its contact slots

RES_HEAD = 2.08


def res_high_po(cell, x, y0, w, l):
    rect(cell, "poly", x - w / 2, y0 - RES_HEAD, x + w / 2, y0 + l + RES_HEAD)
    rect(cell, "polyres", x - w / 2, y0, x + w / 2, y0 + l)
    rect(cell, "npc", x - w / 2 - 0.095, y0 - RES_HEAD - 0.095, x + w / 2 + 0.095, y0 + l + RES_HEAD + 0.095)
    slots = [x] if w < 1.0 else [x - w / 2 + 0.35, x + w / 2 - 0.35]
    metal = max(0.125, w / 2 - 0.05)
    for edge, sign in ((y0, -1), (y0 + l, 1)):
        for slot in slots:
            rect(cell, "licon", slot - 0.095, edge, slot + 0.095, edge + sign * 2.0)
        rect(cell, "li", x - w / 2, edge - sign * 0.08, x + w / 2, edge + sign * 2.16)
        for index in range(6):
            box(cell, "mcon", x, edge + sign * (0.1 + 0.36 * index), 0.17, 0.17)
        rect(cell, "met1", x - metal, edge - sign * 0.055, x + metal, edge + sign * 2.055)
    return {"bottom": (x, y0 - 1.0), "top": (x, y0 + l + 1.0)}


def res_implants(cell, x0, x1, y0, l):
    """Implants over res_high_po segments whose poly spans x0 to x1."""
    rect(cell, "psdm", x0 - 0.11, y0 - RES_HEAD - 0.11, x1 + 0.11, y0 + l + RES_HEAD + 0.11)
    middle, half = (x0 + x1) / 2, max((x1 - x0) / 2 + 0.46, 0.635)
    rect(cell, "rpm", middle - half, y0 - RES_HEAD - 0.2, middle + half, y0 + l + RES_HEAD + 0.2)


# a device of several gates on one diffusion, for gates too long for the slot of mos; the source
# and drain columns alternate between the gates

def mos_fingers(cell, x0, y0, w, l, count):
    pitch = l + 0.5
    columns = [x0 + index * pitch for index in range(count + 1)]
    rect(cell, "diff", columns[0] - 0.145, y0, columns[-1] + 0.145, y0 + w)

    pad = y0 + w + 0.45
    gates = []
    for index in range(count):
        xg = columns[index] + pitch / 2
        rect(cell, "poly", xg - l / 2, y0 - 0.13, xg + l / 2, pad)
        gate_contact(cell, xg, pad)
        gates.append((xg, pad))

    for x in columns:
        last = diffusion_contacts(cell, x, y0, w)
    return [(x, last) for x in columns], gates


# substrate guard ring: tap width
RING = 0.55


# p+ tap frame whose inner edge is the rectangle given, strapped in li and met1 over one row of contacts
def guard_ring(cell, x0, y0, x1, y1):
    def frame(layer, inner, outer):
        rect(cell, layer, x0 - outer, y0 - outer, x1 + outer, y0 - inner)
        rect(cell, layer, x0 - outer, y1 + inner, x1 + outer, y1 + outer)
        rect(cell, layer, x0 - outer, y0 - inner, x0 - inner, y1 + inner)
        rect(cell, layer, x1 + inner, y0 - inner, x1 + outer, y1 + inner)

    middle = RING / 2
    frame("tap", 0.0, RING)
    frame("psdm", -0.125, RING + 0.125)
    frame("li", middle - 0.165, middle + 0.165)
    frame("met1", middle - 0.185, middle + 0.185)

    def places(start, end):
        count = int((end - start) / 0.52) + 1
        return [snap(start + index * (end - start) / (count - 1)) for index in range(count)]

    left, bottom, right, top = x0 - middle, y0 - middle, x1 + middle, y1 + middle
    centres = [(x, y) for x in places(left, right) for y in (bottom, top)]
    centres += [(x, y) for y in places(bottom, top)[1:-1] for x in (left, right)]
    for x, y in centres:
        box(cell, "licon", x, y, 0.17, 0.17)
        box(cell, "mcon", x, y, 0.17, 0.17)
