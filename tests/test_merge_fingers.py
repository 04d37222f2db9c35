# Finger merge tests

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*devices, extra=()):
    return "\n".join(["* test cell", ".subckt cell d g s vss", *devices, *extra, ".ends cell", ""])


def devices_of(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XM" and "fet" in line]


def parameters(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words[6:]}


def test_two_fingers_with_swapped_drain():
    # The second finger is written source first, so its areas must be swapped back.
    text = netlist(f"X0 d g s vss {NFET} w=4 l=0.15 ad=1.2 as=2.0 pd=6.6 ps=9.0",
                   f"X1 s g d vss {NFET} w=4 l=0.15 ad=0.5 as=1.0 pd=3.0 ps=4.0")
    merged, before, after = merge_fingers.merge(text)
    assert (before, after) == (2, 1)
    [device] = devices_of(merged)
    assert device[1:5] == ["d", "g", "s", "vss"]
    values = parameters(device)
    assert values["w"] == 8 and values["nf"] == 2 and values["l"] == 0.15
    assert abs(values["ad"] - 2.2) < 1e-9 and abs(values["as"] - 2.5) < 1e-9
    assert abs(values["pd"] - 10.6) < 1e-9 and abs(values["ps"] - 12.0) < 1e-9


def test_width_counts_each_finger_of_a_folded_device():
    text = netlist(f"X0 d g s vss {NFET} w=4 l=0.15 nf=3", f"X1 d g s vss {NFET} w=4 l=0.15")
    merged, _, after = merge_fingers.merge(text)
    values = parameters(devices_of(merged)[0])
    assert after == 1 and values["w"] == 16 and values["nf"] == 4


def test_unlike_devices_stay_apart():
    text = netlist(f"X0 d g s vss {NFET} w=4 l=0.15",
                   f"X1 d s g vss {NFET} w=4 l=0.15",
                   f"X2 d g s vss {NFET} w=4 l=1",
                   f"X3 d g s vss {PFET} w=4 l=0.15",
                   f"X4 d g s d {NFET} w=4 l=0.15")
    _, before, after = merge_fingers.merge(text)
    assert (before, after) == (5, 5)


def test_order_of_fingers_does_not_matter():
    one = [f"X0 d g s vss {NFET} w=2 l=0.15 ad=1 as=3 pd=1 ps=3", f"X1 s g d vss {NFET} w=6 l=0.15 ad=5 as=7 pd=5 ps=7"]
    forward = parameters(devices_of(merge_fingers.merge(netlist(*one))[0])[0])
    backward_words = devices_of(merge_fingers.merge(netlist(*reversed(one)))[0])[0]
    backward = parameters(backward_words)
    assert forward["w"] == backward["w"] == 8
    # Seen from the net d, the drain area is 1 + 7 either way.
    drain_area = backward["ad"] if backward_words[1] == "d" else backward["as"]
    assert forward["ad"] == drain_area == 8


def test_capacitors_and_continuations_pass_through():
    text = netlist(f"X0 d g s vss {NFET}", f"+ w=4 l=0.15", f"X1 d g s vss {NFET} w=4 l=0.15",
                   extra=("Cw0 d vss 1.5e-15", "XC1 d s sky130_fd_pr__cap_mim_m3_1 w=10 l=10"))
    merged, before, after = merge_fingers.merge(text)
    assert (before, after) == (2, 1)
    assert "Cw0 d vss 1.5e-15" in merged and "sky130_fd_pr__cap_mim_m3_1" in merged


def test_fingers_split_like_the_schematic():
    fingers = [f"X{n} d g s vss {NFET} w=4 l=0.15" for n in range(6)]
    schematic = netlist(f"XA d g s vss {NFET} L=0.15 W=8 nf=2", f"XB s g d vss {NFET} L=0.15 W=16 nf=4",
                        f"XC d s g vss {NFET} L=0.15 W=4 nf=1")
    merged, before, after = merge_fingers.merge(netlist(*fingers), schematic)
    assert (before, after) == (6, 2)
    counts = sorted(parameters(device)["nf"] for device in devices_of(merged))
    widths = sorted(parameters(device)["w"] for device in devices_of(merged))
    assert counts == [2, 4] and widths == [8, 16]


def test_fingers_without_a_schematic_match_stay_one_device():
    fingers = [f"X{n} d g s vss {NFET} w=4 l=0.15" for n in range(5)]
    schematic = netlist(f"XA d g s vss {NFET} L=1 W=8 nf=2")
    _, before, after = merge_fingers.merge(netlist(*fingers), schematic)
    assert (before, after) == (5, 1)


def test_shorted_dummy_keeps_only_the_diffusion_left_over():
    # Magic gives the dummy the whole 5.0 um2 of net c on top of the pair's
    # shares (1.5 and 0.5), so with its own 0.6 it keeps 5.0 - 2.0 = 3.0.
    text = netlist(f"X0 d g c vss {NFET} w=4 l=0.15 ad=0.7 as=1.5 pd=4 ps=9",
                   f"X1 c g d vss {NFET} w=4 l=0.15 ad=0.5 as=0.7 pd=3 ps=4",
                   f"X2 c c c vss {NFET} w=4 l=0.15 ad=0.6 as=5.0 pd=4 ps=30")
    merged, _, after = merge_fingers.merge(text)
    assert after == 2
    [dummy] = [words for words in devices_of(merged) if words[1] == words[3] == "c"]
    values = parameters(dummy)
    assert abs(values["ad"] + values["as"] - 3.0) < 1e-9, values
    assert abs(values["pd"] + values["ps"] - 18.0) < 1e-9, values
    [pair] = [words for words in devices_of(merged) if words[1] != words[3]]
    pair_values = parameters(pair)
    on_c = pair_values["as"] if pair[3] == "c" else pair_values["ad"]
    assert abs(on_c - 2.0) < 1e-9


def test_shorted_dummy_with_the_whole_on_either_terminal():
    for dummy in (f"X2 c c c vss {NFET} w=4 l=0.15 ad=4.0 as=0.5 pd=20 ps=3",
                  f"X2 c c c vss {NFET} w=4 l=0.15 ad=0.5 as=4.0 pd=3 ps=20"):
        text = netlist(f"X0 d g c vss {NFET} w=4 l=0.15 ad=0.7 as=1.0 pd=4 ps=6", dummy)
        values = parameters([words for words in devices_of(merge_fingers.merge(text)[0]) if words[1] == "c"][0])
        assert abs(values["ad"] + values["as"] - 3.0) < 1e-9, values
        assert abs(values["pd"] + values["ps"] - 14.0) < 1e-9, values


def test_shorted_pfet_dummy_ignores_nfet_shares_on_its_net():
    # Magic gives a pfet dummy its own type of diffusion only, so an nfet drain on the same net is no share of it
    text = netlist(f"X0 vdd g s vss {NFET} w=4 l=0.15 ad=3.0 as=1.0 pd=9 ps=4",
                   f"X1 vdd g d vdd {PFET} w=4 l=0.15 ad=1.5 as=0.7 pd=9 ps=4",
                   f"X2 vdd vdd vdd vdd {PFET} w=4 l=0.15 ad=0.6 as=5.0 pd=4 ps=30")
    [dummy] = [w for w in devices_of(merge_fingers.merge(text)[0]) if w[1] == w[3] == "vdd" and "pfet" in w[5]]
    values = parameters(dummy)
    assert abs(values["ad"] + values["as"] - 3.5) < 1e-9 and abs(values["pd"] + values["ps"] - 21.0) < 1e-9


def test_shorted_dummy_smaller_than_its_neighbours_fails():
    text = netlist(f"X0 d g c vss {NFET} w=4 l=0.15 ad=0.7 as=3.0 pd=4 ps=9",
                   f"X2 c c c vss {NFET} w=4 l=0.15 ad=0.6 as=2.0 pd=4 ps=30")
    try:
        merge_fingers.merge(text)
    except merge_fingers.MergeError:
        return
    raise AssertionError("no failure for shares larger than the whole diffusion")


def test_garbled_schematic_fails():
    try:
        merge_fingers.merge(netlist(f"X0 d g s vss {NFET} w=4 l=0.15"), netlist(f"XA d g s vss {NFET} W=8 nf=2"))
    except merge_fingers.MergeError:
        return
    raise AssertionError("no failure for a schematic transistor without L")


def test_garbled_device_fails():
    for line in (f"X0 d g s vss {NFET} w=4 l=0.15 ad=x1", f"X0 d g vss {NFET} w=4 l=0.15",
                 f"X0 d g s vss {NFET} l=0.15", f"X0 d g s vss {NFET} w=4 l=0.15 m=2"):
        try:
            merge_fingers.merge(netlist(line))
        except merge_fingers.MergeError:
            continue
        raise AssertionError(f"no failure for '{line}'")


def test_missing_or_empty_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "out.spice")
        script = os.path.join(ROOT, "layout", "merge_fingers.py")
        missing = subprocess.run([sys.executable, script, os.path.join(folder, "none.spice"), target], capture_output=True)
        assert missing.returncode != 0
        empty = os.path.join(folder, "empty.spice")
        with open(empty, "w") as handle:
            handle.write(netlist(extra=("Cw0 d vss 1f",)))
        assert subprocess.run([sys.executable, script, empty, target], capture_output=True).returncode != 0


if __name__ == "__main__":
    runner.run_tests(globals())
