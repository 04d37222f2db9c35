# Tank symmetry tests

import os
import subprocess
import sys
import tempfile
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "post", "symmetry.py")


def line(code, tank_p, tank_n, sec_p, sec_n):
    return f"symmetry_ff code {code} tank_p {tank_p} tank_n {tank_n} sec_p {sec_p} sec_n {sec_n}"


def run(lines, write=True):
    with tempfile.TemporaryDirectory() as folder:
        if write:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write("Circuit: symmetry\n" + "\n".join(lines) + "\n")
        result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for text in result.stdout.splitlines():
        name, _, value = text.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_answer():
    # 98 and 102 fF differ by 4% of their mean, 990 and 1010 fF by 2%.
    code, figures = run([line(0, 98, 102, 1010, 990), line(7, 100, 100, 1000, 1000)])
    assert code == 0
    assert abs(figures["tank_mismatch_pct"] - 4.0) < 1e-9, figures
    assert abs(figures["sec_mismatch_pct"] - 2.0) < 1e-9, figures
    assert figures["tank_p_ff"] == 98 and figures["sec_n_ff"] == 990


def test_worst_code_picked_in_both_orders():
    low, high = line(0, 100, 101, 1000, 1001), line(7, 103, 100, 1000, 1030)
    for lines in ([low, high], [high, low]):
        code, figures = run(lines)
        assert code == 0
        assert abs(figures["tank_mismatch_pct"] - 300 / 101.5) < 1e-6, figures
        assert abs(figures["sec_mismatch_pct"] - 3000 / 1015) < 1e-6, figures
        assert figures["tank_p_ff"] == 103


def test_missing_or_garbled_input_fails():
    good = line(7, 100, 101, 1000, 1001)
    for lines, write in (([], True), ([line(0, 100, 101, 1000, 1001), good], False),
                         ([line(0, 100, 101, 1000, 1001)], True),
                         (["symmetry_ff code 0 tank_p 100 tank_n x sec_p 1 sec_n 1", good], True),
                         (["symmetry_ff code 0 tank_p 100 tank_n 101", good], True),
                         ([line(0, 0, 0, 1000, 1001), good], True),
                         ([line(0, -5, 300, 1000, 1001), good], True)):
        code, figures = run(lines, write)
        assert code != 0 and not figures, (lines, write)


if __name__ == "__main__":
    runner.run_tests(globals())
