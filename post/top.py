# Whole-macro figures

import numpy as np

import measure

COLUMNS = ("time", "tank_p", "tank_n", "lo_p", "lo_n", "clk_div", "en", "iq_en", "vdd", "i_supply")
QUIET_DELAY = 50e-9
QUIET_SPAN = 100e-9
IQ_SETTLE = 40e-9


def clock_edges(time, clock, level, start, stop, what):
    edges, _ = measure.rising_in_window(time, clock, level, start, stop)
    if len(edges) < 2:
        raise measure.MeasureError(f"top: fewer than two clk_div edges {what}")
    return edges


def run(folder):
    measure.progress(f"top: measuring top.txt in {folder}")
    table = measure.read_table(folder, "top.txt", COLUMNS)
    time = table["time"]
    enable = table["en"]
    clock = table["clk_div"]

    # find the one falling en edge
    level = 0.5 * float(np.max(enable))
    falls, _ = measure.crossings(time, enable, level, rising=False)
    if len(falls) != 1:
        raise measure.MeasureError(f"top: en must fall exactly once, found {len(falls)} falling edges")
    fall = falls[0]
    rises, _ = measure.crossings(time, enable, level)
    rises = rises[rises < fall]
    if len(rises):
        begin = rises[-1]
    elif enable[0] >= level:
        begin = time[0]
    else:
        raise measure.MeasureError("top: en is never high before it falls")

    # find the one rising iq_en edge while en is high
    iq_enable = table["iq_en"]
    iq_level = 0.5 * float(np.max(iq_enable))
    if iq_enable[0] >= iq_level:
        raise measure.MeasureError("top: iq_en must start low")
    iq_rises, _ = measure.crossings(time, iq_enable, iq_level)
    iq_falls, _ = measure.crossings(time, iq_enable, iq_level, rising=False)
    if len(iq_rises) != 1 or len(iq_falls):
        raise measure.MeasureError(
            f"top: iq_en must rise exactly once, found {len(iq_rises)} rising and {len(iq_falls)} falling edges")
    toggle = iq_rises[0]
    if not begin < toggle < fall - IQ_SETTLE:
        raise measure.MeasureError(f"top: iq_en rises at {toggle*1e9:.1f} ns, outside the time that en is high")
    direct_start, direct_stop = begin + 0.5 * (toggle - begin), toggle
    start, stop = toggle + IQ_SETTLE, fall

    # measure the VCO and the divided clock with the quadrature LO on
    tank = table["tank_p"] - table["tank_n"]
    vco = measure.frequency(time, tank, start, stop, what="top tank")
    inside = (time >= start) & (time <= stop)
    clock_level = 0.5 * float(np.max(clock[inside]))
    edges = clock_edges(time, clock, clock_level, start, stop, "with the quadrature LO on")
    divided = (len(edges) - 1) / (edges[-1] - edges[0])

    # average power over whole clk_div cycles in each LO mode
    power = table["vdd"] * table["i_supply"]
    power_quadrature = measure.time_average(time, power, edges[0], edges[-1])
    direct_edges = clock_edges(time, clock, clock_level, direct_start, direct_stop, "with the direct LO alone")
    power_direct = measure.time_average(time, power, direct_edges[0], direct_edges[-1])

    # LO common mode for the datasheet
    lo_common = measure.time_average(time, 0.5 * (table["lo_p"] + table["lo_n"]), edges[0], edges[-1])
    measure.progress(
        f"top: {power_direct*1e3:.3f} mW direct, {power_quadrature*1e3:.3f} mW quadrature, LO common mode {lo_common:.3f} V")

    # count clk_div edges with en low
    quiet_start = fall + QUIET_DELAY
    if time[-1] < quiet_start + QUIET_SPAN:
        raise measure.MeasureError(
            f"top: record ends {(time[-1] - fall)*1e9:.1f} ns after en falls, needs {(QUIET_DELAY + QUIET_SPAN)*1e9:.0f} ns")
    quiet_edges, _ = measure.rising_in_window(time, clock, clock_level, quiet_start, time[-1])

    return [
        ("f_vco_ghz", vco / 1e9),
        ("div_ratio", vco / divided),
        ("power_mw", power_quadrature * 1e3),
        ("power_direct_mw", power_direct * 1e3),
        ("lo_common_mode_v", lo_common),
        ("div_edges_en_low", len(quiet_edges)),
    ]


if __name__ == "__main__":
    measure.main(run)
