# Measurement script tests

import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "post"))

import measure  # noqa: E402
import runner  # noqa: E402

BOLTZMANN = 1.380649e-23
ROOM_KELVIN = 300.15


# waveform helpers

def uneven_time(stop, step, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def cmos_clock(time, frequency, high, phase=0.0):
    # Clip a steep sine so that each rising half-level crossing is known exactly.
    return high * np.clip(0.5 + 10.0 * np.sin(2 * np.pi * frequency * time + phase), 0.0, 1.0)


def clock_rising_times(frequency, phase, start, stop):
    first = math.ceil((start * frequency + phase / (2 * np.pi)) - 1e-12)
    last = math.floor(stop * frequency + phase / (2 * np.pi))
    return [(n - phase / (2 * np.pi)) / frequency for n in range(first, last + 1)]


def logic(time, events, high, edge=50e-12):
    # Build a logic waveform from (time, level) events with linear edges.
    points_time = [time[0]]
    points_level = [high * events[0][1] if events and events[0][0] <= time[0] else 0.0]
    level = points_level[0]
    for when, value in events:
        if when <= time[0]:
            continue
        points_time += [when - edge / 2, when + edge / 2]
        points_level += [level, high * value]
        level = high * value
    points_time.append(time[-1] + edge)
    points_level.append(level)
    return np.interp(time, points_time, points_level)


def write_table(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[column] for column in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="% .15e")


def run_script(script, folder=None, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    command = [sys.executable, os.path.join(ROOT, "post", script)]
    if folder is not None:
        command.append(folder)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, f"exit {result.returncode}: {result.stderr.strip()}"
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode != 0, f"expected a failure, got figures {result.stdout.strip()}"
    assert result.stderr.strip(), "failure without a message"
    assert not result.stdout.strip(), f"figures printed on failure: {result.stdout.strip()}"


def edit_line(path, index, change):
    """Rewrite one line of a record file with change(line)."""
    text = open(path).read().splitlines()
    text[index] = change(text[index])
    open(path, "w").write("\n".join(text) + "\n")


def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} differs from {expected} by more than {tolerance}"


# library

def test_frequency_and_amplitude_of_uneven_sine():
    time = uneven_time(40e-9, 10e-12, 1)
    signal = 0.5 * np.sin(2 * np.pi * 2.4e9 * time + 0.3)
    start, stop = measure.last_half(time)
    close(measure.frequency(time, signal, start, stop) / 2.4e9, 1.0, 1e-5)
    close(measure.amplitude(time, signal, start, stop), 0.5, 0.01)


def test_rising_crossings_not_falling():
    time = uneven_time(20e-9, 5e-12, 2)
    clock = cmos_clock(time, 150e6, 1.8, phase=1.0)
    found, _ = measure.crossings(time, clock, 0.9)
    expected = clock_rising_times(150e6, 1.0, time[0], time[-1])
    assert len(found) == len(expected)
    close(float(np.max(np.abs(found - expected))), 0.0, 1e-12)


def test_clock_at_sixteenth():
    time = uneven_time(60e-9, 8e-12, 3)
    tank = np.sin(2 * np.pi * 2.4e9 * time)
    clock = cmos_clock(time, 2.4e9 / 16, 1.8, phase=0.7)
    start, stop = measure.last_half(time)
    ratio = measure.frequency(time, tank, start, stop) / measure.frequency(time, clock, start, stop, level=0.9)
    close(ratio, 16.0, 1e-4)


def test_band_union_orders():
    bands = [(2.95 - 0.1 * code, 2.79 - 0.1 * code) for code in range(8)]
    expected = (2.09, 2.95)
    shuffled = [bands[index] for index in (5, 2, 7, 0, 3, 6, 1, 4)]
    ascending = [tuple(reversed(pair)) if index % 2 else pair for index, pair in enumerate(shuffled)]
    for order in (bands, bands[::-1], shuffled, ascending):
        low, high = measure.band_union(order, 2.45)
        close(low, expected[0], 1e-12)
        close(high, expected[1], 1e-12)


def test_band_union_gap_shrinks():
    bands = [(2.95 - 0.1 * code, 2.79 - 0.1 * code) for code in range(8)]
    bands[6] = (2.28, 2.15)
    low, high = measure.band_union(bands, 2.45)
    close(low, 2.29, 1e-12)
    close(high, 2.95, 1e-12)


def test_band_union_touching_bands_merge():
    low, high = measure.band_union([(2.5, 2.7), (2.3, 2.5)], 2.45)
    assert (low, high) == (2.3, 2.7)


def test_band_union_without_target_fails():
    try:
        measure.band_union([(2.5, 2.7), (2.1, 2.4)], 2.45)
    except measure.MeasureError:
        return
    raise AssertionError("union without 2.45 GHz was accepted")


def test_time_average_uneven():
    time = uneven_time(100e-9, 20e-12, 4)
    values = 8e-3 + 4e-3 * np.sin(2 * np.pi * 150e6 * time)
    close(measure.time_average(time, values, 10e-9, 10e-9 + 10 / 150e6), 8e-3, 1e-7)


# sweep

SWEEP_POINTS = [(code, mv, "diff") for code in range(8) for mv in (200, 1400)] + [(0, 1400, "upper"), (7, 1400, "upper")]


def sweep_frequency(code, millivolts):
    high = 2.95e9 - 0.1e9 * code
    # Odd codes tune upwards with vtune to exercise both orders.
    if code % 2:
        return high - 0.16e9 if millivolts == 200 else high
    return high if millivolts == 200 else high - 0.16e9


def switch_terminals(time, wave, code, level=None):
    # An off switch rests at 0.9 V with a 0.3 V swing, and an on switch near ground.
    columns = {}
    for bit in range(3):
        for side in "ac":
            name = f"sw_{side}{bit}"
            if (code >> bit) & 1:
                columns[name] = 0.02 * wave
            else:
                columns[name] = 0.9 + 0.3 * wave
            if level and level(name) is not None:
                columns[name] = level(name) + 0.0 * time
    return columns


def write_sweep(folder, lo_peak, frequency=sweep_frequency, tank_peak=None, ratio=None, oxide=None, switch=None):
    for index, (code, millivolts, kind) in enumerate(SWEEP_POINTS):
        time = uneven_time(40e-9, 5e-12, 100 + index)
        f = frequency(code, millivolts)
        phase = 0.1 * index
        wave = np.sin(2 * np.pi * f * time + phase)
        amplitude = tank_peak(code, millivolts, kind) if tank_peak else 0.6 + 0.05 * code
        buffer = lo_peak(code, millivolts, kind)
        divide = ratio(code, millivolts, kind) if ratio else 16
        stress = oxide(code, millivolts, kind) if oxide else 1.2
        write_table(folder, f"sweep_{code}_{millivolts}_{kind}.txt", {
            "time": time,
            "tank_p": 1.8 + 0.5 * amplitude * wave,
            "tank_n": 1.8 - 0.5 * amplitude * wave,
            "lo_p": 0.9 + 0.5 * buffer * wave,
            "lo_n": 0.9 - 0.5 * buffer * wave,
            "clk_div": cmos_clock(time, f / divide, 1.8, phase=0.5),
            "ox_var_p": stress * wave,
            "ox_bank": 0.3 + 0.0 * time,
            **switch_terminals(time, wave, code, switch and (lambda name: switch(code, millivolts, kind, name))),
        })


def test_sweep_known_answer():
    for worst_code in (0, 7):
        with tempfile.TemporaryDirectory() as folder:
            write_sweep(folder, lambda code, mv, kind: 0.35 if (code, mv, kind) == (worst_code, 200, "diff") else 0.5,
                        oxide=lambda code, mv, kind: -1.9 if kind == "upper" else 1.2)
            values = figures(run_script("sweep.py", folder))
        close(values["low_edge_ghz"], 2.09, 1e-4)
        close(values["high_edge_ghz"], 2.95, 1e-4)
        close(values["buffer_vpp"], 0.7, 0.01)
        close(values["wrong_mode"], 0, 0)
        assert values["div_error"] < 1e-3
        close(values["amp_max_v"], 0.95, 0.01)
        close(values["amp_min_v"], 0.6, 0.01)
        close(values["oxide_max_v"], 1.9, 0.01)
        close(values["f_3_200_diff"], 2.49, 1e-4)
        close(values["f_3_1400_diff"], 2.65, 1e-4)
        close(values["f_4_1400_diff"], 2.39, 1e-4)
        close(values["off_switch_min_v"], 0.6, 2e-3)
        close(values["overlap_steps"], 1.6, 1e-3)


def test_sweep_overlap_worst_pair_both_orders():
    # Narrow the top band at its low end or the bottom band at its high end by 40 MHz.
    # The pair holding it then has a mean range of 0.14 GHz over a step of 0.12 GHz,
    # against 1.6 steps for every other pair.
    for narrow in (0, 7):
        def frequency(code, millivolts):
            value = sweep_frequency(code, millivolts)
            ends = (sweep_frequency(code, 200), sweep_frequency(code, 1400))
            if code == narrow == 0 and value == min(ends):
                return value + 0.04e9
            if code == narrow == 7 and value == max(ends):
                return value - 0.04e9
            return value
        with tempfile.TemporaryDirectory() as folder:
            write_sweep(folder, lambda code, mv, kind: 0.5, frequency=frequency)
            values = figures(run_script("sweep.py", folder))
        close(values["overlap_steps"], 0.14 / 0.12, 1e-3)


def test_sweep_overlap_needs_falling_codes():
    with tempfile.TemporaryDirectory() as folder:
        write_sweep(folder, lambda code, mv, kind: 0.5,
                    frequency=lambda code, millivolts: sweep_frequency(7 - code if code in (3, 4) else code, millivolts))
        assert_fails(run_script("sweep.py", folder))


def test_sweep_wrong_mode_dead_band_and_division():
    def tank_peak(code, millivolts, kind):
        return 0.02 if (code, millivolts, kind) == (3, 200, "diff") else 0.8

    def ratio(code, millivolts, kind):
        return 15 if (code, millivolts, kind) == (5, 200, "diff") else 16

    with tempfile.TemporaryDirectory() as folder:
        write_sweep(folder, lambda code, mv, kind: 0.5, tank_peak=tank_peak, ratio=ratio)
        # Replace the upper-mode start of code 7 with a 7 GHz record.
        time = uneven_time(40e-9, 3e-12, 999)
        wave = np.sin(2 * np.pi * 7.0e9 * time)
        write_table(folder, "sweep_7_1400_upper.txt", {
            "time": time, "tank_p": 1.8 + 0.2 * wave, "tank_n": 1.8 - 0.2 * wave,
            "lo_p": 0.9 + 0.1 * wave, "lo_n": 0.9 - 0.1 * wave,
            "clk_div": cmos_clock(time, 7.0e9 / 16, 1.8), "ox_var_p": wave,
            **switch_terminals(time, wave, 7),
        })
        values = figures(run_script("sweep.py", folder))
    close(values["wrong_mode"], 2, 0)
    close(values["high_edge_ghz"], 2.55, 1e-4)
    close(values["low_edge_ghz"], 2.09, 1e-4)
    close(values["div_error"], 1.0, 1e-3)
    close(values["amp_min_v"], 0.02, 0.002)
    assert "f_3_200_diff" not in values
    close(values["f_7_1400_upper"], 7.0, 1e-3)


def test_sweep_on_switch_below_ground_ignored():
    # Terminals of on bits at -0.3 V, including bit 0 of code 1 and bit 2 of code 6, which a
    # reversed bit order or an inverted code would take for off switches.
    on_terminals = {(1, "sw_a0"), (6, "sw_c2"), (3, "sw_a1"), (5, "sw_c0")}

    def switch(code, millivolts, kind, name):
        return -0.3 if (code, name) in on_terminals else None

    with tempfile.TemporaryDirectory() as folder:
        write_sweep(folder, lambda code, mv, kind: 0.5, switch=switch)
        values = figures(run_script("sweep.py", folder))
    close(values["off_switch_min_v"], 0.6, 2e-3)


def test_sweep_off_switch_below_ground_counts():
    # Off terminals at -0.3 V in codes where a reversed bit order or an inverted code
    # would take the bit for on.
    for code, name in ((6, "sw_c0"), (3, "sw_a2"), (4, "sw_a0"), (1, "sw_c1")):
        def switch(point_code, millivolts, kind, column):
            return -0.3 if (point_code, millivolts, column) == (code, 200, name) else None

        with tempfile.TemporaryDirectory() as folder:
            write_sweep(folder, lambda code, mv, kind: 0.5, switch=switch)
            values = figures(run_script("sweep.py", folder))
        close(values["off_switch_min_v"], -0.3, 1e-9)


def test_sweep_off_switch_worst_both_orders():
    # Off terminals at -0.1 and -0.2 V, on side a of a normal start and side c of an
    # upper-mode start, then exchanged.
    for first, second in ((-0.1, -0.2), (-0.2, -0.1)):
        def switch(code, millivolts, kind, name):
            if (code, millivolts, kind, name) == (2, 1400, "diff", "sw_a0"):
                return first
            if (code, millivolts, kind, name) == (0, 1400, "upper", "sw_c2"):
                return second
            return None

        with tempfile.TemporaryDirectory() as folder:
            write_sweep(folder, lambda code, mv, kind: 0.5, switch=switch)
            values = figures(run_script("sweep.py", folder))
        close(values["off_switch_min_v"], -0.2, 1e-9)


def test_sweep_union_without_target_fails():
    def frequency(code, millivolts):
        return sweep_frequency(code, millivolts) + (0.2e9 if code < 5 else -0.03e9)

    with tempfile.TemporaryDirectory() as folder:
        write_sweep(folder, lambda code, mv, kind: 0.5, frequency=frequency)
        assert_fails(run_script("sweep.py", folder))


# startup

def startup_envelope(shape):
    if shape == "ramp":
        return [0.0, 100e-9, 170e-9], [0.0, 1.0, 1.0]
    if shape == "late":
        return [0.0, 20e-9, 170e-9], [0.0, 0.8, 1.0]
    return [0.0, 40e-9, 50e-9, 60e-9, 70e-9, 170e-9], [0.0, 0.95, 0.85, 0.85, 1.0, 1.0]


def write_startup(folder, code, shape, droop, seed, end_offset=0.0):
    edge = 20e-9
    time = uneven_time(190e-9, 5e-12, seed)
    enable = np.interp(time, [0, edge - 25e-12, edge + 25e-12, 1], [0, 0, 1.8, 1.8])
    points, levels = startup_envelope(shape)
    envelope = 0.6 * np.interp(time - edge, points, levels)
    wave = envelope * np.sin(2 * np.pi * 2.4e9 * time) + 1e-3
    tail = 0.73 + 0.03 * np.exp(-((time - 8e-9) / 1e-9) ** 2)
    tail += droop * np.exp(-((time - edge - 5e-9) / 2e-9) ** 2)
    tail += end_offset * (time > edge + 60e-9)
    write_table(folder, f"startup_{code}.txt", {
        "time": time, "tank_p": 1.8 + 0.5 * wave, "tank_n": 1.8 - 0.5 * wave, "en": enable, "bias_tail": tail,
    })


def test_startup_known_answer_both_orders():
    for shapes, droops in ((("ramp", "dip"), (-12e-3, 5e-3)), (("dip", "ramp"), (5e-3, -12e-3))):
        with tempfile.TemporaryDirectory() as folder:
            write_startup(folder, 0, shapes[0], droops[0], 10)
            write_startup(folder, 7, shapes[1], droops[1], 11)
            values = figures(run_script("startup.py", folder))
        expected = {"ramp": 90.0, "dip": 63.333}
        close(values["settle_ns"], 90.0, 0.6)
        close(values["settle_ns_0"], expected[shapes[0]], 0.6)
        close(values["settle_ns_7"], expected[shapes[1]], 0.6)
        close(values["final_v_0"], 0.6, 0.005)
        close(values["final_v_7"], 0.6, 0.005)
        close(values["droop_mv"], 12.0, 0.05)
        close(values["droop_mv_0"], abs(droops[0]) * 1e3, 0.05)
        close(values["droop_pct"], 100 * 12e-3 / 0.73, 0.01)
        close(values["droop_pct_7"], 100 * abs(droops[1]) / 0.73, 0.01)


def test_startup_gate_offset_at_the_end_both_orders():
    for offsets in ((-2e-3, 1e-3), (1e-3, -2e-3)):
        with tempfile.TemporaryDirectory() as folder:
            write_startup(folder, 0, "ramp", 0.0, 18, end_offset=offsets[0])
            write_startup(folder, 7, "dip", 0.0, 19, end_offset=offsets[1])
            values = figures(run_script("startup.py", folder))
        close(values["gate_offset_end_mv"], -2.0, 1e-3)
        close(values["gate_offset_end_mv_0"], offsets[0] * 1e3, 1e-3)
        close(values["gate_offset_end_mv_7"], offsets[1] * 1e3, 1e-3)


def test_startup_record_ending_unsettled_fails():
    # The amplitude still climbs 1.3% a tenth of the record at its end.
    with tempfile.TemporaryDirectory() as folder:
        write_startup(folder, 0, "ramp", 0.0, 16)
        write_startup(folder, 7, "late", 0.0, 17)
        assert_fails(run_script("startup.py", folder))


def test_startup_never_enabled_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_startup(folder, 0, "ramp", 0.0, 12)
        write_startup(folder, 7, "ramp", 0.0, 13)
        path = os.path.join(folder, "startup_7.txt")
        lines = open(path).read().splitlines()
        header = lines[0].split()
        column = header.index("en")
        rows = []
        for line in lines[1:]:
            fields = line.split()
            fields[column] = "0"
            rows.append(" ".join(fields))
        open(path, "w").write("\n".join([lines[0]] + rows) + "\n")
        assert_fails(run_script("startup.py", folder))


# phase noise

# tail-gate noise, K_I and tail gm of a point, and the gate step of the sensitivity run
QUIET_BIAS = (1e-12, -1.5e9, 0.03)
GATE_STEP_V = 2.5e-3


def write_phase_noise_point(folder, label, amplitude, resistance, quality, factor, oscillation, seed, bias=QUIET_BIAS):
    frequency = np.linspace(1.0e9, 4.0e9, 3001)
    impedance = resistance / (1 + 1j * quality * (frequency / oscillation - oscillation / frequency))
    write_table(folder, f"pn_{label}_ac.txt", {"frequency": frequency, "zre": impedance.real, "zim": impedance.imag})
    noise_frequency = np.linspace(1.0e9, 4.0e9, 301)
    density = math.sqrt((factor - 1) * 4 * BOLTZMANN * ROOM_KELVIN / resistance)
    write_table(folder, f"pn_{label}_noise.txt", {"frequency": noise_frequency, "si": density + 0 * noise_frequency})
    density, hz_per_amp, transconductance = bias
    write_table(folder, f"pn_{label}_bias.txt", {"frequency": np.array([0.9e6, 1.0e6, 1.1e6]),
                                                  "vn": density * np.array([1.1, 1.0, 0.9])})
    time = uneven_time(20e-9, 2e-12, seed)
    current_step = transconductance * GATE_STEP_V
    for run, gate, current, shift in (("tran", 0.73, 3e-3, 0.0),
                                      ("step", 0.73 + GATE_STEP_V, 3e-3 + current_step, hz_per_amp * current_step)):
        wave = 0.5 * amplitude * np.sin(2 * np.pi * (oscillation + shift) * time)
        write_table(folder, f"pn_{label}_{run}.txt", {
            "time": time, "tank_p": 1.8 + wave, "tank_n": 1.8 - wave,
            "bias_tail": gate + 0 * time, "tail_current": current + 0 * time})


PHASE_NOISE_LABELS = [f"{code}_{mv}" for code in range(8) for mv in (200, 1400)]
QUIET_POINT = (1.2, 555, 9, 3, 2.8e9)


def write_phase_noise(folder, special, bias=None):
    # Every point but the special ones gets the quiet tank of code 0 and a quiet bias line.
    for seed, label in enumerate(PHASE_NOISE_LABELS):
        write_phase_noise_point(folder, label, *special.get(label, QUIET_POINT), seed,
                                bias=(bias or {}).get(label, QUIET_BIAS))


def bias_line(density, hz_per_amp, transconductance):
    return 10 * math.log10(0.5 * (hz_per_amp * transconductance * density / 1e6) ** 2)


def power_sum(first, second):
    return 10 * math.log10(10 ** (first / 10) + 10 ** (second / 10))


def leeson(amplitude, resistance, quality, factor, oscillation, kelvin=ROOM_KELVIN):
    power = amplitude ** 2 / (2 * resistance)
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power * (1 + (oscillation / (2 * quality * 1e6)) ** 2))


