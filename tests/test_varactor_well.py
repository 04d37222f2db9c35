# Varactor well tests

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "varactor_well.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import varactor_well  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
DRAWN = [{"name": "varactor", "finger_width": 4.0, "length": 0.15, "fingers": 24,
          "device_squares": 0.05, "finger_squares": 1.2}]


def netlist(*devices):
    return "\n".join(["* test cell", ".subckt cell sec_p sec_n vss", *devices, ".ends cell", ""])


def resistors(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.lower().startswith("rwell_")}


def test_full_square_matches_torsion_constant():
    # A grounded square fed evenly over its whole area: mean potential 0.03514 squares.
    squares = varactor_well.mean_potential_squares((0, 0, 1, 1), (0, 0, 1, 1))
    assert abs(squares - 0.035144) < 2e-4, squares


def test_long_strip_matches_line_fed_at_both_ends():
    # A strip 40 long and 1 wide conducts across its width: 1/(12 * 40) squares, less a little at the ends.
    squares = varactor_well.mean_potential_squares((0, 0, 40, 1), (0, 0, 40, 1))
    assert 0.95 < squares * 12 * 40 < 1.0, squares


def test_distant_ring_adds_resistance():
    # The same gates with the ring twice as far away from their ends must read higher.
    near = varactor_well.mean_potential_squares((-6, -2.5, 6, 2.5), (-5.5, -2, 5.5, 2))
    far = varactor_well.mean_potential_squares((-6, -3, 6, 3), (-5.5, -2, 5.5, 2))
    assert far > 1.3 * near > 0, (near, far)


def test_narrow_ring_conducts_across_its_short_side():
    # Gates 1.29 wide and 4 tall, 0.56 from either side of a ring 5.49 tall. Across x alone the
    # well reads (0.56 / 2 + 1.29 / 12) / H squares, with H between the ring's height (0.0706) and
    # the gates' (0.0969). Turned by 90 degrees it must read the same.
    upright = varactor_well.mean_potential_squares((-1.205, -2.745, 1.205, 2.745), (-0.645, -2, 0.645, 2))
    turned = varactor_well.mean_potential_squares((-2.745, -1.205, 2.745, 1.205), (-2, -0.645, 2, 0.645))
    assert abs(upright - turned) < 1e-6 * upright, (upright, turned)
    assert 0.0706 < upright < 0.0969, upright


def test_gate_area_outside_ring_fails():
    for gates in ((-1, -1, 2, 0.5), (0.5, 0.5, 0.5, 0.8)):
        try:
            varactor_well.mean_potential_squares((0, 0, 1, 1), gates)
        except varactor_well.WellError:
            continue
        raise AssertionError(f"gate area {gates} was accepted")


def test_each_grouping_gets_its_share():
    # One instance of 24 fingers reads 1.2 / 24 squares, one finger 1.2, and a switch is left alone.
    text = netlist(f"X0 vss sec_p vss vss {PFET} w=96 l=0.15 nf=24",
                   f"X1 vss sec_n vss vss {PFET} w=4 l=0.15",
                   f"X2 sec_p sec_n vss vss {NFET} w=4 l=0.15")
    result, squares = varactor_well.add_well(text, DRAWN)
    found = resistors(result)
    assert [round(value, 9) for value in squares] == [0.05, 1.2], squares
    assert found["Rwell_X0"][1:4] == ["X0_well", "vss", "0.05"], found
    assert found["Rwell_X1"][1:4] == ["X1_well", "vss", "1.2"], found
    assert "scale={sw_rnw}" in found["Rwell_X0"], found
    lines = {line.split()[0]: line.split() for line in result.splitlines() if line[:1] == "X"}
    assert lines["X0"][1:5] == ["X0_well", "sec_p", "X0_well", "X0_well"], lines["X0"]
    assert lines["X2"][1:5] == ["sec_p", "sec_n", "vss", "vss"], lines["X2"]


def test_lossiest_drawn_device_is_taken():
    other = dict(DRAWN[0], name="other", finger_squares=1.5)
    text = netlist(f"X0 vss sec_p vss vss {PFET} w=96 l=0.15 nf=24")
    for cells in ([DRAWN[0], other], [other, DRAWN[0]]):
        _, squares = varactor_well.add_well(text, cells)
        assert [round(value, 9) for value in squares] == [round(1.5 / 24, 9)], squares


def test_unmatched_repeated_or_missing_input_fails():
    cases = (netlist(f"X0 vss sec_p vss vss {PFET} w=90 l=0.15 nf=24"),
             netlist(f"X0 vss sec_p vss vss {PFET} w=96 l=0.5 nf=24"),
             netlist(f"X0 sec_n sec_p vss vss {PFET} w=96 l=0.15 nf=24"),
             netlist(f"X0 vss sec_p vss vss {PFET} w=96 l=0.15 nf=24", "Rwell_X0 X0_well vss 0.05"),
             netlist(f"X0 vss sec_p vss vss {PFET} w=9x6 l=0.15 nf=24"))
    for text in cases:
        try:
            varactor_well.add_well(text, DRAWN)
        except varactor_well.WellError:
            continue
        raise AssertionError(f"accepted: {text}")


def test_command_fails_on_missing_or_garbled_gds():
    with tempfile.TemporaryDirectory() as folder:
        source = os.path.join(folder, "cell.spice")
        with open(source, "w") as handle:
            handle.write(netlist(f"X0 vss sec_p vss vss {PFET} w=96 l=0.15 nf=24"))
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as handle:
            handle.write(b"not a layout")
        for gds in (os.path.join(folder, "missing.gds"), garbled):
            target = os.path.join(folder, "out.spice")
            result = subprocess.run([sys.executable, SCRIPT, source, target, "--gds", gds], capture_output=True, text=True)
            assert result.returncode != 0 and not os.path.exists(target), result.stderr


def test_drawn_bank_when_built():
    # On the built bank each varactor device holds 2 fingers of 4 x 0.15 um in its own ring, with
    # 0.56 um of well from the gates to either ring side. Across x alone that reads
    # (0.56 / 2 + 0.81 / 12) / H squares, H between the ring's height 5.49 and the gates' 4.
    gds = os.path.join(ROOT, "build", "layout", "rubvco_bank.gds")
    if not os.path.exists(gds):
        raise AssertionError(f"{gds} is missing: run make layout first")
    cells = [cell for cell in varactor_well.read_varactor_cells(gds) if cell["finger_width"] == 4.0]
    assert len(cells) == 1, cells
    cell = cells[0]
    assert cell["fingers"] == 2 and cell["length"] == 0.15, cell
    assert 0.0633 < cell["device_squares"] < 0.0869, cell


if __name__ == "__main__":
    runner.run_tests(globals())
