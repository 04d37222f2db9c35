# Band sweep figures

import numpy as np

import measure

CODES = range(8)
TUNING_MV = (200, 1400)
UPPER_POINTS = ((0, 1400), (7, 1400))
BITS = range(3)
SWITCH_COLUMNS = tuple(f"sw_{side}{bit}" for bit in BITS for side in "ac")
COLUMNS = ("time", "tank_p", "tank_n", "lo_p", "lo_n", "clk_div") + SWITCH_COLUMNS
TARGET_GHZ = 2.45
UPPER_MODE_HZ = 4.5e9
DEAD_AMPLITUDE_V = 0.05
DIVIDE_RATIO = 16


def measure_point(folder, code, millivolts, start_kind):
    label = f"{code}_{millivolts}_{start_kind}"
    table = measure.read_table(folder, f"sweep_{label}.txt", COLUMNS, prefix="ox_")
    time = table["time"]
    start, stop = measure.last_half(time)
    tank = table["tank_p"] - table["tank_n"]
    lo = table["lo_p"] - table["lo_n"]
    point = {"label": label, "code": code, "mv": millivolts, "kind": start_kind}

    # measure the primary amplitude and mode
    point["amplitude"] = measure.amplitude(time, tank, start, stop)
    point["lo_vpp"] = measure.peak_to_peak(time, lo, start, stop)
    point["oxide"] = max(float(np.max(np.abs(table[name]))) for name in table if name.startswith("ox_"))
    point["frequency"] = None
    if point["amplitude"] >= DEAD_AMPLITUDE_V:
        point["frequency"] = measure.frequency(time, tank, start, stop, what=f"{label} tank")
    point["wrong_mode"] = point["frequency"] is None or point["frequency"] > UPPER_MODE_HZ

    # find the lowest terminal of the switches this code turns off
    off = [bit for bit in BITS if not (code >> bit) & 1]
    point["off_switch"] = None
    if off:
        point["off_switch"] = min(float(np.min(table[f"sw_{side}{bit}"])) for bit in off for side in "ac")

    # Check division only in the intended mode. A dead or upper-mode point is already
    # counted in wrong_mode, and its clk_div may be static.
    point["div_error"] = None
    if not point["wrong_mode"]:
        clock = table["clk_div"]
        inside = (time >= start) & (time <= stop)
        level = 0.5 * float(np.max(clock[inside]))
        divided = measure.frequency(time, clock, start, stop, level=level, what=f"{label} clk_div")
        point["div_error"] = abs(point["frequency"] / divided - DIVIDE_RATIO)
    return point


def band_overlap(bands):
    """Least mean tuning range of two adjacent codes, in steps between them.

    bands maps a code to its (low, high) frequency ends. A ratio of 1 means the two
    bands just touch, and each step above it is one more step of overlap.
    """
    ratios = []
    for code in sorted(bands):
        if code + 1 not in bands:
            continue
        (low, high), (next_low, next_high) = bands[code], bands[code + 1]
        step = 0.5 * ((high - next_high) + (low - next_low))
        if step <= 0:
            raise measure.MeasureError(f"code {code + 1} does not tune below code {code}")
        ratios.append((0.5 * ((high - low) + (next_high - next_low)) / step, code))
    if not ratios:
        raise measure.MeasureError("no two adjacent codes to compare")
    return min(ratios)


def run(folder):
    # measure every point
    requests = [(code, mv, "diff") for code in CODES for mv in TUNING_MV]
    requests += [(code, mv, "upper") for code, mv in UPPER_POINTS]
    measure.progress(f"sweep: measuring {len(requests)} records in {folder}")
    points = [measure_point(folder, *request) for request in requests]
    normal = [point for point in points if point["kind"] == "diff"]

    # Build the band union only from codes with both tuning ends in mode, so that a dead
    # or upper-mode band leaves a gap instead of stopping the measurement.
    intervals = []
    bands = {}
    for code in CODES:
        ends = [point for point in normal if point["code"] == code]
        if any(point["wrong_mode"] for point in ends):
            measure.progress(f"sweep: code {code} left out of the band union")
            continue
        intervals.append([point["frequency"] / 1e9 for point in ends])
        bands[code] = (min(intervals[-1]), max(intervals[-1]))
    low_edge, high_edge = measure.band_union(intervals, TARGET_GHZ)
    overlap, overlap_code = band_overlap(bands)
    measure.progress(f"sweep: least overlap {overlap:.3f} steps between codes {overlap_code} and {overlap_code + 1}")

    figures = [
        ("low_edge_ghz", low_edge),
        ("high_edge_ghz", high_edge),
        ("buffer_vpp", min(point["lo_vpp"] for point in normal)),
        ("wrong_mode", sum(point["wrong_mode"] for point in points)),
        ("overlap_steps", overlap),
    ]
    errors = [point["div_error"] for point in points if point["div_error"] is not None]
    if errors:
        figures.append(("div_error", max(errors)))
    figures += [
        ("amp_max_v", max(point["amplitude"] for point in normal)),
        ("amp_min_v", min(point["amplitude"] for point in normal)),
        ("oxide_max_v", max(point["oxide"] for point in points)),
    ]

    # take the lowest off-switch terminal over both start kinds
    levels = [point for point in points if point["off_switch"] is not None]
    if not levels:
        raise measure.MeasureError("no sweep point has an off switch")
    lowest = min(levels, key=lambda point: point["off_switch"])
    measure.progress(f"sweep: lowest off-switch terminal {lowest['off_switch']:.4f} V at {lowest['label']}")
    figures.append(("off_switch_min_v", lowest["off_switch"]))

    # list every point
    for point in points:
        if point["frequency"] is None:
            measure.progress(f"sweep: f_{point['label']} undefined, no oscillation")
        else:
            figures.append((f"f_{point['label']}", point["frequency"] / 1e9))
    return figures


if __name__ == "__main__":
    measure.main(run)