def test_leeson_known_answer():
    # Typed result for V = 0.67 V, Rp = 264 ohm, QL = 8, F = 3, f0 = 2.2 GHz at 300.15 K.
    close(leeson(0.67, 264, 8, 3, 2.2e9), -122.573, 0.001)
    with tempfile.TemporaryDirectory() as folder:
        write_phase_noise(folder, {"7_200": (0.8, 264, 8, 3, 2.4e9), "7_1400": (0.67, 264, 8, 3, 2.2e9)})
        values = figures(run_script("phase_noise.py", folder))
    close(values["pn_7_200"], leeson(0.8, 264, 8, 3, 2.4e9), 0.05)
    close(values["pn_7_1400"], -122.573, 0.05)
    close(values["pn_1mhz_dbc"], -122.573, 0.05)
    close(values["worst_code"], 7, 0)
    close(values["worst_mv"], 1400, 0)
    close(values["worst_rp_ohm"], 264, 0.01)
    close(values["worst_ql"], 8, 0.01)
    close(values["worst_noise_factor"], 3, 0.01)
    close(values["worst_f_ghz"], 2.2, 1e-5)
    close(values["worst_ps_mw"], 0.67 ** 2 / 528 * 1e3, 0.01)
    for label in PHASE_NOISE_LABELS:
        if not label.startswith("7_"):
            close(values[f"pn_{label}"], leeson(*QUIET_POINT), 0.05)


