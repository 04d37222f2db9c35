# Quadrature LO measurement tests

import math
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import runner  # noqa: E402
from test_measure import assert_fails, close, edit_line, figures, logic, run_script, uneven_time, write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCO = 2.44e9


def irr_db(error_deg, gain):
    cosine = math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + 2 * gain * cosine + gain ** 2) / (1 - 2 * gain * cosine + gain ** 2))


def vco_phase(time, before, after=None, toggle=None):
    if after is None:
        return 2 * np.pi * before * time
    return 2 * np.pi * np.where(time < toggle, before * time, before * toggle + after * (time - toggle))


def point_columns(time, phase, lag_deg=90.0, swing_i=1.0, swing_q=1.0, ratio=2.0, running=None):
    """Records of one point: the LO at phase, I and Q at phase/ratio, Q lagging by lag_deg."""
    half = phase / ratio + 0.3
    lag = math.radians(lag_deg)
    in_phase = 0.5 * swing_i * np.sin(half)
    quad = 0.5 * swing_q * np.sin(half - lag)
    if running is not None:
        in_phase = np.where(running, in_phase, 0.4)
        quad = np.where(running, quad, 0.4)
    lo = 0.4 * np.sin(phase)
    return {
        "time": time, "lo_p": 1.0 + lo, "lo_n": 1.0 - lo,
        "lo_i_p": 0.7 + 0.5 * in_phase, "lo_i_n": 0.7 - 0.5 * in_phase,
        "lo_q_p": 0.7 + 0.5 * quad, "lo_q_n": 0.7 - 0.5 * quad,
    }


def write_iq(folder, code0=None, code7=None, toggle=None):
    code0 = code0 or {}
    code7 = code7 or {}
    toggle = toggle or {}

    # band ends with the generator on throughout
    for name, options, seed in (("iq_0_200.txt", code0, 1), ("iq_7_1400.txt", code7, 2)):
        time = uneven_time(27e-9, 2e-12, seed)
        frequency = options.pop("frequency", VCO)
        columns = point_columns(time, vco_phase(time, frequency), **options)
        columns["iq_en"] = 1.8 + 0 * time
        write_table(folder, name, columns)

    # code 3 with iq_en rising at 22 ns and the VCO stepping with it
    time = uneven_time(51e-9, 2e-12, 3)
    before = toggle.pop("before", VCO)
    after = toggle.pop("after", VCO)
    rise = toggle.pop("rise", 22e-9)
    events = toggle.pop("events", [(0.0, 0), (rise, 1)])
    columns = point_columns(time, vco_phase(time, before, after, rise), running=time > rise + 2e-9, **toggle)
    columns["iq_en"] = logic(time, events, 1.8)
    write_table(folder, "iq_toggle.txt", columns)


def write_block(folder, seed=4, rise=6e-9, off_current=3e-7, on_current=1.6e-3, events=None, frequency=VCO,
                **options):
    """Record of the block bench: iq_en rising at rise, the supply current stepping with it."""
    time = uneven_time(43e-9, 2e-12, seed)
    columns = point_columns(time, vco_phase(time, frequency), running=time > rise + 2e-9, **options)
    columns["iq_en"] = logic(time, events or [(0.0, 0), (rise, 1)], 1.8)
    ripple = np.sin(2 * np.pi * VCO * time)
    columns["i_supply"] = np.where(time < rise, off_current + 1e-7 * ripple, on_current + 2e-4 * ripple)
    write_table(folder, "iq_block.txt", columns)


def test_known_answer():
    print("iq: known phase, gain, swing and pulling")
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder, code0={"lag_deg": 91.5, "swing_q": 0.95},
                 toggle={"before": 2.44e9, "after": 2.4405e9})
        values = figures(run_script("iq.py", folder))
    close(values["phase_error_deg"], 1.5, 0.02)
    close(values["irr_db"], irr_db(1.5, 0.95), 0.1)
    close(values["swing_vpp"], 0.95, 0.005)
    close(values["div_error"], 0.0, 1e-4)
    close(values["order_errors"], 0, 0)
    close(values["pulling_mhz"], 0.5, 0.02)
    assert "off_current_ua" not in values


