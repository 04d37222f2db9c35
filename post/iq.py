# Quadrature LO figures

import math
import sys

import numpy as np

import measure

COLUMNS = ("time", "lo_p", "lo_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n", "iq_en")
BLOCK_COLUMNS = COLUMNS + ("i_supply",)
BAND_END_FILES = ("iq_0_200.txt", "iq_7_1400.txt")
BAND_END_WINDOW = (12e-9, 26e-9)
TOGGLE_BEFORE = 10e-9
TOGGLE_SETTLE = 16e-9
BLOCK_SETTLE = 24e-9
ENABLE_AFTER = 12e-9
BLOCK_OFF = (5e-9, 0.5e-9)
MIN_CYCLES = 10


def image_rejection_db(phase_error_deg, gain_ratio):
    """Image rejection of a receiver with the given LO phase error and I/Q gain ratio."""
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * gain_ratio * cosine + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * cosine + gain_ratio ** 2
    if image <= 0 or wanted <= 0:
        raise measure.MeasureError("image rejection: one sideband vanishes exactly, check the input")
    return 10 * math.log10(wanted / image)


def quadrature(time, in_phase, quad, start, stop, what):
    """Measure the lag of quad behind in_phase and both swings over whole cycles."""
    lags = []
    for rising in (True, False):
        edges_i, _ = measure.crossings(time, in_phase, 0.0, rising)
        edges_q, _ = measure.crossings(time, quad, 0.0, rising)
        edges_i = edges_i[(edges_i >= start) & (edges_i <= stop)]
        edges_q = edges_q[(edges_q >= start) & (edges_q <= stop)]
        if len(edges_i) < MIN_CYCLES + 1:
            raise measure.MeasureError(
                f"{what}: {len(edges_i)} I edges in {start*1e9:.1f}..{stop*1e9:.1f} ns, needs {MIN_CYCLES + 1}")
        period = (edges_i[-1] - edges_i[0]) / (len(edges_i) - 1)

        # pair each I edge with the next Q edge of the same sense
        later = np.searchsorted(edges_q, edges_i)
        keep = later < len(edges_q)
        if np.count_nonzero(keep) < MIN_CYCLES:
            raise measure.MeasureError(f"{what}: too few Q edges after the I edges")
        delays = edges_q[later[keep]] - edges_i[keep]
        lags.append(float(np.mean(delays)) / period * 360.0)

    # average the rising and falling lags, which holds the fundamental's phase
    lag = 0.5 * (lags[0] + lags[1])
    swing_i = measure.peak_to_peak(time, in_phase, start, stop)
    swing_q = measure.peak_to_peak(time, quad, start, stop)
    return lag, swing_i, swing_q, period


def divide_ratio(time, lo, in_phase, start, stop, what):
    """VCO cycles per I cycle between the first and last rising I edge in the window."""
    edges_i, _ = measure.rising_in_window(time, in_phase, 0.0, start, stop)
    edges_lo, _ = measure.rising_in_window(time, lo, 0.0, start - 2e-9, stop + 2e-9)
    if len(edges_i) < 2 or len(edges_lo) < 4:
        raise measure.MeasureError(f"{what}: too few edges for the division ratio")
    if edges_i[0] < edges_lo[0] or edges_i[-1] > edges_lo[-1]:
        raise measure.MeasureError(f"{what}: LO edges do not span the I edges")
    count = np.arange(len(edges_lo), dtype=float)
    cycles = np.interp(edges_i[-1], edges_lo, count) - np.interp(edges_i[0], edges_lo, count)
    return cycles / (len(edges_i) - 1)


def point_figures(table, start, stop, what):
    time = table["time"]
    lo = table["lo_p"] - table["lo_n"]
    in_phase = table["lo_i_p"] - table["lo_i_n"]
    quad = table["lo_q_p"] - table["lo_q_n"]
    lag, swing_i, swing_q, _ = quadrature(time, in_phase, quad, start, stop, what)
    ratio = divide_ratio(time, lo, in_phase, start, stop, what)
    error = (lag - 90.0 + 180.0) % 360.0 - 180.0
    irr = image_rejection_db(error, swing_q / swing_i)
    leads = 1 if lag > 180.0 else 0
    measure.progress(
        f"iq: {what}: Q lags I by {lag:.3f} deg, swing I {swing_i:.3f} V, Q {swing_q:.3f} V, "
        f"ratio {ratio:.6f}, IRR {irr:.1f} dB")
    return {
        "phase_error": abs(error),
        "irr": irr,
        "swing": min(swing_i, swing_q),
        "div_error": abs(ratio - 2.0),
        "leads": leads,
    }