def test_phase_noise_worst_at_mixed_codes_both_orders():
    # Two noisy points at codes with switches in both states, the worse one first, then last.
    noisier = (0.3, 555, 9, 3, 2.8e9)
    noisy = (0.4, 400, 11, 4, 2.5e9)
    assert leeson(*noisier) > leeson(*noisy) > leeson(*QUIET_POINT)
    for first, second in ((noisier, noisy), (noisy, noisier)):
        with tempfile.TemporaryDirectory() as folder:
            write_phase_noise(folder, {"2_200": first, "5_1400": second})
            values = figures(run_script("phase_noise.py", folder))
        worst = "2_200" if first is noisier else "5_1400"
        close(values["pn_1mhz_dbc"], leeson(*noisier), 0.05)
        close(values[f"pn_{worst}"], leeson(*noisier), 0.05)
        close(values["worst_code"], int(worst.split("_")[0]), 0)
        close(values["worst_mv"], int(worst.split("_")[1]), 0)
        close(values["worst_rp_ohm"], 555, 0.01)
        close(values["worst_f_ghz"], 2.8, 1e-5)


def test_phase_noise_uses_signoff_temperature():
    with tempfile.TemporaryDirectory() as folder:
        write_phase_noise(folder, {label: (0.67, 264, 8, 3, 2.2e9) for label in PHASE_NOISE_LABELS})
        values = figures(run_script("phase_noise.py", folder, {"SIGNOFF_TEMP": "-40"}))
    kelvin = 233.15
    factor = 1 + 2 * ROOM_KELVIN / kelvin
    close(values["worst_noise_factor"], factor, 0.01)
    close(values["pn_1mhz_dbc"], leeson(0.67, 264, 8, factor, 2.2e9, kelvin), 0.05)


