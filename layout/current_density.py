# Current density of the core's tail-current path

import argparse
import ast
import operator
import os
import re
import sys

import klayout.db as kdb

# GDS layer and datatype of each LEF layer the tail current can flow in
GDS_LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
              "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
              "met5": (72, 20)}
CUT_LAYERS = {"mcon", "via", "via2", "via3", "via4"}
DEFAULT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DensityError(Exception):
    pass


def read_limits(path):
    """DC average limit of each layer of a tech LEF: mA a cut, or mA a um of width."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DensityError(f"cannot read the tech LEF: {error}")
    limits = {}
    for match in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", text, re.MULTILINE | re.DOTALL):
        found = re.search(rf"DCCURRENTDENSITY\s+AVERAGE\s+({NUMBER})\s*;", match[2])
        if found:
            limits[match[1]] = float(found[1])
    if not limits:
        raise DensityError(f"{path} gives no DCCURRENTDENSITY AVERAGE")
    return limits


def read_buses(path):
    """Mirror width on each drain net: L=1 nfets with gate bias_tail and source vss."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DensityError(f"cannot read the schematic netlist: {error}")
    text = re.sub(r"\n\+", " ", text)
    buses = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[5].startswith("sky130_fd_pr__nfet") or words[2] != "bias_tail":
            continue
        if words[3] != "vss":
            raise DensityError(f"mirror unit {words[0]} has its source on {words[3]}, not vss")
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width = float(sizes["W"])
        except (KeyError, ValueError):
            raise DensityError(f"mirror unit {words[0]} has no readable W")
        buses[words[1]] = buses.get(words[1], 0.0) + width
    if not buses:
        raise DensityError(f"{path} holds no mirror unit on bias_tail")
    return buses


def evaluate(expression, names):
    """Value of a current such as 'all/8' or 'tail + boost', in mA."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise DensityError(f"cannot evaluate the current '{expression}'")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise DensityError(f"cannot parse the current '{expression}'")
    return walk(tree)


def read_table(path):
    """Strips and via arrays stated by the layout script: name layer x1 y1 x2 y2 flow current."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DensityError(f"cannot read the current table: {error}")
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 7)
        if len(words) != 8 or words[1] not in GDS_LAYERS or words[6] not in ("x", "y", "-"):
            raise DensityError(f"{path} line {number}: cannot read '{line}'")
        try:
            box = [float(word) for word in words[2:6]]
        except ValueError:
            raise DensityError(f"{path} line {number}: cannot read the box of '{line}'")
        if box[2] <= box[0] or box[3] <= box[1]:
            raise DensityError(f"{path} line {number}: empty box")
        if (words[1] in CUT_LAYERS) != (words[6] == "-"):
            raise DensityError(f"{path} line {number}: a cut takes flow '-', a metal x or y")
        rows.append({"name": words[0], "layer": words[1], "box": box, "flow": words[6], "current": words[7]})
    if not rows:
        raise DensityError(f"{path} lists no strip or via")
    return rows


def layer_region(layout, cell, layer):
    index = layout.find_layer(*GDS_LAYERS[layer])
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    return region


def capacity(row, region, dbu, limits):
    """Cut count or least width inside the row's box, and the current it may carry."""
    if row["layer"] not in limits:
        raise DensityError(f"{row['name']}: the tech LEF gives no limit for {row['layer']}")
    x1, y1, x2, y2 = (round(value / dbu) for value in row["box"])
    box = kdb.Box(x1, y1, x2, y2)
    if row["flow"] == "-":
        cuts = sum(1 for polygon in region.each() if box.contains(polygon.bbox().center()))
        return cuts, cuts * limits[row["layer"]]
    inside = (region & kdb.Region(box)).merged()

    # take the narrowest cross-section across the flow
    low, high = (y1, y2) if row["flow"] == "y" else (x1, x2)
    step = max(1, round(0.02 / dbu))
    widths = []
    for position in list(range(low + 1, high, step)) + [high - 1]:
        cut = kdb.Box(x1, position, x2, position + 1) if row["flow"] == "y" else kdb.Box(position, y1, position + 1, y2)
        widths.append((inside & kdb.Region(cut)).area() * dbu)
    width = min(widths)
    return width, width * limits[row["layer"]]


def check(gds, table, schematic, lef, tail_ma):
    limits = read_limits(lef)
    buses = read_buses(schematic)
    total_width = sum(buses.values())
    names = {net: tail_ma * width / total_width for net, width in buses.items()}
    names["all"] = tail_ma
    rows = read_table(table)
    if not os.path.isfile(gds):
        raise DensityError(f"no layout {gds}")
    layout = kdb.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DensityError(f"{gds} has {len(tops)} top cells")
    regions = {}
    results = []
    for row in rows:
        if row["layer"] not in regions:
            regions[row["layer"]] = layer_region(layout, tops[0], row["layer"])
        size, allowed = capacity(row, regions[row["layer"]], layout.dbu, limits)
        current = evaluate(row["current"], names)
        if allowed <= 0:
            raise DensityError(f"{row['name']}: no {row['layer']} inside its box")
        results.append((row, current, size, allowed, current / allowed))
    return names, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="current against its limit on each strip and via array")
    parser.add_argument("gds")
    parser.add_argument("table", help="strips and via arrays written by the layout script")
    parser.add_argument("--schematic", required=True, help="netlist of the cell's schematic")
    parser.add_argument("--lef", help="tech LEF with the limits (default: the kit's sky130_fd_sc_hd, nominal)")
    parser.add_argument("--tail-ma", type=float, required=True, help="tail current at code 7, mA")
    arguments = parser.parse_args(argv)
    lef = arguments.lef or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), DEFAULT_LEF)
    try:
        names, results = check(arguments.gds, arguments.table, arguments.schematic, lef, arguments.tail_ma)
    except DensityError as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 1

    # print the table and the worst ratio
    print("current_density: " + ", ".join(f"{net} {value:.3f} mA" for net, value in sorted(names.items())))
    print(f"{'strip or via':32s} {'layer':6s} {'size':>8s} {'mA':>7s} {'limit':>7s} {'ratio':>6s}")
    for row, current, size, allowed, ratio in results:
        unit = "cuts" if row["flow"] == "-" else "um"
        print(f"{row['name']:32s} {row['layer']:6s} {size:5.3g} {unit:4s} {current:7.3f} {allowed:7.3f} {ratio:6.2f}")
    worst = max(results, key=lambda result: result[4])
    print(f"current_density: worst {worst[0]['name']}")
    print(f"worst_ratio = {worst[4]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
