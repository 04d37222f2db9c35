# Varactor well resistance

import argparse
import math
import re
import sys

import numpy as np

import merge_fingers

MOS_MODEL = re.compile(r"sky130_fd_pr__pfet_\w+", re.IGNORECASE)

# GDS layers of the kit
NWELL, DIFF, TAP, POLY, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (66, 20), (93, 44), (94, 20)

# The resistor's value is the path's squares, scaled by the kit's n-well
# sheet resistance and its temperature coefficients, so it follows the
# corner. The kit's own model card would add a width bias meant for drawn
# n-well resistors.
SHEET = "scale={sw_rnw} tc1={tc1rsnw} tc2={tc2rsnw}"


class WellError(Exception):
    pass


def progress(message):
    print(f"varactor_well: {message}", file=sys.stderr, flush=True)


def value(text, where):
    try:
        return merge_fingers.value(text, where)
    except merge_fingers.MergeError as error:
        raise WellError(str(error))


def mean_potential_squares(hole, gates, terms=200):
    """Injection-weighted mean potential, in squares of sheet, of a rectangular
    sheet grounded on its edge (hole) with a current spread evenly over the
    rectangle gates inside it: a double sine series of the Poisson equation."""
    (hx1, hy1, hx2, hy2), (gx1, gy1, gx2, gy2) = hole, gates
    width, height = hx2 - hx1, hy2 - hy1
    if width <= 0 or height <= 0:
        raise WellError(f"empty well rectangle {hole}")
    if not (hx1 <= gx1 < gx2 <= hx2 and hy1 <= gy1 < gy2 <= hy2):
        raise WellError(f"gate area {gates} is not inside the well rectangle {hole}")

    # average of each sine mode over the gate area, along x and along y
    def averages(count, size, start, stop):
        mode = np.arange(1, count + 1)
        k = mode * math.pi / size
        return k, (np.cos(k * start) - np.cos(k * stop)) / (k * (stop - start))

    shortest = min(width, height)
    kx, ax = averages(int(math.ceil(terms * width / shortest)), width, gx1 - hx1, gx2 - hx1)
    ky, ay = averages(int(math.ceil(terms * height / shortest)), height, gy1 - hy1, gy2 - hy1)
    weight = np.outer(ax, ay) ** 2 / (kx[:, None] ** 2 + ky[None, :] ** 2)
    return 4.0 / (width * height) * float(weight.sum())


def read_varactor_cells(gds):
    """Every p-channel device cell in the GDS whose gates sit inside one
    n-tap ring: finger width and length, finger count and the well's squares."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise WellError(f"{gds}: {error}")
    dbu = layout.dbu

    def region(cell, layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def box(bbox):
        return (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu)

    cells = []
    for cell in layout.each_cell():
        gates = region(cell, POLY) & region(cell, DIFF)
        if gates.is_empty() or not (region(cell, DIFF) - region(cell, PSDM)).is_empty():
            continue
        if (region(cell, DIFF) - region(cell, NWELL)).count():
            continue
        rings = [polygon for polygon in (region(cell, TAP) & region(cell, NSDM)).each() if polygon.holes() == 1]
        if len(rings) != 1:
            continue

        # the ring's inner edge, which must be a rectangle round every gate
        hole = db.Polygon([point for point in rings[0].each_point_hole(0)])
        if not hole.is_box():
            raise WellError(f"cell {cell.name}: the n-tap ring's inner edge is no rectangle")
        if not (gates - db.Region(hole)).is_empty():
            raise WellError(f"cell {cell.name}: gates outside the n-tap ring")

        # one size for every finger
        sizes = set()
        for polygon in gates.each():
            if not polygon.is_box():
                raise WellError(f"cell {cell.name}: a gate that is no rectangle")
            sides = sorted((polygon.bbox().width() * dbu, polygon.bbox().height() * dbu))
            sizes.add((round(sides[1], 3), round(sides[0], 3)))
        if len(sizes) != 1:
            raise WellError(f"cell {cell.name}: fingers of unlike sizes {sorted(sizes)}")
        [(finger_width, length)] = sizes
        fingers = gates.count()
        squares = mean_potential_squares(box(hole.bbox()), box(gates.bbox()))
        cells.append({"name": cell.name, "finger_width": finger_width, "length": length,
                      "fingers": fingers, "device_squares": squares, "finger_squares": squares * fingers})
    return cells


def add_well(text, cells):
    """Put each varactor (a p-channel device whose drain, source and body are
    one net) in a well node of its own, joined to that net by the well's
    resistance for its finger count."""
    if re.search(r"^\s*rwell_", text, re.IGNORECASE | re.MULTILINE):
        raise WellError("the netlist already holds well resistors")
    try:
        lines = merge_fingers.logical_lines(text)
    except merge_fingers.MergeError as error:
        raise WellError(str(error))
    output, varactors, resistance_squares = [], 0, []
    for _, line in lines:
        words = line.split()
        if len(words) < 6 or words[0][:1].lower() not in "xm" or not MOS_MODEL.fullmatch(words[5]):
            output.append(line)
            continue
        drain, gate, source, body = words[1:5]
        if not (drain == source == body != gate):
            output.append(line)
            continue

        # find the drawn device of this finger size
        parameters = {}
        for word in words[6:]:
            key, _, text_value = word.partition("=")
            parameters[key.lower()] = value(text_value, words[0])
        for key in ("w", "l"):
            if key not in parameters:
                raise WellError(f"{words[0]}: no {key}")
        fingers = parameters.get("nf", 1.0)
        finger_width = parameters["w"] / fingers
        drawn = [cell for cell in cells
                 if abs(cell["finger_width"] - finger_width) <= 0.01 * finger_width
                 and abs(cell["length"] - parameters["l"]) <= 0.01 * parameters["l"]]
        if not drawn:
            raise WellError(f"{words[0]}: no drawn varactor with fingers of {finger_width:g} x {parameters['l']:g} um")

        # take the lossiest of the matching drawn devices
        squares = max(cell["finger_squares"] for cell in drawn) / fingers
        well = f"{words[0]}_well"
        output.append(" ".join([words[0], well, gate, well, well] + words[5:]))
        output.append(f"Rwell_{words[0]} {well} {body} {squares:.6g} {SHEET}")
        varactors += 1
        resistance_squares.append(squares)
    if varactors == 0:
        raise WellError("the netlist holds no varactor")
    return "\n".join(output) + "\n", resistance_squares


def main(argv=None):
    parser = argparse.ArgumentParser(description="add the drawn well resistance of each varactor to a netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--gds", required=True, help="the drawn cell, whose varactor devices set the resistance")
    arguments = parser.parse_args(argv)
    try:
        cells = read_varactor_cells(arguments.gds)
        if not cells:
            raise WellError(f"{arguments.gds}: no p-channel device inside an n-tap ring")
        for cell in cells:
            progress(f"{cell['name']}: {cell['fingers']} fingers of {cell['finger_width']:g} x {cell['length']:g} um, "
                     f"{cell['device_squares']:.5f} squares a device, {cell['finger_squares']:.4f} a finger")
        with open(arguments.source) as handle:
            text = handle.read()
        result, squares = add_well(text, cells)
    except (OSError, WellError) as error:
        print(f"varactor_well: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(f"* well resistance added to {arguments.source} by layout/varactor_well.py\n" + result)
    parallel = 1.0 / sum(1.0 / value_squares for value_squares in squares)
    progress(f"{len(squares)} varactors, {min(squares):.4f} to {max(squares):.4f} squares each, "
             f"{parallel:.5f} squares all in parallel, {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