def test_bias_line_known_answer():
    # 5 nV/rtHz on the tail gate, K_I = -2 MHz/mA and gm = 40 mS: K_v = 80 MHz/V,
    # S_phi = (80e6 * 5e-9 / 1e6)^2 = 1.6e-13 and L = 10 log10(8e-14) = -130.969 dBc/Hz.
    close(bias_line(5e-9, -2e9, 0.04), -130.969, 0.001)
    with tempfile.TemporaryDirectory() as folder:
        write_phase_noise(folder, {"3_1400": (0.67, 264, 8, 3, 2.2e9)}, {"3_1400": (5e-9, -2e9, 0.04)})
        values = figures(run_script("phase_noise.py", folder))
    close(values["bias_3_1400"], -130.969, 0.02)
    close(values["bias_max_dbc"], -130.969, 0.02)
    close(values["worst_code"], 3, 0)
    close(values["worst_leeson"], -122.573, 0.05)
    close(values["worst_bias"], -130.969, 0.02)
    close(values["worst_ki_mhz_per_ma"], -2.0, 0.002)
    close(values["worst_gm_ms"], 40.0, 0.01)
    close(values["worst_vn_nv"], 5.0, 1e-6)
    close(values["pn_1mhz_dbc"], power_sum(-122.573, -130.969), 0.05)


