# Tank symmetry

import os
import re

import measure

NODES = ("tank_p", "tank_n", "sec_p", "sec_n")
CODES = (0, 7)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"symmetry_ff code (\d+) " + " ".join(rf"{node} ({NUMBER})" for node in NODES) + r"\s*")


def mismatch_pct(first, second):
    if first <= 0 or second <= 0:
        raise measure.MeasureError(f"capacitances {first} and {second} fF are not both positive")
    mean = (first + second) / 2
    return 100 * abs(first - second) / mean


def run(folder):
    # read the capacitances of every code
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise measure.MeasureError("run.log: file missing")
    points = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("symmetry_ff"):
                continue
            match = LINE.fullmatch(line.strip())
            if not match:
                raise measure.MeasureError(f"run.log: cannot read '{line.strip()}'")
            points[int(match[1])] = dict(zip(NODES, (float(value) for value in match.groups()[1:])))
    if sorted(points) != list(CODES):
        raise measure.MeasureError(f"run.log: codes {sorted(points)} read, {list(CODES)} wanted")
    measure.progress(f"symmetry: codes {sorted(points)} in {folder}")

    # take the worst code of each pair
    figures = []
    for pair, (first, second) in (("tank", NODES[:2]), ("sec", NODES[2:])):
        worst = max(points, key=lambda code: mismatch_pct(points[code][first], points[code][second]))
        values = points[worst]
        measure.progress(f"symmetry: {pair} worst at code {worst}, {values[first]:.2f} and {values[second]:.2f} fF")
        figures.append((f"{pair}_mismatch_pct", mismatch_pct(values[first], values[second])))
        figures.append((f"{first}_ff", values[first]))
        figures.append((f"{second}_ff", values[second]))
    return figures


if __name__ == "__main__":
    measure.main(run)