def test_worst_point_in_both_orders():
    print("iq: the worst of two unequal points, in both orders")
    for first, second in ((1.0, 1.8), (1.8, 1.0)):
        with tempfile.TemporaryDirectory() as folder:
            write_iq(folder, code0={"lag_deg": 90 - first, "swing_i": 0.7 + 0.1 * first},
                     code7={"lag_deg": 90 + second, "swing_i": 0.7 + 0.1 * second})
            values = figures(run_script("iq.py", folder))
        close(values["phase_error_deg"], 1.8, 0.02)
        close(values["swing_vpp"], 0.8, 0.005)
        close(values["irr_db"], min(irr_db(first, 1 / (0.7 + 0.1 * first)), irr_db(second, 1 / (0.7 + 0.1 * second))), 0.1)


def test_q_leading_is_an_order_error():
    print("iq: Q leading I")
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder, code7={"lag_deg": -90.0})
        values = figures(run_script("iq.py", folder))
    close(values["order_errors"], 1, 0)
    close(values["phase_error_deg"], 180.0, 0.05)


def test_wrong_ratio_is_seen():
    print("iq: a divide-by-4 output")
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder, code0={"ratio": 4.0, "frequency": 4.8e9})
        values = figures(run_script("iq.py", folder))
    close(values["div_error"], 2.0, 1e-3)


def run_block(folder):
    command = [sys.executable, os.path.join(ROOT, "post", "iq.py"), "block", folder]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_block_known_answer():
    print("iq: the block bench")
    with tempfile.TemporaryDirectory() as folder:
        write_block(folder, lag_deg=88.8, swing_q=1.1, off_current=4e-7, on_current=1.6e-3)
        values = figures(run_block(folder))
    close(values["phase_error_deg"], 1.2, 0.02)
    close(values["irr_db"], irr_db(1.2, 1.1), 0.1)
    close(values["current_ma"], 1.6, 0.01)
    close(values["off_current_ua"], 0.4, 0.02)
    close(values["swing_vpp"], 1.0, 0.005)
    close(values["div_error"], 0.0, 1e-4)
    close(values["order_errors"], 0, 0)


def test_block_q_leading_and_wrong_ratio():
    print("iq: the block bench with Q leading, then dividing by 4")
    with tempfile.TemporaryDirectory() as folder:
        write_block(folder, lag_deg=-90.0)
        values = figures(run_block(folder))
    close(values["order_errors"], 1, 0)
    close(values["phase_error_deg"], 180.0, 0.05)
    with tempfile.TemporaryDirectory() as folder:
        write_block(folder, ratio=4.0, frequency=4.88e9)
        values = figures(run_block(folder))
    close(values["div_error"], 2.0, 1e-3)


def test_block_broken_inputs_fail():
    print("iq: the block bench without its record, current or enable edge")
    with tempfile.TemporaryDirectory() as folder:
        assert_fails(run_block(folder))
        time = uneven_time(43e-9, 2e-12, 5)
        columns = point_columns(time, vco_phase(time, VCO))
        columns["iq_en"] = logic(time, [(0.0, 0), (6e-9, 1)], 1.8)
        write_table(folder, "iq_block.txt", columns)
        assert_fails(run_block(folder))
    with tempfile.TemporaryDirectory() as folder:
        write_block(folder, events=[(0.0, 1)])
        assert_fails(run_block(folder))
    with tempfile.TemporaryDirectory() as folder:
        write_block(folder, rise=20e-9)
        assert_fails(run_block(folder))
    with tempfile.TemporaryDirectory() as folder:
        write_block(folder, off_current=-5e-6)
        assert_fails(run_block(folder))


def test_broken_inputs_fail():
    print("iq: missing, garbled and short records")
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder)
        os.remove(os.path.join(folder, "iq_7_1400.txt"))
        assert_fails(run_script("iq.py", folder))
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder)
        edit_line(os.path.join(folder, "iq_0_200.txt"), 300, lambda line: line.replace("e-", "e+x", 1))
        assert_fails(run_script("iq.py", folder))
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder, toggle={"events": [(0.0, 0)]})
        assert_fails(run_script("iq.py", folder))
    with tempfile.TemporaryDirectory() as folder:
        write_iq(folder, toggle={"rise": 40e-9})
        assert_fails(run_script("iq.py", folder))
    with tempfile.TemporaryDirectory() as folder:
        assert_fails(run_script("iq.py", folder))


if __name__ == "__main__":
    runner.run_tests(globals())