def test_bias_line_adds_to_leeson():
    # Equal terms add 3.01 dB; the bias term makes the second point the worst.
    density = math.sqrt(2 * 10 ** (leeson(0.67, 264, 8, 3, 2.2e9) / 10)) * 1e6 / (2e9 * 0.04)
    louder = (density * 2, 1.5e9, 0.04)
    close(bias_line(density, 2e9, 0.04), -122.573, 0.001)
    with tempfile.TemporaryDirectory() as folder:
        write_phase_noise(folder, {"7_1400": (0.67, 264, 8, 3, 2.2e9), "1_200": (0.67, 264, 8, 3, 2.2e9)},
                          {"7_1400": (density, 2e9, 0.04), "1_200": louder})
        values = figures(run_script("phase_noise.py", folder))
    close(values["pn_7_1400"], -122.573 + 10 * math.log10(2), 0.05)
    close(values["pn_1_200"], power_sum(-122.573, bias_line(*louder)), 0.05)
    close(values["pn_1mhz_dbc"], values["pn_1_200"], 1e-9)
    close(values["worst_code"], 1, 0)
    close(values["worst_ki_mhz_per_ma"], 1.5, 0.002)


def test_phase_noise_missing_bias_record_fails():
    for name in ("pn_5_1400_bias.txt", "pn_2_200_step.txt"):
        with tempfile.TemporaryDirectory() as folder:
            write_phase_noise(folder, {})
            os.remove(os.path.join(folder, name))
            assert_fails(run_script("phase_noise.py", folder))