def enable_edge(table, what):
    """Time at which iq_en rises, which it must do exactly once from low."""
    time = table["time"]
    enable = table["iq_en"]
    level = 0.5 * float(np.max(enable))
    if enable[0] >= level:
        raise measure.MeasureError(f"{what}: iq_en must start low")
    rises, _ = measure.crossings(time, enable, level)
    falls, _ = measure.crossings(time, enable, level, rising=False)
    if len(rises) != 1 or len(falls):
        raise measure.MeasureError(f"{what}: iq_en must rise once, found {len(rises)} rises, {len(falls)} falls")
    return float(rises[0])


def enabled_window(table, toggle, settle, what):
    """Window after iq_en rises, once the generator has settled."""
    start = toggle + settle
    stop = start + ENABLE_AFTER
    if table["time"][-1] < stop:
        raise measure.MeasureError(
            f"{what}: record ends {(table['time'][-1] - toggle)*1e9:.1f} ns after iq_en rises, "
            f"needs {(settle + ENABLE_AFTER)*1e9:.0f} ns")
    return start, stop


def toggle_figures(table):
    """Frequency step and quadrature after iq_en rises."""
    time = table["time"]
    toggle = enable_edge(table, "iq_toggle")
    after_start, after_stop = enabled_window(table, toggle, TOGGLE_SETTLE, "iq_toggle")
    before_start = toggle - TOGGLE_BEFORE
    if before_start < time[0]:
        raise measure.MeasureError("iq_toggle: iq_en rises too early")

    # VCO frequency on both sides of the edge
    lo = table["lo_p"] - table["lo_n"]
    before = measure.frequency(time, lo, before_start, toggle, what="iq_toggle LO before")
    after = measure.frequency(time, lo, after_start, after_stop, what="iq_toggle LO after")

    # direct LO swing on both sides of the edge
    swing_before = measure.peak_to_peak(time, lo, before_start, toggle)
    swing_after = measure.peak_to_peak(time, lo, after_start, after_stop)
    measure.progress(
        f"iq: toggle: VCO {before/1e9:.6f} GHz before, {after/1e9:.6f} GHz after, "
        f"direct LO {swing_before:.4f} V before, {swing_after:.4f} V after")

    figures = point_figures(table, after_start, after_stop, "code 3 after iq_en rises")
    figures["pulling"] = abs(after - before)
    figures["direct_swing_step"] = swing_after - swing_before
    return figures


def run(folder):
    measure.progress(f"iq: measuring {folder}")
    points = []
    for name in BAND_END_FILES:
        table = measure.read_table(folder, name, COLUMNS)
        points.append(point_figures(table, *BAND_END_WINDOW, name))
    toggle = toggle_figures(measure.read_table(folder, "iq_toggle.txt", COLUMNS))
    points.append(toggle)

    # Take the division ratio at the band ends alone, where the divider runs
    # from the start. After iq_en rises its delay drifts with the bias line
    # for some 30 ns, which reads as a ratio error of a few 1e-4.
    return [
        ("phase_error_deg", max(point["phase_error"] for point in points)),
        ("irr_db", min(point["irr"] for point in points)),
        ("swing_vpp", min(point["swing"] for point in points)),
        ("div_error", max(point["div_error"] for point in points[:len(BAND_END_FILES)])),
        ("order_errors", sum(point["leads"] for point in points)),
        ("pulling_mhz", toggle["pulling"] / 1e6),
        ("direct_swing_step_mv", toggle["direct_swing_step"] * 1e3),
    ]


def run_block(folder):
    measure.progress(f"iq block: measuring {folder}")
    table = measure.read_table(folder, "iq_block.txt", BLOCK_COLUMNS)
    time = table["time"]
    toggle = enable_edge(table, "iq_block.txt")
    if toggle - BLOCK_OFF[0] < time[0]:
        raise measure.MeasureError("iq_block.txt: iq_en rises too early")

    # Average the leakage with iq_en low. The window stops short of the edge,
    # whose displacement current through the pfet gates would swamp it.
    off_current = measure.time_average(time, table["i_supply"], toggle - BLOCK_OFF[0], toggle - BLOCK_OFF[1])
    if off_current < -1e-9:
        raise measure.MeasureError(f"iq_block.txt: off current {off_current*1e6:.3f} uA flows into the supply")

    # quadrature and current with iq_en high
    start, stop = enabled_window(table, toggle, BLOCK_SETTLE, "iq_block.txt")
    figures = point_figures(table, start, stop, "iq_block.txt")
    current = measure.time_average(time, table["i_supply"], start, stop)
    measure.progress(f"iq block: {current*1e3:.4f} mA on, {off_current*1e6:.4f} uA off")
    return [
        ("phase_error_deg", figures["phase_error"]),
        ("irr_db", figures["irr"]),
        ("swing_vpp", figures["swing"]),
        ("div_error", figures["div_error"]),
        ("order_errors", figures["leads"]),
        ("current_ma", current * 1e3),
        ("off_current_ua", off_current * 1e6),
    ]


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "block":
        del sys.argv[1]
        measure.main(run_block)
    else:
        measure.main(run)
