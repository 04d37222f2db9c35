# Current density tests

import os
import subprocess
import sys
import tempfile

import klayout.db as kdb
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "current_density.py")

LEF = """LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
END met1

LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via
"""

SCHEMATIC = """.subckt cell tank bias_tail vdd vss
XM5[1] tail bias_tail vss vss sky130_fd_pr__nfet_01v8 L=1 W=15 nf=2
XM5[0] tail bias_tail vss vss sky130_fd_pr__nfet_01v8 L=1
+ W=15 nf=2
XM8 boost bias_tail vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
XM9 tail en boost vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
.ends
"""

# a 0.5 um metal 1 strip (1.4 mA) and three via1 cuts (0.87 mA)
STRIP = "strip met1 0 1 0.5 9 y tail/3"
CUTS = "cuts via -1 -1 2 1 - boost"


def write_gds(path, strip_width=0.5):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    metal = layout.layer(68, 20)
    cut = layout.layer(68, 44)
    top.shapes(metal).insert(kdb.DBox(0, 0, strip_width, 10))
    for x in (-0.8, 0.0, 0.8):
        top.shapes(cut).insert(kdb.DBox(x, -0.075, x + 0.15, 0.075))
    top.shapes(cut).insert(kdb.DBox(5.0, 5.0, 5.15, 5.15))
    layout.write(path)


def run(folder, table_lines, lef=LEF, schematic=SCHEMATIC, gds=None, strip_width=0.5):
    paths = {name: os.path.join(folder, name) for name in ("cell.gds", "cell.em", "cell.lef", "cell.spice")}
    if gds is None:
        write_gds(paths["cell.gds"], strip_width)
        gds = paths["cell.gds"]
    with open(paths["cell.em"], "w") as handle:
        handle.write("# test table\n" + "\n".join(table_lines) + "\n")
    with open(paths["cell.lef"], "w") as handle:
        handle.write(lef)
    with open(paths["cell.spice"], "w") as handle:
        handle.write(schematic)
    return subprocess.run([sys.executable, SCRIPT, gds, paths["cell.em"], "--schematic", paths["cell.spice"],
                           "--lef", paths["cell.lef"], "--tail-ma", "4"], capture_output=True, text=True)


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("worst_ratio = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_known_answer():
    # 4 mA splits 30:10, so tail/3 is 1 mA on 1.4 mA and boost 1 mA on 3 cuts.
    with tempfile.TemporaryDirectory() as folder:
        result = run(folder, [STRIP])
        assert result.returncode == 0, result.stderr
        assert abs(figure(result.stdout) - 1.0 / 1.4) < 1e-3, result.stdout
        result = run(folder, [CUTS])
        assert result.returncode == 0, result.stderr
        assert abs(figure(result.stdout) - 1.0 / 0.87) < 1e-3, result.stdout


def test_narrow_strip_doubles_the_ratio():
    with tempfile.TemporaryDirectory() as folder:
        result = run(folder, [STRIP], strip_width=0.25)
        assert abs(figure(result.stdout) - 1.0 / 0.7) < 1e-3, result.stdout


def test_worst_picked_in_both_orders():
    with tempfile.TemporaryDirectory() as folder:
        for table in ([STRIP, CUTS], [CUTS, STRIP]):
            result = run(folder, table)
            assert result.returncode == 0, result.stderr
            assert abs(figure(result.stdout) - 1.0 / 0.87) < 1e-3, result.stdout
            assert "worst cuts" in result.stdout


def test_missing_or_garbled_input_fails():
    with tempfile.TemporaryDirectory() as folder:
        cases = {
            "missing layout": dict(table_lines=[STRIP], gds=os.path.join(folder, "none.gds")),
            "garbled row": dict(table_lines=["strip met1 0 1 0.5 y tail"]),
            "unknown current": dict(table_lines=["strip met1 0 1 0.5 9 y tail/nokit"]),
            "no metal in the box": dict(table_lines=["strip met1 20 20 21 21 y tail"]),
            "no cut in the box": dict(table_lines=["cuts via 20 20 21 21 - tail"]),
            "empty table": dict(table_lines=[]),
            "no limits": dict(table_lines=[STRIP], lef="LAYER met1\nEND met1\n"),
            "no mirror": dict(table_lines=[STRIP], schematic=".subckt cell a b\n.ends\n"),
        }
        for name, case in cases.items():
            result = run(folder, **case)
            assert result.returncode != 0, name
            assert "worst_ratio" not in result.stdout, name


if __name__ == "__main__":
    runner.run_tests(globals())