def test_phase_noise_step_without_gate_move_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_phase_noise(folder, {})
        path = os.path.join(folder, "pn_6_1400_step.txt")
        column = open(path).readline().split().index("bias_tail")

        def hold(line):
            fields = line.split()
            fields[column] = "7.3e-01"
            return " ".join(fields)

        for index in range(1, len(open(path).read().splitlines())):
            edit_line(path, index, hold)
        assert_fails(run_script("phase_noise.py", folder))


def test_phase_noise_missing_code_fails():
    for name in ("pn_4_1400_tran.txt", "pn_3_200_ac.txt", "pn_6_200_noise.txt"):
        with tempfile.TemporaryDirectory() as folder:
            write_phase_noise(folder, {})
            os.remove(os.path.join(folder, name))
            assert_fails(run_script("phase_noise.py", folder))


# pushing

def write_push(folder, millivolts, frequency, seed):
    time = uneven_time(30e-9, 5e-12, seed)
    wave = 0.4 * np.sin(2 * np.pi * frequency * time + seed)
    write_table(folder, f"push_{millivolts}.txt", {"time": time, "tank_p": 1.8 + wave, "tank_n": 1.8 - wave})


def test_pushing_both_signs():
    for low_frequency, high_frequency in ((2.4400e9, 2.4425e9), (2.4425e9, 2.4400e9)):
        with tempfile.TemporaryDirectory() as folder:
            write_push(folder, 1750, low_frequency, 1)
            write_push(folder, 1850, high_frequency, 2)
            values = figures(run_script("pushing.py", environment={"SIGNOFF_DIR": folder}))
        close(values["mhz_per_v"], 25.0, 0.1)
        close(values["f_1750"], low_frequency / 1e9, 1e-6)
        close(values["f_1850"], high_frequency / 1e9, 1e-6)


