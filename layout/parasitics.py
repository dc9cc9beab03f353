import argparse
import sys

LADDER = ["e%d" % k for k in range(1, 7)] + ["o%d" % k for k in range(1, 7)]
NODES = [name + side for side in "pn" for name in LADDER] + ["topp", "topn"]

# nets that hold still while the ladder settles
QUIET = {"vss", "vdd", "vref", "vcm", "rst_buf", "trk_buf", "trk_inv"}

ESTIMATE_FF = 5.0
COLUMNS = ["node", "ground_ff", "mirror_ff", "ladder_ff", "other_ff", "total_ff", "estimate_ff"]


def mirror(node):
    if node.startswith("top"):
        return "topn" if node == "topp" else "topp"
    return node[:-1] + ("n" if node.endswith("p") else "p")


def read_capacitors(path):
    capacitors = []
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            fields = line.split()
            if not fields or not fields[0][0] in "cC":
                continue
            if len(fields) < 4:
                raise ValueError("%s:%d: capacitor line too short" % (path, number))
            try:
                value = float(fields[3])
            except ValueError:
                raise ValueError("%s:%d: capacitor value %r is not a number" % (path, number, fields[3]))
            if value < 0:
                raise ValueError("%s:%d: negative capacitor" % (path, number))
            capacitors.append((fields[1], fields[2], value * 1e15))
    if not capacitors:
        raise ValueError("%s: no capacitors" % path)
    return capacitors


def table(capacitors):
    rows = {node: dict.fromkeys(COLUMNS[1:6], 0.0) for node in NODES}
    for a, b, value in capacitors:
        for node, other in ((a, b), (b, a)):
            if node not in rows or node == other:
                continue
            row = rows[node]
            if other in QUIET:
                row["ground_ff"] += value
            elif other == mirror(node):
                row["mirror_ff"] += value
            elif other in rows:
                row["ladder_ff"] += value
            else:
                row["other_ff"] += value
            row["total_ff"] += value
    missing = [node for node in NODES if rows[node]["total_ff"] == 0.0]
    if missing:
        raise ValueError("no extracted capacitance on " + ", ".join(missing))
    for row in rows.values():
        row["estimate_ff"] = ESTIMATE_FF
    return rows


def spread(rows):
    # Differential p of a node is its ground plus twice the coupling to its mirror. e6 is left
    # out, because the edge of its termination units lands on vss and so reads as ground.
    values = [rows[n]["ground_ff"] + 2 * rows[n]["mirror_ff"] for n in NODES
              if not n.startswith(("top", "e6"))]
    return max(values) - min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ladder node parasitics from an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--csv", action="store_true")
    args = parser.parse_args(argv)
    try:
        rows = table(read_capacitors(args.netlist))
    except (OSError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    if args.csv:
        print(",".join(COLUMNS))
        for node in NODES:
            print(",".join([node] + ["%.2f" % rows[node][c] for c in COLUMNS[1:]]))
    else:
        print("| " + " | ".join(COLUMNS) + " |")
        print("|" + "---|" * len(COLUMNS))
        for node in NODES:
            print("| " + " | ".join([node] + ["%.2f" % rows[node][c] for c in COLUMNS[1:]]) + " |")
    print("spread_ff = %.2f" % spread(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
