# Whole-macro figures

import numpy as np

import measure

COLUMNS = ("time", "tank_p", "tank_n", "clk_div", "en", "vdd", "i_supply")
QUIET_DELAY = 50e-9
QUIET_SPAN = 100e-9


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
    start, stop = begin + 0.5 * (fall - begin), fall

    # measure the VCO and the divided clock
    tank = table["tank_p"] - table["tank_n"]
    vco = measure.frequency(time, tank, start, stop, what="top tank")
    inside = (time >= start) & (time <= stop)
    clock_level = 0.5 * float(np.max(clock[inside]))
    edges, _ = measure.rising_in_window(time, clock, clock_level, start, stop)
    if len(edges) < 2:
        raise measure.MeasureError("top: fewer than two clk_div edges while en is high")
    divided = (len(edges) - 1) / (edges[-1] - edges[0])

    # average power over whole clk_div cycles
    power = measure.time_average(time, table["vdd"] * table["i_supply"], edges[0], edges[-1])

    # count clk_div edges with en low
    quiet_start = fall + QUIET_DELAY
    if time[-1] < quiet_start + QUIET_SPAN:
        raise measure.MeasureError(
            f"top: record ends {(time[-1] - fall)*1e9:.1f} ns after en falls, needs {(QUIET_DELAY + QUIET_SPAN)*1e9:.0f} ns")
    quiet_edges, _ = measure.rising_in_window(time, clock, clock_level, quiet_start, time[-1])

    return [
        ("f_vco_ghz", vco / 1e9),
        ("div_ratio", vco / divided),
        ("power_mw", power * 1e3),
        ("div_edges_en_low", len(quiet_edges)),
    ]


if __name__ == "__main__":
    measure.main(run)