def test_pushing_one_record_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_push(folder, 1750, 2.44e9, 1)
        assert_fails(run_script("pushing.py", folder))


# top

def write_top(folder, stop=460e-9, clock_stop=330e-9, fall=300e-9, ratio=16, extra_fall=False, toggle=150e-9,
              iq_events=None):
    time = uneven_time(stop, 10e-12, 20)
    vco = 2.4e9
    wave = 0.4 * np.sin(2 * np.pi * vco * time)
    clock = cmos_clock(time, vco / ratio, 1.8, phase=0.4) * (time < clock_stop)
    events = [(fall, 0)]
    if extra_fall:
        events += [(fall + 160e-9, 1), (fall + 170e-9, 0)]
    enable = logic(time, [(0.0, 1)] + events, 1.8)
    iq_enable = logic(time, iq_events if iq_events is not None else [(0.0, 0), (toggle, 1)], 1.8)
    current = 8e-3 + 1e-3 * (time > toggle + 10e-9) + 4e-3 * np.sin(2 * np.pi * vco / ratio * time + 1.0)
    write_table(folder, "top.txt", {
        "time": time, "tank_p": 1.8 + wave, "tank_n": 1.8 - wave, "lo_p": 0.95 + 0.8 * wave,
        "lo_n": 0.95 - 0.8 * wave, "clk_div": clock, "en": enable, "iq_en": iq_enable,
        "vdd": 1.8 + 0 * time, "i_supply": current,
    })


def test_top_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        write_top(folder)
        values = figures(run_script("top.py", folder))
    close(values["f_vco_ghz"], 2.4, 1e-5)
    close(values["div_ratio"], 16.0, 1e-3)
    close(values["power_mw"], 16.2, 0.01)
    close(values["power_direct_mw"], 14.4, 0.01)
    close(values["lo_common_mode_v"], 0.95, 1e-3)
    close(values["div_edges_en_low"], 0, 0)


def test_top_clock_running_with_en_low():
    with tempfile.TemporaryDirectory() as folder:
        write_top(folder, clock_stop=1.0, ratio=15)
        values = figures(run_script("top.py", folder))
    expected = len(clock_rising_times(2.4e9 / 15, 0.4, 350e-9, 460e-9))
    assert expected > 10
    close(values["div_edges_en_low"], expected, 0)
    close(values["div_ratio"], 15.0, 1e-3)


def test_top_short_record_and_second_fall_fail():
    with tempfile.TemporaryDirectory() as folder:
        write_top(folder, stop=420e-9)
        assert_fails(run_script("top.py", folder))
    with tempfile.TemporaryDirectory() as folder:
        write_top(folder, extra_fall=True, stop=500e-9)
        assert_fails(run_script("top.py", folder))


def test_top_iq_enable_must_rise_once_while_en_is_high():
    for events in ([(0.0, 0)], [(0.0, 0), (150e-9, 1), (200e-9, 0)], [(0.0, 0), (280e-9, 1)], [(0.0, 1)]):
        with tempfile.TemporaryDirectory() as folder:
            write_top(folder, iq_events=events)
            assert_fails(run_script("top.py", folder))


# selftest

def write_selftest(folder, bands, word_offsets=None):
    period = 25e-9
    divided = 150e6
    phase = 0.9
    stop = 100e-9 + 500e-9 * len(bands) + 100e-9
    time = uneven_time(stop, 25e-12, 30)
    clock_edges = clock_rising_times(divided, phase, 0.0, stop)
    gate_events, valid_events, bit_events = [], [], []
    for index, edges in enumerate(bands):
        begin = 100e-9 + 500e-9 * index
        first = next(k for k, when in enumerate(clock_edges) if when > begin + 10e-9)
        gate_events += [(clock_edges[first] + 100e-12, 1), (clock_edges[first + edges] + 100e-12, 0)]
        word = edges + (word_offsets[index] if word_offsets else 0)
        shift = math.ceil((begin + 200e-9) / period) * period
        for bit in range(12):
            bit_events.append((shift + bit * period + 1e-9, (word >> (11 - bit)) & 1))
        valid_events += [(shift + 1e-9, 1), (shift + 12 * period + 1e-9, 0)]
    write_table(folder, "selftest.txt", {
        "time": time,
        "ref_clk": cmos_clock(time, 1 / period, 1.8),
        "clk_div": cmos_clock(time, divided, 1.8, phase=phase),
        "gate_retimed": logic(time, gate_events, 1.8),
        "scan_out": logic(time, bit_events, 1.8),
        "scan_valid": logic(time, valid_events, 1.8),
    })


def test_selftest_known_answer():
    bands = [7, 6, 9, 5, 8]
    with tempfile.TemporaryDirectory() as folder:
        write_selftest(folder, bands)
        values = figures(run_script("selftest.py", folder))
    close(values["count"], 5, 0)
    close(values["edges"], 5, 0)
    close(values["count_error"], 0, 0)
    close(values["windows"], 5, 0)


def test_selftest_count_error():
    with tempfile.TemporaryDirectory() as folder:
        write_selftest(folder, [7, 6, 9, 5, 8], word_offsets=[0, 0, -2, 1, 0])
        values = figures(run_script("selftest.py", folder))
    close(values["count"], 6, 0)
    close(values["edges"], 5, 0)
    close(values["count_error"], 2, 0)


def test_selftest_too_few_windows_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_selftest(folder, [7, 6, 9])
        assert_fails(run_script("selftest.py", folder))


# broken inputs

SCRIPTS = ("sweep.py", "startup.py", "phase_noise.py", "pushing.py", "top.py", "selftest.py")


def test_every_script_fails_on_empty_folder():
    with tempfile.TemporaryDirectory() as folder:
        for script in SCRIPTS:
            assert_fails(run_script(script, folder))


def test_every_script_fails_without_folder():
    with tempfile.TemporaryDirectory() as folder:
        for script in SCRIPTS:
            assert_fails(run_script(script))
            assert_fails(run_script(script, os.path.join(folder, "missing")))


def test_empty_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_sweep(folder, lambda code, mv, kind: 0.5)
        open(os.path.join(folder, "sweep_4_200_diff.txt"), "w").close()
        assert_fails(run_script("sweep.py", folder))


def test_garbled_number_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_phase_noise(folder, {})
        path = os.path.join(folder, "pn_5_200_noise.txt")
        edit_line(path, 40, lambda line: line.replace("e-", "x-", 1))
        assert_fails(run_script("phase_noise.py", folder))


def test_missing_column_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_startup(folder, 0, "ramp", 0.0, 14)
        write_startup(folder, 7, "ramp", 0.0, 15)
        path = os.path.join(folder, "startup_0.txt")
        edit_line(path, 0, lambda line: line.replace("bias_tail", "v(bias_tail)"))
        assert_fails(run_script("startup.py", folder))


def assert_sweep_header_edit_fails(record, old, new):
    with tempfile.TemporaryDirectory() as folder:
        write_sweep(folder, lambda code, mv, kind: 0.5)
        edit_line(os.path.join(folder, record), 0, lambda line: line.replace(old, new))
        assert_fails(run_script("sweep.py", folder))


def test_missing_oxide_columns_fail():
    assert_sweep_header_edit_fails("sweep_2_1400_diff.txt", "ox_", "vx_")


def test_missing_switch_column_fails():
    assert_sweep_header_edit_fails("sweep_3_200_diff.txt", "sw_a2", "v(sw_a2)")


def test_garbled_switch_column_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_sweep(folder, lambda code, mv, kind: 0.5)
        path = os.path.join(folder, "sweep_6_1400_diff.txt")
        column = open(path).readline().split().index("sw_c0")

        def garble(line):
            fields = line.split()
            fields[column] = "0.9.1"
            return " ".join(fields)

        edit_line(path, 25, garble)
        assert_fails(run_script("sweep.py", folder))


def test_short_row_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_top(folder)
        path = os.path.join(folder, "top.txt")
        edit_line(path, 100, lambda line: " ".join(line.split()[:-1]))
        assert_fails(run_script("top.py", folder))


if __name__ == "__main__":
    runner.run_tests(globals())
